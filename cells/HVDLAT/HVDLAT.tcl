namespace eval orvet::draw {
    # Pitches along x: contact to gate, gate to next contact.
    set cg [expr {$cut + [r Cnt.f]}]
    set gc [expr {$ln + [r Cnt.f]}]
    set eps 1e-9

    # COLUMNS
    # a Activ start, c contact, g gate, e Activ end
    # Buffers: gn [GATE] VSS [gn] gp
    set a1 $side
    set c0 [expr {$a1 + $cover}]
    set g1 [expr {$c0 + $cg}]
    set c1 [expr {$g1 + $gc}]
    set g2 [expr {$c1 + $cg}]
    set c2 [expr {$g2 + $gc}]
    set e1 [expr {$c2 + $cut + $cover}]
    # Core: VSS [D] dn [gp|gn] x [gn|gp] nf [xb] VSS [x] xb
    set a2 [expr {$e1 + [r Act.b]}]
    set c3 [expr {$a2 + $cover}]
    set g3 [expr {$c3 + $cg}]
    set c4 [expr {$g3 + $gc}]
    set g4 [expr {$c4 + $cg}]
    set c5 [expr {$g4 + $gc}]
    set step [expr {$c5 + $cut + $cover}]
    set g5 [expr {$step + [r Gat.d]}]
    set g6 [expr {$g5 + $ln + [r Gat.b1]}]
    set c6 [expr {$g6 + $gc}]
    set g7 [expr {$c6 + $cg}]
    set c7 [expr {$g7 + $gc}]
    set e2 [expr {$c7 + $cut + $cover}]
    # Output: VSS [x] Q
    set a3 [expr {$e2 + [r Act.b]}]
    set c8 [expr {$a3 + $cover}]
    set g8 [expr {$c8 + $cg}]
    set c9 [expr {$g8 + $gc}]
    set e3 [expr {$c9 + $cut + $cover}]

    set pitch2 [orvet::row::get m2_pitch]
    set sites [sites_for [expr {$e3 - $side}]]
    begin HVDLAT $sites

    # NMOS on the bottom of its band, PMOS on the top of its own, so that Metal1 runs between them.
    set yn [lindex [orvet::row::get n_band] 0]
    set ptop [lindex [orvet::row::get p_band] 1]
    set ypwide [expr {$ptop - $pwide}]
    set ypnarrow [expr {$ptop - $pnarrow}]
    lassign [orvet::row::get gap_tracks] t1 t2 t3

    foreach name {g1 g2 g3 g4 g5 g6 g7 g8} {
        set ${name}m [expr {[set $name] + $ln / 2.0}]
    }
    set h [expr {$cut / 2.0}]
    set pad [expr {$h + [r Cnt.d]}]
    set pm [expr {$h + [r M1.c1]}]
    set lane [expr {$t2 - $t1 - $pad - [r Gat.b]}]
    set via [expr {[r V1.a] / 2.0}]
    set bx [expr {$via + [r V1.c]}]
    set by [expr {$via + [r V1.c1]}]
    set m2 [orvet::row::get m2_offset]

    # A drain: NMOS and PMOS contacts at x and the Metal1 between them.
    proc drain {x yn wn yp wp} {
        contact n $x $yn $wn 1
        contact p $x $yp $wp 1
        set cut [r Cnt.a]
        set over [expr {[r M1.c1] - [r Cnt.c]}]
        rect metal1 $x [expr {$yn + $wn + $over}] [expr {$x + $cut}] [expr {$yp - $over}]
    }
    # A supply: NMOS and PMOS contacts at x, each strapped to its rail.
    proc supply {x yn wn yp wp} {
        contact n $x $yn $wn
        contact p $x $yp $wp
        set cut [r Cnt.a]
        set over [expr {[r M1.c1] - [r Cnt.c]}]
        rect metal1 $x 0 [expr {$x + $cut}] [expr {$yn + $wn + $over}]
        rect metal1 $x [expr {$yp - $over}] [expr {$x + $cut}] [orvet::row::get row_height]
    }

    # DEVICES
    # Buffers
    diff n $a1 $e1 $yn $nnarrow
    diff p $a1 $e1 $ypnarrow $pnarrow
    column $g1 $yn $nnarrow $ypnarrow $pnarrow
    column $g2 $yn $nnarrow $ypnarrow $pnarrow
    drain $c0 $yn $nnarrow $ypnarrow $pnarrow
    supply $c1 $yn $nnarrow $ypnarrow $pnarrow

    # Core: wide devices up to the x contact, then the narrow ones
    diff n $a2 $step $yn $nwide
    diff n $a2 $e2 $yn $nnarrow
    diff p $a2 $step $ypwide $pwide
    diff p $a2 $e2 $ypnarrow $pnarrow
    drain $c4 $yn $nwide $ypwide $pwide
    drain $c5 $yn $nwide $ypwide $pwide
    supply $c6 $yn $nnarrow $ypnarrow $pnarrow
    drain $c7 $yn $nnarrow $ypnarrow $pnarrow
    column $g6 $yn $nnarrow $ypnarrow $pnarrow
    column $g7 $yn $nnarrow $ypnarrow $pnarrow

    # Output inverter
    diff n $a3 $e3 $yn $nwide
    diff p $a3 $e3 $ypwide $pwide
    column $g8 $yn $nwide $ypwide $pwide
    supply $c8 $yn $nwide $ypwide $pwide
    drain $c9 $yn $nwide $ypwide $pwide

    # SPLIT GATES
    # D: its NMOS and PMOS halves are joined in Metal1, so that gn passes between them in poly.
    gate $g3 $ln $yn $nwide
    rect poly $g3 [expr {$yn + $nwide}] [expr {$g3 + $ln}] [expr {$t1 + $pad}]
    polycontact $g3m $t1
    gate [expr {$g3 + $dp}] $lp $ypwide $pwide
    rect poly [expr {$g3 + $dp}] [expr {$t3 - $pad}] [expr {$g3 + $dp + $lp}] $ypwide
    polycontact $g3m $t3
    # Transmission gate: gp below, gn above
    gate $g4 $ln $yn $nwide
    rect poly $g4 [expr {$yn + $nwide}] [expr {$g4 + $ln}] [expr {$t1 + $pad}]
    polycontact $g4m $t1
    gate [expr {$g4 + $dp}] $lp $ypwide $pwide
    rect poly [expr {$g4 + $dp}] [expr {$t2 - $lane}] [expr {$g4 + $dp + $lp}] $ypwide
    # Clocked feedback: gn below, gp above
    gate $g5 $ln $yn $nnarrow
    rect poly $g5 [expr {$yn + $nnarrow}] [expr {$g5 + $ln}] [expr {$t2 + $lane}]
    gate [expr {$g5 + $dp}] $lp $ypnarrow $pnarrow
    rect poly [expr {$g5 + $dp}] [expr {$t3 - $pad}] [expr {$g5 + $dp + $lp}] $ypnarrow
    polycontact $g5m $t3

    # The supply at the left of the core, its PMOS contact short so that gp passes under it.
    set under1 [expr {$t3 + $by + [r M1.b]}]
    set under2 [expr {$under1 + [r M1.a]}]
    set ys [expr {$under2 + [r M1.b] - [r Cnt.c] + [r M1.c1]}]
    supply $c3 $yn $nwide $ys [expr {$ptop - $ys}]

    # WIRING
    # gn: one poly lane on the middle gap track from its inverter's gate into both split gates.
    rect poly [expr {$g2 + $dp}] [expr {$t2 - $lane}] [expr {$g5 + $ln}] [expr {$t2 + $lane}]
    polycontact $g2m $t3
    rect metal1 $c0 [expr {$t3 - $pm}] [expr {$g2m + $h}] [expr {$t3 + $pm}]

    # gp: under the core's supply, up over the D PMOS, along the top of the PMOS band, down to its
    # two split gates. The lane over the PMOS passes above the dn and x contacts.
    set top1 [expr {$ptop - [r Cnt.c] + [r M1.c1] + [r M1.b]}]
    set top2 [expr {$top1 + [r M1.a]}]
    rect metal1 $c2 $under1 [expr {$g3m + $h}] $under2
    rect metal1 [expr {$g3m - $h}] $under1 [expr {$g3m + $h}] $top2
    rect metal1 [expr {$g3m - $h}] $top1 [expr {$g5m + $h}] $top2
    rect metal1 [expr {$g4m - $h}] [expr {$t1 - $pm}] [expr {$g4m + $h}] $top2
    rect metal1 [expr {$g5m - $h}] [expr {$t3 - $pm}] [expr {$g5m + $h}] $top2

    # x: over the narrow NMOS to the feedback inverter's gate, then in poly under xb and the
    # output supply to the output inverter's gate.
    set over1 [expr {$yn + $nnarrow - [r Cnt.c] + [r M1.c1] + [r M1.b]}]
    set over2 [expr {$over1 + [r M1.a]}]
    rect metal1 $c5 $over1 [expr {$g7m + $h}] $over2
    rect metal1 [expr {$g7m - $h}] $over1 [expr {$g7m + $h}] [expr {$t1 + $pm}]
    polycontact $g7m $t1
    rect poly [expr {$g7 + $dp}] [expr {$t2 - $lane}] [expr {$g8 + $dp + $lp}] [expr {$t2 + $lane}]

    # xb: to the data gate of the clocked feedback
    polycontact $g6m $t3
    rect metal1 [expr {$g6m - $h}] [expr {$t3 - $pm}] [expr {$c7 + $cut}] [expr {$t3 + $pm}]

    # PINS
    # D: a bar on the lowest gap track over two Metal2 tracks, into both halves' contacts. gp's drain
    # steps left around it.
    set k [expr {int(floor(($g3m + $h - $pitch2 - $bx - $m2) / $pitch2 + $eps))}]
    set xd [expr {$m2 + $k * $pitch2}]
    rect metal1 [expr {$g3m - $h}] [expr {$t1 - $pm}] [expr {$g3m + $h}] [expr {$t3 + $pm}]
    pin_bar D $xd $t1 input "" [expr {$g3m + $h}]
    contact n $c2 $yn $nnarrow 1
    contact p $c2 $ypnarrow $pnarrow 1
    set over [expr {[r M1.c1] - [r Cnt.c]}]
    set low [expr {$t1 - $by - [r M1.b]}]
    set high [expr {$t1 + $by + [r M1.b]}]
    set aside [expr {$xd - $bx - [r M1.b] - $cut}]
    rect metal1 $c2 [expr {$yn + $nnarrow + $over}] [expr {$c2 + $cut}] $low
    rect metal1 $aside [expr {$low - $cut}] [expr {$c2 + $cut}] $low
    rect metal1 $aside [expr {$low - $cut}] [expr {$aside + $cut}] [expr {$high + $cut}]
    rect metal1 $aside $high [expr {$c2 + $cut}] [expr {$high + $cut}]
    rect metal1 $c2 $high [expr {$c2 + $cut}] [expr {$ypnarrow - $over}]
    # GATE: a bar on the lowest gap track over the first two Metal2 tracks clear of gn's drain.
    polycontact $g1m $t1
    set k [expr {int(ceil(($c0 + $cut + [r M1.b] + $bx - $m2) / $pitch2 - $eps))}]
    set xg [expr {$m2 + $k * $pitch2}]
    pin_bar GATE $xg $t1 input [expr {$g1m - $h}]
    # Q: a bar on the lowest gap track from the output drain over the two Metal2 tracks nearest it.
    set k [expr {round(($c9 + $h - $m2) / $pitch2)}]
    set xq [expr {$m2 + $k * $pitch2}]
    pin_bar Q [expr {$xq - $pitch2}] $t1 output "" [expr {$c9 + $cut}]
}

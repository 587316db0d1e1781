namespace eval orvet::draw {
    # MASTER INPUT NAND2
    # dn = !(D & RESET_B): VSS|dn [RESET_B] nd|VDD [D] dn. The two PMOS drains are joined over the
    # foot of the PMOS. Returns the gates that join the RESET_B lane.
    set input {m0 w mg1 w m1 w mg2 w}
    proc input_stage {} {
        variable colx; variable cut; variable strap; variable pshort
        gatecolumn mg1
        gatecolumn mg2
        vss m0
        pcontact m0
        vdd m1 $pshort
        rect metal1 $colx(m0) $strap [expr {$colx(m2) + $cut}] [expr {$strap + [r M1.a]}]
        return mg1
    }

    # COLUMNS
    # Five strips, each contact, gate, contact, ... left to right, every column wide (w) or narrow (n).
    # A narrow gate beside a wide contact keeps Gat.d from the wide diffusion.
    # Buffers: cn [CLK] VSS [cn] cp
    # Master: input stage, dn [cn|cp] m [cp|cn] mn1|mp [mb] mn2|VDD [RESET_B] VSS|mp
    # Slave: mb [m] VSS [mb] sd [cp|cn] s [cn|cp] sn1|sp [sb] sn2|VDD [RESET_B] VSS|sp
    # Slave forward inverter: VSS [s] sb
    # Outputs: Q [s] VSS [sb] Q_N
    set strips [list \
        {b0 w bg1 w b1 w bg2 w b2 w} \
        [concat $input {m2 w mg3 w m3 w mg4 n m4 n mg5 n m5 n mg6 n m6 n}] \
        {s0 n sg1 n s1 w sg2 w s2 w sg3 w s3 w sg4 n s4 n sg5 n s5 n sg6 n s6 n} \
        {o0 n og1 n o1 n} \
        {p0 w pg1 w p1 w pg2 w p2 w} \
    ]
    set start $side
    set widespans {}
    set stripspans {}
    foreach strip $strips {
        set k 0
        set first ""
        set last ""
        foreach {name size} $strip {
            set wide($name) [expr {$size eq "w"}]
            if {$k == 0} {
                set colx($name) [expr {$start + $cover}]
            } elseif {$k % 2} {
                set narrowing [expr {$wide($prev) && !$wide($name)}]
                set colx($name) [expr {$colx($prev) + $cut + ($narrowing ? $cover + [r Gat.d] : [r Cnt.f])}]
            } else {
                set widening [expr {!$wide($prev) && $wide($name)}]
                set colx($name) [expr {$colx($prev) + $ln + ($widening ? [r Gat.d] + $cover : [r Cnt.f])}]
            }
            set colmid($name) [expr {$colx($name) + ($k % 2 ? $ln : $cut) / 2.0}]
            if {$k % 2 == 0 && $wide($name)} {
                if {$first eq ""} { set first $name }
                set last $name
            }
            set prev $name
            incr k
        }
        set end [expr {$colx($prev) + $cut + $cover}]
        lappend stripspans [list $start $end]
        if {$first ne ""} {
            lappend widespans [list [expr {$colx($first) - $cover}] [expr {$colx($last) + $cut + $cover}]]
        }
        set start [expr {$end + [r Act.b]}]
    }

    set sites [sites_for [expr {$start - [r Act.b] - $side}]]
    begin HVDFFR $sites
    set W [expr {$sites * [orvet::row::get site_width]}]
    set H [orvet::row::get row_height]

    # NMOS on the top of its band and PMOS on the foot of its own, so that poly lanes pass below the
    # NMOS (RESET_B) and above the PMOS (the clock phases).
    set ntop [lindex [orvet::row::get n_band] 1]
    set ypb [lindex [orvet::row::get p_band] 0]
    lassign [orvet::row::get gap_tracks] t1 t2 t3
    set h [expr {$cut / 2.0}]
    set pad [expr {$h + [r Cnt.d]}]
    set pm [expr {$h + [r M1.c1]}]
    set lane [expr {$t2 - $t1 - $pad - [r Gat.b]}]
    set by [expr {[r V1.a] / 2.0 + [r V1.c1]}]
    foreach name [array names wide] {
        set wn($name) [expr {$wide($name) ? $nwide : $nnarrow}]
        set wp($name) [expr {$wide($name) ? $pwide : $pnarrow}]
        set yn($name) [expr {$ntop - $wn($name)}]
    }

    # PMOS contacts start M1.b above a pin bar on the top gap track; the supply contacts between
    # the drains of a parallel pair start M1.b above the pair's strap over the foot of the PMOS.
    set strap [expr {$t3 + $by + [r M1.b]}]
    set plow [expr {$strap + [r M1.c1]}]
    set pshort [expr {$strap + [r M1.a] + [r M1.b] + [r M1.c1]}]

    # Poly lanes: RESET_B under the NMOS, two clock lanes over the PMOS under the VDD rail.
    set ptopwide [expr {$ypb + $pwide}]
    set rb2 [expr {$ntop - $nwide - [r Gat.c] - [r Gat.b]}]
    set rb1 [expr {$rb2 - $pad}]
    set low1 [expr {$ptopwide + [r Gat.c] + [r Gat.b]}]
    set lowc [expr {$low1 + $pad}]    ;# lower lane low1 to lowc, its poly contacts centred on lowc
    set highc [expr {$H - [orvet::row::get rail_width] / 2.0 - [r M1.e] - $pm}]
    set high1 [expr {$lowc + $pad + [r Gat.b]}]
    set high2 [expr {$high1 + $pad}]  ;# upper lane high1 to high2, its poly contacts centred on highc
    set drop [expr {$pad / 2.0}]      ;# half width of cn's poly from one lane to the other

    # Metal1 top over every NMOS contact
    set ntopm1 [expr {$ntop - $cover + [r M1.c1]}]

    proc ncontact {name} {
        variable colx; variable yn; variable wn
        contact n $colx($name) $yn($name) $wn($name) 1
    }
    proc pcontact {name {low ""}} {
        variable colx; variable wp; variable ypb; variable plow; variable cover
        if {$low eq ""} { set low $plow }
        set y [expr {$low - $cover}]
        contact p $colx($name) $y [expr {$ypb + $wp($name) - $y}] 1
    }
    # Metal1 top over a PMOS contact
    proc ptopm1 {name} {
        variable ypb; variable wp
        return [expr {$ypb + $wp($name) - [r Cnt.c] + [r M1.c1]}]
    }
    # A drain: NMOS and PMOS contacts and the Metal1 between them.
    proc wall {name} {
        variable colx; variable cut; variable ntopm1; variable plow
        ncontact $name
        pcontact $name
        rect metal1 $colx($name) $ntopm1 [expr {$colx($name) + $cut}] [expr {$plow - [r M1.c1]}]
    }
    proc vss {name} {
        variable colx; variable cut; variable ntopm1
        ncontact $name
        rect metal1 $colx($name) 0 [expr {$colx($name) + $cut}] $ntopm1
    }
    proc vdd {name {low ""}} {
        variable colx; variable cut; variable H; variable plow
        if {$low eq ""} { set low $plow }
        pcontact $name $low
        rect metal1 $colx($name) [expr {$low - [r M1.c1]}] [expr {$colx($name) + $cut}] $H
    }
    proc gatecolumn {name} {
        variable colx; variable yn; variable wn; variable ypb; variable wp
        column $colx($name) $yn($name) $wn($name) $ypb $wp($name)
    }

    # DEVICES
    foreach span $stripspans {
        lassign $span x1 x2
        diff n $x1 $x2 [expr {$ntop - $nnarrow}] $nnarrow
        diff p $x1 $x2 $ypb $pnarrow
    }
    foreach span $widespans {
        lassign $span x1 x2
        diff n $x1 $x2 [expr {$ntop - $nwide}] $nwide
        diff p $x1 $x2 $ypb $pwide
    }
    foreach name {bg1 bg2 mg5 mg6 sg1 sg2 sg5 sg6 og1 pg1 pg2} {
        gatecolumn $name
    }
    foreach name {b0 b2 m2 m3 s0 s2 s3 o1 p0 p2} {
        wall $name
    }
    foreach name {b1 s1 o0 p1} {
        vss $name
        vdd $name
    }
    foreach name {m6 s6} {
        vss $name
    }
    foreach name {m4 m6 s4 s6} {
        pcontact $name
    }
    foreach name {m5 s5} {
        vdd $name $pshort
    }
    set resets [concat [input_stage] mg6 sg6]

    # mp and sp: the drains of each parallel PMOS pair of the clocked NAND2s
    foreach {a b} {m4 m6 s4 s6} {
        rect metal1 $colx($a) $strap [expr {$colx($b) + $cut}] [expr {$strap + [r M1.a]}]
    }

    # SPLIT GATES
    # Transmission gate (left) and clock device of the clocked NAND2 (right) either side of the
    # storage node. The left PMOS and the right NMOS are joined by a lane on the middle gap track;
    # the left NMOS and the right PMOS each take a poly contact and a Metal1 riser to the upper
    # clock lane. The left PMOS runs on up into the lower clock lane.
    proc splitpair {left right} {
        variable colx; variable colmid; variable yn; variable wn; variable wp
        variable ln; variable lp; variable dp; variable ntop; variable ypb; variable h; variable pm
        variable t1; variable t2; variable t3; variable lane; variable lowc; variable highc
        gate $colx($left) $ln $yn($left) $wn($left)
        rect poly $colx($left) $ntop [expr {$colx($left) + $ln}] $t1
        polycontact $colmid($left) $t1
        set xl [expr {$colx($left) + $dp}]
        gate $xl $lp $ypb $wp($left)
        rect poly $xl [expr {$t2 - $lane}] [expr {$xl + $lp}] $ypb
        rect poly $xl [expr {$ypb + $wp($left)}] [expr {$xl + $lp}] $lowc
        gate $colx($right) $ln $yn($right) $wn($right)
        rect poly $colx($right) $ntop [expr {$colx($right) + $ln}] [expr {$t2 + $lane}]
        set xr [expr {$colx($right) + $dp}]
        gate $xr $lp $ypb $wp($right)
        rect poly $xr $t3 [expr {$xr + $lp}] $ypb
        polycontact $colmid($right) $t3
        rect poly $xl [expr {$t2 - $lane}] [expr {$colx($right) + $ln}] [expr {$t2 + $lane}]
        foreach {name y} [list $left $t1 $right $t3] {
            polycontact $colmid($name) $highc
            rect metal1 [expr {$colmid($name) - $h}] [expr {$y - $pm}] [expr {$colmid($name) + $h}] [expr {$highc + $pm}]
        }
    }
    splitpair mg3 mg4
    splitpair sg3 sg4

    # CLOCK LANES
    # cn on the upper lane and cp on the lower one over the master, the other way round over the
    # slave. They change lanes between the master's VDD contact m5 and the slave's s1, where cp
    # crosses over cn in Metal1.
    set cross1 [expr {$colx(m5) + $cut + [r M1.b] + $h}]
    set down [expr {$cross1 + $pad + [r Gat.b] + $drop}]
    set cross2 [expr {$down + $drop + [r Gat.b] + $pad}]
    # cp from its drain: lower lane to the crossing, then the upper lane to the slave's split gates
    polycontact $colmid(b2) $lowc
    rect metal1 $colx(b2) [ptopm1 b2] [expr {$colx(b2) + $cut}] $lowc
    rect poly [expr {$colmid(b2) - $pad}] $low1 [expr {$cross1 + $pad}] $lowc
    polycontact $cross1 $lowc
    polycontact $cross2 $highc
    rect metal1 [expr {$cross1 - $h}] [expr {$lowc - $pm}] [expr {$cross2 + $h}] [expr {$lowc + $pm}]
    rect metal1 [expr {$cross2 - $h}] [expr {$lowc - $pm}] [expr {$cross2 + $h}] [expr {$highc + $pm}]
    rect poly [expr {$cross2 - $pad}] $high1 [expr {$colmid(sg4) + $pad}] $high2
    # cn from its drain: upper lane to the crossing, then the lower lane to the slave's split gates
    polycontact $colmid(b0) $highc
    rect metal1 $colx(b0) [ptopm1 b0] [expr {$colx(b0) + $cut}] $highc
    rect poly [expr {$colmid(b0) - $pad}] $high1 [expr {$down + $drop}] $high2
    rect poly [expr {$down - $drop}] $low1 [expr {$down + $drop}] $high2
    rect poly [expr {$down - $drop}] $low1 [expr {$colx(sg3) + $dp + $lp}] $lowc

    # RESET_B LANE
    foreach name $resets {
        rect poly $colx($name) $rb1 [expr {$colx($name) + $ln}] $yn($name)
    }
    rect poly $colx([lindex $resets 0]) $rb1 [expr {$colx([lindex $resets end]) + $ln}] $rb2

    # WIRING
    # cn to the second buffer's gate
    polycontact $colmid(bg2) $t3
    rect metal1 $colx(b0) [expr {$t3 - $h}] [expr {$colmid(bg2) + $h}] [expr {$t3 + $h}]

    # m: along the lowest gap track to a poly contact past the master, then in poly under mb's
    # drain into the forward inverter's gate.
    set xm [expr {$colx(mg6) + $dp + $lp + [r Gat.b] + $pad}]
    polycontact $xm $t1
    rect metal1 $colx(m3) [expr {$t1 - $h}] [expr {$xm + $h}] [expr {$t1 + $h}]
    rect poly $xm [expr {$t1 - $lane}] $colmid(sg1) [expr {$t1 + $lane}]

    # mb: from its drain on the top gap track to the gates of the master's NAND2 and the slave's input
    polycontact $colmid(mg5) $t3
    polycontact $colmid(sg2) $t3
    rect metal1 [expr {$colmid(mg5) - $h}] [expr {$t3 - $h}] [expr {$colmid(sg2) + $h}] [expr {$t3 + $h}]

    # s: along the lowest gap track to the slave's forward inverter, then in poly under the sb and Q
    # drains into the Q inverter's gate.
    polycontact $colmid(og1) $t1
    rect metal1 $colx(s3) [expr {$t1 - $h}] [expr {$colmid(og1) + $h}] [expr {$t1 + $h}]
    rect poly $colmid(og1) [expr {$t1 - $lane}] $colmid(pg1) [expr {$t1 + $lane}]

    # sb: on the middle gap track to the slave's NAND2; over the top of the PMOS and down across
    # the Q inverter's gate to the Q_N inverter's gate.
    polycontact $colmid(sg5) $t2
    rect metal1 [expr {$colmid(sg5) - $h}] [expr {$t2 - $h}] [expr {$colx(o1) + $cut}] [expr {$t2 + $h}]
    set over1 [expr {[ptopm1 p0] + [r M1.b]}]
    set over2 [expr {$over1 + [r M1.a]}]
    rect metal1 $colx(o1) [ptopm1 o1] [expr {$colx(o1) + $cut}] $over2
    rect metal1 $colx(o1) $over1 [expr {$colmid(pg1) + $h}] $over2
    rect metal1 [expr {$colmid(pg1) - $h}] [expr {$t3 - $h}] [expr {$colmid(pg1) + $h}] $over2
    rect metal1 [expr {$colmid(pg1) - $h}] [expr {$t3 - $h}] [expr {$colmid(pg2) + $h}] [expr {$t3 + $h}]
    polycontact $colmid(pg2) $t3

    # PINS
    # Each bar lies on the pair of Metal2 tracks nearest its join (x1 to x2) that fits between lo
    # and hi, and is stretched over the join. Returns the left track.
    proc pin_track {name lo hi x1 x2} {
        set m2 [orvet::row::get m2_offset]
        set pitch [orvet::row::get m2_pitch]
        set bx [expr {[r V1.a] / 2.0 + [r V1.c]}]
        set best ""
        for {set k 0} {$m2 + $k * $pitch < $hi} {incr k} {
            set x [expr {$m2 + $k * $pitch}]
            if {$x - $bx < $lo - 1e-9 || $x + $pitch + $bx > $hi + 1e-9} { continue }
            set gap [expr {max(0.0, max($x - $bx - $x2, $x1 - $x - $pitch - $bx))}]
            if {$best eq "" || $gap < $bestgap} {
                set best $x
                set bestgap $gap
            }
        }
        if {$best eq ""} { error "no pair of Metal2 tracks for $name between $lo and $hi" }
        return $best
    }
    # An input pin on a gate: a poly contact on track y over the gate, and its bar between lo and hi.
    proc gate_pin {name gate y lo hi} {
        variable colmid; variable h
        polycontact $colmid($gate) $y
        set x1 [expr {$colmid($gate) - $h}]
        set x2 [expr {$colmid($gate) + $h}]
        pin_bar $name [pin_track $name $lo $hi $x1 $x2] $y input $x1 $x2
    }
    set clear [r M1.b]
    set bx [expr {[r V1.a] / 2.0 + [r V1.c]}]
    gate_pin CLK bg1 $t1 [expr {$colx(b0) + $cut + $clear}] [expr {$colx(b2) - $clear}]
    gate_pin D mg2 $t1 [expr {$colx(b2) + $cut + $clear}] [expr {$colx(m2) - $clear}]
    gate_pin RESET_B sg6 $t3 [expr {$colmid(sg5) + $h + $clear}] [expr {$colx(o1) - $clear}]
    # Q_N's tracks are chosen first, so that Q's bar keeps clear of them; the pins are made in port order.
    set xqn [pin_track Q_N [expr {$colx(p1) + $cut}] [expr {$W - $side}] $colx(p2) [expr {$colx(p2) + $cut}]]
    set xq [pin_track Q [expr {$colx(o1) + $cut + $clear}] [expr {min($xqn - $bx, $colx(p2)) - $clear}] \
        $colx(p0) [expr {$colx(p0) + $cut}]]
    pin_bar Q $xq $t1 output $colx(p0) [expr {$colx(p0) + $cut}]
    pin_bar Q_N $xqn $t1 output $colx(p2) [expr {$colx(p2) + $cut}]
}

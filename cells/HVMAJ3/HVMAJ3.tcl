namespace eval orvet::draw {
    set wn 0.84
    set wp 1.68
    set ln [r Gat.a3]
    set cnt [r Cnt.a]
    set cap [r M1.c1]
    set wire [r M1.a]
    set h [expr {$cnt / 2.0}]
    set pitch [expr {$cnt + 2 * [r Cnt.f] + $ln}]    ;# contact column to contact column

    # Gate columns A B C B A of the mirror stage, then yb of the output inverter, between seven
    # contact columns. An empty net is a shared source/drain region with no contact (n2, p2).
    set gates {A B C B A yb}
    set nnets {n1 VSS n1 yb {} VSS Y}
    set pnets {p1 VDD p1 yb {} VDD Y}

    set length [expr {[llength $gates] * $pitch + $cnt + 2 * [r Cnt.c]}]
    set sites [sites_for $length]
    begin HVMAJ3 $sites
    set W [expr {$sites * [orvet::row::get site_width]}]
    set H [orvet::row::get row_height]

    # Contact columns centred in the cell. NMOS at the foot of its band, PMOS at the top of its own.
    set xs [expr {($W - [llength $gates] * $pitch - $cnt) / 2.0}]
    set columns {}
    set centres {}
    for {set k 0} {$k <= [llength $gates]} {incr k} {
        lappend columns [expr {$xs + $k * $pitch}]
        lappend centres [expr {$xs + $cnt + [r Cnt.f] + $ln / 2.0 + $k * $pitch}]
    }
    set yn [lindex [orvet::row::get n_band] 0]
    set yp [expr {[lindex [orvet::row::get p_band] 1] - $wp}]
    set x1 [expr {$xs - [r Cnt.c]}]
    set x2 [expr {[lindex $columns end] + $cnt + [r Cnt.c]}]

    # NMOS straps run above the diffusion, M1.b clear of the source contacts. PMOS straps run over
    # the foot of the diffusion, so the PMOS source contacts start M1.b above them; a strap below
    # the PMOS would meet the top gap track.
    set ntop [expr {$yn + $wn - [r Cnt.c] + $cap}]
    set nstrap [expr {$ntop + [r M1.b]}]
    set pstrap [expr {$yp + [r Cnt.c] - $cap}]
    set psource [expr {$pstrap + $wire + [r M1.b] + $cap - [r Cnt.c]}]

    # DEVICES
    diff n $x1 $x2 $yn $wn
    diff p $x1 $x2 $yp $wp
    foreach xc [lrange $centres 0 end-1] {
        column [expr {$xc - $ln / 2.0}] $yn $wn $yp $wp
    }
    foreach net $nnets x $columns {
        if {$net eq "VSS"} {
            contact n $x $yn $wn
            rect metal1 $x 0 [expr {$x + $cnt}] $ntop
        } elseif {$net ne ""} {
            contact n $x $yn $wn 1
        }
    }
    foreach net $pnets x $columns {
        if {$net eq "VDD"} {
            contact p $x $psource [expr {$yp + $wp - $psource}]
            rect metal1 $x [expr {$psource + [r Cnt.c] - $cap}] [expr {$x + $cnt}] $H
        } elseif {$net ne ""} {
            contact p $x $yp $wp 1
        }
    }

    # n1, p1: the drains either side of a source column
    set n1 [lsearch -all $nnets n1]
    set p1 [lsearch -all $pnets p1]
    foreach k $n1 {
        set x [lindex $columns $k]
        rect metal1 $x $ntop [expr {$x + $cnt}] [expr {$nstrap + $wire}]
    }
    rect metal1 [lindex $columns [lindex $n1 0]] $nstrap [expr {[lindex $columns [lindex $n1 end]] + $cnt}] [expr {$nstrap + $wire}]
    rect metal1 [lindex $columns [lindex $p1 0]] $pstrap [expr {[lindex $columns [lindex $p1 end]] + $cnt}] [expr {$pstrap + $wire}]

    # yb: each drain along its strap to a poly contact on the inverter's gate, whose poly joins the two
    set xn [lindex $columns [lsearch $nnets yb]]
    set xp [lindex $columns [lsearch $pnets yb]]
    set xi [lindex $centres [lsearch $gates yb]]
    set ylow [expr {max($nstrap + $wire / 2.0, $yn + $wn + [r Cnt.e] + $h)}]
    set yhigh [expr {$yp - [r Cnt.e] - $h}]
    polycontact $xi $ylow
    polycontact $xi $yhigh
    rect metal1 $xn $ntop [expr {$xn + $cnt}] [expr {$nstrap + $wire}]
    rect metal1 $xn $nstrap [expr {$xi + $h + $cap}] [expr {$nstrap + $wire}]
    rect metal1 $xp $pstrap [expr {$xi + $h}] [expr {$pstrap + $wire}]
    rect metal1 [expr {$xi - $h}] [expr {$yhigh - $h - $cap}] [expr {$xi + $h}] [expr {$pstrap + $wire}]

    # Y: both drains joined across the gap
    set xy [lindex $columns [lsearch $nnets Y]]
    rect metal1 $xy $ntop [expr {$xy + $cnt}] [expr {$yp + $wp - [r Cnt.c] + $cap}]

    # A and B each join their two gates on a gap track of their own, over the other columns;
    # C takes the middle track.
    lassign [orvet::row::get gap_tracks] track_a track_c track_b
    set tracks [dict create A $track_a B $track_b C $track_c Y $track_c]
    foreach name {A B C} {
        set y [dict get $tracks $name]
        set ks [lsearch -all $gates $name]
        foreach k $ks { polycontact [lindex $centres $k] $y }
        rect metal1 [expr {[lindex $centres [lindex $ks 0]] - $h - $cap}] [expr {$y - $wire / 2.0}] \
                    [expr {[lindex $centres [lindex $ks end]] + $h + $cap}] [expr {$y + $wire / 2.0}]
    }

    # PINS
    # on the pin's track over the two Metal2 tracks either side of one of its columns: A at its first
    # gate, B at its second, C at its gate, Y at its drains
    set m2 [orvet::row::get m2_offset]
    set pitch2 [orvet::row::get m2_pitch]
    set at [dict create \
        A [lindex $centres [lsearch $gates A]] \
        B [lindex $centres [lindex [lsearch -all $gates B] end]] \
        C [lindex $centres [lsearch $gates C]] \
        Y [expr {$xy + $h}]]
    foreach {name direction} {A input B input C input Y output} {
        set x [dict get $at $name]
        set y [dict get $tracks $name]
        pin_bar $name [expr {$m2 + floor(($x - $m2) / $pitch2) * $pitch2}] $y $direction
    }
}

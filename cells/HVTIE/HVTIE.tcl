namespace eval orvet::draw {
    # least contacted width
    set w [expr {[r Cnt.a] + 2 * [r Cnt.c]}]
    set ln [r Gat.a3]
    # Pitches along x: contact to gate, gate to next contact.
    set cg [expr {[r Cnt.a] + [r Cnt.f]}]
    set gc [expr {$ln + [r Cnt.f]}]
    # Diffusion length: three contacts with their Activ ends, two gates.
    set length [expr {2 * ($cg + $gc) + [r Cnt.a] + 2 * [r Cnt.c]}]
    set eps 1e-9
    set sites [sites_for $length]
    begin HVTIE $sites
    set W [expr {$sites * [orvet::row::get site_width]}]
    set H [orvet::row::get row_height]
    set rail [expr {[orvet::row::get rail_width] / 2.0}]
    set via [expr {[r V1.a] / 2.0}]
    set m2 [orvet::row::get m2_offset]
    set pitch2 [orvet::row::get m2_pitch]

    # The lowest Metal1 track inside the cell at or above y.
    proc track_from {y eps} {
        foreach t [orvet::row::inner_tracks] {
            if {$t >= $y - $eps} { return $t }
        }
        error "no Metal1 track at or above $y"
    }
    # Each diffusion centred on a Metal1 track, so that its drain contact lies inside its pin's bar:
    # NMOS on the lowest track whose Via1 bar keeps M1.b from the VSS rail, PMOS on the lowest track
    # that holds it inside the PMOS band.
    set clear [expr {$rail + [r M1.b] + $via + [r V1.c1]}]
    set tn [track_from [expr {max($clear, [lindex [orvet::row::get n_band] 0] + $w / 2.0)}] $eps]
    set tp [track_from [expr {[lindex [orvet::row::get p_band] 0] + $w / 2.0}] $eps]
    set yn [expr {$tn - $w / 2.0}]
    set yp [expr {$tp - $w / 2.0}]

    # The source contact in the middle of the cell, the rest from it.
    set xm [expr {($W - [r Cnt.a]) / 2.0}]
    set xg1 [expr {$xm - $gc}]
    set xs [expr {$xg1 - $cg}]
    set xg2 [expr {$xm + $cg}]
    set xd [expr {$xg2 + $gc}]
    set x1 [expr {$xs - [r Cnt.c]}]
    set x2 [expr {$xd + [r Cnt.a] + [r Cnt.c]}]

    # NMOS: XN0 drain nlo, shared source, XN1 drain L_LO.
    diff n $x1 $x2 $yn $w
    contact n $xs $yn $w 1
    contact n $xm $yn $w
    contact n $xd $yn $w 1
    # PMOS: XP1 drain L_HI, shared source, XP0 drain nhi.
    diff p $x1 $x2 $yp $w
    contact p $xs $yp $w 1
    contact p $xm $yp $w
    contact p $xd $yp $w 1
    # two gate columns
    column $xg1 $yn $w $yp $w
    column $xg2 $yn $w $yp $w
    # Shared sources to the rails.
    set xm2 [expr {$xm + [r Cnt.a]}]
    rect metal1 $xm 0 $xm2 [expr {$yn + $w}]
    rect metal1 $xm $yp $xm2 $H

    # nlo: XN0's drain up to a poly contact on column 1's gate, on the lowest gap track.
    set h [expr {[r Cnt.a] / 2.0}]
    set m [expr {$h + [r M1.c1]}]
    set gap [orvet::row::get gap_tracks]
    set ylo [lindex $gap 0]
    set xa1 [expr {$xg1 + $ln / 2.0}]
    polycontact $xa1 $ylo
    set xs2 [expr {$xs + [r Cnt.a]}]
    rect metal1 $xs [expr {$tn - $m}] $xs2 [expr {$ylo + $m}]
    rect metal1 $xs [expr {$ylo - $m}] [expr {$xa1 + $h}] [expr {$ylo + $m}]
    # nhi: XP0's drain down to a poly contact on column 2's gate, on the highest gap track.
    set yhi [lindex $gap end]
    set xa2 [expr {$xg2 + $ln / 2.0}]
    polycontact $xa2 $yhi
    set xd2 [expr {$xd + [r Cnt.a]}]
    rect metal1 $xd [expr {$yhi - $m}] $xd2 [expr {$tp + $m}]
    rect metal1 [expr {$xa2 - $h}] [expr {$yhi - $m}] $xd2 [expr {$yhi + $m}]

    # PINS, each on its drain's Metal1 track
    pin_bar L_HI $m2 $tp output
    pin_bar L_LO [expr {$m2 + ($sites - 2) * $pitch2}] $tn output
}

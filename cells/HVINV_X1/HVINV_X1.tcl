namespace eval orvet::draw {
    begin HVINV_X1 3
    set wn 0.84
    set wp 1.68
    set yn [lindex [orvet::row::get n_band] 0]
    set yp [lindex [orvet::row::get p_band] 0]
    set ln [r Gat.a3]
    set ya [lindex [orvet::row::get gap_tracks] 1]
    set xs 0.225
    set xg [expr {$xs + [r Cnt.a] + [r Cnt.f]}]
    set xd [expr {$xg + $ln + [r Cnt.f]}]
    set x1 [expr {$xs - [r Cnt.c]}]
    set x2 [expr {$xd + [r Cnt.a] + [r Cnt.c]}]

    # DEVICES
    # NMOS
    diff n $x1 $x2 $yn $wn
    contact n $xs $yn $wn
    contact n $xd $yn $wn 1
    # PMOS
    diff p $x1 $x2 $yp $wp
    contact p $xs $yp $wp
    contact p $xd $yp $wp 1
    # one gate column, input contact on the middle gap track
    column $xg $yn $wn $yp $wp
    set xa [expr {$xg + $ln / 2.0}]
    polycontact $xa $ya
    # sources to the rails
    set xs2 [expr {$xs + [r Cnt.a]}]
    rect metal1 $xs 0 $xs2 [expr {$yn + $wn}]
    rect metal1 $xs $yp $xs2 [orvet::row::get row_height]
    # A: over Metal2 tracks x = 0.24 and 0.72
    set via [expr {[r V1.a] / 2.0}]
    set m2 [orvet::row::get m2_offset]
    pin_bar A $m2 $ya input
    # Y: both drains, widened for a Via1 on x = 1.20, and a stub over x = 0.72.
    set y0 [expr {[orvet::row::get rail_width] / 2.0 + [r M1.b]}]
    set xy [expr {$m2 + 2 * [orvet::row::get m2_pitch]}]
    set ybar [list $xd $y0 [expr {$xy + $via + [r V1.c]}] [expr {$yp + $wp - [r Cnt.c] + [r M1.c1]}]]
    rect metal1 {*}$ybar
    set yt [lindex [orvet::row::inner_tracks] 2]
    rect metal1 [expr {$xa - $via - [r V1.c]}] [expr {$yt - $via - [r V1.c1]}] [lindex $ybar 2] [expr {$yt + $via + [r V1.c1]}]
    pin Y {*}$ybar signal output
}

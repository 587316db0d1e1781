# HVINV_X1: inverter, Y = !A. sg13_hv_nmos W 0.84 um L 0.45 um, sg13_hv_pmos W 1.68 um L 0.40 um.
# Three sites (1.44 um). A on a gap track's poly contact, covering Metal2 tracks x = 0.24 and 0.72;
# Y on a drain strap over Metal2 track x = 1.20, with a stub over x = 0.72.
namespace eval orvet::draw {
    begin HVINV_X1 3
    set wn 0.84
    set wp 1.68
    set yn [lindex [orvet::row::get n_band] 0]
    set yp [lindex [orvet::row::get p_band] 0]
    set ln [r Gat.a3]
    set lp [r Gat.a4]
    set ya [lindex [orvet::row::get gap_tracks] 1]
    # NMOS: source contact, gate, drain contact.
    diff n 0.155 1.285 $yn $wn
    gate 0.495 $ln $yn $wn
    contact n 0.225 $yn $wn
    contact n 1.055 $yn $wn 1
    # PMOS, gate centred on the NMOS gate.
    diff p 0.155 1.285 $yp $wp
    gate 0.52 $lp $yp $wp
    contact p 0.225 $yp $wp
    contact p 1.055 $yp $wp 1
    # The two gates joined in the gap, and the input contact on the middle gap track.
    rect poly 0.52 [expr {$yn + $wn}] 0.92 $yp
    polycontact 0.72 $ya
    # Sources to the rails.
    rect metal1 0.225 0 0.385 [expr {$yn + $wn}]
    rect metal1 0.225 $yp 0.385 [orvet::row::get row_height]
    # A: a bar over x = 0.24 and 0.72.
    rect metal1 0.135 [expr {$ya - 0.145}] 0.825 [expr {$ya + 0.145}]
    pin A 0.135 [expr {$ya - 0.145}] 0.825 [expr {$ya + 0.145}] signal input
    # Y: both drains, widened for a Via1 on x = 1.20, and a stub over x = 0.72.
    set y0 [expr {[orvet::row::get rail_width] / 2.0 + [r M1.b]}]
    rect metal1 1.055 $y0 1.305 [expr {$yp + $wp - 0.02}]
    rect metal1 0.615 1.115 1.305 1.405
    pin Y 1.055 $y0 1.305 [expr {$yp + $wp - 0.02}] signal output
}

# HVTAP: NWell tie to VDD and substrate tie to VSS, no device. Four sites (1.92 um), so that the
# NWell tie keeps NW.e1 (0.62 um) of NWell on both sides when it ends a row.
namespace eval orvet::draw {
    begin HVTAP [expr {round([orvet::row::get tap_width] / [orvet::row::get site_width])}] "CORE WELLTAP"
    set x1 [orvet::row::get tie_inset]
    set x2 [expr {[orvet::row::get tap_width] - $x1}]
    tie n $x1 $x2
    tie p $x1 $x2
}

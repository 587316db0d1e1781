# QA.VOTER: a majority stage whose three positions, each traced back on its own through inverters
# and buffers, do not reach storage loops of three distinct copies, or a position that reaches no
# storage loop at all (a pin, a tie, a static gate); and a cell of two or more copies with no intact
# majority stage (DR-27, DR-30). A copy is the set of loops joined by clocked stages or clock-gated
# passes (qa::structure::copies_of). In a cell with no storage loop a majority stage is not judged.
proc qa::rules::QA.VOTER {structure} {
    set copies [dict get $structure copies]
    set voters [dict get $structure voters]
    if {![llength $copies]} { return {} }
    set findings {}
    foreach voter $voters {
        set output [dict get $voter output]
        set by_copy {}
        foreach position [dict get $voter positions] {
            set copy [dict get $position copy]
            set net [dict get $position net]
            if {$copy == 0} {
                lappend findings [list $output "position $net ([join [dict get $position devices] { }]) reaches no storage loop:\
 traced back through [join [dict get $position route] { to }], which is [qa::structure::what_net $structure [lindex [dict get $position route] end]]"]
            } else {
                dict lappend by_copy $copy "$net (at [dict get $position node])"
            }
        }
        dict for {copy nets} $by_copy {
            if {[llength $nets] > 1} {
                lappend findings [list $output "positions [join $nets { and }] reach one copy, copy $copy\
 ([join [lindex $copies [expr {$copy - 1}]] { }]), so an upset of that copy outvotes the others"]
            }
        }
    }
    if {[llength $copies] >= 2 && ![llength $voters]} {
        lappend findings [list - "[llength $copies] copies ([join [lmap copy $copies { join $copy { } }] {; }]) and no majority stage of three positions"]
    }
    return $findings
}

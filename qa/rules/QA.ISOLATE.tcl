# QA.ISOLATE: a storage node that is a pin, or that reaches a pin through channels alone (no gate in
# between), so that the load or noise of the pin's net reaches the stored value. Followed on the
# netlist as extracted, every device in place, and stopped at the rails.
proc qa::rules::QA.ISOLATE {structure} {
    set findings {}
    set pins [lmap port [dict get $structure ports] { expr {$port in {VDD VSS} ? [continue] : $port} }]
    set classes [dict get $structure classes]
    set devices [dict get $structure original]
    foreach node [dict get $structure storage] {
        set members [expr {[dict exists $classes $node] ? [dict get $classes $node] : [list $node]}]
        set at_pin [lmap member $members { expr {$member in $pins ? $member : [continue]} }]
        if {[llength $at_pin]} {
            lappend findings [list $node "is the pin [join $at_pin {, }]"]
            continue
        }
        set reached {}
        set seen $members
        set queue [lmap member $members { list $member {} }]
        while {[llength $queue]} {
            lassign [lindex $queue 0] net route
            set queue [lrange $queue 1 end]
            foreach device $devices {
                foreach {a b} {d s s d} {
                    if {[dict get $device $a] ne $net} { continue }
                    set next [dict get $device $b]
                    if {$next in {VDD VSS} || $next in $seen} { continue }
                    lappend seen $next
                    set next_route [concat $route [list [dict get $device name]]]
                    if {$next in $pins} {
                        lappend reached "$next through [join $next_route { }]"
                    } else {
                        lappend queue [list $next $next_route]
                    }
                }
            }
        }
        foreach entry $reached { lappend findings [list $node "reaches the pin $entry"] }
    }
    return $findings
}

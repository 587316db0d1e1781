# QA.STACK: in a clocked stage, the device next to the output is data-gated while a clock-gated device
# lies toward the rail, so that charge on the inner node is shared with the output while the stage is
# off. Judged per path from the output to a rail, so each side of a stage is judged on its own.
proc qa::rules::QA.STACK {structure} {
    set findings {}
    set clocks [dict get $structure clocks]
    set by_name {}
    foreach device [dict get $structure devices] { dict set by_name [dict get $device name] $device }
    foreach stage [dict get $structure stages] {
        if {![dict get $stage clocked]} { continue }
        set output [dict get $stage output]
        foreach path [dict get $stage paths] {
            set first [dict get $by_name [lindex $path 0]]
            if {[dict exists $clocks [dict get $first g]]} { continue }
            foreach name [lrange $path 1 end] {
                set device [dict get $by_name $name]
                if {[dict exists $clocks [dict get $device g]]} {
                    set side [expr {[dict get $first type] eq "n" ? "NMOS" : "PMOS"}]
                    set detail "[dict get $stage kind] $side side: [dict get $first name] (data [dict get $first g]) next to the output, $name (clock [dict get $device g]) toward the rail"
                    lappend findings [list $output $detail]
                    break
                }
            }
        }
    }
    lsort -unique $findings
}

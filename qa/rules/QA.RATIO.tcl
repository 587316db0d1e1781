# QA.RATIO: a storage node whose feedback, against the weakest forward path that writes it in a clock
# state in which both conduct, exceeds the weak-feedback limit of its device family in qa/limits.tcl,
# for a write of 0 or of 1 at some corner. A feedback clocked opposite to the write is off once the
# clock edge is over: it can slow the write but never stop it, so it is not judged.
proc qa::rules::QA.RATIO {structure} {
    set limits [dict get $structure ratio_limit]
    set clock [dict get $structure clock]
    set findings {}
    foreach entry [dict get $structure ratios] {
        set family [dict get $entry family]
        set limit [dict get $limits $family]
        foreach value {0 1} {
            if {![lindex [dict get $entry judged] $value]} { continue }
            lassign [qa::strength::worst $entry $value] corner ratio
            if {$ratio > $limit} {
                lassign [dict get $entry fights $value $corner] phase held way
                lassign [expr {$value == 0 ? {PMOS NMOS} : {NMOS PMOS}}] hold pull
                lappend findings [list [dict get $entry node] [format "write of %d at %s %s: feedback %s %s against forward %s %s, %.3f, over the limit %s of %s (feedback %s against %s)" \
                    $value $corner [qa::clock_state $clock $phase] $hold [join $held { }] $pull [join $way { }] $ratio $limit $family \
                    [dict get $entry feedback] [dict get $entry forward]]]
            }
        }
    }
    # a node on two loops is judged once for each
    lsort -unique $findings
}

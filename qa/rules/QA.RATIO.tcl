# QA.RATIO: a storage node whose feedback, against the weakest forward path that writes it, exceeds
# the weak-feedback limit of qa/limits.tcl for a write of 0 or of 1 at some corner. Clocked feedbacks
# count too: they fight the write while both clock phases overlap at an edge.
proc qa::rules::QA.RATIO {structure} {
    set limit [dict get $structure ratio_limit]
    set findings {}
    foreach entry [dict get $structure ratios] {
        foreach value {0 1} {
            lassign [qa::strength::worst $entry $value] corner ratio
            if {$ratio > $limit} {
                set side [expr {$value == 0 ? "feedback PMOS against forward NMOS" : "feedback NMOS against forward PMOS"}]
                lappend findings [list [dict get $entry node] [format "write of %d at %s: %s %.3f, over the limit %s (feedback %s against %s)" \
                    $value $corner $side $ratio $limit [dict get $entry feedback] [dict get $entry forward]]]
            }
        }
    }
    return $findings
}

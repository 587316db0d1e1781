# QA.STATIC: a gate net with no conducting path to a rail or an input pin in some clock phase, for
# some value of the data nets, whether or not it lies on a storage loop.
proc qa::rules::QA.STATIC {structure} {
    set findings {}
    set clock [dict get $structure clock]
    dict for {net phases} [dict get $structure dynamic] {
        set where {}
        dict for {phase example} $phases {
            set when [expr {$phase eq "-" ? "in every state" : "while $clock=$phase"}]
            lappend where "$when (for example [join $example {, }])"
        }
        lappend findings [list $net "dynamic [join $where {; and }]"]
    }
    return $findings
}

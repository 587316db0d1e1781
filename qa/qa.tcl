# Orvet QA of one cell's extracted netlist: its structure, then one line a finding
# (CELL RULE NODE detail), then counts. Exit 0 clean, 1 findings, 2 could not run.
#   tclsh qa/qa.tcl build/extracted/HVDLAT.spice [HVDLAT]
set qa_dir [file dirname [file normalize [info script]]]
source [file join $qa_dir netlist.tcl]
source [file join $qa_dir structure.tcl]
namespace eval qa::rules {}
set qa_rules {}
foreach rule_file [lsort [glob -directory [file join $qa_dir rules] *.tcl]] {
    source $rule_file
    lappend qa_rules [file rootname [file tail $rule_file]]
}

proc qa::format_stage {stage by_name clock} {
    set sides {}
    foreach path [dict get $stage paths] {
        lappend sides [join [lmap name $path { expr {"$name ([dict get $by_name $name g])"} }] " "]
    }
    set off [lmap phase [dict get $stage off_phases] { expr {"$clock=$phase"} }]
    set text "[dict get $stage output]: [dict get $stage kind] ([join [dict get $stage inputs] {, }])"
    if {[llength $off]} { append text ", can be undriven while [join $off { and }]" }
    return "$text; output to rail: [join $sides { | }]"
}

# Structure and findings of CELL in FILE as {lines findings structure}; an error with errorcode QA where the
# netlist cannot be read or the structure not decided.
proc qa::check {file cell} {
    global qa_rules
    set structure [qa::structure::find [qa::netlist::parse $file $cell]]
    set by_name {}
    foreach device [dict get $structure devices] { dict set by_name [dict get $device name] $device }
    set clock [dict get $structure clock]
    set lines [list "# $cell: [llength [dict get $structure original]] devices, read from $file"]
    if {$clock ne ""} {
        set names [lmap {net parity} [dict get $structure clocks] { expr {$parity ? "$net = !$clock" : "$net = $clock"} }]
        lappend lines "# clock $clock: [join $names {, }]"
    } else {
        lappend lines "# clock: none"
    }
    foreach control [dict get $structure controls] { lappend lines "# inactive control $control" }
    if {[llength [dict get $structure removed]]} { lappend lines "# removed (off): [join [dict get $structure removed] { }]" }
    if {[llength [dict get $structure shorted]]} { lappend lines "# shorted (on): [join [dict get $structure shorted] { }]" }
    if {[llength [dict get $structure diodes]]} { lappend lines "# diode-connected away from its rail, removed: [join [dict get $structure diodes] { }]" }
    foreach tie [dict get $structure ties] {
        lassign $tie net other device
        lappend lines "# tie: $net to $other through $device"
    }
    lappend lines "# storage nodes [llength [dict get $structure storage]]: [join [dict get $structure storage] { }]"
    foreach loop [dict get $structure loops] { lappend lines "# loop: [join $loop { }]" }
    foreach stage [dict get $structure stages] {
        if {[dict get $stage clocked]} { lappend lines "# clocked stage [format_stage $stage $by_name $clock]" }
    }
    foreach pass [dict get $structure passes] {
        lassign $pass from to chain
        if {[string compare $from $to] < 0} {
            lappend lines "# pass $from to $to: [join [lmap name $chain { expr {"$name ([dict get $by_name $name g])"} }] { }]"
        }
    }
    foreach stage [dict get $structure stages] {
        if {![dict get $stage clocked]} { lappend lines "# stage [format_stage $stage $by_name $clock]" }
    }

    set findings 0
    set counts {}
    foreach rule $qa_rules {
        set found [qa::rules::$rule $structure]
        foreach finding $found {
            lassign $finding node detail
            lappend lines "$cell $rule $node $detail"
        }
        incr findings [llength $found]
        lappend counts "$rule [llength $found]"
    }
    lappend lines "# counts $cell: [join $counts {, }]"
    list $lines $findings $structure
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh qa/qa.tcl NETLIST \[CELL\]"
        exit 2
    }
    set file [lindex $argv 0]
    set cell [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file rootname [file tail $file]]}]
    if {[catch {qa::check $file $cell} result]} {
        puts "# $cell: QA could not run: $result"
        puts stderr "qa: $result"
        exit 2
    }
    lassign $result lines findings
    puts [join $lines \n]
    puts "findings = $findings"
    exit [expr {$findings > 0}]
}

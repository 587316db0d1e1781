# Orvet QA of one cell's extracted netlist: its structure, then one line a finding
# (CELL RULE NODE detail), then counts. Exit 0 clean, 1 findings, 2 could not run.
#   tclsh qa/qa.tcl [-limits qa/limits.tcl] build/extracted/HVDLAT.spice [HVDLAT]
set qa_dir [file dirname [file normalize [info script]]]
source [file join $qa_dir netlist.tcl]
source [file join $qa_dir structure.tcl]
source [file join $qa_dir strength.tcl]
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

proc qa::limits_error {file message} {
    return -code error -errorcode {QA INPUT} "$file: $message"
}

# QA.RATIO's limit and the PMOS weight of each corner for each device family, from a limits file that
# make limits writes: {ratio_limit {family L ...} pmos_weight {family {corner weight ...} ...}}, the
# same families in both. Anything else in it is an error.
proc qa::read_limits {file} {
    if {![file isfile $file]} { limits_error $file "no such limits file" }
    set child [interp create -safe]
    try {
        if {[catch {
            set channel [open $file]
            set text [read $channel]
            close $channel
            $child eval $text
        } problem]} {
            limits_error $file "not a limits file: $problem"
        }
        set found {}
        foreach name {ratio_limit pmos_weight} {
            if {![$child eval [list info exists $name]]} { limits_error $file "no $name" }
            dict set found $name [$child eval [list set $name]]
        }
    } finally {
        interp delete $child
    }
    set limits [dict get $found ratio_limit]
    if {[catch {dict size $limits} size] || $size == 0} { limits_error $file "ratio_limit is no list of family and limit" }
    dict for {family limit} $limits {
        if {![string is double -strict $limit] || !($limit > 0 && $limit <= 100)} { limits_error $file "ratio_limit of $family: $limit is not a ratio" }
    }
    set families [dict get $found pmos_weight]
    if {[catch {dict size $families} size] || $size == 0} { limits_error $file "pmos_weight is no list of family and corners" }
    if {[lsort [dict keys $families]] ne [lsort [dict keys $limits]]} {
        limits_error $file "ratio_limit is given for [lsort [dict keys $limits]], pmos_weight for [lsort [dict keys $families]]"
    }
    dict for {family weights} $families {
        if {[catch {dict size $weights} size] || $size == 0} { limits_error $file "pmos_weight of $family is no list of corner and weight" }
        dict for {corner weight} $weights {
            if {![string is double -strict $weight] || !($weight > 0 && $weight <= 10)} { limits_error $file "pmos_weight of $family at $corner: $weight is not a weight" }
        }
    }
    return $found
}

# The clock state of PHASE ("-" where the cell has no clock).
proc qa::clock_state {clock phase} {
    expr {$phase eq "-" ? "in every state" : "while $clock=$phase"}
}

proc qa::format_ratio {entry limits clock} {
    set sides {}
    set reasons {}
    foreach value {0 1} {
        set figures [lmap {corner pair} [dict get $entry ratios] { format "%.3f at %s" [lindex $pair $value] $corner }]
        lassign [dict get $entry states $value] hold_phases pull_phases both
        if {[lindex [dict get $entry judged] $value]} {
            set how [expr {[llength $both] ? "fought [join [lmap phase $both { clock_state $clock $phase }] { and }]" : "nothing to fight"}]
        } else {
            set how "not judged"
            lappend reasons "the feedback holds only [join [lmap phase $hold_phases { clock_state $clock $phase }] { and }]\
 and the forward path writes only [join [lmap phase $pull_phases { clock_state $clock $phase }] { and }]"
        }
        lappend sides "write of $value [join $figures {, }], $how"
    }
    set family [dict get $entry family]
    return "[dict get $entry node] (loop [join [dict get $entry loop] { }]): [join [concat $sides [lsort -unique $reasons]] {; }];\
 limit [dict get $limits $family] ($family); feedback [dict get $entry feedback] against [dict get $entry forward]"
}

# Structure and findings of CELL in FILE as {lines findings structure}, with QA.RATIO's limits from
# LIMITS; an error with errorcode QA where the limits or the netlist cannot be read or the structure
# not decided.
proc qa::check {file cell {limits ""}} {
    global qa_rules qa_dir
    if {$limits eq ""} { set limits [file join $qa_dir limits.tcl] }
    set limit_values [read_limits $limits]
    set structure [qa::structure::find [qa::netlist::parse $file $cell]]
    set untraced [dict get $structure untraced]
    if {[llength $untraced]} {
        set writes [lmap entry $untraced {
            lassign $entry pin what names
            expr {"$what, gated by $pin through [join $names {, }]"}
        }]
        qa::structure::undecided $cell "no clock pin ($qa::structure::clock_pins) is traced, yet its storage loops\
 [join [lmap loop [dict get $structure loops] { join $loop { } }] {, }] are written through gated stages: [join $writes {; }]"
    }
    dict set structure ratio_limit [dict get $limit_values ratio_limit]
    dict set structure ratios [qa::strength::ratios $structure [dict get $limit_values pmos_weight]]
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
    set copies [dict get $structure copies]
    lappend lines "# copies [llength $copies]"
    set k 0
    foreach copy $copies { lappend lines "# copy [incr k]: [join $copy { }]" }
    foreach voter [dict get $structure voters] {
        set traced [lmap position [dict get $voter positions] {
            set route "[join [dict get $position route] { to }] ([join [dict get $position devices] { }])"
            expr {[dict get $position copy] ? "$route, copy [dict get $position copy]" : "$route, no storage loop"}
        }]
        if {![llength $copies]} { lappend traced "not judged: the cell holds no storage loop" }
        lappend lines "# voter [dict get $voter output]: [join $traced {; }]"
    }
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
    set judged {}
    foreach entry [dict get $structure ratios] {
        lappend lines "# ratio [format_ratio $entry [dict get $structure ratio_limit] $clock]"
        lappend judged [dict get $entry loop]
    }
    foreach loop [dict get $structure loops] {
        if {$loop ni $judged} { lappend lines "# ratio: no stage off the loop [join $loop { }] writes it" }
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
    set limits ""
    if {[lindex $argv 0] eq "-limits"} {
        set limits [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh qa/qa.tcl \[-limits FILE\] NETLIST \[CELL\]"
        exit 2
    }
    set file [lindex $argv 0]
    set cell [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file rootname [file tail $file]]}]
    if {[catch {qa::check $file $cell $limits} result]} {
        puts "# $cell: QA could not run: $result"
        puts stderr "qa: $result"
        exit 2
    }
    lassign $result lines findings
    puts [join $lines \n]
    puts "findings = $findings"
    exit [expr {$findings > 0}]
}

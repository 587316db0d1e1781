# Storage loops of one cell for the strike study, from QA's structure finder:
#   tclsh seu/nodes.tcl NETLIST CELL
# prints "clock PIN", "input PIN" for each input pin, "control PIN LEVEL" for each asynchronous
# control at its inactive level, and for each loop
# "loop NODE ... hold LEVEL output NET": the clock pin's level at which the loop holds, and the net
# at which its stored value is judged. A cell with a majority stage adds, for each of its positions,
# "copy NODE ... output NET": the storage nodes of the copy that the position reaches and the
# position's net, the copy's output before the vote. Exit 2 where the cell cannot be read, a loop not
# decided, or QA.VOTER has a finding.
set seu_dir [file dirname [file normalize [info script]]]
set qa_dir [file join [file dirname $seu_dir] qa]
source [file join $qa_dir netlist.tcl]
source [file join $qa_dir structure.tcl]
namespace eval qa::rules {}
source [file join $qa_dir rules QA.VOTER.tcl]

namespace eval seu {}

proc seu::undecided {cell message} {
    return -code error -errorcode {SEU UNDECIDED} "$cell: $message"
}

proc seu::by_name {structure} {
    set by_name {}
    foreach device [dict get $structure devices] { dict set by_name [dict get $device name] $device }
    return $by_name
}

# Clock levels at which LOOP is closed and nothing off the loop writes it: no stage that is not its
# feedback, and no pass from a driven net.
proc seu::hold_levels {structure loop} {
    set by_name [by_name $structure]
    set clocks [dict get $structure clocks]
    set levels {}
    foreach phase {0 1} {
        set closed [qa::structure::loops_in_phase $phase [dict get $structure stages] [dict get $structure passes] \
            $by_name $clocks [dict get $structure inputs]]
        if {$loop ni $closed} { continue }
        set driven [qa::structure::driven_in_phase $phase [dict get $structure stages] $by_name $clocks \
            [dict get $structure inputs]]
        set written 0
        foreach stage [dict get $structure stages] {
            if {[dict get $stage output] ni $loop || [dict get $stage feedback]} { continue }
            foreach path [dict get $stage paths] {
                if {[qa::structure::path_conducts $path $by_name {} $clocks $phase {}]} { set written 1 }
            }
        }
        foreach pass [dict get $structure passes] {
            lassign $pass from to chain
            if {$from in $loop && $to ni $loop && [dict exists $driven $to]
                && [qa::structure::path_conducts $chain $by_name {} $clocks $phase {}]} {
                set written 1
            }
        }
        if {!$written} { lappend levels $phase }
    }
    return $levels
}

# The net at which LOOP's stored value is judged: the output of a stage fed from the loop, or the
# far end of a pass from a loop node; unclocked stages first, then pins, then by name.
proc seu::output_of {structure loop} {
    set pins [dict get $structure pins]
    set clocks [dict get $structure clocks]
    set found {}
    foreach stage [dict get $structure stages] {
        set output [dict get $stage output]
        if {$output in $loop || [dict exists $clocks $output]} { continue }
        foreach input [dict get $stage inputs] {
            if {$input in $loop} { lappend found [list [dict get $stage clocked] [expr {$output ni $pins}] $output] }
        }
    }
    foreach pass [dict get $structure passes] {
        lassign $pass from to
        if {$from in $loop && $to ni $loop && ![dict exists $clocks $to]} { lappend found [list 1 [expr {$to ni $pins}] $to] }
    }
    if {![llength $found]} { return "" }
    lindex [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 $found]]] 0 2
}

proc seu::loops {file cell} {
    set structure [qa::structure::find [qa::netlist::parse $file $cell]]
    set clock [dict get $structure clock]
    if {$clock eq ""} { undecided $cell "no clock pin traced, so no phase in which a latch holds" }
    if {![llength [dict get $structure loops]]} { undecided $cell "no storage loop" }
    # the copies that a majority stage votes on, each with the net of its position; a vote that
    # QA.VOTER flags is not three distinct copies
    set findings [qa::rules::QA.VOTER $structure]
    if {[llength $findings]} { undecided $cell "QA.VOTER: [join [lmap finding $findings { join $finding { } }] {; }]" }
    set copy_lines {}
    set copies [dict get $structure copies]
    set voters [dict get $structure voters]
    if {[llength $voters] > 1} { undecided $cell "[llength $voters] majority stages, not one" }
    foreach voter $voters {
        foreach position [dict get $voter positions] {
            lappend copy_lines "copy [join [lindex $copies [expr {[dict get $position copy] - 1}]] { }] output [dict get $position net]"
        }
    }
    set lines [list "clock $clock"]
    foreach pin [dict get $structure inputs] { lappend lines "input $pin" }
    foreach control [dict get $structure controls] { lappend lines "control [string map {= { }} $control]" }
    foreach loop [dict get $structure loops] {
        set levels [hold_levels $structure $loop]
        if {[llength $levels] != 1} {
            undecided $cell "loop [join $loop { }] holds at clock levels {$levels}, not at exactly one"
        }
        set output [output_of $structure $loop]
        if {$output eq ""} { undecided $cell "loop [join $loop { }] drives no net off the loop" }
        lappend lines "loop [join $loop { }] hold [lindex $levels 0] output $output"
    }
    concat $lines $copy_lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh seu/nodes.tcl NETLIST CELL"
        exit 2
    }
    lassign $argv file cell
    if {[catch {seu::loops $file $cell} lines]} {
        puts stderr "seu/nodes.tcl: $lines"
        exit 2
    }
    puts [join $lines \n]
}

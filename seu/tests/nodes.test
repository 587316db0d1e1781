# Tests of seu/nodes.tcl: the loops, holding levels and judged outputs that the strike study reads.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root seu nodes.tcl]

# {exit lines}
proc run {file {cell T}} {
    set status [catch {exec [info nameofexecutable] $::script $file $cell 2>@1} out options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code [split [string trim $out] \n]
}
proc case {dir name} { file join $::root tests cases $dir $name.spice }
proc write {name text} {
    set path [makeFile {} $name]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}
proc read_case {dir name} {
    set f [open [case $dir $name]]
    set text [read $f]
    close $f
    return $text
}

# a latch as latch_tg with two more inverters from the loop, in the order given
proc latch_with {lines} {
    set text [read_case qa latch_tg]
    set text [string map [list "D GATE Q VDD VSS" "D GATE Q QN VDD VSS"] $text]
    regsub {\.ends T} $text "[join $lines \n]\n.ends T" text
    return $text
}

# LOOPS AND LEVELS
test latch {HVDLAT's loop holds while GATE = 0 and is judged at Q} -body {
    run [case qa latch_tg]
} -result {0 {{clock GATE} {input D} {input GATE} {loop x xb hold 0 output Q}}}

test flop {a master-slave flop: the master holds while CLK = 1 and is judged where it writes the slave} -body {
    run [case qa/ratio master_slave_pass]
} -result {0 {{clock CLK} {input CLK} {input D} {loop m mb hold 1 output s} {loop s sb hold 0 output Q}}}

test unclocked-feedback {a loop closed at both levels holds at the one where its pass is off} -body {
    run [case seu latch_jamb]
} -result {0 {{clock GATE} {input D} {input GATE} {loop x xb hold 0 output Q}}}

test never-written {a loop that nothing writes holds at both levels: exit 2} -body {
    run [case seu keeper_unwritten]
} -match glob -result {2 {*holds at clock levels {0 1}, not at exactly one*}}

test no-loop {a latch without feedback has no loop: exit 2} -body {
    run [case qa latch_no_feedback]
} -match glob -result {2 {*no storage loop*}}

test no-clock {a cell without a clock pin: exit 2} -body {
    run [case qa tie]
} -match glob -result {2 {*no clock pin traced*}}

test controls {RESET_B at its inactive level is printed as a control} -body {
    lindex [run [case qa master_nand2]] 1
} -match glob -result {*{control RESET_B 1}*}

# OUTPUT
test output-pin-first {a pin before an internal net whose name sorts first} -body {
    lindex [run [write pin_first.spice [latch_with {
        "X20 AA xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u" "X21 AA xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u"
        "X22 QN AA VSS VSS sg13_hv_nmos w=0.42u l=0.45u" "X23 QN AA VDD VDD sg13_hv_pmos w=0.84u l=0.4u"}]]] 1 end
} -result {loop x xb hold 0 output Q}

test output-by-name {of two pins the lesser name, whichever device comes first} -body {
    set first [lindex [run [write qn_first.spice [latch_with {
        "X20 QN xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u" "X21 QN xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u"}]]] 1 end]
    set text [string map {"X15 Q x" "X30 Q x" "X16 Q x" "X31 Q x"} [latch_with {
        "X15 QN xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u" "X16 QN xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u"}]]
    set second [lindex [run [write qn_second.spice $text]] 1 end]
    list $first $second
} -result {{loop x xb hold 0 output Q} {loop x xb hold 0 output Q}}

# INPUT
test missing {a missing netlist: exit 2} -body {
    lindex [run [file join $root tests cases seu no_such.spice]] 0
} -result 2

test garbled {a garbled netlist: exit 2} -body {
    lindex [run [case qa garbled]] 0
} -result 2

test usage {one argument only: exit 2} -body {
    set status [catch {exec [info nameofexecutable] $script [case qa latch_tg] 2>@1} out options]
    list $status [lindex [dict get $options -errorcode] end]
} -result {1 2}

# COPIES
test copies {three copies and a voter: a copy line for each position, with the copy's nodes and the position's net} -body {
    lassign [run [case qa tmr_flop]] code lines
    list $code [lsearch -all -inline $lines copy*]
} -result {0 {{copy m1 mb1 s1 sb1 output q1} {copy m2 mb2 s2 sb2 output q2} {copy m3 mb3 s3 sb3 output q3}}}

test copies-one-twice {a voter with two positions on one copy: exit 2 with QA.VOTER's finding} -body {
    set text [regsub -all -line {^(X[NP]B[12] \S+) q2 } [read_case qa tmr_flop] {\1 q1 }]
    lassign [run [write b_on_q1.spice $text]] code lines
    list $code [regexp {QA.VOTER: yb positions q1 \(at s1\) and q1 \(at s1\) reach one copy} [join $lines]]
} -result {2 1}

test copies-no-voter {three copies and no majority stage: exit 2 with QA.VOTER's finding} -body {
    set text [regsub -all -line {^(X[NP]C1 \S+) q3 } [read_case qa tmr_flop] {\1 VDD }]
    lassign [run [write c_tied.spice $text]] code lines
    list $code [regexp {QA.VOTER: - 3 copies .* and no majority stage} [join $lines]]
} -result {2 1}

cleanupTests

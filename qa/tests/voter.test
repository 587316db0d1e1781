# Tests of QA.VOTER and of the finder's copies and majority stages (architecture 6.2; DR-27, DR-30), on
# netlists made here from tests/cases/qa/tmr_flop.spice (three copies of a master-slave flip-flop and a
# mirror majority stage) with the voter's gates moved, and on HVMAJ3's schematic.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases qa]
source [file join $root qa qa.tcl]

proc case {name} { file join $::cases $name.spice }
proc write {name text} {
    set path [makeFile {} $name]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}
proc read_case {name} {
    set f [open [case $name]]
    set text [read $f]
    close $f
    return $text
}
# tmr_flop with the gate of each device named in MOVES ({device net ...}) moved to NET and the lines
# of EXTRA added before .ends
proc variant {name moves {extra {}}} {
    set lines {}
    foreach line [split [read_case tmr_flop] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] && [dict exists $moves [lindex $words 0]]} {
            lset words 2 [dict get $moves [lindex $words 0]]
            set line [join $words { }]
        }
        if {[string match .ends* $line]} { lappend lines {*}$extra }
        lappend lines $line
    }
    write $name.spice [join $lines \n]
}
# the voter's position B (devices XNB1 XNB2 XPB1 XPB2) or A moved to NET
proc position {letter net} {
    set moves {}
    foreach name [list XN${letter}1 XN${letter}2 XP${letter}1 XP${letter}2] { dict set moves $name $net }
    return $moves
}
# QA of FILE as {exit lines}: the QA.VOTER findings as {node detail}, and the report's copy and voter lines
proc voter {file {cell T}} {
    set status [catch {exec [info nameofexecutable] [file join $::root qa qa.tcl] $file $cell 2>@1} out options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set found {}
    set notes {}
    foreach line [split $out \n] {
        if {[string match "$cell QA.VOTER *" $line]} {
            set words [split $line]
            lappend found [list [lindex $words 2] [join [lrange $words 3 end] { }]]
        }
        if {[regexp {^# (copies|copy|voter)} $line]} { lappend notes $line }
    }
    list $code $found $notes
}
proc positions {file {cell T}} {
    set structure [qa::structure::find [qa::netlist::parse $file $cell]]
    lmap voter [dict get $structure voters] {
        lmap position [dict get $voter positions] { list [dict get $position net] [dict get $position copy] }
    }
}

test voter-clean {three distinct copies: no finding, three copies of four nodes, each position its own copy} -body {
    lassign [voter [case tmr_flop]] code found notes
    list $code $found $notes
} -result {0 {} {{# copies 3} {# copy 1: m1 mb1 s1 sb1} {# copy 2: m2 mb2 s2 sb2} {# copy 3: m3 mb3 s3 sb3} {# voter yb: q1 to s1 (XNA1 XNA2 XPA1 XPA2), copy 1; q2 to s2 (XNB1 XNB2 XPB1 XPB2), copy 2; q3 to s3 (XNC1 XPC1), copy 3}}}

test voter-one-net {two positions on one net (B moved from q2 to q1, the brief's fault): one finding naming copy 1} -body {
    lassign [voter [variant b_on_q1 [position B q1]]] code found
    list $code [llength $found] [lindex $found 0 0] [regexp {positions q1 \(at s1\) and q1 \(at s1\) reach one copy, copy 1 \(m1 mb1 s1 sb1\)} [lindex $found 0 1]]
} -result {1 1 yb 1}

test voter-one-net-other-order {the same with A moved to q2: copy 2 twice} -body {
    lassign [voter [variant a_on_q2 [position A q2]]] code found
    list $code [llength $found] [regexp {reach one copy, copy 2 } [lindex $found 0 1]]
} -result {1 1 1}

test voter-one-slave-two-nets {two positions from copy 1's slave on two nets (B on a second inverter of s1): one copy} -body {
    lassign [voter [variant b_on_s1 [position B q1x] {"XNQX q1x s1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u" "XPQX q1x s1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u"}]] code found
    list $code [llength $found] [regexp {positions q1 \(at s1\) and q1x \(at s1\) reach one copy, copy 1} [lindex $found 0 1]]
} -result {1 1 1}

test voter-q-and-qn {Q and Q_N of copy 1 on two positions: one copy} -body {
    lassign [voter [variant b_on_qn1 [position B qn1]]] code found
    list $code [llength $found] [regexp {positions q1 \(at s1\) and qn1 \(at sb1\) reach one copy, copy 1} [lindex $found 0 1]]
} -result {1 1 1}

test voter-master-and-slave {one position from copy 1's master (an inverter of m1), one from its slave: one copy (DR-27)} -body {
    set extra {"XNQM qm1 m1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u" "XPQM qm1 m1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u"}
    lassign [voter [variant b_on_m1 [position B qm1] $extra]] code found
    list $code [llength $found] [regexp {positions q1 \(at s1\) and qm1 \(at m1\) reach one copy, copy 1} [lindex $found 0 1]]
} -result {1 1 1}

test voter-pin {a position on the pin D: it reaches no storage loop} -body {
    lassign [voter [variant b_on_d [position B D]]] code found
    list $code [llength $found] [regexp {position D \(XNB1 XNB2 XPB1 XPB2\) reaches no storage loop: traced back through D, which is the pin D} [lindex $found 0 1]]
} -result {1 1 1}

test voter-static-gate {a position on the output of a NAND2 of two copies' outputs: it reaches no storage loop} -body {
    set extra {"XNG1 g q2 gn VSS sg13_hv_nmos w=0.84u l=0.45u" "XNG2 gn q3 VSS VSS sg13_hv_nmos w=0.84u l=0.45u"
               "XPG1 g q2 VDD VDD sg13_hv_pmos w=1.68u l=0.4u" "XPG2 g q3 VDD VDD sg13_hv_pmos w=1.68u l=0.4u"}
    lassign [voter [variant b_on_gate [position B g] $extra]] code found
    list $code [llength $found] [regexp {position g .* which is the output of a static gate} [lindex $found 0 1]]
} -result {1 1 1}

test voter-two-inverters {a position through two inverters (a buffer) of s2: traced, no finding} -body {
    set extra {"XNU1 u1 s2 VSS VSS sg13_hv_nmos w=0.84u l=0.45u" "XPU1 u1 s2 VDD VDD sg13_hv_pmos w=1.68u l=0.4u"
               "XNU2 u2 u1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u" "XPU2 u2 u1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u"}
    set file [variant b_buffered [position B u2] $extra]
    lassign [voter $file] code found notes
    list $code $found [regexp {q1 to s1 .*, copy 1; q3 to s3 .*, copy 3; u2 to u1 to s2 \(XNB1 XNB2 XPB1 XPB2\), copy 2$} [lindex $notes end]]
} -result {0 {} 1}

test voter-tied {a position tied to VDD: its devices are reduced away, so three copies and no majority stage} -body {
    lassign [voter [variant c_tied [dict create XNC1 VDD XPC1 VDD]]] code found
    list $code [llength $found] {*}[lindex $found 0]
} -result {1 1 - {3 copies (m1 mb1 s1 sb1; m2 mb2 s2 sb2; m3 mb3 s3 sb3) and no majority stage of three positions}}

test voter-no-loop {HVMAJ3 alone, no storage loop: the majority stage is found and not judged, no finding} -body {
    lassign [voter [file join $root cells HVMAJ3 HVMAJ3.spice] HVMAJ3] code found notes
    list $code $found $notes
} -result {0 {} {{# copies 0} {# voter yb: A (XNA1 XNA2 XPA1 XPA2), no storage loop; B (XNB1 XNB2 XPB1 XPB2), no storage loop; C (XNC1 XPC1), no storage loop; not judged: the cell holds no storage loop}}}

test voter-fingers {a voter device drawn as two parallel fingers is one device of its position} -body {
    set extra {"XNA1F n1 q1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u"}
    positions [variant finger {} $extra]
} -result {{{q1 1} {q2 2} {q3 3}}}

test voter-series-pairs {a majority stage of three series pairs a side (six devices) is found by its devices} -body {
    set lines {}
    foreach line [split [read_case tmr_flop] \n] {
        if {[regexp {^X[NP][ABC][12] } $line]} { continue }
        if {[string match .ends* $line]} {
            foreach {a b k} {q1 q2 1 q2 q3 2 q3 q1 3} {
                lappend lines "XNP${k}a yb $a n$k VSS sg13_hv_nmos w=0.84u l=0.45u" "XNP${k}b n$k $b VSS VSS sg13_hv_nmos w=0.84u l=0.45u"
                lappend lines "XPP${k}a yb $a p$k VDD sg13_hv_pmos w=1.68u l=0.4u" "XPP${k}b p$k $b VDD VDD sg13_hv_pmos w=1.68u l=0.4u"
            }
        }
        lappend lines $line
    }
    set file [write pairs.spice [join $lines \n]]
    list [positions $file] [lindex [voter $file] 0]
} -result {{{{q1 1} {q2 2} {q3 3}}} 0}

test voter-not-majority {a NAND3 of the three copies' outputs is no majority stage: three copies and no voter} -body {
    set lines {}
    foreach line [split [read_case tmr_flop] \n] {
        if {[regexp {^X[NP][ABC][12] } $line]} { continue }
        if {[string match .ends* $line]} {
            lappend lines "XN3a yb q1 n1 VSS sg13_hv_nmos w=0.84u l=0.45u" "XN3b n1 q2 n2 VSS sg13_hv_nmos w=0.84u l=0.45u" \
                "XN3c n2 q3 VSS VSS sg13_hv_nmos w=0.84u l=0.45u"
            foreach k {1 2 3} { lappend lines "XP3$k yb q$k VDD VDD sg13_hv_pmos w=1.68u l=0.4u" }
        }
        lappend lines $line
    }
    lassign [voter [write nand3.spice [join $lines \n]]] code found
    list $code [llength $found] [lindex $found 0 0]
} -result {1 1 -}

test voter-garbled {a garbled line in the netlist: exit 2} -body {
    set text [string map {"XNB2 yb B n2 VSS" "XNB2 yb B n2"} [read_case tmr_flop]]
    set text [regsub {XNB2 yb q2 n2 VSS sg13_hv_nmos} $text {XNB2 yb q2 n2 sg13_hv_nmos}]
    lindex [voter [write garbled_voter.spice $text]] 0
} -result 2

test voter-missing {a missing netlist: exit 2} -body {
    lindex [voter [file join $cases no_such_tmr.spice]] 0
} -result 2

cleanupTests

# Tests of qa/: the reader, the structure finder and the rules QA.STACK, QA.STATIC and QA.ISOLATE, on
# the small netlists of tests/cases/qa/ and on netlists made here.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases qa]
source [file join $root qa qa.tcl]

# CLI run: {exit finding-lines}, each finding as {RULE NODE}
proc run {file {cell T}} {
    set status [catch {exec [info nameofexecutable] [file join $::root qa qa.tcl] $file $cell 2>@1} out options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set found {}
    foreach line [split $out \n] {
        if {[string match "$cell QA.*" $line]} { lappend found [lrange [split $line] 1 2] }
    }
    list $code [lsort $found]
}
proc case {name} { file join $::cases $name.spice }
proc structure {file {cell T}} { qa::structure::find [qa::netlist::parse $file $cell] }
proc stage_kinds {file} {
    lsort [lmap stage [dict get [structure $file] stages] {
        expr {[dict get $stage clocked] ? "[dict get $stage output] [dict get $stage kind]" : [continue]}
    }]
}
proc write {name text} {
    set path [makeFile {} $name]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

# READER
test reader-units {W and L in um, ng and m kept, continuation lines joined, C lines kept} -body {
    set netlist [qa::netlist::parse [case continued] T]
    set nmos [lindex [dict get $netlist devices] 0]
    list [dict get $netlist ports] [format %.2f [dict get $nmos w]] [format %.2f [dict get $nmos l]] \
        [dict get $nmos ng] [llength [dict get $netlist caps]] [format %.2e [lindex [dict get $netlist caps] 0 3]]
} -result {{A Y VDD VSS} 0.42 0.45 2.0 1 1.50e-15}

test reader-garbled {a line that is no device exits 2, naming file and line} -body {
    catch {exec [info nameofexecutable] [file join $root qa qa.tcl] [case garbled] T 2>@1} out options
    list [lindex [dict get $options -errorcode] end] [regexp {garbled.spice:4: unparsed line} $out]
} -result {2 1}

test reader-unknown-model {a device of an unknown model exits 2} -body {
    lindex [run [case unknown_model]] 0
} -result 2

test reader-missing {a missing file exits 2} -body {
    lindex [run [file join $cases no_such_netlist.spice]] 0
} -result 2

test reader-empty {an empty file exits 2} -body {
    lindex [run [write empty.spice ""]] 0
} -result 2

test reader-no-subckt {a netlist without the cell asked for exits 2} -body {
    lindex [run [case latch_tg] OTHER] 0
} -result 2

test reader-resistor {a resistor between two nets exits 2; Magic's float resistor to node 0 is read} -body {
    set text ".subckt T A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\nX1 Y A VDD VDD sg13_hv_pmos w=1u l=0.4u\n"
    list [lindex [run [write r_net.spice "${text}R0 Y A 10\n.ends T"]] 0] \
         [lindex [run [write r_float.spice "${text}Rfloat0 well 0 1e15\n.ends T"]] 0]
} -result {2 0}

# QA.STACK
test stack-inside {the latch with clock devices on x: no finding} -body {
    run [case latch_tg]
} -result {0 {}}

test stack-past {clock and data swapped on both sides of the feedback: a finding on each side} -body {
    list [run [case latch_swapped]] [stage_kinds [case latch_swapped]]
} -result {{1 {{QA.STACK x} {QA.STACK x}}} {{x clocked INV} {x transmission gate}}}

test stack-one-side {swapped on the NMOS side only: one finding, on that side} -body {
    set out [exec [info nameofexecutable] [file join $root qa qa.tcl] [case latch_swapped_nmos] T]
} -returnCodes error -match regexp -result {T QA\.STACK x clocked INV NMOS side: X11 \(data xb\)}

test stack-nand2 {HVDFFR's clocked NAND2 feedback is found as such, and is clean} -body {
    list [run [case master_nand2]] [stage_kinds [case master_nand2]]
} -result {{0 {}} {{m clocked NAND2} {m transmission gate}}}

test stack-nand2-swapped {the clocked NAND2 with clock and data swapped is still a clocked stage, and is flagged on both sides} -body {
    run [case master_nand2_swapped]
} -result {1 {{QA.STACK m} {QA.STACK m}}}

test stack-c2mos {a C2MOS input stage is found as a forward stage, and the latch is clean} -body {
    list [run [case latch_c2mos]] [stage_kinds [case latch_c2mos]]
} -result {{0 {}} {{x C2MOS forward stage} {x clocked INV}}}

# QA.STATIC
test static-inside {x driven in both phases: no finding} -body {
    dict get [structure [case latch_tg]] dynamic
} -result {}

test static-no-feedback {the feedback removed: QA.STATIC on x and exit 1, not 2, with no loop left} -body {
    list [run [case latch_no_feedback]] [dict get [structure [case latch_no_feedback]] storage]
} -result {{1 {{QA.STATIC x}}} {}}

test static-phases {feedback phases swapped: x floats while GATE = 0 though it lies on a loop} -body {
    set s [structure [case latch_phases]]
    list [run [case latch_phases]] [dict get $s storage] [dict keys [dict get $s dynamic x]]
} -result {{1 {{QA.STATIC x}}} {x xb} 0}

# QA.ISOLATE
test isolate-inverter {x reaches Q through the output inverter only: no finding} -body {
    run [case latch_tg]
} -result {0 {}}

test isolate-tg {x reaches Q through a transmission gate} -body {
    run [case latch_pin_tg]
} -result {1 {{QA.ISOLATE x}}}

test isolate-pin {the storage node is the pin} -body {
    run [case latch_pin_node]
} -result {1 {{QA.ISOLATE Q}}}

# STORAGE NODES
test nodes-reset-pullup {a loop with a RESET_B pull-up on its node, as sg13g2_dfrbp_1 net6: both nodes found} -body {
    list [dict get [structure [case master_reset_pullup]] storage] [run [case master_reset_pullup]]
} -result {{m mb} {0 {}}}

test nodes-tie {the tie cell: no storage node and no finding} -body {
    list [dict get [structure [case tie]] storage] [run [case tie]]
} -result {{} {0 {}}}

# INVARIANCE
proc rewritten {name map} {
    set f [open [case $name]]
    set lines [split [read $f] \n]
    close $f
    set lines [lmap line $lines {
        expr {[string match {\**} $line] ? $line : [join [lmap word [split $line] { expr {[dict exists $map $word] ? [dict get $map $word] : $word} }]]}
    }]
    write ${name}_rewritten.spice [join $lines \n]
}
test renamed-nets {every internal net renamed: the same findings at the renamed nodes} -body {
    set map {x store xb store_b nf stack_n pf stack_p gn phase_a gp phase_b dn data_b}
    list [run [rewritten latch_swapped $map]] [run [rewritten latch_phases $map]]
} -result {{1 {{QA.STACK store} {QA.STACK store}}} {1 {{QA.STATIC store}}}}

test drain-source-swapped {every device's drain and source exchanged and the lines reversed: the same findings} -body {
    set f [open [case latch_swapped]]
    set lines [split [string trim [read $f]] \n]
    close $f
    set devices [lmap line $lines { expr {[string match X* $line] ? [lreplace $line 1 3 [lindex $line 3] [lindex $line 2] [lindex $line 1]] : [continue]} }]
    set body [concat [lrange $lines 0 1] [lreverse $devices] [list [lindex $lines end]]]
    run [write reversed.spice [join $body \n]]
} -result {1 {{QA.STACK x} {QA.STACK x}}}

test clock-pin-order {CLK is the clock where GATE is also a pin, whichever port comes first} -body {
    set text "X0 cb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u\nX1 cb CLK VDD VDD sg13_hv_pmos w=1u l=0.4u\nX2 Y GATE VSS VSS sg13_hv_nmos w=1u l=0.45u\nX3 Y GATE VDD VDD sg13_hv_pmos w=1u l=0.4u\n.ends T"
    list [dict get [structure [write clk_first.spice ".subckt T CLK GATE Y VDD VSS\n$text"]] clock] \
         [dict get [structure [write gate_first.spice ".subckt T GATE CLK Y VDD VSS\n$text"]] clock]
} -result {CLK CLK}

# REVIEW CASES
# tests/cases/qa/review/, each with the cell name of its .subckt
proc review {name cell} { run [file join $::cases review $name.spice] $cell }
proc review_structure {name cell} { structure [file join $::cases review $name.spice] $cell }

test review-half-keeper {an unclocked PMOS keeper beside a swapped clocked NMOS stack: the NMOS side is flagged, the right order is clean} -body {
    list [review c01_half_keeper_swapped HVDLAT] [review c01_half_keeper_ok HVDLAT]
} -result {{1 {{QA.STACK x}}} {0 {}}}

test review-stacked-clock-inverter {a clock inverter with a stacked NMOS is still traced, so the swapped feedback is flagged} -body {
    list [dict keys [dict get [review_structure c05_stacked_clock_inv_swapped HVDLAT] clocks]] \
         [review c05_stacked_clock_inv_swapped HVDLAT] [review c05_stacked_clock_inv HVDLAT]
} -result {{GATE gn gp} {1 {{QA.STACK x} {QA.STACK x}}} {0 {}}}

test review-tg-feedback-from-pin {a loop closed through a transmission gate from the pin Q: Q is a storage node and x reaches it} -body {
    list [dict get [review_structure c10_tg_feedback_from_pin TGL] storage] [review c10_tg_feedback_from_pin TGL]
} -result {{Q x xb} {1 {{QA.ISOLATE Q} {QA.ISOLATE x}}}}

test review-tg-feedback {a loop closed through a transmission gate from a net that also drives the output: three nodes} -body {
    list [dict get [review_structure c09_tg_feedback_latch TGL] storage] [review c09_tg_feedback_latch TGL]
} -result {{x xb xf} {0 {}}}

test review-diode-wrong-way {diodes that cannot conduct toward their rail tie nothing: their nets float} -body {
    list [review c04_tie_wrong_type HVTIE] [review c03_diode_n_x_vdd HVDLAT] [review c03_diode_p_x_vss HVDLAT]
} -result {{1 {{QA.STATIC nhi} {QA.STATIC nlo}}} {1 {{QA.STATIC x}}} {1 {{QA.STATIC x}}}}

test review-node-name {a node joined to a stack node by a shorted RESET_B device keeps its gate net's name, whichever way drain and source are written} -body {
    list [review c02_D HVDFFR] [review c02_D_swapped_ds HVDFFR]
} -result {{1 {{QA.STACK m}}} {1 {{QA.STACK m}}}}

test review-toggle {a toggle flip-flop: loops are found in each clock phase apart, so master and slave stay two loops of two} -body {
    list [dict get [review_structure c20_toggle_from_pin HVDFFR] loops] [review c20_toggle_from_pin HVDFFR] \
         [dict get [review_structure c20_toggle_internal HVDFFR] loops]
} -result {{{m mb} {s sb}} {0 {}} {{m mb} {s sb}}}

test review-held {a clock traced through a NAND2 of CLK and RESET_B, and a SET_B clocked NOR2 swapped on its PMOS side: both flagged} -body {
    list [review c06_clock_nand_reset HVDFFR] [review c16_setb_nor2_swapped DLS]
} -result {{1 {{QA.STACK m}}} {1 {{QA.STACK x}}}}

test review-reader {a second device of one name, and .ends naming another cell, exit 2} -body {
    list [lindex [review p12_dup_device HVDLAT] 0] [lindex [review p24_ends_other HVDLAT] 0]
} -result {2 2}

# CLOCK PINS
# HVDFFR's schematic with CLK renamed: the flop then captures on the rising edge of CLK_N (the falling
# edge of the clock it stands for).
proc renamed_dffr {name pin} {
    set f [open [file join $::root cells HVDFFR HVDFFR.spice]]
    set text [read $f]
    close $f
    write $name [regsub -all {\mCLK\M} $text $pin]
}
proc qa_out {file cell} {
    catch {exec [info nameofexecutable] [file join $::root qa qa.tcl] $file $cell 2>@1} out options
    list [expr {[dict exists $options -errorcode] ? [lindex [dict get $options -errorcode] end] : 0}] [lrange [split $out \n] 1 end]
}

test clock-clk-n {HVDFFR clocked on CLK_N: traced, with the structure, ratios and findings of HVDFFR} -body {
    lassign [qa_out [file join $root cells HVDFFR HVDFFR.spice] HVDFFR] code lines
    lassign [qa_out [renamed_dffr dffr_clk_n.spice CLK_N] HVDFFR] code_n lines_n
    list $code $code_n [lindex $lines_n 0] [expr {[regsub -all {\mCLK\M} $lines CLK_N] eq $lines_n}] [lindex $lines_n end]
} -result {0 0 {# clock CLK_N: CLK_N = CLK_N, cn = !CLK_N, cp = CLK_N} 1 {findings = 0}}

test clock-untraced {HVDFFR clocked on CK: no clock traced, exit 2 naming the gated devices of each loop} -body {
    lassign [qa_out [renamed_dffr dffr_ck.spice CK] HVDFFR] code lines
    set text [join $lines \n]
    list $code [string match "*no clock pin (CLK CLK_N GATE GATE_N) is traced*" $text] \
        [lmap name {XNMT XPMT XNMC XPMC XNST XPST XNSC XPSC} { string match "*gated by CK through*$name (c*" $text }]
} -result {2 1 {1 1 1 1 1 1 1 1}}

test clock-untraced-pass {a slave written through a pass straight from the master, clocked on CK: exit 2 naming the pass} -body {
    set f [open [file join $cases ratio master_slave_pass.spice]]
    set text [regsub -all {\mCLK\M} [read $f] CK]
    close $f
    lassign [qa_out [write msp_ck.spice $text] T] code lines
    list $code [string match "*pass between mb and s, gated by CK through X15 (cp)*" [join $lines \n]]
} -result {2 1}

test clock-untraced-internal {a latch clocked by a gated clock made in the cell, no clock pin: exit 2 naming the made clock} -body {
    lassign [qa_out [case gated_clock] T] code lines
    set text [join $lines \n]
    list $code [string match "*transmission gate onto x, gated by gck through X10 (gck), X9 (gp)*" $text]
} -result {2 1}

test clock-keeper {a keeper with no clock pin and no gated write: judged as before, no error} -body {
    run [case keeper]
} -result {1 {{QA.ISOLATE SH}}}

test clock-static-latch {a set-reset latch of two NAND2 with no clock pin: no gated write, no error} -body {
    run [case sr_latch]
} -result {0 {}}

# LIMITS
# An NMOS stack of DEPTH devices from Y to VSS on inputs A1.., with a PMOS pull-up on A1.
proc stack_netlist {depth} {
    set lines [list ".subckt T Y [join [lmap i [lrange {1 2 3 4 5 6 7 8 9 10} 0 $depth-1] { expr {"A$i"} }]] VDD VSS"]
    set net Y
    for {set i 1} {$i <= $depth} {incr i} {
        set next [expr {$i == $depth ? "VSS" : "s$i"}]
        lappend lines "X$i $net A$i $next VSS sg13_hv_nmos w=1u l=0.45u"
        set net $next
    }
    lappend lines "XP Y A1 VDD VDD sg13_hv_pmos w=1u l=0.4u" ".ends T"
    join $lines \n
}
test limit-depth {a path of 8 devices is followed; one of 9 stops QA with exit 2} -body {
    list [lindex [run [write depth8.spice [stack_netlist 8]]] 0] [lindex [run [write depth9.spice [stack_netlist 9]]] 0]
} -result {0 2}

# N inverters, each on its own input pin
proc wide_netlist {count} {
    set lines [list ".subckt T [join [lmap i [lsearch -all [lrepeat $count x] x] { expr {"A$i Y$i"} }]] VDD VSS"]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "XN$i Y$i A$i VSS VSS sg13_hv_nmos w=1u l=0.45u" "XP$i Y$i A$i VDD VDD sg13_hv_pmos w=1u l=0.4u"
    }
    lappend lines ".ends T"
    join $lines \n
}
test limit-roots {16 independent data nets are enumerated; 17 stop QA with exit 2} -body {
    list [lindex [run [write roots16.spice [wide_netlist 16]]] 0] [lindex [run [write roots17.spice [wide_netlist 17]]] 0]
} -result {0 2}

test rails-joined {an inactive control that joins VDD to VSS stops QA with exit 2} -body {
    lindex [run [write rails.spice ".subckt T RESET_B Y VDD VSS\nX0 VDD RESET_B VSS VSS sg13_hv_nmos w=1u l=0.45u\nX1 Y RESET_B VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends T"]] 0
} -result 2

cleanupTests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases qa ratio]
source [file join $root qa qa.tcl]
# filled netlists go to a folder of this run alone, so that runs in parallel do not share files
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] orvet_ratio_[pid]]
configure -tmpdir $scratch

proc case {name} { file join $::cases $name }

# CLI run: {exit findings}, each QA.RATIO finding as {NODE VALUE CORNER RATIO}
proc run {file limits} {
    lassign [run_all $file $limits] code - ratios
    list $code $ratios
}

# CLI run: {exit {RULE NODE ...} {NODE VALUE CORNER RATIO ...} output}
proc run_all {file limits} {
    set status [catch {exec [info nameofexecutable] [file join $::root qa qa.tcl] -limits $limits $file T 2>@1} out options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set rules {}
    set found {}
    foreach line [split $out \n] {
        if {[string match "T QA.*" $line]} { lappend rules [lrange [split $line] 1 2] }
        if {[regexp {^T QA\.RATIO (\S+) write of (\d) at (\S+) .*, ([0-9.]+), over the limit} $line - node value corner ratio]} {
            lappend found [list $node $value $corner $ratio]
        }
    }
    list $code [lsort $rules] [lsort $found] $out
}

# QA's ratios: {NODE {{CORNER R0 R1} ...}} for each written node
proc ratios {file limits} {
    lassign [qa::check $file T $limits] - - structure
    lmap entry [dict get $structure ratios] {
        set figures {}
        dict for {corner pair} [dict get $entry ratios] { lappend figures [list $corner {*}[lmap r $pair { format %.4f $r }]] }
        list [dict get $entry node] $figures
    }
}

# FILE with each ${NAME} of VALUES filled in, as a temporary netlist
proc filled {file values} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set map {}
    dict for {name value} $values { lappend map "\${$name}" $value }
    makeFile [string map $map $text] "[file rootname [file tail $file]]_[join [dict values $values] _].spice"
}

proc limits {name text} { makeFile $text $name.tcl }

# CLI run with a limits file that must be refused: the exit, and whether QA names the limits file
proc refused {file limits} {
    set status [catch {exec [info nameofexecutable] [file join $::root qa qa.tcl] -limits $limits $file T 2>@1} out options]
    list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] [string match "*could not run: $limits: *" $out]
}

# CONDUCTANCE
proc device {name type w l d s {m 1}} { dict create name $name type $type w $w l $l m $m d $d g G$name s $s }

test conductance-series {2 and 4 squares in series: 4/3} -body {
    format %.4f [qa::strength::conductance [list [device A n 1.0 0.5 F m] [device B n 2.0 0.5 m T]] F {T} 1.0]
} -result 1.3333

test conductance-parallel {2 and 4 squares in parallel: 6} -body {
    format %.4f [qa::strength::conductance [list [device A n 1.0 0.5 F T] [device B n 2.0 0.5 T F]] F {T} 1.0]
} -result 6.0000

# With F-a 1, F-b 2, a-T 2, b-T 1 and a-b 1 square, a settles at 0.4 and b at 0.6, so 0.6 + 2 x 0.4
# leaves F. Without the bridge device it would be 4/3, with it shorted 3/2.
test conductance-bridge {a bridge network: the nodal figure 1.4} -body {
    set devices [list [device A n 1 1 F a] [device B n 2 1 F b] [device C n 2 1 a T] [device D n 1 1 T b] [device E n 1 1 b a]]
    format %.4f [qa::strength::conductance $devices F {T} 1.0]
} -result 1.4000

test conductance-pmos-weight {a PMOS of 2 squares beside an NMOS of 1 counts 2 x the weight} -body {
    set devices [list [device P p 0.8 0.4 F T] [device N n 0.45 0.45 F T]]
    lmap weight {0.25 0.5} { format %.4f [qa::strength::conductance $devices F {T} $weight] }
} -result {1.5000 2.0000}

test conductance-multiplier {a device of m = 3 counts 3 x its W/L} -body {
    format %.4f [qa::strength::conductance [list [device A n 1.0 0.5 F T 3]] F {T} 1.0]
} -result 6.0000

test conductance-targets {every net of the target class takes current} -body {
    format %.4f [qa::strength::conductance [list [device A n 1 1 F T1] [device B n 2 1 F T2]] F {T1 T2} 1.0]
} -result 3.0000

test conductance-unreached {a target that no device reaches: 0} -body {
    format %.4f [qa::strength::conductance [list [device A n 1 1 F m] [device B n 1 1 m n]] F {T} 1.0]
} -result 0.0000

# UNCLOCKED FEEDBACK, LIMIT
# Sizes by hand at weight 0.5 (limits_0p5.tcl). In latch_weak.spice the forward NMOS is 2 + 2 squares in
# series (1.0) and the forward PMOS 4 + 4 (2.0, weighted 1.0), and the feedback inverter of wfp and wfn um
# gives R0 = wfp/0.4 x 0.5 and R1 = wfn/0.45. wfp 0.392 and 0.408 give R0 0.49 and 0.51, wfn 0.2205 and
# 0.2295 give R1 0.49 and 0.51, and wfn 0.135 or wfp 0.24 keeps the other value at 0.30. The feedback is
# on in both phases of GATE, so it fights the transmission gate while GATE = 1.
test ratio0-inside {unclocked feedback, write of 0 at 0.49 against the limit 0.5: no finding} -body {
    set file [filled [case latch_weak.spice] {wfn 0.135 wfp 0.392}]
    list [run $file [case limits_0p5.tcl]] [ratios $file [case limits_0p5.tcl]]
} -result {{0 {}} {{x {{test 0.4900 0.3000}}}}}

test ratio0-past {unclocked feedback, write of 0 at 0.51 against the limit 0.5: one finding at x} -body {
    set file [filled [case latch_weak.spice] {wfn 0.135 wfp 0.408}]
    list [run $file [case limits_0p5.tcl]] [ratios $file [case limits_0p5.tcl]]
} -result {{1 {{x 0 test 0.510}}} {{x {{test 0.5100 0.3000}}}}}

test ratio1-inside {unclocked feedback, write of 1 at 0.49 against the limit 0.5: no finding} -body {
    set file [filled [case latch_weak.spice] {wfn 0.2205 wfp 0.24}]
    list [run $file [case limits_0p5.tcl]] [ratios $file [case limits_0p5.tcl]]
} -result {{0 {}} {{x {{test 0.3000 0.4900}}}}}

test ratio1-past {unclocked feedback, write of 1 at 0.51 against the limit 0.5: one finding at x} -body {
    set file [filled [case latch_weak.spice] {wfn 0.2295 wfp 0.24}]
    list [run $file [case limits_0p5.tcl]] [ratios $file [case limits_0p5.tcl]]
} -result {{1 {{x 1 test 0.510}}} {{x {{test 0.3000 0.5100}}}}}

test ratio-fight-named {a finding names the devices that fight and the clock state in which they do} -body {
    lindex [run_all [filled [case latch_weak.spice] {wfn 0.135 wfp 0.408}] [case limits_0p5.tcl]] 3
} -match regexp -result {(?n)^T QA\.RATIO x write of 0 at test while GATE=1: feedback PMOS X14 against forward NMOS X5 X7, 0\.510, over the limit 0\.500 of sg13_hv }

# CLOCK PHASES
# latch.spice's clocked feedback of 0.459 um NMOS and 0.816 um PMOS pairs is 0.51 on both sides, past
# the limit. Gated gn and gp it holds while GATE = 0 and is off whenever the transmission gate writes;
# gated gp and gn it is on with the transmission gate while GATE = 1, and x floats while GATE = 0.
test phase-opposite {a feedback clocked opposite to its writer: ratios printed, not judged, no finding} -body {
    set file [filled [case latch.spice] {wfn 0.459 wfp 0.816 fcn gn fcp gp}]
    lassign [run_all $file [case limits_0p5.tcl]] code rules - out
    list $code $rules [ratios $file [case limits_0p5.tcl]] \
        [regexp {(?n)^# ratio x \(loop x xb\): write of 0 0\.510 at test, not judged; write of 1 0\.510 at test, not judged; the feedback holds only while GATE=0 and the forward path writes only while GATE=1; limit 0\.500 \(sg13_hv\)} $out]
} -result {0 {} {{x {{test 0.5100 0.5100}}}} 1}

test phase-same {a feedback clocked in its writer's phase: judged, and QA.STATIC flags x} -body {
    set file [filled [case latch.spice] {wfn 0.459 wfp 0.816 fcn gp fcp gn}]
    lassign [run_all $file [case limits_0p5.tcl]] code rules ratios out
    list $code $rules $ratios [regexp {(?n)^# ratio x .*write of 0 0\.510 at test, fought while GATE=1;} $out]
} -result {1 {{QA.RATIO x} {QA.RATIO x} {QA.STATIC x}} {{x 0 test 0.510} {x 1 test 0.510}} 1}

# Forward PMOS X9 and feedback NMOS X17 on the one net gb: never on together, though the feedback is as
# strong as the write (1.0 on each side).
test phase-one-net {forward and feedback clock devices on one net, as in sg13g2_dlhq_1: not judged} -body {
    lassign [run_all [case c2mos_one_net.spice] [case limits_0p5.tcl]] code rules - out
    list $code $rules [ratios [case c2mos_one_net.spice] [case limits_0p5.tcl]] [regexp {not judged; the feedback holds only while GATE=0} $out]
} -result {0 {} {{x {{test 1.0000 1.0000}}}} 1}

# The transmission gate's NMOS is on the pin CLK; the feedback's NMOS on cp (CLK through two inverters)
# shares its phase, on cn it does not. The polarity decides, whatever the net.
test phase-two-nets {clock devices on two nets of one buffer chain, as in sg13g2_dfrbp_1: judged by polarity} -body {
    set same [filled [case two_nets.spice] {fcn cp fcp cn}]
    set opposite [filled [case two_nets.spice] {fcn cn fcp cp}]
    list [lrange [run_all $same [case limits_0p5.tcl]] 0 2] [lrange [run_all $opposite [case limits_0p5.tcl]] 0 2]
} -result {{1 {{QA.RATIO x} {QA.RATIO x} {QA.STATIC x}} {{x 0 test 1.000} {x 1 test 1.000}}} {0 {} {}}}

# WORST PICKS
# wfp 0.5 gives R0 = 1.25 x the weight (0.625 at hot, 0.375 at cold); wfn 0.18 gives R1 = 0.2 / the
# weight (0.400 at hot, 0.667 at cold). Each written value is past the limit at one corner only.
test worst-corner {the worst corner of each written value, whichever corner the limits file lists first} -body {
    set file [filled [case latch_weak.spice] {wfn 0.18 wfp 0.5}]
    list [run $file [case corners_hot_cold.tcl]] [run $file [case corners_cold_hot.tcl]]
} -result {{1 {{x 0 hot 0.625} {x 1 cold 0.667}}} {1 {{x 0 hot 0.625} {x 1 cold 0.667}}}}

# The narrow writer is 1.0 on each side (NMOS 2 + 2 squares, PMOS 4 + 4 weighted), the wide one 2.0,
# and the feedback inverter 0.6 on each side, so 0.6 against the narrow writer and 0.3 against the wide one.
test worst-writer {the weaker of two transmission gates onto x, whichever is listed first} -body {
    list [run [filled [case two_writers.spice] {n1 0.9 p1 1.6 n2 1.8 p2 3.2}] [case limits_0p5.tcl]] \
         [run [filled [case two_writers.spice] {n1 1.8 p1 3.2 n2 0.9 p2 1.6}] [case limits_0p5.tcl]]
} -result {{1 {{x 0 test 0.600} {x 1 test 0.600}}} {1 {{x 0 test 0.600} {x 1 test 0.600}}}}

# The gate NMOS of 4 squares in series with A's 4 squares is 2.0, with B's 4/3 squares 1.0, so the
# feedback PMOS of 0.6 gives 0.3 and 0.6; both pull-downs at once would give 0.26.
test worst-way {the narrower pull-down of a NOR2 writer, whichever input has it} -body {
    list [run [filled [case nor2_writer.spice] {wa 1.8 wb 0.6}] [case limits_0p5.tcl]] \
         [run [filled [case nor2_writer.spice] {wa 0.6 wb 1.8}] [case limits_0p5.tcl]]
} -result {{1 {{x 0 test 0.600}}} {1 {{x 0 test 0.600}}}}

# RESET_B
# The forward NMOS X9, X5 and the shorted X6 are 3 squares each (1.0) against the feedback PMOS 3 + 3
# weighted (0.75): 0.75, where X6 left out would give 0.5. The feedback NMOS holds the shorted X17 in
# series (1/3) against the forward PMOS 4 + 4 weighted (1.0): 0.3333, where X17 left out would give 0.5.
# The feedback holds while CLK = 1 and the transmission gate writes while CLK = 0, on cn and cp of one
# buffer chain: printed, not judged.
test reset-series {devices shorted by RESET_B = 1 stay in series} -body {
    list [ratios [case nand2_reset.spice] [case limits_0p5.tcl]] [run [case nand2_reset.spice] [case limits_0p5.tcl]]
} -result {{{m {{test 0.7500 0.3333}}}} {0 {}}}

# DEVICE FAMILIES
# In mixed_family.spice x is written and held by hv devices and xb by lv devices, each at 0.4 on both
# sides. Against hv 0.5 and lv 0.3, only xb is past its limit.
test family-per-node {a loop of hv and lv nodes: each node judged by its own family's limit} -body {
    set file [filled [case mixed_family.spice] {fb hv}]
    lassign [run_all $file [case limits_two_families.tcl]] code rules ratios out
    list $code $ratios [regexp {(?n)^# ratio x .*limit 0\.500 \(sg13_hv\)} $out] [regexp {(?n)^# ratio xb .*limit 0\.300 \(sg13_lv\)} $out]
} -result {1 {{xb 0 test 0.400} {xb 1 test 0.400}} 1 1}

test family-mixed-fight {an lv feedback against an hv writer: no swept limit, exit 2} -body {
    lassign [run_all [filled [case mixed_family.spice] {fb lv}] [case limits_two_families.tcl]] code - - out
    list $code [string match "*could not run: T: the fight at x mixes the device families sg13_hv and sg13_lv*" $out]
} -result {2 1}

test family-missing {an lv node and a limits file of hv alone: exit 2, naming the family} -body {
    lassign [run_all [filled [case mixed_family.spice] {fb hv}] [case limits_0p5.tcl]] code - - out
    list $code [string match "*could not run: T: xb is held by sg13_lv devices, a family with no limit*" $out]
} -result {2 1}

# LIMITS FILE
test limits-missing {a missing limits file exits 2} -body {
    refused [case nand2_reset.spice] [case no_such_limits.tcl]
} -result {2 1}

test limits-garbled {a syntax error, no ratio_limit, a non-numeric or negative limit, a bare limit, an odd pmos_weight, a zero weight, a family without weights, an unsafe command: exit 2} -body {
    set file [filled [case latch_weak.spice] {wfn 0.135 wfp 0.24}]
    set texts [list \
        "set ratio_limit \{sg13_hv 0.5\nset pmos_weight {sg13_hv {test 0.5}}" \
        "set pmos_weight {sg13_hv {test 0.5}}" \
        "set ratio_limit {sg13_hv 0.5x}\nset pmos_weight {sg13_hv {test 0.5}}" \
        "set ratio_limit {sg13_hv -0.5}\nset pmos_weight {sg13_hv {test 0.5}}" \
        "set ratio_limit 0.5\nset pmos_weight {sg13_hv {test 0.5}}" \
        "set ratio_limit {sg13_hv 0.5}\nset pmos_weight {sg13_hv {test 0.5 slow}}" \
        "set ratio_limit {sg13_hv 0.5}\nset pmos_weight {sg13_hv {test 0.5 slow 0}}" \
        "set ratio_limit {sg13_hv 0.5 sg13_lv 0.5}\nset pmos_weight {sg13_hv {test 0.5}}" \
        "exec true\nset ratio_limit {sg13_hv 0.5}\nset pmos_weight {sg13_hv {test 0.5}}"]
    set i 0
    lmap text $texts { refused $file [limits garbled[incr i] $text] }
} -result {{2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1}}

test limits-bounds {ratio_limit 0 or past 100 and a weight past 10 exit 2; 100 and 10 run} -body {
    set file [filled [case latch_weak.spice] {wfn 0.135 wfp 0.24}]
    lmap {name text} {
        zero {set ratio_limit {sg13_hv 0}
set pmos_weight {sg13_hv {test 0.5}}}
        high {set ratio_limit {sg13_hv 100.001}
set pmos_weight {sg13_hv {test 0.5}}}
        heavy {set ratio_limit {sg13_hv 0.5}
set pmos_weight {sg13_hv {test 10.001}}}
        edge {set ratio_limit {sg13_hv 100}
set pmos_weight {sg13_hv {test 10}}}
    } { refused $file [limits bounds_$name $text] }
} -result {{2 1} {2 1} {2 1} {0 0}}

test limits-nan {a ratio_limit or a weight of NaN: exit 2} -body {
    list [refused [case nand2_reset.spice] [limits nan_limit "set ratio_limit {sg13_hv NaN}\nset pmos_weight {sg13_hv {test 0.5}}"]] \
         [refused [case nand2_reset.spice] [limits nan_weight "set ratio_limit {sg13_hv 0.5}\nset pmos_weight {sg13_hv {test NaN}}"]]
} -result {{2 1} {2 1}}

# PASS DIRECTION
test pass-direction {the slave's feedback, reached through its transmission gate, writes no master node, as in sg13g2_dfrbp_1} -body {
    lmap entry [ratios [case master_slave_pass.spice] [case limits_0p5.tcl]] { lindex $entry 0 }
} -result {m s}

# REPORT
test report-lines {a ratio line for each written node with both values at every corner, and one for the loop nothing writes} -body {
    set out [exec [info nameofexecutable] [file join $root qa qa.tcl] -limits [case corners_hot_cold.tcl] [case two_loops.spice] T]
} -returnCodes error -match regexp -result {(?n)^# ratio x \(loop x xb\): write of 0 [0-9.]+ at hot, [0-9.]+ at cold, not judged; write of 1 [0-9.]+ at hot, [0-9.]+ at cold, not judged; the feedback holds only while GATE=0 and the forward path writes only while GATE=1; limit 0\.500 \(sg13_hv\); feedback clocked INV \(xb\) against .+
# ratio xb \(loop x xb\): write of 0 [0-9.]+ at hot, [0-9.]+ at cold, fought while GATE=1; write of 1 [0-9.]+ at hot, [0-9.]+ at cold, fought while GATE=1; limit 0\.500 \(sg13_hv\); feedback inverter \(x\) against transmission gate \(dn\)
# ratio: no stage off the loop k kb writes it
}

# JAMB LATCH
# Forward NMOS XND, XNT of 1.68/0.45 each in series (1.8667), forward PMOS XPD, XPT of 3.36/0.40 each in
# series (4.2, weighted). A feedback of 0.63 um (NMOS) and 0.84 um (PMOS) gives R0 = 2.1 x weight / 1.8667
# and R1 = 1.4 / (4.2 x weight): 0.5625 and 0.6667 at weight 0.5, 0.28125 and 1.3333 at 0.25.
test jamb-hand {QA's ratios of the filled test circuit equal the hand figures} -body {
    set file [filled [file join $root tests cases write_sweep jamb_latch.spice] {wfn 0.63 wfp 0.84}]
    exec [info nameofexecutable] [file join $root qa strength.tcl] $file JAMB half=0.5 quarter=0.25
} -result "ratio x half 0.562500 0.666667\nratio x quarter 0.281250 1.333333"

cleanupTests
file delete -force $scratch

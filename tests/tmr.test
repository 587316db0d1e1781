package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block tmr.tcl]

# SPOT
# Two rows of 210 sites of 480 from x 4800: R0 at y 6300, MX at y 12600
set rows {{4800 6300 R0 480 210} {4800 12600 MX 480 210}}

test tmr-spot {a cell's place is the row's origin plus its sites, in the row's orientation} -body {
    list [orvet::tmr::spot $rows 0 40 68640] [orvet::tmr::spot $rows 1 0 1920]
} -result {{24000 6300 R0} {4800 12600 MX}}

test tmr-spot-row-end {a cell that ends at the row's end fits, one site further does not} -body {
    list [orvet::tmr::spot $rows 0 67 68640] [catch {orvet::tmr::spot $rows 0 68 68640} why] $why
} -result {{36960 6300 R0} 1 {a cell of 143 sites at site 68 runs past the end of row 0 (210 sites)}}

test tmr-spot-no-row {a row under 0 or past the last fails} -body {
    list [catch {orvet::tmr::spot $rows -1 0 1920} a] $a [catch {orvet::tmr::spot $rows 2 0 1920} b] $b
} -result {1 {no row -1 (the block has 2)} 1 {no row 2 (the block has 2)}}

test tmr-spot-garbled {a row or site that is not an integer, a negative site or a width off the grid fails} -body {
    list [catch {orvet::tmr::spot $rows one 0 1920}] [catch {orvet::tmr::spot $rows 0 4.5 1920}] \
        [catch {orvet::tmr::spot $rows 0 -1 1920}] [catch {orvet::tmr::spot $rows 0 0 1921}]
} -result {1 1 1 1}

# CHECK
# Instances are {name master x y width orient status}; HVTMRDFF at 24000 in row 18900
set tmr {T HVTMRDFF 24000 18900 68640 R0 FIRM}
proc check {insts} { orvet::tmr::check $insts T HVTMRDFF 24000 18900 R0 HVTAP }

test tmr-check-clean {HVTMRDFF in place between abutted taps passes} -body {
    check [list {A HVTAP 22080 18900 1920 R0 LOCKED} $tmr {B HVTAP 92640 18900 1920 R0 LOCKED}]
} -result {}

test tmr-check-locked {LOCKED counts as fixed too} -body {
    check [list {T HVTMRDFF 24000 18900 68640 R0 LOCKED}]
} -result {}

test tmr-check-tap-left {a tap that ends one unit inside the left edge fails} -body {
    check [list {A HVTAP 22081 18900 1920 R0 LOCKED} $tmr]
} -result {{A (HVTAP at 22081) overlaps T}}

test tmr-check-tap-right {a tap that starts one unit inside the right edge fails} -body {
    check [list $tmr {B HVTAP 92639 18900 1920 R0 LOCKED}]
} -result {{B (HVTAP at 92639) overlaps T}}

test tmr-check-tap-inside {a tap wholly inside fails} -body {
    check [list $tmr {C HVTAP 56640 18900 1920 R0 LOCKED}]
} -result {{C (HVTAP at 56640) overlaps T}}

test tmr-check-tap-other-row {a tap of another row does not count} -body {
    check [list $tmr {C HVTAP 56640 12600 1920 MX LOCKED}]
} -result {}

test tmr-check-moved {a move of one unit in x or y fails, in either direction} -body {
    list [check {{T HVTMRDFF 24001 18900 68640 R0 FIRM}}] [check {{T HVTMRDFF 23999 18900 68640 R0 FIRM}}] \
        [check {{T HVTMRDFF 24000 18901 68640 R0 FIRM}}]
} -result {{{T is at (24001, 18900), not (24000, 18900)}} {{T is at (23999, 18900), not (24000, 18900)}} {{T is at (24000, 18901), not (24000, 18900)}}}

test tmr-check-flipped {another orientation fails} -body {
    check {{T HVTMRDFF 24000 18900 68640 MY FIRM}}
} -result {{T is MY, not R0}}

test tmr-check-not-fixed {PLACED fails} -body {
    check {{T HVTMRDFF 24000 18900 68640 R0 PLACED}}
} -result {{T is PLACED, not FIRM}}

test tmr-check-master {another master under the name fails} -body {
    check {{T HVDFFR 24000 18900 68640 R0 FIRM}}
} -result {{T is HVDFFR, not HVTMRDFF}}

test tmr-check-missing {a missing instance, or none at all, fails} -body {
    list [check {{A HVTAP 22080 18900 1920 R0 LOCKED}}] [check {}]
} -result {{{T not found}} {{T not found}}}

test tmr-check-twice {an instance named twice fails} -body {
    check [list $tmr $tmr]
} -result {{T appears 2 times}}

test tmr-check-garbled {a record of six fields, or with a coordinate that is not an integer, fails} -body {
    list [check {{T HVTMRDFF 24000 18900 68640 R0}}] [check {{T HVTMRDFF 24000.5 18900 68640 R0 FIRM}}]
} -result {{{unreadable instance record: T HVTMRDFF 24000 18900 68640 R0}} {{unreadable instance record: T HVTMRDFF 24000.5 18900 68640 R0 FIRM}}}

# FARTHEST
test tmr-farthest-middle {the worst point is the middle of the widest gap between ties} -body {
    list [orvet::tmr::farthest {{0 10} {50 60} {100 120}} {{5 115}}] \
        [orvet::tmr::farthest {{0 10} {40 50} {100 110}} {{5 105}}]
} -result {{20.0 30.0} {25.0 75.0}}

test tmr-farthest-order {the order of ties and spans does not matter} -body {
    list [orvet::tmr::farthest {{100 120} {0 10} {50 60}} {{70 78} {5 45}}] \
        [orvet::tmr::farthest {{50 60} {0 10} {100 120}} {{5 45} {70 78}}]
} -result {{20.0 30.0} {20.0 30.0}}

test tmr-farthest-worst {of two spans the farther point wins, in either order} -body {
    list [orvet::tmr::farthest {{0 10}} {{12 20} {30 41}}] [orvet::tmr::farthest {{0 10}} {{30 41} {12 20}}]
} -result {{31 41} {31 41}}

test tmr-farthest-end {a span past the last tie is judged at its end} -body {
    orvet::tmr::farthest {{0 10}} {{2 40}}
} -result {30 40}

test tmr-farthest-outside {a middle outside every span does not count} -body {
    orvet::tmr::farthest {{0 10} {50 60}} {{12 20} {55 58}}
} -result {10 20}

test tmr-farthest-empty {no span gives 0; spans with no tie fail} -body {
    list [orvet::tmr::farthest {{0 10}} {}] [catch {orvet::tmr::farthest {} {{0 10}}} why] $why
} -result {{0 {}} 1 {no tie}}

test tmr-farthest-garbled {a span of one number, a word or with its ends reversed fails} -body {
    list [catch {orvet::tmr::farthest {{0}} {{1 2}}} a] $a [catch {orvet::tmr::farthest {{0 1}} {{x 2}}}] \
        [catch {orvet::tmr::farthest {{0 1}} {{3 2}}} b] $b
} -result {1 {unreadable span: 0} 1 1 {unreadable span: 3 2}}

# REACH
# Ties of 680 from 620 in a 1920 tap; a 10000 cell with ties at 620 to 1300 and 9000 to 9680
set ties {HVTAP {{620 1300}} BIG {{620 1300} {9000 9680}}}
proc reach {insts} { orvet::tmr::reach $insts $::ties 120 {HVTAP HVFILL} }

test tmr-reach-row {each row gives its farthest Activ; taps and fill hold none} -body {
    reach {{E HVTAP 0 0 1920 R0 LOCKED} {I INV 1920 0 1440 R0 PLACED} {F HVFILL 3360 0 480 R0 PLACED}
           {E2 HVTAP 3840 0 1920 MY LOCKED} {B BIG 0 6300 10000 R0 FIRM}}
} -result {{0 1580.0 2880.0} {6300 3850.0 5150.0}}

test tmr-reach-mirrored {a cell flipped left to right has its ties mirrored} -body {
    list [reach {{B BIG 0 0 10000 R0 FIRM} {T HVTAP 10000 0 1920 R0 LOCKED}}] \
        [reach {{B BIG 0 0 10000 MY FIRM} {T HVTAP 10000 0 1920 R0 LOCKED}}]
} -result {{{0 3850.0 5150.0}} {{0 3850.0 4850.0}}}

test tmr-reach-untied {a row with Activ and no tie fails} -body {
    reach {{I INV 0 0 1440 R0 PLACED}}
} -returnCodes error -result {row at y 0: no tie}

# LATCHUP
test tmr-latchup-limit {a row at the limit passes, one just past fails} -body {
    list [orvet::tmr::latchup {{18.90 20.0 33.12}} 20.0] [orvet::tmr::latchup {{18.90 20.005 33.12}} 20.0]
} -result {{} {{row at y 18.90: Activ at x 33.12 lies 20.005 from a tie, over 20.0}}}

test tmr-latchup-rows {every row over the limit is named, whatever its place in the list} -body {
    list [orvet::tmr::latchup {{0 21 5} {6.3 12 5} {12.6 22 7}} 20] [orvet::tmr::latchup {{12.6 22 7} {0 21 5}} 20]
} -result {{{row at y 0: Activ at x 5 lies 21 from a tie, over 20} {row at y 12.6: Activ at x 7 lies 22 from a tie, over 20}} {{row at y 12.6: Activ at x 7 lies 22 from a tie, over 20} {row at y 0: Activ at x 5 lies 21 from a tie, over 20}}}

test tmr-latchup-garbled {a distance that is not a number fails} -body {
    orvet::tmr::latchup {{0 far 5}} 20
} -result {{row at y 0: unreadable distance far}}

# DBU
test tmr-dbu {um to database units, rounded; a word fails} -body {
    list [orvet::tmr::dbu 19.34 1000] [orvet::tmr::dbu 0.6205 2000] [catch {orvet::tmr::dbu 1,30 1000}]
} -result {19340 1241 1}

# OPENROAD
# A probe design of one HVINV_X1 and one HVTMRDFF on block/full's floorplan, from the committed LEF
set netlist [makeFile {module probe (input a, input clk, input rst_n, output y, output q);
    HVINV_X1 u_inv (.A(a), .Y(y));
    HVTMRDFF u_tmr (.CLK(clk), .D(a), .RESET_B(rst_n), .Q(q));
endmodule} probe.v]

# Runs BODY in OpenROAD after the floorplan; returns its lines that start with "RESULT".
proc probe {body} {
    set script [makeFile "" probe.tcl]
    set f [open $script w]
    puts $f [list read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef]
    foreach lef {orvet_hv_site HVTAP HVINV_X1 HVTMRDFF} {
        puts $f [list read_lef [file join $::root lef $lef.lef]]
    }
    puts $f [list read_verilog $::netlist]
    puts $f "link_design probe"
    puts $f "initialize_floorplan -die_area {0 0 110.40 44.10} -core_area {4.80 6.30 105.60 37.80} -site HvSite"
    foreach file {block/tmr.tcl tech/row.tcl tech/rowcheck.tcl} {
        puts $f [list source [file join $::root $file]]
    }
    puts $f {proc taps {} {
        tapcell -distance [expr {[orvet::row::get tap_pitch] / 2.0}] -tapcell_master HVTAP -endcap_master HVTAP \
            -tap_prefix TAP_ -endcap_prefix ENDCAP_
    }}
    puts $f {proc row_taps {y} {
        set xs {}
        foreach inst [orvet::tmr::instances 1] {
            lassign $inst - master x inst_y
            if {$master eq "HVTAP" && $inst_y == $y} {
                lappend xs $x
            }
        }
        return [lsort -integer $xs]
    }}
    puts $f $body
    close $f
    catch {exec openroad -exit -no_init -no_splash $script 2>@1} out
    return [lsearch -all -inline -regexp [split $out \n] {^RESULT}]
}

set ties {0.62 1.30 19.34 20.02 46.22 46.90 67.34 68.02}

test tmr-or-unplaced {with HVTMRDFF unplaced, tapcell puts taps where its span would be} -body {
    probe {
        taps
        puts "RESULT [row_taps 18900]"
    }
} -result {{RESULT 4800 22080 56640 91200 103680}}

test tmr-or-placed {FIRM before tapcell, HVTMRDFF keeps its span free of taps and passes the check} -body {
    probe [string map [list TIES $ties] {
        puts "RESULT [orvet::tmr::place u_tmr HVTMRDFF 2 40]"
        taps
        puts "RESULT [row_taps 18900]"
        puts "RESULT [catch {orvet::tmr::check_placed u_tmr 2 40 {TIES}} why] $why"
    }]
} -result {{RESULT 24000 18900 R0} {RESULT 4800 22080 92640 103680} {RESULT 0 }}

# OpenDB refuses to move a FIRM instance (ODB-0359), so the probe makes it PLACED first.
test tmr-or-moved {made PLACED and moved one site to the right after tapcell, HVTMRDFF fails the check} -body {
    probe [string map [list TIES $ties] {
        orvet::tmr::place u_tmr HVTMRDFF 2 40
        taps
        set inst [[ord::get_db_block] findInst u_tmr]
        $inst setPlacementStatus PLACED
        $inst setLocation 24480 18900
        puts "RESULT [catch {orvet::tmr::check_placed u_tmr 2 40 {TIES}} why] $why"
    }]
} -match glob -result {{RESULT 1 orvet tmr: u_tmr is at (24480, 18900), not (24000, 18900); u_tmr is PLACED, not FIRM; TAP_TAPCELL_ROW_2_* (HVTAP at 92640) overlaps u_tmr}}

test tmr-or-untapped {a cell 48 um from the nearest tie fails the check} -body {
    probe [string map [list TIES $ties] {
        orvet::tmr::place u_tmr HVTMRDFF 2 40
        taps
        place_inst -name u_inv -location {52.80 12.60} -orientation MX -status FIRM
        foreach x {39360 73920} {
            foreach inst [[ord::get_db_block] getInsts] {
                if {[[$inst getMaster] getName] eq "HVTAP" && [[$inst getBBox] yMin] == 12600
                        && [[$inst getBBox] xMin] == $x} {
                    odb::dbInst_destroy $inst
                }
            }
        }
        puts "RESULT [catch {orvet::tmr::check_placed u_tmr 2 40 {TIES}} why] $why"
    }]
} -match glob -result {{RESULT 1 orvet tmr: row at y 12.6: Activ at x 54.12 lies 48.02 from a tie, over 20.0}}

test tmr-or-refused {a missing instance, another master, no such row, a span past the row and an overlap fail} -body {
    probe {
        foreach args {{u_none HVTMRDFF 2 40} {u_inv HVTMRDFF 2 40} {u_tmr HVTMRDFF 5 40} {u_tmr HVTMRDFF 2 68}} {
            puts "RESULT [catch {orvet::tmr::place {*}$args} why] $why"
        }
        place_inst -name u_inv -location {52.80 18.90} -status FIRM
        puts "RESULT [catch {orvet::tmr::place u_tmr HVTMRDFF 2 40} why] $why"
        puts "RESULT [[[ord::get_db_block] findInst u_tmr] getPlacementStatus]"
    }
} -result {{RESULT 1 orvet::tmr::place: no instance u_none} {RESULT 1 orvet::tmr::place: u_inv is HVINV_X1, not HVTMRDFF} {RESULT 1 orvet::tmr::place: u_tmr: no row 5 (the block has 5)} {RESULT 1 orvet::tmr::place: u_tmr: a cell of 143 sites at site 68 runs past the end of row 2 (210 sites)} {RESULT 1 orvet::tmr::place: u_tmr at site 40 of row 2 overlaps u_inv} {RESULT NONE}}

test tmr-or-check-garbled {the check fails on an odd list of tie ends, a tie end that is no number and a missing instance} -body {
    probe {
        orvet::tmr::place u_tmr HVTMRDFF 2 40
        taps
        foreach args {{u_tmr 2 40 {0.62 1.30 19.34}} {u_tmr 2 40 {0.62 1,30}} {u_none 2 40 {0.62 1.30}}} {
            puts "RESULT [catch {orvet::tmr::check_placed {*}$args} why] $why"
        }
    }
} -result {{RESULT 1 orvet tmr: the ties must be pairs of um, not '0.62 1.30 19.34'} {RESULT 1 orvet tmr: 1,30 is not a length in um} {RESULT 1 orvet tmr: no instance u_none}}

cleanupTests

# Tests of benches/dffr_clear.sp's measures: the cell is replaced by a hand-made waveform on q with a
# known peak, and the figures the bench prints are read back.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches dffr_clear.sp]

# The bench with Xdut replaced by LINE, at VDD = vdd; returns {name value ...} of what ngspice printed.
proc run_bench {line {vdd 3.3}} {
    set f [open $::bench]
    set lines [split [read $f] \n]
    close $f
    set found [lsearch -all -regexp $lines {^Xdut }]
    if {[llength $found] != 1} { error "the bench has [llength $found] Xdut lines" }
    set lines [lreplace $lines $found $found $line]
    set lines [linsert $lines 1 ".param vdd=$vdd"]
    set dir [makeDirectory clear_bench_[incr ::runs]]
    set deck [file join $dir bench.sp]
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
    catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} out
    set figures {}
    foreach row [split $out \n] {
        if {[regexp {^([a-z_]+)\s*=\s*([-+0-9.eE]+)} $row - name value]} { dict set figures $name $value }
    }
    return $figures
}
proc near {a b} { expr {abs($a - $b) <= 1e-4 * max(1.0, abs($b))} }
proc peak_of {points {vdd 3.3}} {
    set figures [run_bench "Vq q 0 pwl($points)" $vdd]
    list [dict get $figures q_peak] [dict get $figures q_peak_pct]
}

test clear-peak {a triangle of 0.5 V at 47.3 ns gives q_peak 0.5 V and 15.15% of 3.3 V} -body {
    lassign [peak_of "0 0 47n 0 47.3n 0.5 47.6n 0 120n 0"] peak pct
    list [near $peak 0.5] [near $pct [expr {50.0 / 3.3}]]
} -result {1 1}

test clear-limit {peaks of 9.9% and 10.1% of VDD print on either side of 10%} -body {
    lassign [peak_of "0 0 30n 0 30.2n 0.3267 30.4n 0 120n 0"] - below
    lassign [peak_of "0 0 30n 0 30.2n 0.3333 30.4n 0 120n 0"] - above
    list [expr {$below < 10}] [expr {$above > 10}] [near $below 9.9] [near $above 10.1]
} -result {1 1 1 1}

test clear-slow-supply {the share is of the corner's VDD: 0.3 V at 3.0 V is 10%} -body {
    lassign [peak_of "0 0 30n 0 30.2n 0.3 30.4n 0 120n 0" 3.0] peak pct
    near $pct 10.0
} -result 1

test clear-greatest {of two pulses the higher counts, in either order} -body {
    lassign [peak_of "0 0 20n 0 20.2n 0.2 20.4n 0 60n 0 60.2n 0.4 60.4n 0 120n 0"] first
    lassign [peak_of "0 0 20n 0 20.2n 0.4 20.4n 0 60n 0 60.2n 0.2 60.4n 0 120n 0"] second
    list [near $first 0.4] [near $second 0.4]
} -result {1 1}

test clear-ends {a peak at the first instant, or the last before RESET_B rises, counts} -body {
    lassign [peak_of "0 0.25 0.2n 0 120n 0"] start
    lassign [peak_of "0 0 104.6n 0 104.8n 0.35 105n 0 120n 0"] end
    list [near $start 0.25] [near $end 0.35]
} -result {1 1}

test clear-after-release {a peak after RESET_B rises is not counted, and Q at 118 ns is the release figure} -body {
    set figures [run_bench "Vq q 0 pwl(0 0 106n 0 106.2n 0.9 106.4n 0 111n 0 111.2n 3.3 120n 3.3)"]
    list [near [dict get $figures q_peak] 0] [near [dict get $figures q_release_pct] 100]
} -result {1 1}

test clear-undriven {an undriven Q has no peak but a release figure of 0, which its spec row fails} -body {
    set figures [run_bench "Vq other 0 0"]
    list [dict get $figures q_peak_pct] [dict get $figures q_release_pct]
} -result {0 0}

cleanupTests

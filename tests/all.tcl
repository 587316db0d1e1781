# Runs every tests/*.test, qa/tests/*.test and seu/tests/*.test file in its own tclsh and fails if any test fails or a
# file ends without its tcltest summary. Usage: tclsh tests/all.tcl
set here [file dirname [file normalize [info script]]]
set failed 0
set files [lsort [glob -directory $here *.test]]
foreach dir {qa seu} {
    lappend files {*}[lsort [glob -directory [file join [file dirname $here] $dir tests] *.test]]
}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} out]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out - total passed skipped fails]} {
        puts "FAIL [file tail $file]: no tcltest summary"
        incr failed
    } elseif {$fails > 0 || $skipped > 0 || $total == 0} {
        puts "FAIL [file tail $file]: $fails failed, $skipped skipped of $total"
        incr failed
    }
}
if {$failed} { puts "unit tests: $failed file(s) failed"; exit 1 }
puts "unit tests: all passed"

# Runs the listed misses of tests/cases/qa/misses.tsv and prints, for each, whether QA still answers
# wrongly. A listed miss does not fail; a case that can no longer be read does.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set f [open [file join $root tests cases qa misses.tsv]]
set rows [lmap line [split [read $f] \n] { expr {[string match #* $line] || [string trim $line] eq "" ? [continue] : $line} }]
close $f
set status 0
foreach row $rows {
    lassign [split $row \t] netlist cell expected reason
    set file [file join $root tests cases qa $netlist]
    if {![file isfile $file]} { puts "FAIL $netlist: no such file"; set status 1; continue }
    catch {exec [info nameofexecutable] [file join $root qa qa.tcl] $file $cell 2>@1} out
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    set last [lindex $lines end]
    if {$last eq $expected} {
        puts "QA now right on $netlist ($expected): take it off the list of misses"
    } else {
        puts "listed miss $netlist: QA gives '$last', right is '$expected': $reason"
    }
}
exit $status

# QA over the extracted netlists of the own cells, for the qa_own bench: each finding, then the total
# as "findings = N". Exit 2 where any cell could not be checked.
#   tclsh qa/own.tcl HVINV_X1 build/extracted/HVINV_X1.spice HVDLAT build/extracted/HVDLAT.spice ...
source [file join [file dirname [file normalize [info script]]] qa.tcl]

if {![llength $argv] || [llength $argv] % 2} {
    puts stderr "usage: tclsh qa/own.tcl CELL NETLIST ..."
    exit 2
}
set total 0
foreach {cell file} $argv {
    if {[catch {qa::check $file $cell} result]} {
        puts stderr "qa: $result"
        exit 2
    }
    lassign $result lines findings
    foreach line $lines {
        if {![string match #* $line]} { puts $line }
    }
    incr total $findings
}
puts "findings = $total"

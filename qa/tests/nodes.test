# Storage nodes that the structure finder gives on the clean build (build/extracted) against those
# read from the schematics in tests/cases/qa/nodes.tsv, for every own and kit cell that QA reads.
# Magic writes some kit net names in lower case, so names are compared without case.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root qa qa.tcl]

set f [open [file join $root tests cases qa nodes.tsv]]
set rows [lmap line [split [read $f] \n] { expr {[string match #* $line] || [string trim $line] eq "" ? [continue] : $line} }]
close $f

test nodes-table {the table has a header and a row for each of the 8 own and 16 kit cells} -body {
    list [lindex $rows 0] [llength [lrange $rows 1 end]]
} -result [list "cell\tcount\tnodes\tcopies\tloops" 24]

foreach row [lrange $rows 1 end] {
    lassign [split $row \t] cell count nodes copies
    set expected [lsort [string tolower [expr {$nodes eq "-" ? "" : [split $nodes ,]}]]]
    set expected_copies [lsort [lmap copy [expr {$copies eq "-" ? "" : [split $copies {;}]}] { lsort [string tolower [split $copy ,]] }]]
    test nodes-$cell "storage nodes of $cell: $count, and its copies" -body {
        set structure [qa::structure::find [qa::netlist::parse [file join $root build extracted $cell.spice] $cell]]
        set found [lsort [string tolower [dict get $structure storage]]]
        set found_copies [lsort [lmap copy [dict get $structure copies] { lsort [string tolower $copy] }]]
        list [llength $found] $found $found_copies
    } -result [list $count $expected $expected_copies]
}

cleanupTests

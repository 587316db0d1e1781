# Tests of orvet::draw::fixed_dates (tech/draw.tcl): every BGNLIB and BGNSTR date becomes
# 1970-01-01 00:00:00, other records are left alone, and a garbled or missing file is an error.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech row.tcl]
source [file join $root tech rowcheck.tcl]
source [file join $root tech draw.tcl]

# A GDS record: length, type, then 16-bit words.
proc record {type words} {
    binary format SuSuSu* [expr {4 + 2 * [llength $words]}] $type $words
}
proc write_gds {path bytes} {
    set f [open $path wb]
    puts -nonewline $f $bytes
    close $f
}
proc read_words {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    binary scan $data Su* words
    return $words
}
set now {2026 12 19 19 8 21 2026 12 19 19 8 21}
set fixed {70 1 1 0 0 0 70 1 1 0 0 0}
set dir [makeDirectory gds_dates]

test dates-fixed {library and structure dates are fixed, the rest is kept} -body {
    set path [file join $dir two.gds]
    write_gds $path [join [list [record 0x0002 {3}] [record 0x0102 $now] [record 0x0502 $now] \
                                [record 0x0d02 {8}] [record 0x0700 {}] [record 0x0400 {}]] ""]
    orvet::draw::fixed_dates $path
    read_words $path
} -result [list 6 2 3 28 258 {*}$fixed 28 1282 {*}$fixed 6 3330 8 4 1792 4 1024]

test dates-same {two files written at different times become equal} -body {
    set a [file join $dir a.gds]
    set b [file join $dir b.gds]
    write_gds $a [join [list [record 0x0102 $now] [record 0x0400 {}]] ""]
    write_gds $b [join [list [record 0x0102 {2027 1 2 3 4 5 2027 1 2 3 4 5}] [record 0x0400 {}]] ""]
    orvet::draw::fixed_dates $a
    orvet::draw::fixed_dates $b
    expr {[read_words $a] eq [read_words $b]}
} -result 1

test dates-garbled {a record shorter than its header is an error} -body {
    set path [file join $dir bad.gds]
    write_gds $path [binary format SuSu 2 0x0102]
    orvet::draw::fixed_dates $path
} -returnCodes error -match glob -result {*a GDS record of length 2 at byte 0,*}

test dates-cut {a date record cut off by the end of the file is an error, and the file is unchanged} -body {
    set path [file join $dir cut.gds]
    set bytes [string range [record 0x0102 $now] 0 15]
    write_gds $path $bytes
    set failed [catch {orvet::draw::fixed_dates $path} message]
    set f [open $path rb]
    set after [read $f]
    close $f
    list $failed [string match "*length 28 at byte 0, in a file of 16 bytes" $message] [expr {$after eq $bytes}]
} -result {1 1 1}

test dates-missing {a missing file is an error} -body {
    orvet::draw::fixed_dates [file join $dir no_such.gds]
} -returnCodes error -match glob -result {couldn't open*}

removeDirectory gds_dates
cleanupTests

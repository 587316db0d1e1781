# Tests of orvet::draw::with_hints (tech/draw.tcl): the MASKHINTS lines that Magic leaves empty in
# a .mag get their rectangles in the file's units, and a .mag without such a line is an error.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech row.tcl]
source [file join $root tech rowcheck.tcl]
source [file join $root tech draw.tcl]

set hints {THKOX {0 0 1.44 6.30} PSD {0 2.52 1.44 5.51}}
set head "magic\ntech ihp-sg13g2\n"
set props "<< properties >>\nstring LEFclass CORE\nstring MASKHINTS_PSD\nstring MASKHINTS_THKOX\n<< end >>\n"

test hints-half-lambda {with magscale 1 2 the values are in 0.005 um} -body {
    set text [orvet::draw::with_hints "${head}magscale 1 2\n$props" $hints]
    regexp -all -inline -line {^string MASKHINTS_.*$} $text
} -result {{string MASKHINTS_PSD 0 504 288 1102} {string MASKHINTS_THKOX 0 0 288 1260}}

test hints-lambda {without magscale the values are in 0.01 um} -body {
    set text [orvet::draw::with_hints "$head$props" $hints]
    regexp -all -inline -line {^string MASKHINTS_.*$} $text
} -result {{string MASKHINTS_PSD 0 252 144 551} {string MASKHINTS_THKOX 0 0 144 630}}

test hints-kept {the rest of the file is left as it was} -body {
    set text [orvet::draw::with_hints "$head$props" $hints]
    regsub -all -line {^(string MASKHINTS_\w+).*$} $text {\1} back
    expr {$back eq "$head$props"}
} -result 1

test hints-missing {a .mag with no MASKHINTS_PSD line is an error} -body {
    orvet::draw::with_hints "$head<< properties >>\nstring MASKHINTS_THKOX\n<< end >>\n" $hints
} -returnCodes error -result {the .mag has no MASKHINTS_PSD line to fill}

cleanupTests

# Tests of orvet::draw::port_layers (tech/draw.tcl): the LAYERs of a PIN's PORT that are not kept move
# into OBS, shapes are neither lost nor added, and a LEF that it cannot read is an error. Then
# orvet::draw::add_obstructions, and HVTMRDFF's LEF.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech row.tcl]
source [file join $root tech rowcheck.tcl]
source [file join $root tech draw.tcl]

set pin {  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.1 0.1 0.2 0.2 ;
      LAYER Metal1 ;
        RECT 1 1 2 2 ;
      LAYER Metal2 ;
        RECT 3 3 4 4 ;
      LAYER Metal3 ;
        RECT 5 5 6 6 ;
    END
  END A}
set obs {  OBS
      LAYER Metal1 ;
        RECT 7 7 8 8 ;
  END}
proc macro {body} { return "VERSION 5.7 ;\nMACRO X\n  CLASS CORE ;\n$body\nEND X\nEND LIBRARY\n" }

test ports-moved {Metal2 and Metal3 leave the PORT and open the OBS} -body {
    orvet::draw::port_layers [macro "$pin\n$obs"] {GatPoly Metal1}
} -result [macro {  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.1 0.1 0.2 0.2 ;
      LAYER Metal1 ;
        RECT 1 1 2 2 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 3 3 4 4 ;
      LAYER Metal3 ;
        RECT 5 5 6 6 ;
      LAYER Metal1 ;
        RECT 7 7 8 8 ;
  END}]

test ports-new-obs {a macro without OBS gets one before its END} -body {
    set text [orvet::draw::port_layers [macro $pin] {Metal1}]
    list [regexp -all {\mRECT\M} $text] [regexp {  END A\n  OBS\n      LAYER GatPoly ;\n        RECT 0.1 0.1 0.2 0.2 ;\n      LAYER Metal2 ;} $text] \
        [regexp {RECT 5 5 6 6 ;\n  END\nEND X\n} $text]
} -result {4 1 1}

test ports-all-kept {keeping every layer leaves the text as it was} -body {
    set text [macro "$pin\n$obs"]
    expr {[orvet::draw::port_layers $text {GatPoly Metal1 Metal2 Metal3}] eq $text}
} -result 1

test ports-empty {a PORT that keeps no shape is an error} -body {
    orvet::draw::port_layers [macro $pin] {Metal4}
} -returnCodes error -result {PIN A keeps no shape on Metal4}

test ports-polygon {a PORT line other than LAYER, RECT or END is an error} -body {
    orvet::draw::port_layers [macro [string map {{RECT 3 3 4 4 ;} {POLYGON 3 3 4 3 4 4 ;}} $pin]] {Metal1}
} -returnCodes error -result {PIN A: a PORT line that is not LAYER, RECT or END: POLYGON 3 3 4 3 4 4 ;}

test ports-cut {a LEF that ends inside a PIN is an error} -body {
    orvet::draw::port_layers [join [lrange [split $pin \n] 0 8] \n] {Metal1}
} -returnCodes error -result {the LEF ends inside PIN A}

test ports-no-end {shapes to move with no END of the macro is an error} -body {
    orvet::draw::port_layers "MACRO X\n$pin\n" {Metal1}
} -returnCodes error -result {the LEF has no END of its macro to put the moved shapes before}

test ports-hvtmrdff {lef/HVTMRDFF.lef: every PORT shape is on GatPoly or Metal1} -body {
    set f [open [file join $root lef HVTMRDFF.lef]]
    set text [read $f]
    close $f
    set layers {}
    foreach {- body} [regexp -all -inline {PORT\n(.*?)\n    END} $text] {
        lappend layers {*}[regexp -all -inline {LAYER \S+} $body]
    }
    lsort -unique $layers
} -result {{LAYER GatPoly} {LAYER Metal1}}

test obstructions-into-obs {obstructions join the macro's OBS} -body {
    orvet::draw::add_obstructions [macro $obs] {Metal3 0 0 68.64 1.37}
} -result [macro {  OBS
      LAYER Metal3 ;
        RECT 0.000 0.000 68.640 1.370 ;
      LAYER Metal1 ;
        RECT 7 7 8 8 ;
  END}]

test obstructions-new-obs {a macro without OBS gets one before its END} -body {
    orvet::draw::add_obstructions [macro $pin] {Metal3 0 0 1 1 Metal2 2 2 3 3}
} -result [macro "$pin\n  OBS\n      LAYER Metal3 ;\n        RECT 0.000 0.000 1.000 1.000 ;\n      LAYER Metal2 ;\n        RECT 2.000 2.000 3.000 3.000 ;\n  END"]

test obstructions-no-macro {a LEF with no macro is an error} -body {
    orvet::draw::add_obstructions "VERSION 5.7 ;\nEND LIBRARY\n" {Metal3 0 0 1 1}
} -returnCodes error -result {the LEF has no macro to take the obstructions}

test obstructions-hvtmrdff {lef/HVTMRDFF.lef: Metal3 is obstructed from the cell's foot to 1.37 um, under RESET_B's track} -body {
    set f [open [file join $root lef HVTMRDFF.lef]]
    set text [read $f]
    close $f
    regexp {\n  OBS\n      LAYER Metal3 ;\n        RECT ([^;]*);} $text - rect
    string trim $rect
} -result {0.000 0.000 68.640 1.370}

cleanupTests

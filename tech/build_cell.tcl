# Build one row cell in Magic: check the row, draw the cell from cells/CELL/CELL.tcl, and write
# build/mag/CELL.mag, build/gds/CELL.gds and build/lef/CELL.lef.
# With ORVET_AS=NAME, the cell is written as build/mag/NAME.mag alone, a subcell of a larger cell.
# Run: ORVET_CELL=CELL magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tech/build_cell.tcl
# Any error, a row that breaks a rule included, ends Magic with exit code 1.

if {[catch {
    random seed 20261219
    set root [file dirname [file dirname [file normalize [info script]]]]
    set cell $::env(ORVET_CELL)
    source [file join $root tech row.tcl]
    source [file join $root tech rowcheck.tcl]
    set faults [orvet::rowcheck::check $orvet::row::row [orvet::rowcheck::kit_rules] [orvet::rowcheck::lef_pitches]]
    if {[llength $faults]} { error "tech/row.tcl breaks the kit's rules:\n[join $faults \n]" }
    source [file join $root tech draw.tcl]
    drc off
    source [file join $root cells $cell $cell.tcl]
    foreach folder {mag gds lef} { file mkdir [file join $root build $folder] }
    if {[info exists ::env(ORVET_AS)]} {
        orvet::draw::finish_subcell [file join $root build mag] $::env(ORVET_AS)
    } else {
        orvet::draw::finish [file join $root build mag] [file join $root build gds] [file join $root build lef]
    }
} problem]} {
    puts stderr "build_cell: $problem"
    exit 1
}
quit -noprompt

# Tests of tech/row.tcl against the kit's rules (tech/rowcheck.tcl).
# The committed row is clean; for each rule, a row whose number sits at the limit does not break
# that rule, and one 0.005 um (one grid step) or one site past it does.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech row.tcl]
source [file join $root tech rowcheck.tcl]
set rules [orvet::rowcheck::kit_rules]
set pitches [orvet::rowcheck::lef_pitches]

# The rules broken by the committed row with KEY set to VALUE.
proc broken {key value} {
    set row [dict replace $orvet::row::row $key $value]
    set names {}
    foreach line [orvet::rowcheck::check $row $::rules $::pitches] {
        lappend names [lindex [split $line :] 0]
    }
    return [lsort -unique $names]
}
proc breaks {rule key value} { expr {$rule in [broken $key $value]} }

test row-clean {the committed row breaks no rule} -body {
    orvet::rowcheck::check $orvet::row::row $rules $pitches
} -result {}

# rule key value-at-the-limit value-just-past
foreach {rule key inside past} {
    M1.a   rail_width     0.16          0.155
    TGO.a  n_band         {0.27 1.56}   {0.265 1.56}
    TGO.a  p_band         {3.16 6.03}   {3.16 6.035}
    TGO.a  ptap_band      {0.27 0.70}   {0.265 0.70}
    TGO.a  ntap_band      {5.55 6.03}   {5.55 6.035}
    TGO.f  tgo_band       {0.00 0.86}   {0.00 0.855}
    NW.a   nwell_bottom   5.99          5.995
    NW.b   nwell_over_top 0.31          0.305
    NW.d1  n_band         {0.30 1.90}   {0.30 1.905}
    NW.c1  p_band         {3.14 5.11}   {3.135 5.11}
    NW.c1  p_band         {3.16 5.99}   {3.16 5.995}
    NW.e1  ntap_band      {5.55 5.99}   {5.55 5.995}
    NW.e1  tie_inset      0.62          0.615
    NW.f1  ptap_band      {0.30 1.90}   {0.30 1.905}
    pSD.a  psd_band       {2.52 2.83}   {2.52 2.825}
    pSD.j1 psd_band       {1.96 5.51}   {1.955 5.51}
    pSD.i1 psd_band       {2.76 5.51}   {2.765 5.51}
    pSD.i1 psd_band       {2.52 5.51}   {2.52 5.505}
    pSD.d1 ntap_band      {5.54 5.95}   {5.535 5.95}
    Cnt.c  ntap_band      {5.65 5.95}   {5.655 5.95}
    Cnt.c  ptap_band      {0.30 0.60}   {0.30 0.595}
    Act.b  activ_side     0.105         0.10
    Cnt.e  n_band         {0.30 1.88}   {0.30 1.885}
    Cnt.e  p_band         {3.16 5.11}   {3.155 5.11}
    LU.a   tap_pitch      36.00         36.48
    LU.b   tap_pitch      36.00         36.48
    LU.a   lu_margin      2.08          2.085
} {
    test "row-$rule-$key-inside" "$rule holds with $key at $inside" -body [list breaks $rule $key $inside] -result 0
    test "row-$rule-$key-past" "$rule fails with $key at $past" -body [list breaks $rule $key $past] -result 1
}

test row-lef-pitch {a Metal1 pitch other than the technology LEF's fails} -body {
    breaks LEF m1_pitch 0.48
} -result 1
test row-site {a site width other than the Metal2 pitch fails} -body {
    breaks LEF site_width 0.42
} -result 1
test row-grid {a number off the 0.005 um grid fails} -body {
    breaks grid rail_width 0.482
} -result 1
test row-tap-sites {a tap width that is no whole number of sites fails} -body {
    breaks site tap_width 2.00
} -result 1
test row-dr6 {a ThickGateOx hint short of the cell's bottom edge fails} -body {
    breaks DR-6 tgo_band {0.05 6.30}
} -result 1
test row-track {a gap track off the Metal1 grid fails} -body {
    breaks tracks gap_tracks {2.10 2.50 2.94}
} -result 1
test row-height {a row height that is not tracks x pitch fails} -body {
    breaks tracks row_height 6.72
} -result 1

# Missing or garbled input is an error, never a clean row.
set cases [file join $root tests cases]
test row-rules-missing {a missing rule table is an error} -body {
    orvet::rowcheck::kit_rules [file join $cases no_such_rules.json]
} -returnCodes error -match glob -result {couldn't open*}
test row-rules-garbled {a garbled rule table is an error} -body {
    orvet::rowcheck::kit_rules [file join $cases garbled_rules.json]
} -returnCodes error -match glob -result {*is not JSON*}
test row-rules-no-table {a rule file without drc_rules is an error} -body {
    orvet::rowcheck::kit_rules [file join $cases rules_without_table.json]
} -returnCodes error -match glob -result {*has no drc_rules}
test row-rule-missing {a rule the check needs, missing from the table, is an error} -body {
    orvet::rowcheck::check $orvet::row::row [dict remove $rules NW.e1] $pitches
} -returnCodes error -result {the kit's rule table has no NW.e1}
test row-key-missing {a row without one of its numbers is an error} -body {
    orvet::rowcheck::check [dict remove $orvet::row::row tap_pitch] $rules $pitches
} -returnCodes error -result {the row has no tap_pitch}
test row-key-garbled {a row number that is no number is an error} -body {
    orvet::rowcheck::check [dict replace $orvet::row::row rail_width 0.4a] $rules $pitches
} -returnCodes error -result {the row's rail_width is no number}
test row-lef-no-metal2 {a technology LEF with no Metal2 pitch is an error} -body {
    orvet::rowcheck::lef_pitches [file join $cases lef_without_metal2.lef]
} -returnCodes error -match glob -result {*gives no PITCH for Metal1 and Metal2}

cleanupTests

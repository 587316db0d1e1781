# Row check: the numbers of tech/row.tcl against the kit's layout rules.
# The rule values are read from the kit's KLayout rule table (sg13g2_tech_default.json) and
# the Metal1 and Metal2 pitches from the kit's technology LEF; no rule value is typed here.
# Each failed rule gives one line "RULE: what is short, by how much".

package require json

namespace eval orvet::rowcheck {
    variable grid_um 0.005

    proc kit_file {relative} {
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        return [file join $::env(PDK_ROOT) ihp-sg13g2 $relative]
    }

    # {RULE value}, from the kit's rule table. A missing or unreadable file is an error.
    proc kit_rules {{path ""}} {
        if {$path eq ""} {
            set path [kit_file libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json]
        }
        set f [open $path]
        set text [read $f]
        close $f
        if {[catch {json::json2dict $text} whole]} {
            error "$path is not JSON: $whole"
        }
        if {![dict exists $whole drc_rules]} { error "$path has no drc_rules" }
        set rules [dict create]
        dict for {key value} [dict get $whole drc_rules] {
            dict set rules [string map {_ .} $key] $value
        }
        return $rules
    }

    # {LAYER pitch}, from the kit's technology LEF. A layer without PITCH is left out.
    proc lef_pitches {{path ""}} {
        if {$path eq ""} {
            set path [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef]
        }
        set f [open $path]
        set text [read $f]
        close $f
        set pitches [dict create]
        set layer ""
        foreach line [split $text \n] {
            if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line - name]} {
                set layer $name
            } elseif {[regexp {^\s*END\s+(\S+)} $line - name] && $name eq $layer} {
                set layer ""
            } elseif {$layer ne "" && [regexp {^\s*PITCH\s+([0-9.]+)\s*;} $line - pitch]} {
                dict set pitches $layer $pitch
            }
        }
        if {![dict exists $pitches Metal1] || ![dict exists $pitches Metal2]} {
            error "$path gives no PITCH for Metal1 and Metal2"
        }
        return $pitches
    }

    proc rule {rules name} {
        if {![dict exists $rules $name]} { error "the kit's rule table has no $name" }
        return [dict get $rules $name]
    }

    # Violations of the row dict: a list of "RULE: text" lines, empty when the row is clean.
    proc check {row rules pitches} {
        variable grid_um
        set out {}
        set eps 1e-9
        foreach key {site_width m1_pitch m1_offset m2_pitch m2_offset row_height rail_width nwell_bottom
                     nwell_over_top tie_inset tap_width tap_pitch lu_margin activ_side} {
            if {![dict exists $row $key]} { error "the row has no $key" }
            if {![string is double -strict [dict get $row $key]]} { error "the row's $key is no number" }
        }
        foreach key {n_band p_band psd_band tgo_band ptap_band ntap_band gap_tracks} {
            if {![dict exists $row $key]} { error "the row has no $key" }
        }
        set g [dict get $row]
        # Every number on the kit's grid.
        foreach key [dict keys $g] {
            if {$key in {site upper_tracks tracks}} continue
            foreach v [dict get $g $key] {
                set steps [expr {$v / $grid_um}]
                if {abs($steps - round($steps)) > 1e-6} {
                    lappend out "grid: $key $v is off the [rule $rules grid] um grid"
                }
            }
        }
        # (rule, measured, least allowed or greatest allowed, what is measured)
        set H [dict get $g row_height]
        lassign [dict get $g n_band] nb nt
        lassign [dict get $g p_band] pb pt
        lassign [dict get $g psd_band] sb st
        lassign [dict get $g tgo_band] tb tt
        lassign [dict get $g ptap_band] ptb ptt
        lassign [dict get $g ntap_band] ntb ntt
        set nwb [dict get $g nwell_bottom]
        set nwt [expr {$H + [dict get $g nwell_over_top]}]
        set cnt [rule $rules Cnt.a]
        set least {}
        lappend least \
            [list M1.a [dict get $g rail_width] [rule $rules M1.a] "rail width"] \
            [list TGO.a [expr {$nb - $tb}] [rule $rules TGO.a] "ThickGateOx below the NMOS band"] \
            [list TGO.a [expr {$tt - $pt}] [rule $rules TGO.a] "ThickGateOx above the PMOS band"] \
            [list TGO.a [expr {$ptb - $tb}] [rule $rules TGO.a] "ThickGateOx below the substrate tie"] \
            [list TGO.a [expr {$tt - $ntt}] [rule $rules TGO.a] "ThickGateOx above the NWell tie"] \
            [list TGO.f [expr {$tt - $tb}] [rule $rules TGO.f] "ThickGateOx height"] \
            [list NW.a [expr {$nwt - $nwb}] [rule $rules NW.a] "NWell height"] \
            [list NW.b [expr {2 * [dict get $g nwell_over_top]}] [rule $rules NW.b] "NWell overlap of two rows that share VDD"] \
            [list NW.d1 [expr {$nwb - $nt}] [rule $rules NW.d1] "NWell to the NMOS band"] \
            [list NW.c1 [expr {$pb - $nwb}] [rule $rules NW.c1] "NWell below the PMOS band"] \
            [list NW.c1 [expr {$nwt - $pt}] [rule $rules NW.c1] "NWell above the PMOS band"] \
            [list NW.e1 [expr {$nwt - $ntt}] [rule $rules NW.e1] "NWell above the NWell tie"] \
            [list NW.e1 [expr {$ntb - $nwb}] [rule $rules NW.e1] "NWell below the NWell tie"] \
            [list NW.e1 [dict get $g tie_inset] [rule $rules NW.e1] "NWell beside the NWell tie, at a row's end"] \
            [list NW.f1 [expr {$nwb - $ptt}] [rule $rules NW.f1] "NWell to the substrate tie"] \
            [list pSD.a [expr {$st - $sb}] [rule $rules pSD.a] "pSD band height"] \
            [list pSD.j1 [expr {$sb - $nt}] [rule $rules pSD.j1] "pSD to the NMOS band"] \
            [list pSD.d [expr {$sb - $nt}] [rule $rules pSD.d] "pSD to the NMOS band"] \
            [list pSD.i1 [expr {$pb - $sb}] [rule $rules pSD.i1] "pSD below the PMOS band"] \
            [list pSD.i1 [expr {$st - $pt}] [rule $rules pSD.i1] "pSD above the PMOS band"] \
            [list pSD.d1 [expr {$ntb - $st}] [rule $rules pSD.d1] "pSD to the NWell tie"] \
            [list Cnt.c [expr {($ntt - $ntb - $cnt) / 2}] [rule $rules Cnt.c] "Activ around a contact in the NWell tie"] \
            [list Cnt.c [expr {($ptt - $ptb - $cnt) / 2}] [rule $rules Cnt.c] "Activ around a contact in the substrate tie"] \
            [list Cnt.c [expr {([dict get $g tap_width] - 2 * [dict get $g tie_inset] - $cnt) / 2}] [rule $rules Cnt.c] "Activ around a contact across the tap"] \
            [list Act.b [expr {2 * [dict get $g activ_side]}] [rule $rules Act.b] "Activ of two abutted cells"]
        foreach t [dict get $g gap_tracks] {
            lappend least \
                [list Cnt.e [expr {$t - $cnt / 2 - $nt}] [rule $rules Cnt.e] "poly contact on track $t to the NMOS band"] \
                [list Cnt.e [expr {$pb - $t - $cnt / 2}] [rule $rules Cnt.e] "poly contact on track $t to the PMOS band"]
        }
        foreach item $least {
            lassign $item name measured limit what
            if {$measured < $limit - $eps} {
                lappend out [format "%s: %s is %.3f um, under %.3f um" $name $what $measured $limit]
            }
        }
        # Latch-up: the farthest Activ from a tie, with ties at tap_pitch, keeps lu_margin inside LU.a and LU.b.
        foreach name {LU.a LU.b} {
            set most [expr {2 * [rule $rules $name] - [dict get $g tap_width] - [dict get $g lu_margin]}]
            if {[dict get $g tap_pitch] > $most + $eps} {
                lappend out [format "%s: tap pitch %.2f um is over %.2f um (2 x %.2f less tap width and margin)" \
                                 $name [dict get $g tap_pitch] $most [rule $rules $name]]
            }
        }
        # The grid of sites and tracks follows the technology LEF.
        set m1 [dict get $pitches Metal1]
        set m2 [dict get $pitches Metal2]
        if {abs([dict get $g m1_pitch] - $m1) > $eps} { lappend out "LEF: Metal1 pitch [dict get $g m1_pitch] is not the technology LEF's $m1" }
        if {abs([dict get $g m2_pitch] - $m2) > $eps} { lappend out "LEF: Metal2 pitch [dict get $g m2_pitch] is not the technology LEF's $m2" }
        if {abs([dict get $g site_width] - $m2) > $eps} { lappend out "LEF: site width [dict get $g site_width] is not the Metal2 pitch $m2" }
        if {abs($H - [dict get $g tracks] * [dict get $g m1_pitch]) > $eps} {
            lappend out "tracks: row height $H is not [dict get $g tracks] Metal1 pitches"
        }
        foreach key {tap_width tap_pitch} {
            set n [expr {[dict get $g $key] / [dict get $g site_width]}]
            if {abs($n - round($n)) > 1e-6} { lappend out "site: $key [dict get $g $key] is no whole number of sites" }
        }
        if {abs($tb) > $eps || abs($tt - $H) > $eps} {
            lappend out "DR-6: the ThickGateOx hint must cover the whole cell height, 0 to $H"
        }
        foreach t [dict get $g gap_tracks] {
            set k [expr {($t - [dict get $g m1_offset]) / [dict get $g m1_pitch]}]
            if {abs($k - round($k)) > 1e-6} { lappend out "tracks: gap track $t is not on a Metal1 track" }
        }
        return $out
    }
}

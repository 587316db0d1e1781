namespace eval orvet::draw {
    # um from the cell's lower-left corner, on the 0.005 um grid. hv types (hvndiff, hvnfet, hvndc, ...)
    # extract as sg13_hv_nmos and sg13_hv_pmos.
    variable cell ""
    variable hints {}
    variable width 0
    variable ports 0
    # Kit rules used while drawing, read from the kit's rule table (tech/rowcheck.tcl).
    variable rules [orvet::rowcheck::kit_rules]

    proc r {name} {
        variable rules
        return [orvet::rowcheck::rule $rules $name]
    }
    proc um {v} { return [format %.3fum $v] }

    # Device sizes of the latches and flip-flops, and the rule values their scripts draw with
    variable nwide 0.84
    variable pwide 1.68
    variable nnarrow 0.42
    variable pnarrow 0.84
    variable ln [r Gat.a3]
    variable lp [r Gat.a4]
    variable dp [expr {($ln - $lp) / 2.0}]
    variable cut [r Cnt.a]
    variable cover [r Cnt.c]
    variable side [orvet::row::get activ_side]

    # The fewest sites that hold LENGTH um of diffusion (or other drawing) with activ_side at both ends.
    proc sites_for {length} {
        set span [expr {$length + 2 * [orvet::row::get activ_side]}]
        return [expr {int(ceil($span / [orvet::row::get site_width] - 1e-9))}]
    }

    # One rectangle of a Magic layer.
    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # Start a row cell SITES sites wide: the outline, LEF properties, rails, NWell and the
    # full-width ThickGateOx and pSD hints that every row cell carries (DR-6).
    proc begin {name sites {class CORE}} {
        variable cell $name
        variable lef_toplayer 1
        variable lef_port_layers {}
        variable lef_obstructions {}
        variable width [expr {$sites * [orvet::row::get site_width]}]
        variable ports 0
        # load reads a NAME.mag on Magic's search path, and the cell would then be drawn over its old contents
        foreach dir [path search] {
            if {[file exists [file join $dir $name.mag]]} { error "begin $name: [file join $dir $name.mag] is on Magic's search path" }
        }
        load $name
        set H [orvet::row::get row_height]
        set w $width
        property FIXED_BBOX [format "0 0 %.3f %.3f" $w $H]
        property LEFclass $class
        property LEFsite [orvet::row::get site]
        property LEFsymmetry "X Y"
        lassign [orvet::row::get tgo_band] tb tt
        lassign [orvet::row::get psd_band] sb st
        variable hints [dict create THKOX [list 0 $tb $w $tt] PSD [list 0 $sb $w $st]]
        dict for {layer box} $hints {
            property MASKHINTS_$layer [format "%.3f %.3f %.3f %.3f" {*}$box]
        }
        rect nwell 0 [orvet::row::get nwell_bottom] $w [orvet::row::nwell_top]
        set half [expr {[orvet::row::get rail_width] / 2.0}]
        rect metal1 0 [expr {-$half}] $w $half
        rect metal1 0 [expr {$H - $half}] $w [expr {$H + $half}]
    }

    # Label the rails, after the signal pins, so that the port order is the schematic's: signals, VDD, VSS.
    proc rails {} {
        variable width
        set H [orvet::row::get row_height]
        set half [expr {[orvet::row::get rail_width] / 2.0}]
        pin VDD 0 [expr {$H - $half}] $width [expr {$H + $half}] power inout
        pin VSS 0 [expr {-$half}] $width $half ground inout
    }

    # A port: a label on Metal1 over the given rectangle, in the top cell.
    proc pin {name x1 y1 x2 y2 {use signal} {direction input}} {
        variable ports
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name FreeSans 0.1um 0 0 0 c metal1
        select area label
        port make [incr ports]
        port use $use
        port class $direction
        select clear
    }

    # A signal pin: a Metal1 bar on track y over the Metal2 tracks x and x + m2_pitch, with Via1 room
    # (V1.c, V1.c1) at both, stretched to reach from and to where they are given. Returns the bar.
    proc pin_bar {name x y direction {from ""} {to ""}} {
        set bx [expr {[r V1.a] / 2.0 + [r V1.c]}]
        set by [expr {[r V1.a] / 2.0 + [r V1.c1]}]
        set x1 [expr {$x - $bx}]
        set x2 [expr {$x + [orvet::row::get m2_pitch] + $bx}]
        if {$from ne ""} { set x1 [expr {min($x1, $from)}] }
        if {$to ne ""} { set x2 [expr {max($x2, $to)}] }
        set bar [list $x1 [expr {$y - $by}] $x2 [expr {$y + $by}]]
        rect metal1 {*}$bar
        pin $name {*}$bar signal $direction
        return $bar
    }

    # Diffusion of a transistor row: kind n or p, from x1 to x2, bottom y, width w.
    proc diff {kind x1 x2 y w} {
        rect [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}] $x1 $y $x2 [expr {$y + $w}]
    }

    # A gate: poly of length l from x, across diffusion (y, w), with the end caps of Gat.c.
    # Poly over hv diffusion becomes hvnfet or hvpfet.
    proc gate {x l y w} {
        set cap [r Gat.c]
        rect poly $x [expr {$y - $cap}] [expr {$x + $l}] [expr {$y + $w + $cap}]
    }

    # A column of diffusion contacts at x (left edge of the cuts), over diffusion (y, w),
    # with Metal1 over it and the Metal1 end caps of M1.c1. A drain (clear 1) keeps its Metal1
    # M1.b away from both rails; a source reaches its rail with a strap of its own.
    proc contact {kind x y w {clear 0}} {
        set in [r Cnt.c]
        set cap [r M1.c1]
        set c [r Cnt.a]
        set y1 [expr {$y + $in}]
        set y2 [expr {$y + $w - $in}]
        if {$clear} {
            set half [expr {[orvet::row::get rail_width] / 2.0}]
            set y1 [expr {max($y1, $half + [r M1.b] + $cap)}]
            set y2 [expr {min($y2, [orvet::row::get row_height] - $half - [r M1.b] - $cap)}]
        }
        rect [expr {$kind eq "n" ? "hvndc" : "hvpdc"}] $x $y1 [expr {$x + $c}] $y2
        rect metal1 $x [expr {$y1 - $cap}] [expr {$x + $c}] [expr {$y2 + $cap}]
    }

    # A gate column: the NMOS gate at x over (yn, wn), the PMOS gate centred on it over (yp, wp), and
    # one poly between them.
    proc column {x yn wn yp wp} {
        set ln [r Gat.a3]
        set lp [r Gat.a4]
        set xp [expr {$x + ($ln - $lp) / 2.0}]
        gate $x $ln $yn $wn
        gate $xp $lp $yp $wp
        rect poly $xp [expr {$yn + $wn}] [expr {$xp + $lp}] $yp
    }

    # A poly contact centred at (x, y), with the poly pad of Cnt.d and Metal1 over it.
    proc polycontact {x y} {
        set h [expr {[r Cnt.a] / 2.0}]
        set d [expr {$h + [r Cnt.d]}]
        set m [expr {$h + [r M1.c1]}]
        rect poly [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
        rect pc [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect metal1 [expr {$x - $h}] [expr {$y - $m}] [expr {$x + $h}] [expr {$y + $m}]
    }

    # A tie of kind n (NWell, hvntap) or p (substrate, hvptap) from x1 to x2 over the row's tie band,
    # with a row of contacts and Metal1 up to the rail.
    proc tie {kind x1 x2} {
        lassign [orvet::row::get [expr {$kind eq "n" ? "ntap_band" : "ptap_band"}]] y1 y2
        rect [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}] $x1 $y1 $x2 $y2
        set in [r Cnt.c]
        set cap [r M1.c1]
        rect [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}] [expr {$x1 + $in}] [expr {$y1 + $in}] [expr {$x2 - $in}] [expr {$y2 - $in}]
        set H [orvet::row::get row_height]
        if {$kind eq "n"} {
            rect metal1 [expr {$x1 + $in - $cap}] [expr {$y1 + $in - $cap}] [expr {$x2 - $in + $cap}] $H
        } else {
            rect metal1 [expr {$x1 + $in - $cap}] 0 [expr {$x2 - $in + $cap}] [expr {$y2 - $in + $cap}]
        }
    }

    # Magic writes the time of writing into the GDS library and structure headers ("gds datestamp"
    # fixes only one of the library's two dates). Give every BGNLIB and BGNSTR record the date
    # 1970-01-01 00:00:00, so that the same drawing gives the same file on every run.
    proc fixed_dates {path} {
        set f [open $path r+]
        fconfigure $f -translation binary
        set data [read $f]
        set at 0
        set size [string length $data]
        while {$at + 4 <= $size} {
            binary scan $data @${at}SuSu length type
            if {$length < 4 || $at + $length > $size} {
                close $f
                error "$path: a GDS record of length $length at byte $at, in a file of $size bytes"
            }
            if {$type == 0x0102 || $type == 0x0502} {
                seek $f [expr {$at + 4}]
                puts -nonewline $f [binary format Su12 {70 1 1 0 0 0 70 1 1 0 0 0}]
            }
            incr at $length
        }
        close $f
    }

    # Magic 8.3 writes a MASKHINTS property set in um into the .mag with no value, so that the cell
    # read back from its .mag would lose its hints. Write each one's rectangle there, in the file's
    # units (magscale), as Magic reads it. Returns the new text of the .mag.
    proc with_hints {text hints} {
        set unit 0.01
        if {[regexp -line {^magscale (\d+) (\d+)$} $text - num den]} {
            set unit [expr {0.01 * $num / $den}]
        }
        foreach layer [dict keys $hints] {
            set values {}
            foreach v [dict get $hints $layer] { lappend values [expr {round($v / $unit)}] }
            set line "string MASKHINTS_$layer [join $values]"
            set n [regsub -line "^string MASKHINTS_$layer\\s*\$" $text $line text]
            if {$n != 1 && ![string match "*\n$line\n*" $text]} {
                error "the .mag has no MASKHINTS_$layer line to fill"
            }
        }
        return $text
    }

    # The LEF text with RECTS, {LAYER x1 y1 x2 y2 ...} in um, added to the macro's OBS: obstructions of the
    # LEF alone, since an obs type drawn in Magic goes into the GDS and screens what lies under it in
    # the extraction.
    proc add_obstructions {text rects} {
        set lines {}
        foreach {layer x1 y1 x2 y2} $rects {
            lappend lines "      LAYER $layer ;" [format "        RECT %.3f %.3f %.3f %.3f ;" $x1 $y1 $x2 $y2]
        }
        set out {}
        set added 0
        foreach line [split $text \n] {
            if {!$added && [regexp {^\s*OBS\s*$} $line]} {
                lappend out $line {*}$lines
                set added 1
                continue
            }
            if {!$added && [regexp {^END\s+(\S+)\s*$} $line - name] && $name ne "LIBRARY"} {
                lappend out "  OBS" {*}$lines "  END"
                set added 1
            }
            lappend out $line
        }
        if {!$added} { error "the LEF has no macro to take the obstructions" }
        return [join $out \n]
    }

    # The LEF text with every LAYER of a PIN's PORT that is not in KEEP moved into OBS, so that a pin's
    # PORT holds only the layers a router reaches it on. A line that is not understood is an error.
    proc port_layers {text keep} {
        set out {}
        set moved {}
        set state macro
        set keeping 1
        set kept 0
        foreach line [split $text \n] {
            switch $state {
                macro {
                    if {[regexp {^\s*PIN\s+(\S+)\s*$} $line - pin]} {
                        set state pin
                    } elseif {[regexp {^\s*OBS\s*$} $line]} {
                        lappend out $line {*}$moved
                        set moved {}
                        continue
                    } elseif {[regexp {^END\s+(\S+)\s*$} $line - name] && $name ne "LIBRARY" && [llength $moved]} {
                        lappend out "  OBS" {*}$moved "  END"
                        set moved {}
                    }
                }
                pin {
                    if {[regexp {^\s*PORT\s*$} $line]} {
                        set state port
                        set kept 0
                    } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line - name] && $name eq $pin} {
                        set state macro
                    }
                }
                port {
                    if {[regexp {^\s*LAYER\s+(\S+)\s*;\s*$} $line - layer]} {
                        set keeping [expr {$layer in $keep}]
                    } elseif {[regexp {^\s*END\s*$} $line]} {
                        if {!$kept} { error "PIN $pin keeps no shape on [join $keep {, }]" }
                        set state pin
                        set keeping 1
                    } elseif {[regexp {^\s*RECT\s} $line]} {
                        if {$keeping} { incr kept }
                    } else {
                        error "PIN $pin: a PORT line that is not LAYER, RECT or END: [string trim $line]"
                    }
                    if {!$keeping} {
                        lappend moved $line
                        continue
                    }
                }
            }
            lappend out $line
        }
        if {$state ne "macro"} { error "the LEF ends inside PIN $pin" }
        if {[llength $moved]} { error "the LEF has no END of its macro to put the moved shapes before" }
        return [join $out \n]
    }

    # Write the cell as the subcell NAME of a larger cell: NAME.mag into MAG, and no GDS or LEF.
    proc finish_subcell {mag name} {
        variable cell
        rails
        variable hints
        cellname rename $cell $name
        save [file join $mag $name]
        rewrite [file join $mag $name.mag] with_hints $hints
    }

    # The file at PATH rewritten as [PROC its_text ARGS...].
    proc rewrite {path proc args} {
        set f [open $path]
        set text [read $f]
        close $f
        set f [open $path w]
        puts -nonewline $f [$proc $text {*}$args]
        close $f
    }

    # Write the cell: .mag into MAG, GDS into GDS, LEF into LEF (folders).
    proc finish {mag gds lef} {
        variable cell
        rails
        select top cell
        gds write [file join $gds $cell.gds]
        fixed_dates [file join $gds $cell.gds]
        variable lef_toplayer
        variable lef_port_layers
        variable hints
        set path [file join $lef $cell.lef]
        lef write $path {*}[expr {$lef_toplayer ? "-toplayer" : ""}]
        if {[llength $lef_port_layers]} {
            rewrite $path port_layers $lef_port_layers
        }
        variable lef_obstructions
        if {[llength $lef_obstructions]} {
            rewrite $path add_obstructions $lef_obstructions
        }
        save [file join $mag $cell]
        rewrite [file join $mag $cell.mag] with_hints $hints
    }
}

namespace eval orvet::tmr {}

# Rows are {x y orient site_width sites}, in database units. Returns {x y orient} for a cell WIDTH
# wide at SITE sites into row ROW, or an error when the cell would not lie wholly on that row.
proc orvet::tmr::spot {rows row site width} {
    if {![string is entier -strict $row] || $row < 0 || $row >= [llength $rows]} {
        error "no row $row (the block has [llength $rows])"
    }
    lassign [lindex $rows $row] x0 y0 orient site_width sites
    if {![string is entier -strict $site] || $site < 0} {
        error "site $site is not a site of row $row"
    }
    if {$width % $site_width != 0} {
        error "width $width is not a whole number of sites of $site_width"
    }
    set last [expr {$site + $width / $site_width}]
    if {$last > $sites} {
        error "a cell of [expr {$width / $site_width}] sites at site $site runs past the end of row $row ($sites sites)"
    }
    return [list [expr {$x0 + $site * $site_width}] $y0 $orient]
}

# Instances are {name master x y width orient status}. Returns the errors, none when NAME is one
# MASTER at X Y in ORIENT, placed FIRM or LOCKED, and no instance of TAP overlaps it.
proc orvet::tmr::check {insts name master x y orient tap} {
    set found {}
    foreach inst $insts {
        if {[llength $inst] != 7} {
            return [list "unreadable instance record: $inst"]
        }
        foreach v [lrange $inst 2 4] {
            if {![string is entier -strict $v]} {
                return [list "unreadable instance record: $inst"]
            }
        }
        if {[lindex $inst 0] eq $name} {
            lappend found $inst
        }
    }
    if {[llength $found] == 0} {
        return [list "$name not found"]
    }
    if {[llength $found] > 1} {
        return [list "$name appears [llength $found] times"]
    }
    lassign [lindex $found 0] - is_master is_x is_y width is_orient status
    set errors {}
    if {$is_master ne $master} {
        lappend errors "$name is $is_master, not $master"
    }
    if {$is_x != $x || $is_y != $y} {
        lappend errors "$name is at ($is_x, $is_y), not ($x, $y)"
    }
    if {$is_orient ne $orient} {
        lappend errors "$name is $is_orient, not $orient"
    }
    if {$status ni {FIRM LOCKED}} {
        lappend errors "$name is $status, not FIRM"
    }
    foreach inst $insts {
        lassign $inst other other_master ox oy ow
        if {$other_master eq $tap && $oy == $is_y && $ox < $is_x + $width && $ox + $ow > $is_x} {
            lappend errors "$other ($tap at $ox) overlaps $name"
        }
    }
    return $errors
}

# Ties and spans are lists of {x1 x2}. Returns {distance x}: the point x of SPANS farthest from
# any tie, and its distance to the nearest tie; an error when SPANS is not empty and TIES is.
proc orvet::tmr::farthest {ties spans} {
    foreach pair [concat $ties $spans] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]] || [lindex $pair 0] > [lindex $pair 1]} {
            error "unreadable span: $pair"
        }
    }
    if {![llength $spans]} {
        return {0 {}}
    }
    if {![llength $ties]} {
        error "no tie"
    }
    set worst {-1 {}}
    set ties [lsort -real -index 0 $ties]
    set middles {}
    foreach left [lrange $ties 0 end-1] right [lrange $ties 1 end] {
        lappend middles [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
    }
    foreach span $spans {
        lassign $span x1 x2
        set points $span
        foreach middle $middles {
            if {$middle > $x1 && $middle < $x2} {
                lappend points $middle
            }
        }
        foreach x $points {
            set near Inf
            foreach tie $ties {
                lassign $tie t1 t2
                set near [expr {min($near, max($t1 - $x, $x - $t2, 0))}]
            }
            if {$near > [lindex $worst 0]} {
                set worst [list $near $x]
            }
        }
    }
    return $worst
}

# Instances are {name master x y width orient status}; TIES is a dict of master: tie spans {x1 x2}
# from the cell's left edge in R0, all in one unit. Every other instance may hold Activ from SIDE
# inside its left edge to SIDE inside its right edge, except those of EMPTY. Returns {y distance x}
# for every row y that holds Activ, the x of its Activ farthest from a tie and that distance.
proc orvet::tmr::reach {insts ties side empty} {
    set rows [dict create]
    foreach inst $insts {
        lassign $inst name master x y width orient
        if {[dict exists $ties $master]} {
            foreach tie [dict get $ties $master] {
                lassign $tie t1 t2
                if {$orient in {MY R180}} {
                    lassign [list [expr {$width - $t2}] [expr {$width - $t1}]] t1 t2
                }
                dict lappend rows $y tie [list [expr {$x + $t1}] [expr {$x + $t2}]]
            }
        }
        if {$master ni $empty} {
            dict lappend rows $y activ [list [expr {$x + $side}] [expr {$x + $width - $side}]]
        }
    }
    set out {}
    foreach y [lsort -integer [dict keys $rows]] {
        set row_ties {}
        set row_activ {}
        foreach {kind span} [dict get $rows $y] {
            if {$kind eq "tie"} { lappend row_ties $span } else { lappend row_activ $span }
        }
        if {![llength $row_activ]} {
            continue
        }
        if {[catch {farthest $row_ties $row_activ} worst]} {
            error "row at y $y: $worst"
        }
        lappend out [list $y {*}$worst]
    }
    return $out
}

# Rows are reach's {y distance x}. Returns an error for every row whose distance is over LIMIT.
proc orvet::tmr::latchup {rows limit} {
    set errors {}
    foreach row $rows {
        lassign $row y distance x
        if {![string is double -strict $distance]} {
            lappend errors "row at y $y: unreadable distance $distance"
        } elseif {$distance > $limit} {
            lappend errors "row at y $y: Activ at x $x lies $distance from a tie, over $limit"
        }
    }
    return $errors
}

# OpenROAD: every row of the block, as spot takes them
proc orvet::tmr::rows {} {
    set out {}
    foreach row [[ord::get_db_block] getRows] {
        lassign [$row getOrigin] x y
        lappend out [list $x $y [$row getOrient] [$row getSpacing] [$row getSiteCount]]
    }
    return $out
}

# OpenROAD: every instance of the block, or the placed ones, as check and reach take them
proc orvet::tmr::instances {{placed_only 0}} {
    set out {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {$placed_only && ![$inst isPlaced]} {
            continue
        }
        set box [$inst getBBox]
        lappend out [list [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] \
            [expr {[$box xMax] - [$box xMin]}] [$inst getOrient] [$inst getPlacementStatus]]
    }
    return $out
}

# OpenROAD: NAME, which must be a MASTER, FIRM at SITE sites into row ROW, before tapcell
proc orvet::tmr::place {name master row site} {
    set block [ord::get_db_block]
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "orvet::tmr::place: no instance $name"
    }
    if {[[$inst getMaster] getName] ne $master} {
        error "orvet::tmr::place: $name is [[$inst getMaster] getName], not $master"
    }
    set width [[$inst getMaster] getWidth]
    if {[catch {spot [rows] $row $site $width} at]} {
        error "orvet::tmr::place: $name: $at"
    }
    lassign $at x y orient
    set blocking {}
    foreach other [instances 1] {
        lassign $other other_name - ox oy ow
        if {$other_name ne $name && $oy == $y && $ox < $x + $width && $ox + $ow > $x} {
            lappend blocking $other_name
        }
    }
    if {[llength $blocking]} {
        error "orvet::tmr::place: $name at site $site of row $row overlaps [join $blocking {, }]"
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    return [list $x $y $orient]
}

proc orvet::tmr::dbu {um units} {
    if {![string is double -strict $um]} {
        error "orvet tmr: $um is not a length in um"
    }
    expr {round($um * $units)}
}

# OpenROAD, after detailed placement: NAME still where place put it at SITE of ROW, no HVTAP over
# it, and the Activ of every row within LU.a and LU.b of a tie. TIE_SPANS are HVTMRDFF's ties,
# pairs of um from its left edge. Needs tech/rowcheck.tcl and the platform's row.tcl.
proc orvet::tmr::check_placed {name row site tie_spans} {
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]

    # PLACE
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "orvet tmr: no instance $name"
    }
    lassign [spot [rows] $row $site [[$inst getMaster] getWidth]] x y orient
    set errors [check [instances] $name HVTMRDFF $x $y $orient HVTAP]

    # LATCH-UP
    # Every cell but HVTAP and HVFILL may hold Activ anywhere activ_side inside its sides.
    if {[llength $tie_spans] == 0 || [llength $tie_spans] % 2} {
        error "orvet tmr: the ties must be pairs of um, not '$tie_spans'"
    }
    set inset [orvet::row::get tie_inset]
    set tap_tie [list [dbu $inset $units] [dbu [expr {[orvet::row::get tap_width] - $inset}] $units]]
    set ties [dict create HVTAP [list $tap_tie] HVTMRDFF [lmap {x1 x2} $tie_spans {list [dbu $x1 $units] [dbu $x2 $units]}]]
    set rules [orvet::rowcheck::kit_rules]
    set limit [expr {min([orvet::rowcheck::rule $rules LU.a], [orvet::rowcheck::rule $rules LU.b])}]
    set reached {}
    foreach line [reach [instances 1] $ties [dbu [orvet::row::get activ_side] $units] {HVTAP HVFILL}] {
        lassign [lmap v $line {expr {double($v) / $units}}] row_y distance at
        puts [format "orvet tmr: row at y %.2f um, farthest Activ %.2f um from a tie, at x %.2f um" $row_y $distance $at]
        lappend reached [list $row_y $distance $at]
    }
    lappend errors {*}[latchup $reached $limit]

    if {[llength $errors]} {
        error "orvet tmr: [join $errors {; }]"
    }
    puts "orvet tmr: $name FIRM at ($x, $y) $orient, no HVTAP over it, every row within $limit um of a tie"
}

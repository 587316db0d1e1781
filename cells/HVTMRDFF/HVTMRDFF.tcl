namespace eval orvet::draw {
    # Least distance, um, from the Activ of one copy to the Activ of another: the plan's figure for
    # copy_spacing_um until the spacing study writes it to drc/limits.json.
    set copy_spacing 6.60

    set site [orvet::row::get site_width]
    set side [orvet::row::get activ_side]
    set tie_sites [expr {round([orvet::row::get tap_width] / $site)}]
    set gap_sites [expr {int(ceil(($copy_spacing - 2 * $side) / $site - 1e-9))}]

    # SUBCELLS
    # HVDFFR's and HVMAJ3's drawings, written as build/mag/HVTMRDFF_COPY.mag and HVTMRDFF_VOTE.mag.
    # Returns the width and the pin bars {NAME {x1 y1 x2 y2}} of a subcell, in um.
    proc subcell {name} {
        set path [file join $::root build mag $name.mag]
        set f [open $path]
        set text [read $f]
        close $f
        if {![regexp -line {^magscale (\d+) (\d+)$} $text - num den]} { error "$path has no magscale" }
        set unit [expr {0.01 * $num / $den}]
        if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text - w -]} { error "$path has no FIXED_BBOX" }
        set pins [dict create]
        foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line \
                {^flabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
            dict set pins $name [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}]
        }
        return [dict create width [expr {$w * $unit}] pins $pins]
    }
    set copy [subcell HVTMRDFF_COPY]
    set vote [subcell HVTMRDFF_VOTE]
    set copy_sites [expr {round([dict get $copy width] / $site)}]
    set vote_sites [expr {round([dict get $vote width] / $site)}]

    # FLOORPLAN, in sites
    # tie, copy 1, tie and voter, copy 2, tie, copy 3, tie. The voter stands in the first gap, so that
    # gap is the wider of the copy spacing and a tie with the voter.
    set gap1 [expr {max($gap_sites, $tie_sites + $vote_sites)}]
    set gap2 [expr {max($gap_sites, $tie_sites)}]
    set at(X1) $tie_sites
    set at(XV) [expr {$at(X1) + $copy_sites + $tie_sites}]
    set at(X2) [expr {$at(X1) + $copy_sites + $gap1}]
    set at(X3) [expr {$at(X2) + $copy_sites + $gap2}]
    set sites [expr {$at(X3) + $copy_sites + $tie_sites}]
    set ties [list 0 [expr {$at(X1) + $copy_sites}] [expr {$at(X2) + $copy_sites + ($gap2 - $tie_sites) / 2}] \
        [expr {$at(X3) + $copy_sites}]]

    begin HVTMRDFF $sites
    # the subcells' folder, which also holds this cell's last build, joins the search path after begin
    addpath [file join $::root build mag]
    foreach {name master} {X1 HVTMRDFF_COPY X2 HVTMRDFF_COPY X3 HVTMRDFF_COPY XV HVTMRDFF_VOTE} {
        box 0um 0um 0um 0um
        getcell $master child 0 0 parent [um [expr {$at($name) * $site}]] 0um
        identify $name
    }

    # TIES
    # NWell and substrate ties as in HVTAP, at both ends and between the copies
    set inset [orvet::row::get tie_inset]
    foreach k $ties {
        set x [expr {$k * $site}]
        tie n [expr {$x + $inset}] [expr {$x + [orvet::row::get tap_width] - $inset}]
        tie p [expr {$x + $inset}] [expr {$x + [orvet::row::get tap_width] - $inset}]
    }

    # FAN-OUT
    # Each net joins its pin bars on a Metal3 track. A bar takes Via1 on the right one of its two
    # Metal2 tracks, so the left one stays free for the router, and a Metal2 riser to the track.
    # A LEF obstruction on Metal3 over the lowest four tracks keeps routed wires from running beside CLK.
    set lef_obstructions [list Metal3 0 0 $width [expr {4 * [orvet::row::get m1_pitch] - [r Mn.a] / 2.0 - [r Mn.b]}]]
    set bx [expr {[r V1.a] / 2.0 + [r V1.c]}]
    # end caps of Metal2 and Metal3 over a via: Vn.c1, as the rule table has no Mn.c1 (0.05 in Magic's deck)
    set end [expr {[r Vn.a] / 2.0 + [r Vn.c1]}]
    set half [expr {[r Mn.a] / 2.0}]
    set least [expr {[r Mn.d] / [r Mn.a] - 2 * $end}]
    proc bar {name pin} {
        variable at; variable site; variable copy; variable vote
        set cell [expr {$name eq "XV" ? $vote : $copy}]
        set x0 [expr {$at($name) * $site}]
        lassign [dict get $cell pins $pin] x1 y1 x2 y2
        return [list [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2]
    }
    proc riser {x y track} {
        variable half; variable end; variable least
        if {abs($track - $y) < $least - 1e-9} { error "a riser from $y to the Metal3 track $track is under Mn.d" }
        rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect via2 [expr {$x - $half}] [expr {$track - $half}] [expr {$x + $half}] [expr {$track + $half}]
        rect metal2 [expr {$x - $half}] [expr {min($y, $track) - $end}] [expr {$x + $half}] [expr {max($y, $track) + $end}]
    }
    set m2 [orvet::row::get m2_offset]
    set pitch [orvet::row::get m2_pitch]
    set m3 [orvet::row::get m1_pitch]
    # net: Metal3 track (Metal1 pitch), then its bars. CLK runs alone on the lowest track, with RESET_B,
    # which is still at the clock edges, four tracks above it and D eight: a D edge beside CLK pulls the
    # clock through its driver and moves the hold.
    set nets [dict create \
        CLK     [list 1 {X1 CLK X2 CLK X3 CLK}] \
        RESET_B [list 5 {X1 RESET_B X2 RESET_B X3 RESET_B}] \
        D       [list 9 {X1 D X2 D X3 D}] \
        q3      [list 11 {XV C X3 Q}] \
        q1      [list 13 {X1 Q XV A}] \
        q2      [list 13 {XV B X2 Q}] \
    ]
    dict for {net route} $nets {
        lassign $route k ends
        set track [expr {$k * $m3}]
        set xs {}
        foreach {name pin} $ends {
            lassign [bar $name $pin] x1 y1 x2 y2
            set x [expr {$m2 + floor(($x2 - $bx - $m2) / $pitch + 1e-9) * $pitch}]
            if {$x - $pitch < $x1 + $bx - 1e-9} { error "$name $pin covers one Metal2 track" }
            riser $x [expr {($y1 + $y2) / 2.0}] $track
            lappend xs $x
        }
        set lo [expr {[tcl::mathfunc::min {*}$xs] - $end}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + $end}]
        rect metal3 $lo [expr {$track - $half}] $hi [expr {$track + $half}]
    }

    # PINS
    # copy 2's input bars and the voter's output bar, in the schematic's port order. The LEF PORT of an
    # input holds its gates and Metal1 bars on every copy, and its risers and Metal3 track are OBS:
    # -toplayer would leave the Metal3 track alone in it, and with Metal2 or Metal3 in the PORT
    # OpenROAD's pin access did not end.
    set lef_toplayer 0
    set lef_port_layers {GatPoly Metal1}
    foreach {name direction from pin} {CLK input X2 CLK D input X2 D RESET_B input X2 RESET_B Q output XV Y} {
        set box [bar $from $pin]
        rect metal1 {*}$box
        pin $name {*}$box signal $direction
    }
}

# Strength of the drivers that meet at each written storage node, for QA.RATIO: the feedback that
# holds the node against the forward path that writes it, for a write of 0 (forward NMOS against
# feedback PMOS) and of 1. The write sweep sizes its test circuit by the same definition.
#   tclsh qa/strength.tcl NETLIST CELL CORNER=WEIGHT ...   prints "ratio NODE CORNER R0 R1" a written node,
#   the weights serving the devices of any family
namespace eval qa::strength {}

# Conductance between net FROM and the nets of TARGETS through DEVICES (dicts of the netlist as read),
# each of m W/L, a PMOS's times WEIGHT: nodal analysis with FROM at 1 and TARGETS at 0.
proc qa::strength::conductance {devices from targets weight} {
    set edges {}
    foreach device $devices {
        set g [expr {[dict get $device m] * [dict get $device w] / [dict get $device l] * ([dict get $device type] eq "p" ? $weight : 1.0)}]
        set ends {}
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            lappend ends [expr {$net eq $from ? "@from" : $net in $targets ? "@to" : $net}]
        }
        if {[lindex $ends 0] ne [lindex $ends 1]} { lappend edges [list {*}$ends $g] }
    }
    # nets joined to FROM; the others carry no current
    set reached {@from}
    set changed 1
    while {$changed} {
        set changed 0
        foreach edge $edges {
            lassign $edge a b
            if {($a in $reached) != ($b in $reached)} {
                lappend reached [expr {$a in $reached ? $b : $a}]
                set changed 1
            }
        }
    }
    if {"@to" ni $reached} { return 0.0 }
    set inner [lmap net $reached { expr {$net in {@from @to} ? [continue] : $net} }]
    set size [llength $inner]
    set index {}
    set i 0
    foreach net $inner { dict set index $net $i; incr i }
    # G v = b over the inner nets
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach edge $edges {
        lassign $edge a b g
        if {$a ni $reached} { continue }
        foreach {here there} [list $a $b $b $a] {
            if {![dict exists $index $here]} { continue }
            set row [dict get $index $here]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $g}]
            if {[dict exists $index $there]} {
                set column [dict get $index $there]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $g}]
            } elseif {$there eq "@from"} {
                lset matrix $row $size [expr {[lindex $matrix $row $size] + $g}]
            }
        }
    }
    set volts [solve $matrix $size]
    set current 0.0
    foreach edge $edges {
        lassign $edge a b g
        foreach {here there} [list $a $b $b $a] {
            if {$here ne "@from"} { continue }
            set v [expr {$there eq "@to" ? 0.0 : $there eq "@from" ? 1.0 : [lindex $volts [dict get $index $there]]}]
            set current [expr {$current + $g * (1.0 - $v)}]
        }
    }
    return $current
}

# Gaussian elimination with partial pivoting of an augmented SIZE x SIZE+1 matrix.
proc qa::strength::solve {matrix size} {
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            return -code error -errorcode {QA UNDECIDED} "a singular network of devices"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            if {$factor == 0} { continue }
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set volts [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $volts $j]}]
        }
        lset volts $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $volts
}

# Rail paths of CHAINS (lists of device names, from a net toward a rail, as the finder gives them)
# whose devices are all of TYPE and that end on TYPE's rail (VSS for n, VDD for p).
proc qa::strength::typed {chains start by_name type} {
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set kept {}
    foreach chain $chains {
        set net $start
        set ok 1
        foreach name $chain {
            set device [dict get $by_name $name]
            if {[dict get $device type] ne $type} { set ok 0; break }
            set net [expr {[dict get $device d] eq $net ? [dict get $device s] : [dict get $device d]}]
        }
        if {$ok && $net eq $rail} { lappend kept $chain }
    }
    return $kept
}

# The devices of NAMES as read (ORIGINAL, by name), with the devices of TYPE that an inactive control
# shorted and that continue them away from the target (XNDR below XNDD in HVDFFR's input NAND2), and
# the conductance from TYPE's rail to the nets of class TARGET through them.
proc qa::strength::side_conductance {structure original names target type weight} {
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set other [expr {$type eq "n" ? "VDD" : "VSS"}]
    set chosen [lsort -unique $names]
    set nets {}
    foreach name $chosen {
        foreach terminal {d s} { dict set nets [dict get $original $name $terminal] 1 }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach name [dict get $structure shorted] {
            if {$name in $chosen} { continue }
            set device [dict get $original $name]
            if {[dict get $device type] ne $type} { continue }
            set d [dict get $device d]
            set s [dict get $device s]
            if {$other in [list $d $s]} { continue }
            if {($d ne $rail && [dict exists $nets $d]) || ($s ne $rail && [dict exists $nets $s])} {
                lappend chosen $name
                dict set nets $d 1
                dict set nets $s 1
                set changed 1
            }
        }
    }
    set classes [dict get $structure classes]
    set targets [expr {[dict exists $classes $target] ? [dict get $classes $target] : [list $target]}]
    conductance [lmap name $chosen { dict get $original $name }] $rail $targets $weight
}

# Ways of conducting of a side: chains that differ only by devices in parallel (fingers, same gate,
# same nets) are one way.
proc qa::strength::ways {chains by_name} {
    set ways {}
    foreach chain $chains {
        set key [lmap name $chain {
            set device [dict get $by_name $name]
            list [dict get $device g] [lsort [list [dict get $device d] [dict get $device s]]]
        }]
        dict lappend ways $key $chain
    }
    dict values $ways
}

# The drivers of NODE on LOOP: {kind inputs chains feedback} for each stage whose output is NODE, and
# for each pass from NODE to a net E, one for each stage that drives E while the pass conducts (a clock
# phase in which both can), its chains led by the pass's devices. A driver is the loop's feedback where
# its inputs lie on the loop (the finder's feedback stage), or where E does.
proc qa::strength::drivers {structure by_name node loop} {
    set clocks [dict get $structure clocks]
    set phases [expr {[dict get $structure clock] eq "" ? {0} : {0 1}}]
    set found {}
    set stages [dict get $structure stages]
    foreach stage $stages {
        if {[dict get $stage output] eq $node} {
            lappend found [list [dict get $stage kind] [dict get $stage inputs] [dict get $stage paths] [dict get $stage feedback]]
        }
    }
    set by_end {}
    foreach pass [dict get $structure passes] {
        lassign $pass from to chain
        if {$from eq $node} { dict lappend by_end $to $chain }
    }
    dict for {end chains} $by_end {
        foreach stage $stages {
            if {[dict get $stage output] ne $end} { continue }
            set joined {}
            set conducts 0
            foreach chain $chains {
                foreach path [dict get $stage paths] {
                    lappend joined [concat $chain $path]
                    foreach phase $phases {
                        if {[qa::structure::path_conducts [concat $chain $path] $by_name {} $clocks $phase {}]} { set conducts 1 }
                    }
                }
            }
            if {!$conducts} { continue }
            lappend found [list "[dict get $stage kind] through a pass from $end" [dict get $stage inputs] $joined [expr {$end in $loop}]]
        }
    }
    return $found
}

# Device family of a model: sg13_hv_nmos is sg13_hv.
proc qa::strength::family {model} {
    regsub {_[np]mos$} $model {}
}

# Clock phases in which every device of CHAIN can conduct: 0 and 1 with a clock, "-" without one.
proc qa::strength::phases_of {chain structure by_name} {
    if {[dict get $structure clock] eq ""} { return {-} }
    lmap phase {0 1} {
        expr {[qa::structure::path_conducts $chain $by_name {} [dict get $structure clocks] $phase {}] ? $phase : [continue]}
    }
}

# Ratios of every written storage node: a list of dicts {node loop family forward feedback ratios
# judged fights states}. FAMILIES is {family {corner weight ...}}; a family "*" serves any.
# For each written value (0: forward NMOS against feedback PMOS, 1 the other way), a feedback is judged
# only against a forward path that conducts with it in one clock phase: ratios {corner {r0 r1}} is then
# the worst over those phases, fights {value {corner {phase held way}}} names the devices that fight,
# and states {value {feedback-phases forward-phases fight-phases}}. Where no phase holds both (a
# feedback clocked opposite to the write), judged is 0 for that value and the ratio is taken over
# every phase, as printed only. A side with no feedback or no forward device gives 0, judged.
proc qa::strength::ratios {structure families} {
    set cell [dict get $structure cell]
    set by_name {}
    foreach device [dict get $structure devices] { dict set by_name [dict get $device name] $device }
    set original {}
    foreach device [dict get $structure original] { dict set original [dict get $device name] $device }
    set out {}
    foreach loop [dict get $structure loops] {
        foreach node $loop {
            set feedback {}
            set forward {}
            foreach driver [drivers $structure $by_name $node $loop] {
                if {[lindex $driver 3]} { lappend feedback $driver } else { lappend forward $driver }
            }
            if {![llength $forward] || ![llength $feedback]} { continue }

            # chains of each written value with their phases: a write of 0 pulls through NMOS against
            # the feedback's PMOS
            set sides {}
            set used {}
            foreach pull {n p} hold {p n} {
                set held {}
                foreach driver $feedback {
                    foreach chain [typed [lindex $driver 2] $node $by_name $hold] {
                        lappend held [list $chain [phases_of $chain $structure $by_name]]
                        lappend used {*}$chain
                    }
                }
                set ways {}
                foreach driver $forward {
                    foreach way [ways [typed [lindex $driver 2] $node $by_name $pull] $by_name] {
                        lappend ways [list [concat {*}$way] [phases_of [lindex $way 0] $structure $by_name]]
                        lappend used {*}[concat {*}$way]
                    }
                }
                lappend sides [list $pull $hold $held $ways]
            }

            set kinds [lsort -unique [lmap name $used { family [dict get $by_name $name model] }]]
            if {![llength $kinds]} {
                qa::structure::undecided $cell "no driver of $node pulls it to a rail through devices of one type"
            } elseif {[llength $kinds] > 1} {
                qa::structure::undecided $cell "the fight at $node mixes the device families [join $kinds { and }], for which no limit is swept"
            }
            set kind [lindex $kinds 0]
            if {[dict exists $families $kind]} {
                set weights [dict get $families $kind]
            } elseif {[dict exists $families *]} {
                set weights [dict get $families *]
            } else {
                qa::structure::undecided $cell "$node is held by $kind devices, a family with no limit in the limits file"
            }

            set ratios {}
            set fights {}
            set judged {}
            set states {}
            foreach side $sides value {0 1} {
                lassign $side pull hold held ways
                set hold_phases [lsort -unique [concat {*}[lmap entry $held { lindex $entry 1 }]]]
                set pull_phases [lsort -unique [concat {*}[lmap entry $ways { lindex $entry 1 }]]]
                set both [lmap phase $hold_phases { expr {$phase in $pull_phases ? $phase : [continue]} }]
                lappend judged [expr {[llength $both] > 0 || ![llength $held] || ![llength $ways]}]
                dict set states $value [list $hold_phases $pull_phases $both]
            }
            dict for {corner weight} $weights {
                set pair {}
                foreach side $sides value {0 1} {
                    lassign $side pull hold held ways
                    lassign [dict get $states $value] - - both
                    set worst [list 0.0 {} {} {}]
                    # the weakest way of the weakest writer, in each phase in which it fights the feedback
                    foreach phase [expr {[lindex $judged $value] ? $both : {*}}] {
                        set holding [lsort -unique [concat {*}[lmap entry $held {
                            expr {$phase eq "*" || $phase in [lindex $entry 1] ? [lindex $entry 0] : [continue]}
                        }]]]
                        if {![llength $holding]} { continue }
                        set holds [side_conductance $structure $original $holding $node $hold $weight]
                        foreach entry $ways {
                            lassign $entry way way_phases
                            if {$phase ne "*" && $phase ni $way_phases} { continue }
                            set pulls [side_conductance $structure $original $way $node $pull $weight]
                            if {$pulls > 0 && $holds / $pulls > [lindex $worst 0]} {
                                set worst [list [expr {$holds / $pulls}] $phase $holding [lsort -unique $way]]
                            }
                        }
                    }
                    lappend pair [lindex $worst 0]
                    dict set fights $value $corner [lrange $worst 1 end]
                }
                dict set ratios $corner $pair
            }
            set describe {{drivers} { join [lmap driver $drivers { expr {"[lindex $driver 0] ([join [lindex $driver 1] {, }])"} }] " and " }}
            lappend out [dict create node $node loop $loop family $kind ratios $ratios judged $judged \
                fights $fights states $states forward [apply $describe $forward] feedback [apply $describe $feedback]]
        }
    }
    return $out
}

# The worst corner of ENTRY's ratios for the write of VALUE: {corner ratio}, the first listed of equals.
proc qa::strength::worst {entry value} {
    set worst ""
    dict for {corner pair} [dict get $entry ratios] {
        set ratio [lindex $pair $value]
        if {$worst eq "" || $ratio > [lindex $worst 1]} { set worst [list $corner $ratio] }
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    source [file join $here netlist.tcl]
    source [file join $here structure.tcl]
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh qa/strength.tcl NETLIST CELL CORNER=WEIGHT ..."
        exit 2
    }
    set weights {}
    foreach word [lrange $argv 2 end] {
        if {![regexp {^([^=]+)=([0-9.eE+-]+)$} $word - corner weight] || ![string is double -strict $weight] || $weight <= 0} {
            puts stderr "strength: not CORNER=WEIGHT: $word"
            exit 2
        }
        dict set weights $corner $weight
    }
    if {[catch {
        set structure [qa::structure::find [qa::netlist::parse [lindex $argv 0] [lindex $argv 1]]]
        set found [qa::strength::ratios $structure [dict create * $weights]]
    } problem]} {
        puts stderr "strength: $problem"
        exit 2
    }
    foreach entry $found {
        dict for {corner pair} [dict get $entry ratios] {
            puts [format "ratio %s %s %.6f %.6f" [dict get $entry node] $corner {*}$pair]
        }
    }
}

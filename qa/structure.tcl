# Structure of a cell read by qa::netlist::parse: rails, clock nets and their polarity, asynchronous
# controls at their inactive level, DC ties, stages, storage loops and the nets that are dynamic in
# each clock phase. qa::structure::find returns it as a dict that the rules in qa/rules/ read.
namespace eval qa::structure {
    variable clock_pins {CLK CLK_N GATE GATE_N}
    variable controls {RESET_B 1 SET_B 1}
    variable max_depth 8
    variable max_paths 5000
    variable max_roots 16
    # devices on one side of a stage that is tried as a majority stage (3 ** 8 assignments at most)
    variable max_majority 8
}

proc qa::structure::undecided {cell message} {
    return -code error -errorcode {QA UNDECIDED} "$cell: $message"
}

# NETS
# Union-find over net names.
proc qa::structure::find_net {net} {
    variable parent
    while {[dict exists $parent $net] && [dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

proc qa::structure::join_nets {a b} {
    variable parent
    set a [find_net $a]
    set b [find_net $b]
    if {$a eq $b} { return 0 }
    set rank_a [rank $a]
    set rank_b [rank $b]
    if {$rank_b > $rank_a || ($rank_b == $rank_a && [string compare $b $a] < 0)} { lassign [list $b $a] a b }
    dict set parent $b $a
    return 1
}

# A class keeps the name of a rail, then of a port, then of a gate net, then the least name, so
# that it does not depend on the order in which devices name their drain and source.
proc qa::structure::rank {net} {
    variable ports
    variable gate_names
    if {$net in {VDD VSS}} { return 3 }
    if {$net in $ports} { return 2 }
    if {[dict exists $gate_names $net]} { return 1 }
    return 0
}

# DEVICES
proc qa::structure::conducts {type value} {
    expr {$type eq "n" ? $value == 1 : $value == 0}
}

# Devices whose channel touches NET.
proc qa::structure::touching {devices net} {
    set found {}
    foreach device $devices {
        if {[dict get $device d] eq $net || [dict get $device s] eq $net} { lappend found $device }
    }
    return $found
}

proc qa::structure::other_end {device net} {
    expr {[dict get $device d] eq $net ? [dict get $device s] : [dict get $device d]}
}

# The input of the inverter that drives NET, or "" where NET is not an inverter's output: every
# channel path from NET ends on a rail, NMOS only to VSS and PMOS only to VDD, all devices on one
# gate, at least one path to each rail (fingers and series stacks included).
proc qa::structure::inverter_input {cell devices net stage_nets} {
    set gates {}
    set rails {}
    foreach path [paths_from $cell $devices $net $stage_nets] {
        lassign $path end chain
        if {$end ni {VDD VSS}} { return "" }
        set type [expr {$end eq "VSS" ? "n" : "p"}]
        foreach name $chain {
            set device [device_named $devices $name]
            if {[dict get $device type] ne $type} { return "" }
            lappend gates [dict get $device g]
        }
        lappend rails $end
    }
    if {[llength [lsort -unique $gates]] != 1 || "VDD" ni $rails || "VSS" ni $rails} { return "" }
    return [lindex $gates 0]
}

proc qa::structure::device_named {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} { return $device }
    }
    error "no device $name"
}

# Devices with every net replaced by its class.
proc qa::structure::renamed {devices} {
    set out {}
    foreach device $devices {
        foreach terminal {d g s} {
            dict set device $terminal [find_net [dict get $device $terminal]]
        }
        lappend out $device
    }
    return $out
}

# REDUCTION
# Asynchronous controls at their inactive level, ties and devices with a constant gate, until nothing
# changes: a device that a constant turns on joins its two nets, one it turns off is removed.
proc qa::structure::reduce {cell devices} {
    variable controls
    variable ports
    set removed {}
    set shorted {}
    set ties {}
    set diodes {}
    foreach {pin level} $controls {
        if {$pin in $ports} { join_nets $pin [expr {$level ? "VDD" : "VSS"}] }
    }
    set changed 1
    while {$changed} {
        set changed 0
        set kept {}
        foreach device [renamed $devices] {
            lassign [list [dict get $device d] [dict get $device g] [dict get $device s]] d g s
            set name [dict get $device name]
            if {$d eq $s} {
                lappend removed $name
            } elseif {$g in {VDD VSS}} {
                if {[conducts [dict get $device type] [expr {$g eq "VDD"}]]} {
                    lappend shorted $name
                    join_nets $d $s
                } else {
                    lappend removed $name
                }
                set changed 1
            } elseif {$g eq $d || $g eq $s} {
                # a diode holds its net only toward the rail it conducts to
                set other [expr {$g eq $d ? $s : $d}]
                if {$other eq ([dict get $device type] eq "n" ? "VSS" : "VDD")} {
                    lappend ties [list $g $other $name]
                    join_nets $g $other
                } else {
                    lappend diodes $name
                }
                set changed 1
            } else {
                lappend kept $device
            }
            if {[find_net VDD] eq [find_net VSS]} {
                undecided $cell "VDD and VSS are joined with the asynchronous controls inactive"
            }
        }
        set devices $kept
    }
    list [renamed $devices] $removed $shorted $ties $diodes
}

# CLOCKS AND LITERALS
# Clock nets from the clock pin through inverters, each with its parity to the pin (0 same, 1 inverted).
proc qa::structure::trace_clocks {inverters pin} {
    set clocks [dict create $pin 0]
    set changed 1
    while {$changed} {
        set changed 0
        dict for {net input} $inverters {
            if {[dict exists $clocks $net]} { continue }
            if {[dict exists $clocks $input]} {
                dict set clocks $net [expr {1 - [dict get $clocks $input]}]
                set changed 1
            }
        }
    }
    return $clocks
}

# Literal of each data net: {root parity}, inverters followed back to a root; on a ring of inverters
# the first net met is the root.
proc qa::structure::literals {inverters nets clocks} {
    set literal {}
    foreach net $nets {
        set parity 0
        set seen [list $net]
        set root $net
        while 1 {
            set input [expr {[dict exists $inverters $root] ? [dict get $inverters $root] : ""}]
            if {$input eq "" || $input in $seen || [dict exists $clocks $input] || $input in {VDD VSS}} { break }
            set root $input
            lappend seen $root
            set parity [expr {1 - $parity}]
        }
        dict set literal $net [list $root $parity]
    }
    # both nets of a ring share one root
    foreach net $nets {
        lassign [dict get $literal $net] root parity
        if {![dict exists $literal $root]} { continue }
        lassign [dict get $literal $root] root2 parity2
        if {$root2 ne $root} { dict set literal $net [list $root2 [expr {$parity ^ $parity2}]] }
    }
    return $literal
}

# PATHS
# Channel paths from NET through nets that are neither a gate, a port nor a rail, each ending on a
# rail or on another such net: {end devices}.
proc qa::structure::paths_from {cell devices net stage_nets} {
    variable max_depth
    variable max_paths
    set paths {}
    set stack [list [list $net {} [list $net]]]
    while {[llength $stack]} {
        lassign [lindex $stack end] here used visited
        set stack [lrange $stack 0 end-1]
        foreach device [touching $devices $here] {
            set name [dict get $device name]
            if {$name in $used} { continue }
            set next [other_end $device $here]
            if {$next in $visited} { continue }
            set chain [concat $used [list $name]]
            if {$next in {VDD VSS} || [dict exists $stage_nets $next]} {
                lappend paths [list $next $chain]
                if {[llength $paths] > $max_paths} { undecided $cell "more than $max_paths channel paths from $net" }
            } elseif {[llength $chain] < $max_depth} {
                lappend stack [list $next $chain [concat $visited [list $next]]]
            } else {
                undecided $cell "a channel path from $net is longer than $max_depth devices"
            }
        }
    }
    return $paths
}

# STRUCTURE
proc qa::structure::find {netlist} {
    variable parent
    variable ports
    variable clock_pins
    variable controls
    set cell [dict get $netlist cell]
    set ports [dict get $netlist ports]
    foreach rail {VDD VSS} {
        if {$rail ni $ports} { undecided $cell "no $rail port" }
    }
    variable gate_names
    set parent {}
    set gate_names {}
    foreach device [dict get $netlist devices] {
        foreach terminal {d g s} { dict set parent [dict get $device $terminal] [dict get $device $terminal] }
        dict set gate_names [dict get $device g] 1
    }
    foreach port $ports { dict set parent $port $port }

    lassign [reduce $cell [dict get $netlist devices]] devices removed shorted ties diodes
    set classes {}
    foreach net [dict keys $parent] { dict lappend classes [find_net $net] $net }
    set pins [lmap port $ports { expr {$port in {VDD VSS} || [find_net $port] ne $port ? [continue] : $port} }]

    # nets by role
    set gate_nets {}
    foreach device $devices { dict set gate_nets [dict get $device g] 1 }
    set channel_nets {}
    foreach device $devices { dict set channel_nets [dict get $device d] 1; dict set channel_nets [dict get $device s] 1 }
    set stage_nets $gate_nets
    foreach pin $pins { dict set stage_nets $pin 1 }
    dict unset stage_nets VDD
    dict unset stage_nets VSS
    set inputs [lmap pin $pins { expr {[dict exists $channel_nets $pin] ? [continue] : $pin} }]
    set inverters {}
    foreach net [dict keys $stage_nets] {
        set input [inverter_input $cell $devices $net $stage_nets]
        if {$input ne ""} { dict set inverters $net $input }
    }

    # clock pin: CLK where the cell has one (GATE is then an enable), else CLK_N, GATE or GATE_N
    set clock ""
    foreach pin $clock_pins {
        if {$pin in $pins} { set clock $pin; break }
    }
    set by_name {}
    foreach device $devices { dict set by_name [dict get $device name] $device }
    lassign [stages_of $cell $devices $by_name $gate_nets $stage_nets $inverters $clock] clocks data_nets literal roots stages passes

    set loops [storage_loops $stages $passes $by_name $clocks $clock $inputs]
    set storage [lsort -unique [concat {*}$loops]]
    set candidates [lsort -unique [concat $inputs [lmap root $roots { expr {$root in $storage ? [continue] : $root} }]]]
    set untraced [expr {$clock eq "" && [llength $loops] ? [gated_writes $cell $devices $by_name $gate_nets $stage_nets $inverters $candidates $storage] : {}}]
    set loop_of {}
    foreach loop $loops { foreach net $loop { dict set loop_of $net $loop } }

    # a clocked INV whose input is not on its output's loop writes the loop: a C2MOS forward stage
    set stages [lmap stage $stages { with_controls $stage [dict get $netlist devices] $shorted $removed $classes }]
    set stages [lmap stage $stages {
        set output [dict get $stage output]
        set feedback [expr {[dict exists $loop_of $output]}]
        foreach input [expr {$feedback ? [dict get $stage inputs] : {}}] {
            if {![dict exists $loop_of $input] || [dict get $loop_of $input] ne [dict get $loop_of $output]} {
                if {![dict exists $controls $input]} { set feedback 0 }
            }
        }
        dict set stage feedback $feedback
        if {[dict get $stage kind] eq "clocked INV" && !$feedback} { dict set stage kind "C2MOS forward stage" }
        set stage
    }]

    set dynamic [dynamic_nets $devices $data_nets $literal $roots $clocks $clock $inputs]
    set copies [copies_of $loops $stages $passes $by_name $clocks $inverters $storage]
    set voters [voters_of $stages $inverters $storage $copies]

    dict create cell $cell ports $ports pins $pins inputs $inputs clock $clock clocks $clocks \
        controls [lmap {pin level} $controls { expr {$pin in $ports ? "$pin=$level" : [continue]} }] \
        removed $removed shorted $shorted ties $ties diodes $diodes classes $classes devices $devices \
        original [dict get $netlist devices] stages $stages passes $passes loops $loops storage $storage \
        dynamic $dynamic literal $literal untraced $untraced copies $copies voters $voters
}

# Clock nets traced from CLOCK (none where it is ""), the literals of the data nets, and the stages
# and passes of every stage net: {clocks data_nets literal roots stages passes}.
proc qa::structure::stages_of {cell devices by_name gate_nets stage_nets inverters clock} {
    variable max_roots
    set clocks [expr {$clock eq "" ? {} : [trace_clocks $inverters $clock]}]
    set data_nets [lmap net [dict keys $gate_nets] { expr {[dict exists $clocks $net] || $net in {VDD VSS} ? [continue] : $net} }]
    set literal [literals $inverters $data_nets $clocks]
    set roots [lsort -unique [lmap net $data_nets { lindex [dict get $literal $net] 0 }]]
    if {[llength $roots] > $max_roots} { undecided $cell "[llength $roots] independent data nets, more than $max_roots" }

    # stages: the rail paths of each output, grouped by shared devices and shared data roots
    set stages {}
    set passes {}
    foreach net [lsort [dict keys $stage_nets]] {
        set rail_paths {}
        foreach path [paths_from $cell $devices $net $stage_nets] {
            lassign $path end chain
            if {$end in {VDD VSS}} {
                lappend rail_paths $chain
            } else {
                lappend passes [list $net $end $chain]
            }
        }
        # paths of clock devices alone (a static gate's clock input) join a lone data stage, and
        # keep any stage of the same output driven where they conduct
        set data_groups {}
        set clock_paths {}
        foreach group [group_paths $rail_paths $by_name $literal $clocks] {
            set has_data 0
            foreach path $group {
                foreach name $path { if {![dict exists $clocks [dict get $by_name $name g]]} { set has_data 1 } }
            }
            if {$has_data} { lappend data_groups $group } else { lappend clock_paths {*}$group }
        }
        if {[llength $data_groups] == 1} {
            set data_groups [list [concat [lindex $data_groups 0] $clock_paths]]
        } elseif {![llength $data_groups] && [llength $clock_paths]} {
            set data_groups [list $clock_paths]
        }
        foreach group $data_groups {
            lappend stages [stage $net $group $by_name $literal $clocks $clock_paths]
        }
    }
    list $clocks $data_nets $literal $roots $stages $passes
}

# In a cell with no clock pin traced: each of CANDIDATES (input pins and data roots off the loops, so
# that a clock made inside the cell is tried too) that, traced as a clock, gates a stage that can
# leave a storage node undriven (a transmission gate or clocked stack) or a pass with an end on a
# storage node. Returns {net what devices} for each, devices as "NAME (GATE)".
proc qa::structure::gated_writes {cell devices by_name gate_nets stage_nets inverters candidates storage} {
    set found {}
    foreach pin $candidates {
        lassign [stages_of $cell $devices $by_name $gate_nets $stage_nets $inverters $pin] clocks - - - stages passes
        foreach stage $stages {
            if {![dict get $stage clocked] || [dict get $stage output] ni $storage} { continue }
            lappend found [list $pin "[dict get $stage kind] onto [dict get $stage output]" [clock_gated [dict get $stage paths] $by_name $clocks]]
        }
        foreach pass $passes {
            lassign $pass from to chain
            if {[string compare $from $to] > 0 || ($from ni $storage && $to ni $storage)} { continue }
            set names [clock_gated [list $chain] $by_name $clocks]
            if {[llength $names]} { lappend found [list $pin "pass between $from and $to" $names] }
        }
    }
    return $found
}

proc qa::structure::clock_gated {chains by_name clocks} {
    set names {}
    foreach chain $chains {
        foreach name $chain {
            set gate [dict get $by_name $name g]
            if {[dict exists $clocks $gate]} { lappend names "$name ($gate)" }
        }
    }
    lsort -unique $names
}

# A stage that held an asynchronous control before reduction gets it back as an input: a series
# device that the control shorts makes an inverter a NAND2 (NMOS) or NOR2 (PMOS) of it.
proc qa::structure::with_controls {stage original shorted removed classes} {
    variable controls
    set by_name {}
    foreach device $original { dict set by_name [dict get $device name] $device }
    set nets {}
    foreach path [dict get $stage paths] {
        foreach name $path { lappend nets [dict get $by_name $name d] [dict get $by_name $name s] }
    }
    lappend nets {*}[dict get $classes [dict get $stage output]]
    set nets [lmap net [lsort -unique $nets] { expr {$net in {VDD VSS} ? [continue] : $net} }]
    set series {}
    set found {}
    foreach name [concat $shorted $removed] {
        set device [dict get $by_name $name]
        if {![dict exists $controls [dict get $device g]]} { continue }
        if {[dict get $device d] ni $nets && [dict get $device s] ni $nets} { continue }
        lappend found [dict get $device g]
        if {$name in $shorted} { lappend series [dict get $device type] }
    }
    if {![llength $found]} { return $stage }
    dict set stage inputs [lsort -unique [concat [dict get $stage inputs] $found]]
    set gate [expr {"n" in $series ? "NAND2" : "p" in $series ? "NOR2" : ""}]
    switch -- [dict get $stage kind] {
        "clocked INV" { if {$gate ne ""} { dict set stage kind "clocked $gate" } }
        "inverter" { if {$gate ne ""} { dict set stage kind $gate } }
    }
    return $stage
}

# Rail paths joined into one stage where they share a device or a data root.
proc qa::structure::group_paths {paths by_name literal clocks} {
    set count [llength $paths]
    set group {}
    for {set i 0} {$i < $count} {incr i} { lappend group $i }
    array set keys {}
    for {set i 0} {$i < $count} {incr i} {
        foreach name [lindex $paths $i] {
            set gate [dict get $by_name $name g]
            lappend keys($i) device:$name
            if {![dict exists $clocks $gate]} { lappend keys($i) root:[lindex [dict get $literal $gate] 0] }
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                if {[lindex $group $i] == [lindex $group $j]} { continue }
                set shared 0
                foreach key $keys($i) { if {$key in $keys($j)} { set shared 1; break } }
                if {$shared} {
                    set low [expr {min([lindex $group $i], [lindex $group $j])}]
                    set high [expr {max([lindex $group $i], [lindex $group $j])}]
                    set group [lmap g $group { expr {$g == $high ? $low : $g} }]
                    set changed 1
                }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} { dict lappend groups [lindex $group $i] [lindex $paths $i] }
    dict values $groups
}

# A stage of OUTPUT from its rail paths: kind, data inputs, and the clock phases in which some value
# of its data roots leaves it undriven; HELPERS are other paths of OUTPUT that may drive it.
proc qa::structure::stage {output paths by_name literal clocks {helpers {}}} {
    set inputs {}
    set roots {}
    set clocked_paths 0
    foreach path $paths {
        set has_clock 0
        foreach name $path {
            set gate [dict get $by_name $name g]
            if {[dict exists $clocks $gate]} {
                set has_clock 1
            } else {
                lappend inputs $gate
                lappend roots [lindex [dict get $literal $gate] 0]
            }
        }
        incr clocked_paths $has_clock
    }
    set inputs [lsort -unique $inputs]
    set roots [lsort -unique $roots]

    # undriven in a clock phase: for some value of its data roots no path conducts
    set off_phases {}
    if {$clocked_paths > 0} {
        foreach phase {0 1} {
            for {set code 0} {$code < (1 << [llength $roots])} {incr code} {
                set value {}
                set i 0
                foreach root $roots { dict set value $root [expr {($code >> $i) & 1}]; incr i }
                set driven 0
                foreach path [concat $paths $helpers] {
                    if {[path_conducts $path $by_name $literal $clocks $phase $value]} { set driven 1; break }
                }
                if {!$driven} { lappend off_phases $phase; break }
            }
        }
    }
    set clocked [expr {[llength $off_phases] > 0 && [llength $roots] > 0}]
    set pass [pass_pair [lmap path $paths { lindex $path 0 }] $by_name $clocks]
    set positions {}
    if {![llength $roots]} {
        set kind "clock buffer"
    } elseif {!$clocked} {
        set positions [majority_positions $paths $by_name]
        set kind [expr {[llength $positions] ? "majority stage" : [llength $roots] == 1 ? "inverter" : "static gate"}]
    } elseif {$pass} {
        set kind "transmission gate"
    } else {
        set kind [switch [llength $roots] { 1 { expr {"clocked INV"} } 2 { clocked_gate $paths $by_name $clocks } default { expr {"clocked stage"} }}]
    }
    dict create output $output kind $kind inputs $inputs roots $roots paths $paths off_phases $off_phases clocked $clocked \
        positions $positions
}

# Every device of PATH conducts in clock PHASE with the data roots at VALUE (a dict root -> 0/1);
# with VALUE empty, data devices are taken to conduct.
proc qa::structure::path_conducts {path by_name literal clocks phase value} {
    foreach name $path {
        set device [dict get $by_name $name]
        set gate [dict get $device g]
        if {[dict exists $clocks $gate]} {
            set level [expr {$phase ^ [dict get $clocks $gate]}]
        } elseif {[dict size $value]} {
            lassign [dict get $literal $gate] root parity
            set level [expr {[dict get $value $root] ^ $parity}]
        } else {
            continue
        }
        if {![conducts [dict get $device type] $level]} { return 0 }
    }
    return 1
}

# Storage loops, found in each clock phase apart.
proc qa::structure::storage_loops {stages passes by_name clocks clock inputs} {
    set loops {}
    foreach phase [expr {$clock eq "" ? {0} : {0 1}}] {
        lappend loops {*}[loops_in_phase $phase $stages $passes $by_name $clocks $inputs]
    }
    lsort -unique $loops
}

# The storage loops of clock PHASE: a data gate of a path that can conduct in that phase leads to the
# path's output, and a net that is driven in that phase (an input pin, or the output of a stage that
# can conduct) leads through a pass that conducts to the pass's other end. A loop is a strongly
# connected set of more than one net.
proc qa::structure::loops_in_phase {phase stages passes by_name clocks inputs} {
    set edges {}
    foreach stage $stages {
        set output [dict get $stage output]
        foreach path [dict get $stage paths] {
            if {![path_conducts $path $by_name {} $clocks $phase {}]} { continue }
            foreach name $path {
                set gate [dict get $by_name $name g]
                if {![dict exists $clocks $gate]} { dict lappend edges $gate $output }
            }
        }
    }
    set driven [driven_in_phase $phase $stages $by_name $clocks $inputs]
    foreach pass $passes {
        lassign $pass from to chain
        if {[dict exists $driven $to] && [path_conducts $chain $by_name {} $clocks $phase {}]} {
            dict lappend edges $to $from
        }
    }
    set loops {}
    foreach component [components $edges] {
        if {[llength $component] > 1} { lappend loops [lsort $component] }
    }
    return $loops
}

# Nets driven in clock PHASE: the input pins and the outputs of stages with a path that can conduct.
proc qa::structure::driven_in_phase {phase stages by_name clocks inputs} {
    set driven {}
    foreach input $inputs { dict set driven $input 1 }
    foreach stage $stages {
        foreach path [dict get $stage paths] {
            if {[path_conducts $path $by_name {} $clocks $phase {}]} {
                dict set driven [dict get $stage output] 1
                break
            }
        }
    }
    return $driven
}

# The first devices of a stage's paths are an NMOS and a PMOS on complementary clock nets between
# the same two nets: the stage drives its output through a transmission gate.
proc qa::structure::pass_pair {names by_name clocks} {
    set names [lsort -unique $names]
    if {[llength $names] != 2} { return 0 }
    lassign [lmap name $names { dict get $by_name $name }] a b
    if {[dict get $a type] eq [dict get $b type]} { return 0 }
    foreach device [list $a $b] { if {![dict exists $clocks [dict get $device g]]} { return 0 } }
    expr {[dict get $clocks [dict get $a g]] != [dict get $clocks [dict get $b g]]
          && [lsort [list [dict get $a d] [dict get $a s]]] eq [lsort [list [dict get $b d] [dict get $b s]]]}
}

# A clocked stage of two data inputs: NAND2 where an NMOS path holds both in series, else NOR2.
proc qa::structure::clocked_gate {paths by_name clocks} {
    foreach path $paths {
        set data {}
        foreach name $path {
            set device [dict get $by_name $name]
            if {![dict exists $clocks [dict get $device g]]} { lappend data [dict get $device type] }
        }
        if {[llength $data] == 2} { return [expr {[lindex $data 0] eq "n" ? "clocked NAND2" : "clocked NOR2"}] }
    }
    return "clocked stage"
}

# The positions of a majority stage, recognised by its devices whatever nets drive them (DR-30): on
# each side (NMOS paths to VSS, PMOS paths to VDD) the devices fall into three positions, the devices
# of a position on one gate net, so that the side conducts exactly when two or more positions are on:
# the mirror circuit, or three series pairs. Fingers are not merged, because two positions on one net
# are parallel devices on one gate too; a finger falls into the position of its twin. Both sides give
# each position the same gate net. Returns three {net devices} entries, sorted, or {} where the stage
# is no majority stage. Two or three positions may be on one net.
proc qa::structure::majority_positions {paths by_name} {
    variable max_majority
    set sides {n {} p {}}
    foreach path $paths {
        set types [lsort -unique [lmap name $path { dict get $by_name $name type }]]
        if {[llength $types] != 1} { return {} }
        dict lappend sides $types [lsort -unique $path]
    }
    set found {}
    foreach type {n p} {
        set side_paths [lsort -unique [dict get $sides $type]]
        set names [lsort -unique [concat {*}$side_paths]]
        if {[llength $names] < 3 || [llength $names] > $max_majority} { return {} }
        set assignment [majority_side $side_paths $names $by_name]
        if {![llength $assignment]} { return {} }
        dict set found $type $assignment
    }
    # the positions of the two sides, paired by gate net
    set pull [dict get $found p]
    if {[lsort [lmap entry [dict get $found n] { lindex $entry 0 }]] ne [lsort [lmap entry $pull { lindex $entry 0 }]]} { return {} }
    set positions {}
    foreach entry [dict get $found n] {
        lassign $entry net devices
        set k [lsearch -index 0 -exact $pull $net]
        lappend devices {*}[lindex $pull $k 1]
        set pull [lreplace $pull $k $k]
        lappend positions [list $net [lsort $devices]]
    }
    lsort $positions
}

# One side of a majority stage: the first assignment of NAMES (devices on one side) to three
# positions, each position's devices on one gate net, under which some path of PATHS conducts exactly
# when two or more positions are on. Returns {{net devices} x 3}, or {} where there is none.
proc qa::structure::majority_side {paths names by_name} {
    set count [llength $names]
    set gates [lmap name $names { dict get $by_name $name g }]
    set indices {}
    foreach path $paths { lappend indices [lmap name $path { lsearch -exact $names $name }] }
    for {set code 0} {$code < 3 ** $count} {incr code} {
        # labels in order of first use (0, then 1, then 2), each used, so each assignment is met once
        set labels {}
        set next 0
        set valid 1
        for {set i 0; set rest $code} {$i < $count} {incr i; set rest [expr {$rest / 3}]} {
            set label [expr {$rest % 3}]
            if {$label > $next} { set valid 0; break }
            if {$label == $next} { incr next }
            lappend labels $label
        }
        if {!$valid || $next != 3} { continue }
        set net_of {}
        foreach label $labels gate $gates {
            if {[dict exists $net_of $label] && [dict get $net_of $label] ne $gate} { set valid 0; break }
            dict set net_of $label $gate
        }
        if {!$valid} { continue }
        for {set value 0} {$value < 8 && $valid} {incr value} {
            set on [expr {($value & 1) + (($value >> 1) & 1) + (($value >> 2) & 1)}]
            set conducts 0
            foreach path $indices {
                set all 1
                foreach i $path { if {!(($value >> [lindex $labels $i]) & 1)} { set all 0; break } }
                if {$all} { set conducts 1; break }
            }
            if {$conducts != ($on >= 2)} { set valid 0 }
        }
        if {!$valid} { continue }
        set positions {}
        foreach label {0 1 2} {
            set devices {}
            foreach name $names l $labels { if {$l == $label} { lappend devices $name } }
            lappend positions [list [dict get $net_of $label] $devices]
        }
        return $positions
    }
    return {}
}

# Strongly connected components of a directed graph given as {node {successors}} (Tarjan).
proc qa::structure::components {edges} {
    foreach name {index_of low on_stack stack result counter} { variable $name }
    array unset index_of
    array unset low
    array unset on_stack
    set stack {}
    set result {}
    set counter 0
    set nodes [dict keys $edges]
    foreach targets [dict values $edges] { lappend nodes {*}$targets }
    foreach node [lsort -unique $nodes] {
        if {![info exists index_of($node)]} { connect $node $edges }
    }
    return $result
}

proc qa::structure::connect {node edges} {
    foreach name {index_of low on_stack stack result counter} { variable $name }
    set index_of($node) $counter
    set low($node) $counter
    incr counter
    lappend stack $node
    set on_stack($node) 1
    set successors [expr {[dict exists $edges $node] ? [dict get $edges $node] : {}}]
    foreach next $successors {
        if {![info exists index_of($next)]} {
            connect $next $edges
            set low($node) [expr {min($low($node), $low($next))}]
        } elseif {[info exists on_stack($next)]} {
            set low($node) [expr {min($low($node), $index_of($next))}]
        }
    }
    if {$low($node) == $index_of($node)} {
        set component {}
        while 1 {
            set top [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            unset on_stack($top)
            lappend component $top
            if {$top eq $node} { break }
        }
        lappend result $component
    }
}

# COPIES AND VOTERS
# The storage node that NET reaches back through inverters (a buffer is two), as {node route}, or
# {"" route} where the trace ends on a net that is no inverter's output; ROUTE lists the nets passed.
proc qa::structure::trace_back {net inverters storage} {
    set route [list $net]
    while {$net ni $storage} {
        if {![dict exists $inverters $net]} { return [list "" $route] }
        set net [dict get $inverters $net]
        if {$net in $route} { return [list "" $route] }
        lappend route $net
    }
    list $net $route
}

# Copies: the storage loops, joined where a clocked stage or a clock-gated pass carries a value from
# one loop into another, traced back through inverters (a master and the slave it writes, DR-27).
# Each copy is a sorted list of its storage nodes; the copies in order of their first node.
proc qa::structure::copies_of {loops stages passes by_name clocks inverters storage} {
    set edges {}
    foreach loop $loops {
        foreach a [lrange $loop 0 end-1] b [lrange $loop 1 end] { lappend edges $a $b }
    }
    foreach stage $stages {
        if {![dict get $stage clocked] || [dict get $stage output] ni $storage} { continue }
        foreach input [dict get $stage inputs] {
            set node [lindex [trace_back $input $inverters $storage] 0]
            if {$node ne ""} { lappend edges [dict get $stage output] $node }
        }
    }
    foreach pass $passes {
        lassign $pass from to chain
        if {![llength [clock_gated [list $chain] $by_name $clocks]]} { continue }
        set a [lindex [trace_back $from $inverters $storage] 0]
        set b [lindex [trace_back $to $inverters $storage] 0]
        if {$a ne "" && $b ne ""} { lappend edges $a $b }
    }
    set label {}
    foreach node $storage { dict set label $node $node }
    set changed 1
    while {$changed} {
        set changed 0
        foreach {a b} $edges {
            set la [dict get $label $a]
            set lb [dict get $label $b]
            if {$la eq $lb} { continue }
            lassign [lsort [list $la $lb]] keep drop
            dict for {node l} $label { if {$l eq $drop} { dict set label $node $keep } }
            set changed 1
        }
    }
    set groups {}
    dict for {node l} $label { dict lappend groups $l $node }
    lsort [lmap group [dict values $groups] { lsort $group }]
}

# The number (from 1) of the copy that holds NODE.
proc qa::structure::copy_number {copies node} {
    set k 0
    foreach copy $copies {
        incr k
        if {$node in $copy} { return $k }
    }
    error "$node is in no copy"
}

# Each majority stage with its positions, each position traced back on its own: {output positions},
# a position as a dict of net, devices, node (the storage node reached, or ""), route and copy (its
# number, 0 where no loop is reached).
proc qa::structure::voters_of {stages inverters storage copies} {
    set voters {}
    foreach stage $stages {
        if {[dict get $stage kind] ne "majority stage"} { continue }
        set entries {}
        foreach position [dict get $stage positions] {
            lassign $position net devices
            lassign [trace_back $net $inverters $storage] node route
            set copy [expr {$node eq "" ? 0 : [copy_number $copies $node]}]
            lappend entries [dict create net $net devices $devices node $node route $route copy $copy]
        }
        lappend voters [dict create output [dict get $stage output] positions $entries]
    }
    return $voters
}

# What NET is, for a report: a pin, a rail, or the output of a stage of some kind.
proc qa::structure::what_net {structure net} {
    if {$net in {VDD VSS}} { return "the rail $net" }
    if {$net in [dict get $structure pins]} { return "the pin $net" }
    foreach stage [dict get $structure stages] {
        if {[dict get $stage output] eq $net} { return "the output of a [dict get $stage kind]" }
    }
    return "driven by no stage"
}

# DYNAMIC NETS
# For each clock phase and each value of the data roots, the devices that conduct join nets; a gate
# net whose class holds no rail and no input pin is dynamic there. Returns {net {phase example ...}}.
proc qa::structure::dynamic_nets {devices data_nets literal roots clocks clock inputs} {
    variable parent
    set saved $parent
    set phases [expr {$clock eq "" ? {-} : {0 1}}]
    set gate_nets [lsort -unique [lmap device $devices { dict get $device g }]]
    set judged [lmap net $gate_nets { expr {$net in {VDD VSS} ? [continue] : $net} }]
    set count [llength $roots]
    set dynamic {}
    foreach phase $phases {
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set value {}
            for {set i 0} {$i < $count} {incr i} { dict set value [lindex $roots $i] [expr {($code >> $i) & 1}] }
            set parent {}
            foreach device $devices {
                set gate [dict get $device g]
                if {[dict exists $clocks $gate]} {
                    set level [expr {$phase ^ [dict get $clocks $gate]}]
                } else {
                    lassign [dict get $literal $gate] root parity
                    set level [expr {[dict get $value $root] ^ $parity}]
                }
                if {[conducts [dict get $device type] $level]} { join_nets [dict get $device d] [dict get $device s] }
            }
            set anchored {}
            foreach net [concat VDD VSS $inputs] { dict set anchored [find_net $net] 1 }
            foreach net $judged {
                if {[dict exists $anchored [find_net $net]]} { continue }
                if {![dict exists $dynamic $net] || $phase ni [dict keys [dict get $dynamic $net]]} {
                    set example [lmap root $roots { expr {"$root=[dict get $value $root]"} }]
                    dict set dynamic $net $phase $example
                }
            }
        }
    }
    set parent $saved
    return $dynamic
}


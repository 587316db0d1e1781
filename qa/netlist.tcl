# Reader of the flat netlists that `signoff extract` writes: MOSFETs on X (or M) lines with the kit's
# sg13_hv and sg13_lv models, C lines as wiring capacitance, and the floating-node R lines to node 0.
# Every other line is an error of the form "FILE:LINE: reason", raised with errorcode {QA INPUT}.
namespace eval qa::netlist {
    variable models {
        sg13_hv_nmos n sg13_hv_pmos p sg13_lv_nmos n sg13_lv_pmos p
    }
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc qa::netlist::fail {where message} {
    return -code error -errorcode {QA INPUT} "$where: $message"
}

# A SPICE number with an optional scale suffix and unit letters (0.42u, 79.8f, 1e-17, 1.5meg).
proc qa::netlist::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text - mantissa suffix]} {
        return -code error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    foreach {key factor} $scale {
        if {[string match $key* $suffix]} { return [expr {$mantissa * $factor}] }
    }
    if {$suffix ne ""} { return -code error "not a number: $text" }
    return [expr {double($mantissa)}]
}

# Lines of FILE with "+" continuations joined, each as {line_number text}.
proc qa::netlist::lines {file} {
    if {![file isfile $file]} { fail $file "no such file" }
    set f [open $file]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { fail $file "empty file" }
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r "]
        if {[string match +* $line]} {
            if {![llength $joined]} { fail $file:$number "continuation with no line before it" }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }
    return $joined
}

# The subcircuit CELL of FILE as a dict: cell, file, ports, devices, caps.
# A device is a dict: name d g s b type (n or p) model w l (um) ng m line.
proc qa::netlist::parse {file cell} {
    variable models
    set inside ""
    set found 0
    set ports {}
    set devices {}
    set names {}
    set caps {}
    foreach entry [lines $file] {
        lassign $entry number line
        set where $file:$number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} $line]} { continue }
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$inside ne ""} { fail $where ".subckt inside .subckt $inside" }
                if {[llength $words] < 2} { fail $where ".subckt without a name" }
                set inside [lindex $words 1]
                if {$inside eq $cell} {
                    if {$found} { fail $where "a second .subckt $cell" }
                    set found 1
                    set ports [lrange $words 2 end]
                }
            }
            .ends {
                if {$inside eq ""} { fail $where ".ends outside a .subckt" }
                if {[llength $words] > 1 && [lindex $words 1] ne $inside} { fail $where ".ends [lindex $words 1] closes .subckt $inside" }
                set inside ""
            }
            .end {}
            x* - m* {
                if {$inside eq ""} { fail $where "device outside a .subckt" }
                set params [lsearch -all -inline -glob [lrange $words 1 end] *=*]
                set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                if {[llength $fields] != 5} { fail $where "a device line needs four nodes and a model, found: $line" }
                lassign $fields d g s b model
                if {![dict exists $models $model]} { fail $where "unknown model $model" }
                set device [dict create name [lindex $words 0] d $d g $g s $s b $b \
                    type [dict get $models $model] model $model ng 1 m 1 line $number]
                foreach param $params {
                    lassign [split $param =] key value
                    set key [string tolower $key]
                    if {$key ni {w l ng m}} { continue }
                    if {[catch {number $value} value]} { fail $where "$key: $value" }
                    if {$key in {w l}} { set value [expr {$value * 1e6}] }
                    dict set device $key $value
                }
                if {![dict exists $device w] || ![dict exists $device l]} { fail $where "device without w and l" }
                if {$inside eq $cell} {
                    if {[dict exists $names [lindex $words 0]]} { fail $where "a second device [lindex $words 0]" }
                    dict set names [lindex $words 0] 1
                    lappend devices $device
                }
            }
            c* {
                if {$inside eq ""} { fail $where "capacitor outside a .subckt" }
                if {[llength $words] != 4} { fail $where "a capacitor line needs two nodes and a value" }
                if {[catch {number [lindex $words 3]} value]} { fail $where $value }
                if {$inside eq $cell} { lappend caps [list [lindex $words 0] [lindex $words 1] [lindex $words 2] $value] }
            }
            r* {
                # Magic ties floating wells and substrate to node 0; a resistor between two nets is not read
                if {[llength $words] != 4 || "0" ni [lrange $words 1 2]} { fail $where "a resistor not to node 0: $line" }
                if {[catch {number [lindex $words 3]} value]} { fail $where $value }
            }
            default { fail $where "unparsed line: $line" }
        }
    }
    if {$inside ne ""} { fail $file ".subckt $inside has no .ends" }
    if {!$found} { fail $file "no .subckt $cell" }
    dict create cell $cell file $file ports $ports devices $devices caps $caps
}

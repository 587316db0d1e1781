source [file join [file dirname [file normalize [info script]]] tmr.tcl]
lassign [orvet::tmr::place $::env(ORVET_TMR_INST) HVTMRDFF $::env(ORVET_TMR_ROW) $::env(ORVET_TMR_SITE)] x y orient
puts "orvet tmr: $::env(ORVET_TMR_INST) FIRM at ($x, $y) $orient, site $::env(ORVET_TMR_SITE) of row $::env(ORVET_TMR_ROW)"

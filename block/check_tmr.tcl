set here [file dirname [file normalize [info script]]]
source [file join $here tmr.tcl]
source [file join $here .. tech rowcheck.tcl]
source $::env(PLATFORM_DIR)/row.tcl
orvet::tmr::check_placed $::env(ORVET_TMR_INST) $::env(ORVET_TMR_ROW) $::env(ORVET_TMR_SITE) $::env(ORVET_TMR_TIES)

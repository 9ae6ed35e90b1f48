package ifneeded abmis 0.1 [list source [file join $dir abmis.tcl]]

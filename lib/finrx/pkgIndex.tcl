package ifneeded finrx 0.1 [list source [file join $dir finrx.tcl]]

package ifneeded forge::gmid 0.1 [list source [file join $dir gmid.tcl]]

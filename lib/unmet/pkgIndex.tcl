package ifneeded forge::unmet 0.1 [list source [file join $dir unmet.tcl]]

package ifneeded forge::checks 0.1 [list source [file join $dir checks.tcl]]

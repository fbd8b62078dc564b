package ifneeded forge::corners 0.1 [list source [file join $dir corners.tcl]]

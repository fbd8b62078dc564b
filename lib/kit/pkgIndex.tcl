package ifneeded forge::kit 0.1 [list source [file join $dir kit.tcl]]

package ifneeded forge::cli 0.1 [list source [file join $dir cli.tcl]]

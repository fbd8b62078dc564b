package ifneeded forge::table 0.1 [list source [file join $dir table.tcl]]

package ifneeded forge::replay 0.1 [list source [file join $dir replay.tcl]]

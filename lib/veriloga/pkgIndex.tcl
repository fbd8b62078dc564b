package ifneeded forge::veriloga 0.1 [list source [file join $dir veriloga.tcl]]

package ifneeded forge::main 0.1 [list source [file join $dir main.tcl]]

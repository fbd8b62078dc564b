package ifneeded forge::deck 0.1 [list source [file join $dir deck.tcl]]

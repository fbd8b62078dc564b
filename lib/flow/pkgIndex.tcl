package ifneeded forge::flow 0.1 [list source [file join $dir flow.tcl]]

package ifneeded forge::fit 0.1 [list source [file join $dir fit.tcl]]

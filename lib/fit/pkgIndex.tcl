package ifneeded forge::fit 0.2 [list source [file join $dir fit.tcl]]

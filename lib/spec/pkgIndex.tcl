package ifneeded forge::spec 0.1 [list source [file join $dir spec.tcl]]

package ifneeded forge::ngspice 0.1 [list source [file join $dir ngspice.tcl]]

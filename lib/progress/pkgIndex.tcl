package ifneeded forge::progress 0.1 [list source [file join $dir progress.tcl]]

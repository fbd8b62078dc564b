package ifneeded forge::devparam 0.1 [list source [file join $dir devparam.tcl]]

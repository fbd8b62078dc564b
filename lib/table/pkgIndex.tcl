package ifneeded forge::table 0.1 [list apply {{dir} {
    source [file join $dir table.tcl]
    source [file join $dir lookup.tcl]
    source [file join $dir unseen.tcl]
    source [file join $dir commands.tcl]
}} $dir]

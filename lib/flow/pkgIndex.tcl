package ifneeded forge::flow 0.1 [list apply {{dir} {
    source [file join $dir flow.tcl]
    source [file join $dir steps.tcl]
    source [file join $dir liberty.tcl]
    source [file join $dir preflight.tcl]
    source [file join $dir characterise.tcl]
}} $dir]

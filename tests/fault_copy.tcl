# The planted faults' copies of the code (sourced by faults.test and
# release1.test): a patch of tests/faults/ is applied with no fuzz to a copy
# of the code in a temporary folder, and a check script runs in that copy.

# Copy_code DIR: the code and the inputs it reads (tests/cases) into DIR
proc Copy_code {dir} {
    global top
    foreach d {bin lib templates plot etc ext} {
        file copy [file join $top $d] [file join $dir $d]
    }
    foreach o [glob -nocomplain [file join $dir ext *.o]] { file delete $o }
    file mkdir [file join $dir tests]
    file copy [file join $top tests cases] [file join $dir tests cases]
}

# copy_with_patch PATCH DIR -> DIR, a fresh copy of the code with PATCH
# applied with no fuzz: every context line must match (a hunk may apply at
# other line numbers). A patch that is missing or does not apply is an error
# {FORGE FAULT MISSING} or {FORGE FAULT PATCH}. A patch in the extension
# rebuilds it in the copy.
proc copy_with_patch {patch dir} {
    if {![file exists $patch]} {
        return -code error -errorcode {FORGE FAULT MISSING} "fault patch $patch is missing"
    }
    file delete -force $dir
    file mkdir $dir
    Copy_code $dir
    if {[catch {exec patch -d $dir -p1 --batch --forward --fuzz=0 -i $patch 2>@1} msg]} {
        return -code error -errorcode {FORGE FAULT PATCH} \
            "fault patch $patch does not apply with no fuzz: $msg"
    }
    set f [open $patch]; set text [read $f]; close $f
    if {[regexp -line {^\+\+\+ b/ext/} $text]} {
        exec make -s -C [file join $dir ext] 2>@1
    }
    return $dir
}

# run_in DIR SCRIPT ARGS... -> the script's output (run by tclsh with DIR/lib
# first, ARGS as its argv)
proc run_in {dir script args} {
    set f [open [file join $dir check.tcl] w]
    puts $f "set auto_path \[linsert \$auto_path 0 [list [file join $dir lib]]\]"
    puts $f $script
    close $f
    return [exec [info nameofexecutable] [file join $dir check.tcl] {*}$args 2>@1]
}


# Planted faults (the specification, section 8). Each fault is a patch in
# tests/faults/ applied to a copy of the code in a temporary folder; a check
# script then runs in that copy and must find a checked value past its bound.
# The list is fixed and runs on every CI run. A patch that no longer applies
# is a failure, never a skip.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]

# copy_with_fault NAME -> folder holding a patched copy of the code
proc copy_with_fault {name} {
    global top
    set dir [file join [::tcltest::temporaryDirectory] fault-$name]
    file delete -force $dir
    file mkdir $dir
    foreach d {bin lib templates plot etc} {
        file copy [file join $top $d] [file join $dir $d]
    }
    set patch [file join $top tests faults $name.patch]
    if {![file exists $patch]} { error "fault patch $patch is missing" }
    exec patch -d $dir -p1 --batch --forward -i $patch
    return $dir
}

# run_in DIR SCRIPT -> the script's output (run by tclsh with DIR/lib first)
proc run_in {dir script} {
    set f [open [file join $dir check.tcl] w]
    puts $f "set auto_path \[linsert \$auto_path 0 [list [file join $dir lib]]\]"
    puts $f $script
    close $f
    return [exec [info nameofexecutable] [file join $dir check.tcl] 2>@1]
}

# Fault 3: the pfet Vds sign reversed in the sweep deck. Caught by the table
# check against direct BSIM4 at unseen points (section 5.1).
set table_check {
    package require forge::table
    set out [file join [file dirname [info script]] out]
    set path [forge::table::sweep {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}} tt 25 $out]
    set t [forge::table::read $path]
    set j [forge::table::judge_unseen $t [forge::table::direct $t [forge::table::unseen_points $t] $out]]
    puts "pass [dict get $j pass] id_ratio [dict get $j id ratio] gm_ratio [dict get $j gm ratio]"
}
test faults-3.1 {fault 3 (pfet Vds sign reversed in the sweep deck) fails the table check} -body {
    set dir [copy_with_fault pfet-vds-sign-reversed]
    set out [run_in $dir $table_check]
    if {![regexp {pass (\d) id_ratio (\S+) gm_ratio (\S+)} $out -> pass ri rg]} { error "no verdict: $out" }
    list $pass [expr {$ri > 1.0 || $rg > 1.0}]
} -result {0 1}
test faults-3.2 {the same check on the unpatched copy passes (the fault, not the check, fails 3.1)} -body {
    set dir [file join [::tcltest::temporaryDirectory] fault-none]
    file delete -force $dir
    file mkdir $dir
    foreach d {bin lib templates plot etc} { file copy [file join $top $d] [file join $dir $d] }
    set out [run_in $dir $table_check]
    regexp {pass (\d)} $out -> pass
    set pass
} -result 1
test faults-9.1 {every planted-fault patch starts by saying it is a deliberate test bug} -body {
    set bad {}
    foreach p [glob [file join $top tests faults *.patch]] {
        set f [open $p]; gets $f first; close $f
        if {![string match "deliberate test bug*" $first]} { lappend bad [file tail $p] }
    }
    set bad
} -result {}
cleanupTests

# Planted faults (the specification, section 8). Each fault is a patch in
# tests/faults/ applied to a copy of the code in a temporary folder; a check
# script then runs in that copy and must find a checked value past its bound.
# The list is fixed and runs on every CI run. A patch that no longer applies
# is a failure.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]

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

# copy_with_fault NAME -> folder holding a patched copy of the code
proc copy_with_fault {name} {
    global top
    set dir [file join [::tcltest::temporaryDirectory] fault-$name]
    file delete -force $dir
    file mkdir $dir
    Copy_code $dir
    set patch [file join $top tests faults $name.patch]
    if {![file exists $patch]} { error "fault patch $patch is missing" }
    exec patch -d $dir -p1 --batch --forward -i $patch
    # a fault in the extension: rebuild it in the copy
    set f [open $patch]; set text [read $f]; close $f
    if {[regexp -line {^\+\+\+ b/ext/} $text]} {
        exec make -s -C [file join $dir ext] 2>@1
    }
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
    Copy_code $dir
    set out [run_in $dir $table_check]
    regexp {pass (\d)} $out -> pass
    set pass
} -result 1
# Fault 7: one transistor's length doubled in the sweep deck of one device.
# Caught by the same table check, on that device.
test faults-7.1 {fault 7 (one transistor's length doubled) fails the table check} -body {
    set dir [copy_with_fault length-doubled]
    set out [run_in $dir [string map {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8} $table_check]]
    if {![regexp {pass (\d) id_ratio (\S+) gm_ratio (\S+)} $out -> pass ri rg]} { error "no verdict: $out" }
    list $pass [expr {$ri > 1.0 || $rg > 1.0}]
} -result {0 1}

# Faults 4, 5 and 6 are in the Liberty writer. They are judged on the
# replay of the main job (run here with the unpatched code, or taken from
# the cache when it ran already): a patched copy writes the Liberty into a
# fresh folder that links the run's results, and the Liberty figures must
# show the fault.
set build [expr {[info exists env(FORGE_BUILD)] ? $env(FORGE_BUILD) : [file join $top build]}]
set base [file join $build run]
exec [info nameofexecutable] [file join $top bin forge-inversion] run -out $base -steps "tables replay kit" 2>@1

# liberty_rows DIR -> figure rows of the Liberty step of the copy in DIR
proc liberty_rows {dir} {
    global base
    set out [file join $dir out]
    file mkdir [file join $out checks]
    foreach sub {tables runs veriloga extracted replay models kit} {
        if {[file exists [file join $base $sub]]} {
            file link -symbolic [file join $out $sub] [file join $base $sub]
        }
    }
    foreach f {replay-vs-transistor.tsv kit-median.tsv} {
        file copy [file join $base checks $f] [file join $out checks $f]
    }
    exec [info nameofexecutable] [file join $dir bin forge-inversion] liberty -out $out 2>@1
    package require forge::checks
    set rows {}
    foreach r [forge::checks::load $out] {
        if {[lindex $r 0] eq "liberty"} { lappend rows [list [lindex [split [lindex $r 1] :] 0] [lindex $r 2] [lindex $r 4]] }
    }
    return $rows
}
proc failing {rows} { lmap r $rows {expr {[lindex $r 2] eq "FAIL" ? [lindex $r 0] : [continue]}} }

test faults-4.0 {the Liberty figures of the unpatched copy all pass} -body {
    set dir [file join [::tcltest::temporaryDirectory] fault-liberty-none]
    file delete -force $dir
    file mkdir $dir
    Copy_code $dir
    failing [liberty_rows $dir]
} -result {}
test faults-4.1 {fault 4 (rise and fall swapped) fails the Liberty against transistor level} -body {
    failing [liberty_rows [copy_with_fault rise-fall-swapped]]
} -result {liberty-vs-transistor liberty-vs-transistor}
test faults-5.1 {fault 5 (a unit off by 1000) fails the Liberty against transistor level} -body {
    failing [liberty_rows [copy_with_fault unit-off-by-1000]]
} -result {liberty-vs-transistor liberty-vs-transistor}
test faults-6.1 {fault 6 (a wrong timing sense) fails the Liberty functions check; OpenSTA still reads it} -body {
    set rows [liberty_rows [copy_with_fault wrong-timing-sense]]
    list [failing $rows] [lindex [lmap r $rows {expr {[lindex $r 0] eq "liberty-sta-read" ? [lindex $r 2] : [continue]}}] 0]
} -result {liberty-functions PASS}
# Faults 1 and 2 are in the charge-based fit (the extension). Judged on the
# main job's tables: the weak-inversion check of nfet_01v8 at L 0.15, which
# passes on the unpatched code (faults-1.0), must fail.
proc weak_nfet {dir} {
    global base
    set out [exec [info nameofexecutable] [file join $dir bin forge-inversion] fit \
        -out [file join $dir out] -tables [file join $base tables] 2>@1]
    if {![regexp -line {^weak_gmid sky130_fd_pr__nfet_01v8 0.15 .* rel=(\S+) .*(PASS|FAIL)$} $out -> rel v]} {
        error "no weak-inversion line for nfet_01v8 L 0.15 in: [string range $out 0 2000]"
    }
    return [list $v [expr {abs($rel) > [forge::spec::limit weak_gmid_rel]}]]
}
package require forge::spec
test faults-1.0 {the weak-inversion check of nfet_01v8 L 0.15 passes on the unpatched copy} -body {
    set dir [file join [::tcltest::temporaryDirectory] fault-fit-none]
    file delete -force $dir
    file mkdir $dir
    Copy_code $dir
    exec make -s -C [file join $dir ext] 2>@1
    weak_nfet $dir
} -result {PASS 0}
test faults-1.1 {fault 1 (thermal voltage from Celsius) fails the weak-inversion check} -body {
    weak_nfet [copy_with_fault ut-from-celsius]
} -result {FAIL 1}
test faults-2.1 {fault 2 (n dropped from Gspec / n) fails the weak-inversion check} -body {
    weak_nfet [copy_with_fault n-dropped-from-gspec]
} -result {FAIL 1}
test faults-9.1 {every planted-fault patch starts by saying it is a deliberate test bug} -body {
    set bad {}
    foreach p [glob [file join $top tests faults *.patch]] {
        set f [open $p]; gets $f first; close $f
        if {![string match "deliberate test bug*" $first]} { lappend bad [file tail $p] }
    }
    set bad
} -result {}
cleanupTests

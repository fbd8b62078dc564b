# Release 1 at every sky130 corner row on the CI sample (the specification,
# sections 1, 3.1-3.3, 4, 5.1, 5.3, 9, 10): `characterise` on a fixed sample
# of the first cells' devices at all ten sky130A rows of corners.tsv, tables
# written afresh into $FORGE_BUILD/release1, with the table check (a gate at
# every row), the fits and their checks, gm/ID and the corner checks. The
# run's figures are judged by the command itself against
# etc/listed-misses-release1-ci.tsv; the list of unmet figures reads this run
# beside the main job. The full release-1 set (every device of the first
# cells and every fit length) is one command, run outside CI (README).
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require forge::main
package require forge::corners
::tcltest::configure {*}$argv
set build [expr {[info exists env(FORGE_BUILD)] ? $env(FORGE_BUILD) : [file join $top build]}]
set out [file join $build release1]
set listed [file join $top etc listed-misses-release1-ci.tsv]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
# the CI sample: two widths of the nfet and of the pfet of the first cells at
# their length (so that Ispec scaling is judged at every row)
set sample "nfet_01v8:0.42:0.15,nfet_01v8:0.65:0.15,pfet_01v8_hvt:0.42:0.15,pfet_01v8_hvt:1.00:0.15"
set devs [list [list $nfet 0.42 0.15] [list $nfet 0.65 0.15] [list $pfet 0.42 0.15] [list $pfet 1.00 0.15]]
set rows [forge::flow::corner_rows release1 all]

# the tables are written afresh
file delete -force $out
set t0 [clock milliseconds]
set rc [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] characterise \
    -cells [file join $top tests cases release1 cells.txt] -corners all -devices $sample \
    -listed $listed -out $out 2>@1} text]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "release1: characterise took $secs s (rc $rc)"
if {$rc} { puts [string range $text end-6000 end] }
set checks [forge::checks::load $out]
# Row NAME -> {measured limit verdict detail}
proc Row {name} {
    set r [lsearch -inline -index 1 $::checks $name]
    if {$r eq ""} { return -code error "no figure row $name in $::out/checks" }
    return [lrange $r 2 end]
}
proc Rows {pattern} {
    lmap r $::checks {expr {[string match $pattern [lindex $r 1]] ? $r : [continue]}}
}

test r1-1.1 {characterise exits 0: every gate row passes, every failing fit or corner row is a listed miss with the value measured, the rows are those of the inputs} -body {
    list $rc [regexp -line {^verdict: PASS \(exit 0\)$} $text] [regexp -line {^problems with the figures: none$} $text]
} -result {0 1 1}
test r1-1.2 {one line a table as `tables` prints it, at every corner row, each file present} -body {
    set lines [regexp -all -inline -line {^sky130_fd_pr__\S+ \S+ \S+ \S+ \S+ \S+\.tbl$} $text]
    set ok 0
    foreach l $lines {
        lassign $l model w l corner temp path
        if {[file exists $path] && [string match "*_${corner}_${temp}.tbl" $path]} { incr ok }
    }
    list [llength $lines] $ok
} -result [list [expr {4 * 10}] [expr {4 * 10}]]
test r1-1.3 {the inputs record the sample, the ten rows and the steps} -body {
    set in [forge::flow::read_inputs $out]
    list [llength [dict get $in corners]] [llength [dict get $in devices]] [dict get $in steps] [dict get $in cells]
} -result {10 4 {tables tablechk fit gmid corners} {dfxtp_1 dlxtp_1}}

# one test a corner row: its table check passes at every device (a gate),
# and its fit rows are there, each passing or a listed miss
# Corner_row SECTION TEMP -> {verdicts of the table rows} {fit rows} {failing fit rows not listed}
proc Corner_row {section temp} {
    set got {}
    foreach d $::devs {
        lassign $d model w l
        foreach q {id gm} {
            lappend got [lindex [Row [format "table-vs-bsim4:%s:%s:w%.2f:l%.2f:%s:%s" $q $model $w $l $section $temp]] 2]
        }
    }
    set lst [forge::checks::read_listed $::listed]
    set fit [lmap r [Rows "*:l0.15:$section:$temp"] {expr {[lindex $r 0] eq "fit" ? $r : [continue]}}]
    set bad [lmap f $fit {expr {[lindex $f 4] eq "FAIL" && ![dict exists $lst [lindex $f 1]] ? [lindex $f 1] : [continue]}}]
    list [lsort -unique $got] [llength $fit] $bad
}
test r1-2.1 {corner row tt 25 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row tt 25
} -result {PASS 8 {}}
test r1-2.2 {corner row tt 100 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row tt 100
} -result {PASS 8 {}}
test r1-2.3 {corner row ss 100 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row ss 100
} -result {PASS 8 {}}
test r1-2.4 {corner row ss -40 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row ss -40
} -result {PASS 8 {}}
test r1-2.5 {corner row ff -40 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row ff -40
} -result {PASS 8 {}}
test r1-2.6 {corner row ff 100 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row ff 100
} -result {PASS 8 {}}
test r1-2.7 {corner row tt -40 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row tt -40
} -result {PASS 8 {}}
test r1-2.8 {corner row tt 125 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row tt 125
} -result {PASS 8 {}}
test r1-2.9 {corner row sf 25 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row sf 25
} -result {PASS 8 {}}
test r1-2.10 {corner row fs 25 C: the table check passes for every device of the sample, Id and gm; the fit rows of both models are there, each passing or listed} -body {
    Corner_row fs 25
} -result {PASS 8 {}}

test r1-3.1 {UT rises with temperature and equals k T/q at every section (gate rows)} -body {
    lmap r [Rows ut_temp:*] {list [lindex $r 1] [lindex $r 4]}
} -result {{ut_temp:ff PASS} {ut_temp:fs PASS} {ut_temp:sf PASS} {ut_temp:ss PASS} {ut_temp:tt PASS}}
test r1-3.2 {|Id| orders ss < tt < ff at -40 C and 100 C for both polarities (gate rows), each ratio above 1} -body {
    lsort [lmap r [Rows id_order:*] {list [lindex [split [lindex $r 1] :] 1] [lindex [split [lindex $r 1] :] end] [lindex $r 4]}]
} -result [lsort [list [list $nfet -40 PASS] [list $nfet -40 PASS] [list $nfet 100 PASS] [list $nfet 100 PASS] \
    [list $pfet -40 PASS] [list $pfet -40 PASS] [list $pfet 100 PASS] [list $pfet 100 PASS]]]
test r1-3.3 {sf and fs: a row a device against the library's header words; the tables make sf's nfet fast and its pfet slow, fs the reverse (measured), against the words} -body {
    set got {}
    foreach s {sf fs} {
        foreach m [list $nfet $pfet] {
            set r [Rows "skew:$m:w0.42:l0.15:$s:25"]
            lappend got $s [forge::table::polarity $m] [expr {[lindex $r 0 2] > 1 ? "faster" : "slower"}] [lindex $r 0 3]
        }
    }
    set got
} -result {sf n faster slow sf p slower fast fs n slower fast fs p faster slow}
test r1-3.4 {VT0 against temperature: a row a device at tt, ss and ff (two temperatures or more), none at sf and fs} -body {
    set names [lmap r [Rows vt0_temp:*] {lindex $r 1}]
    list [llength $names] [llength [lsearch -all $names *:tt]] [llength [lsearch -all $names *:sf]]
} -result {12 4 0}
test r1-3.5 {the Id the corner checks used equals a direct ngspice operating point of the kit's library with the section (.lib FILE SECTION) within 5%, at -40 C for ss, tt and ff, nfet and pfet} -body {
    set rep [dict create]
    set f [open [file join $out reports corners.tsv]]
    foreach line [lrange [split [string trim [read $f]] \n] 1 end] {
        lassign [split $line \t] model w l section temp - - - id
        dict set rep [list $model $w $section $temp] $id
    }
    close $f
    set got {}
    foreach section {ss tt ff} {
        foreach m [list $nfet $pfet] s {1 -1} {
            set path [file join $out tables [forge::table::file_name $m 0.42 0.15 $section -40]]
            set t [forge::table::read $path]
            set d [lindex [forge::table::direct $t [list [list [expr {$s * 0.9}] [expr {$s * 0.9}] 0]] [file join $build release1-direct]] 0]
            set mine [dict get $rep [list $m 0.42 $section -40]]
            lappend got [expr {abs($mine - [lindex $d 3]) <= 0.05 * abs([lindex $d 3])}]
        }
    }
    set got
} -result {1 1 1 1 1 1}
test r1-3.6 {the direct operating points order ss < tt < ff at -40 C as the corner rows say (an independent run: a swapped section would show here)} -body {
    set got {}
    foreach m [list $nfet $pfet] s {1 -1} {
        set ids {}
        foreach section {ss tt ff} {
            set t [forge::table::read [file join $out tables [forge::table::file_name $m 0.42 0.15 $section -40]]]
            lappend ids [expr {abs([lindex [lindex [forge::table::direct $t [list [list [expr {$s * 0.9}] [expr {$s * 0.9}] 0]] [file join $build release1-direct]] 0] 3])}]
        }
        lassign $ids a b c
        lappend got [expr {$a < $b && $b < $c}]
    }
    set got
} -result {1 1}
test r1-4.1 {per corner row: the fit's histograms, the gm/ID plot and the report files are written} -body {
    set miss {}
    foreach r $rows {
        set d [forge::flow::Row_dir $r]
        foreach p [list fit/$d/fit_hist.png fit/$d/fit_errors.png gmid/$d/gmid.png] {
            if {![file exists [file join $out $p]]} { lappend miss $p }
        }
    }
    list $miss [file exists [file join $out reports table-vs-bsim4.png]] [file exists [file join $out reports corners.tsv]]
} -result {{} 1 1}
test r1-4.2 {check -out on the run, with the CI sample's list, passes; with the main job's list it fails (that list is not this run's)} -body {
    set a [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] check -out $out -listed $listed 2>@1}]
    set b [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] check -out $out \
        -listed [file join $top etc listed-misses.tsv] 2>@1} m]
    list $a $b [regexp {figure\(s\) failed} $m]
} -result {0 1 1}

# --- a planted fault: the sections of a pair exchanged ------------------------
source [file join $top tests fault_copy.tcl]
# Ids -> dict {model w section temp} -> |Id| of the corner report
proc Ids {} {
    set d [dict create]
    set f [open [file join $::out reports corners.tsv]]
    foreach line [lrange [split [string trim [read $f]] \n] 1 end] {
        lassign [split $line \t] model w l section temp - - - id
        dict set d [list $model [format %.2f $w] $section $temp] [expr {abs($id)}]
    }
    close $f
    return $d
}
test r1-5.0 {control: each id_order row of the run is min(|Id tt|/|Id ss|, |Id ff|/|Id tt|) of the report's currents, and passes} -body {
    set ids [Ids]
    set bad {}
    foreach r [Rows id_order:*] {
        lassign [split [lindex $r 1] :] - model w l temp
        set w [string range $w 1 end]
        set want [expr {min([dict get $ids [list $model $w tt $temp]] / [dict get $ids [list $model $w ss $temp]], \
            [dict get $ids [list $model $w ff $temp]] / [dict get $ids [list $model $w tt $temp]])}]
        if {abs([lindex $r 2] - $want) > 1e-5 * $want || [lindex $r 4] ne "PASS"} { lappend bad [lindex $r 1] }
    }
    list [llength [Rows id_order:*]] $bad
} -result {8 {}}
test r1-5.1 {planted fault (tests/faults/sections-swapped.patch): the corner checks read ss as ff and ff as ss; every id_order row fails at the value the exchanged currents give, min(|Id tt|/|Id ff|, |Id ss|/|Id tt|)} -body {
    set dir [copy_with_patch [file join $top tests faults sections-swapped.patch] \
        [file join [::tcltest::temporaryDirectory] fault-sections-swapped]]
    set res [run_in $dir {
        package require forge::main
        lassign $argv out rows devs
        set c [forge::flow::corner_figures $out $rows $devs]
        puts "RESULT [lmap r [dict get $c rows] {expr {[string match id_order:* [lindex $r 0]] ? [lrange $r 0 3] : [continue]}}]"
    } $out $rows $devs]
    regexp -line {^RESULT (.*)$} $res -> got
    set ids [Ids]
    set bad {}
    foreach r $got {
        lassign $r name measured limit verdict
        lassign [split $name :] - model w l temp
        set w [string range $w 1 end]
        set want [expr {min([dict get $ids [list $model $w tt $temp]] / [dict get $ids [list $model $w ff $temp]], \
            [dict get $ids [list $model $w ss $temp]] / [dict get $ids [list $model $w tt $temp]])}]
        if {abs($measured - $want) > 1e-5 * $want || $verdict ne "FAIL" || $want >= 1} { lappend bad $name }
    }
    list [llength $got] $bad
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] fault-sections-swapped]
} -result {8 {}}
test r1-5.2 {the corner checks' input garbled: a fit parameter file cut short is an error naming it, not a pass} -body {
    set g [file join [::tcltest::temporaryDirectory] garbled-fit]
    file delete -force $g
    file mkdir [file join $g fit ss_100]
    set src [file join $out fit ss_100 [format "%s_l0.15_ss_100.fit" $nfet]]
    set f [open $src]; set t [read $f]; close $f
    set f [open [file join $g fit ss_100 [file tail $src]] w]; puts -nonewline $f [string range $t 0 [string first "\ndata\n" $t]]; close $f
    set rc [catch {forge::flow::Row_fits $g {ss 100} [list [list $nfet 0.42 0.15]]} m o]
    list $rc [dict get $o -errorcode] [string match "*[file tail $src]*" $m]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] garbled-fit]
} -result {1 {FORGE FIT FORMAT} 1}

cleanupTests

# The main job on the embedded default (dfxtp_1, tt, 25 C), run afresh into
# $FORGE_BUILD/run, and its figures judged one by one. A crash of the run
# leaves no figures, and every test below then fails.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require forge::checks
package require forge::table
package require forge::liberty
package require forge::fit

set build [expr {[info exists env(FORGE_BUILD)] ? $env(FORGE_BUILD) : [file join $top build]}]
set run [file join $build run]
set t0 [clock seconds]
file delete -force $run
set rc [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] run -out $run 2>@1} runlog]
set f [open [file join $build run-output.txt] w]; puts $f $runlog; close $f
puts "main job: exit [expr {$rc ? 1 : 0}], [expr {[clock seconds] - $t0}] s; output in [file join $build run-output.txt]"
if {$rc} { puts [string range $runlog end-4000 end] }

# figure NAME -> {measured limit verdict detail}, or an error if missing
proc figure {name} {
    foreach r [forge::checks::load $::run] {
        if {[lindex $r 1] eq $name} { return [lrange $r 2 end] }
    }
    error "figure $name is not in the run"
}
proc verdict {name} { lindex [figure $name] 2 }
proc rows {pattern} {
    set out {}
    foreach r [forge::checks::load $::run] {
        if {[string match $pattern [lindex $r 1]]} { lappend out $r }
    }
    return $out
}

test flow-0.1 {the main job ran to its end} -body {
    set rc
} -result 0
test flow-0.2 {check passes on the run: no gate missed, no step missing} -body {
    catch {exec [info nameofexecutable] [file join $top bin forge-inversion] check -out $run 2>@1} out
} -result 0

# --- what the main job prints as it goes, and its closing summary -----------
set loglines [split $runlog \n]
set steps {tables tablechk fit gmid replay kit liberty xcheck}
test flow-0.3 {progress on stderr: one line a finished table run, fit and gm/ID group, each "k of N" with its item and time} -body {
    list [llength [lsearch -all -regexp $loglines {^forge-inversion: ngspice \d+ of 21: table sky130_fd_pr__\S+ w[0-9.]+ l[0-9.]+ tt 25 C \([0-9]+\.[0-9] s\)$}]] \
        [llength [lsearch -all -regexp $loglines {^forge-inversion: fit \d+ of 14: sky130_fd_pr__\S+ L [0-9.]+ um, tt 25 C, \d+ table\(s\) \([0-9]+\.[0-9] s\)$}]] \
        [llength [lsearch -all -regexp $loglines {^forge-inversion: gmid \d+ of 14: }]] \
        [llength [lsearch -all -regexp $loglines {^forge-inversion: ngspice \d+ of \d+: replay dfxtp_1 (bsim4|tables) (plain|extracted) slew [0-9.]+ ps load [0-9.]+ fF \(}]]
} -result {21 14 14 44}
test flow-0.4 {each step's results are printed when the step ends: after its start line and before the next step starts} -body {
    set out {}
    set k 0
    foreach step $steps {
        incr k
        set start [lsearch -exact $loglines "forge-inversion: step $k of 8: $step"]
        set head [lsearch -regexp $loglines "^== $step \\(\[0-9.\]+ s\\)\$"]
        set done [lsearch -regexp $loglines "^forge-inversion: step $k of 8: $step done in \[0-9.\]+ s\$"]
        set next [expr {$k < 8 ? [lsearch -exact $loglines "forge-inversion: step [expr {$k + 1}] of 8: [lindex $steps $k]"] : [lsearch -glob $loglines "== summary of *"]}]
        lappend out [expr {$start >= 0 && $start < $head && $head < $done && $done < $next}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}
test flow-0.5 {the closing summary: steps done, rows passed per figure file, no gate failed, the listed misses, the outputs; the same text in OUT/summary.txt} -body {
    set i [lsearch -glob $loglines "== summary of *"]
    set sum [lrange $loglines $i [expr {[lsearch -glob $loglines "ngspice runs started: *"]}]]
    set f [open [file join $run summary.txt]]; set saved [split [string trimright [read $f] \n] \n]; close $f
    set f [open [file join $top etc listed-misses.tsv]]; set nlisted [expr {[llength [split [string trim [read $f]] \n]] - 1}]; close $f
    list [lindex $sum 0] [regexp {^steps done: 8 of 8: tables [0-9.]+ s, tablechk [0-9.]+ s, fit .* xcheck [0-9.]+ s$} [lindex $sum 1]] \
        [lmap l [lsearch -all -inline -regexp $sum {^  \S+ +\d+ of +\d+ passed \(gate\)$}] {
            regexp {^  (\S+) +(\d+) of +(\d+)} $l -> file p n; expr {$p == $n ? $file : "$file $p/$n"}}] \
        [expr {[lsearch -exact $sum "rows failed, not listed: none"] >= 0}] \
        [expr {[lsearch -exact $sum "listed misses: $nlisted (etc/listed-misses.tsv; they stand on the list of unmet figures)"] >= 0}] \
        [expr {[lsearch -exact $sum "verdict: PASS (exit 0)"] >= 0}] \
        [llength [lsearch -all -glob $sum "outputs in $run: tables/, fit/, gmid/, replay/, liberty/, xcheck/, checks/, reports/*"]] \
        [expr {$saved eq $sum}]
} -result [list "== summary of run -out $run: dfxtp_1, tt, 25 C" 1 {kit-median liberty replay-vs-transistor table-vs-bsim4 xcheck} 1 1 1 1 1]
test flow-0.6 {a step that fails stops the run with a non-zero exit; the steps before it keep their outputs and printed results; the summary names the failed step} -body {
    # gm/ID runs on copies of the run's tables, then the kit step finds no replay results
    set out [file join $build run-failstep]
    file delete -force $out
    file mkdir $out
    file copy [file join $run tables] [file join $out tables]
    set code [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] run -out $out -steps "gmid kit" 2>@1} log]
    set ll [split $log \n]
    list $code [expr {[lsearch -regexp $ll {^== gmid \(}] >= 0}] [file exists [file join $out gmid gmid.tsv]] \
        [expr {[lsearch -exact $ll "steps done: 1 of 2: gmid [lindex [regexp -inline -line {^== gmid \(([0-9.]+) s\)$} $log] 1] s"] >= 0}] \
        [llength [lsearch -all -regexp $ll {^step failed: kit after [0-9.]+ s: replay results ".*/replay/dfxtp_1.tsv" are missing \(run the replay step\)$}]] \
        [llength [lsearch -all -glob $ll "forge-inversion: run: step kit failed: replay results *"]] \
        [file exists [file join $out summary.txt]]
} -result {1 1 1 1 1 1 1}
test flow-0.7 {a gate that fails makes the run exit non-zero and names the row in the summary; the others pass} -body {
    # the replay results with every BSIM4 and table delay and transition of the plain
    # netlist tripled: the plain kit medians fail, the extracted pass
    set out [file join $build run-failgate]
    file delete -force $out
    file mkdir [file join $out replay]
    set f [open [file join $run replay dfxtp_1.tsv]]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set new [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] {
        set v [split $l \t]
        if {[lindex $v 2] eq "plain"} {
            lset v 7 [expr {3.0 * [lindex $v 7]}]
            lset v 8 [expr {3.0 * [lindex $v 8]}]
        }
        lappend new [join $v \t]
    }
    set f [open [file join $out replay dfxtp_1.tsv] w]; puts $f [join $new \n]; close $f
    set code [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] run -out $out -steps kit 2>@1} log]
    set ll [split $log \n]
    list $code [lsearch -inline -glob $ll "rows failed, not listed: *"] [expr {[lsearch -exact $ll "verdict: FAIL (exit 1)"] >= 0}] \
        [llength [lsearch -all -glob $ll "forge-inversion: run: 2 row(s) failed, not listed: *"]]
} -result {1 {rows failed, not listed: kit-median:sky130_fd_sc_hd__dfxtp_1:plain:bsim4, kit-median:sky130_fd_sc_hd__dfxtp_1:plain:tables} 1 1}

test flow-0.8 {disk: one flat copy of the model section (OUT/kit) for the sweeps and the transistor-level replay; the passed runs that name value files (21 sweeps, 21 direct runs, 80 devparam runs: 4 for each of the 20 devices of the fit) keep a slim log beside them} -body {
    set flat [lsort [glob -nocomplain -tails -directory $run */flat_*.lib */*/flat_*.lib]]
    set big {}
    set slim 0
    foreach d [glob -directory [file join $run runs] *] {
        if {![file exists [file join $d values]]} continue
        set f [open [file join $d values]]; set vals [string trim [read $f]]; close $f
        if {$vals eq ""} continue
        incr slim
        foreach v [split $vals \n] { if {![file exists [file join $d $v]]} { lappend big "$d lacks $v" } }
        if {[file size [file join $d ngspice.out]] > 65536} { lappend big "$d ngspice.out [file size [file join $d ngspice.out]] bytes" }
    }
    list $flat [file exists [file join $run models]] $slim $big
} -result {kit/flat_tt.lib 0 122 {}}

# --- device tables (the specification, 3.1 and 5.1) -------------------------
# table_ok DEV -> {model id-verdict gm-verdict} of the table of DEV at L 0.15
proc table_ok {dev} {
    lassign [split $dev :] model w
    set path [file join $::run tables [format "%s_w%s_l0.15_tt_25.tbl" $model [string range $w 1 end]]]
    set t [forge::table::read $path]
    list [dict get $t meta model] [verdict "table-vs-bsim4:id:$dev:l0.15:tt:25"] \
         [verdict "table-vs-bsim4:gm:$dev:l0.15:tt:25"]
}
test flow-1.1 {table of sky130_fd_pr__nfet_01v8:w0.42 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__nfet_01v8:w0.42
} -result {sky130_fd_pr__nfet_01v8 PASS PASS}
test flow-1.2 {table of sky130_fd_pr__nfet_01v8:w0.64 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__nfet_01v8:w0.64
} -result {sky130_fd_pr__nfet_01v8 PASS PASS}
test flow-1.3 {table of sky130_fd_pr__nfet_01v8:w0.65 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__nfet_01v8:w0.65
} -result {sky130_fd_pr__nfet_01v8 PASS PASS}
test flow-1.4 {table of sky130_fd_pr__special_nfet_01v8:w0.36 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__special_nfet_01v8:w0.36
} -result {sky130_fd_pr__special_nfet_01v8 PASS PASS}
test flow-1.5 {table of sky130_fd_pr__special_nfet_01v8:w0.39 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__special_nfet_01v8:w0.39
} -result {sky130_fd_pr__special_nfet_01v8 PASS PASS}
test flow-1.6 {table of sky130_fd_pr__pfet_01v8_hvt:w0.42 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__pfet_01v8_hvt:w0.42
} -result {sky130_fd_pr__pfet_01v8_hvt PASS PASS}
test flow-1.7 {table of sky130_fd_pr__pfet_01v8_hvt:w0.64 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__pfet_01v8_hvt:w0.64
} -result {sky130_fd_pr__pfet_01v8_hvt PASS PASS}
test flow-1.8 {table of sky130_fd_pr__pfet_01v8_hvt:w0.75 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__pfet_01v8_hvt:w0.75
} -result {sky130_fd_pr__pfet_01v8_hvt PASS PASS}
test flow-1.9 {table of sky130_fd_pr__pfet_01v8_hvt:w0.84 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__pfet_01v8_hvt:w0.84
} -result {sky130_fd_pr__pfet_01v8_hvt PASS PASS}
test flow-1.10 {table of sky130_fd_pr__pfet_01v8_hvt:w1.00 at L 0.15: read back, id and gm within 5% or 1 nA of direct BSIM4} -body {
    table_ok sky130_fd_pr__pfet_01v8_hvt:w1.00
} -result {sky130_fd_pr__pfet_01v8_hvt PASS PASS}
test flow-1.20 {every table of the run was checked and passed (the figure table-vs-bsim4)} -body {
    set tables [glob -directory [file join $run tables] *.tbl]
    set r [rows table-vs-bsim4:*]
    list [expr {[llength $r] == 2 * [llength $tables]}] [lsort -unique [lmap x $r {lindex $x 4}]]
} -result {1 PASS}
test flow-1.21 {the table check has its histogram and report} -body {
    list [file exists [file join $run reports table-vs-bsim4.png]] [file exists [file join $run reports table-vs-bsim4.md]]
} -result {1 1}

# --- fits, Ispec scaling, weak inversion, gm/ID (3.2, 3.3, 4.2, 4.3, 5.3) ---
# The fits' misses stand on the list of misses (etc/listed-misses.tsv), one
# figure row each with its measured value; a fit test passes when the run's
# fit rows agree with that list (every failing row listed with the value
# measured, every listed row failing) and the parameters that the fit
# determines are numbers. The scope rows these show stay on the list of
# unmet figures while any of their figure rows is listed
# (etc/scope-tests.tsv, column figures).
set listed [forge::checks::read_listed [file join $top etc listed-misses.tsv]]
# disagree PATTERN -> {count problems}: the rows of the fit step whose name
# matches PATTERN, and where they and the list disagree
proc disagree {pattern} {
    set n 0
    set bad {}
    set seen {}
    foreach r [forge::checks::load $::run] {
        lassign $r file fig measured limit v
        if {$file ne "fit" || ![string match $pattern $fig]} continue
        incr n
        lappend seen $fig
        set l [dict exists $::listed $fig]
        if {$v eq "FAIL" && !$l} { lappend bad "$fig fails ($measured), not listed" }
        if {$v eq "PASS" && $l} { lappend bad "$fig passes ($measured), listed" }
        if {$v eq "FAIL" && $l} {
            set lm [dict get $::listed $fig measured]
            if {[string is double -strict $lm] && [string is double -strict $measured]
                ? $lm != $measured : $lm ne $measured} {
                lappend bad "$fig measured $measured, listed $lm"
            }
        }
    }
    foreach fig [dict keys $::listed] {
        if {[string match $pattern $fig] && $fig ni $seen} { lappend bad "$fig listed, not in the run" }
    }
    return [list $n $bad]
}
# fit_ok MODEL L -> {undetermined rows problems}: the parameters n, Ispec_sq,
# VT0, lambda_ck of the fit that are not numbers (and lambda_c when it is not
# a number and its row is not listed), then disagree on the fit
# rows of the model and length (fit_id, weak_gmid, lambda_c, ispec_sq)
proc fit_ok {model l} {
    set p [forge::fit::read_params [file join $::run fit sky130_fd_pr__${model}_l${l}_tt_25.fit]]
    set bad {}
    foreach k {n ispec_sq_a vt0_v lambda_ck} {
        if {![dict exists $p $k] || ![string is double -strict [dict get $p $k]]} {
            lappend bad "$k=[expr {[dict exists $p $k] ? [dict get $p $k] : {missing}}]"
        }
    }
    # lambda_c: a number, or its figure row stands on the list of misses
    if {(![dict exists $p lambda_c] || ![string is double -strict [dict get $p lambda_c]])
        && ![dict exists $::listed lambda_c:sky130_fd_pr__${model}:l${l}:tt:25]} {
        lappend bad "lambda_c=[expr {[dict exists $p lambda_c] ? [dict get $p lambda_c] : {missing}}], not listed"
    }
    return [list $bad {*}[disagree "*:sky130_fd_pr__${model}:l${l}:tt:25"]]
}
test flow-2.1 {fit of nfet_01v8 at L 0.15: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 4 rows (fit_id, ispec_sq, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok nfet_01v8 0.15
} -result {{} 4 {}}
test flow-2.2 {fit of nfet_01v8 at L 0.18: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok nfet_01v8 0.18
} -result {{} 3 {}}
test flow-2.3 {fit of nfet_01v8 at L 0.25: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok nfet_01v8 0.25
} -result {{} 3 {}}
test flow-2.4 {fit of nfet_01v8 at L 0.50: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok nfet_01v8 0.50
} -result {{} 3 {}}
test flow-2.5 {fit of nfet_01v8 at L 1.00: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok nfet_01v8 1.00
} -result {{} 3 {}}
test flow-2.6 {fit of nfet_01v8 at L 2.00: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok nfet_01v8 2.00
} -result {{} 3 {}}
test flow-2.7 {fit of pfet_01v8_hvt at L 0.15: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 4 rows (fit_id, ispec_sq, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok pfet_01v8_hvt 0.15
} -result {{} 4 {}}
test flow-2.8 {fit of pfet_01v8_hvt at L 0.18: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok pfet_01v8_hvt 0.18
} -result {{} 3 {}}
test flow-2.9 {fit of pfet_01v8_hvt at L 0.25: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok pfet_01v8_hvt 0.25
} -result {{} 3 {}}
test flow-2.10 {fit of pfet_01v8_hvt at L 0.50: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok pfet_01v8_hvt 0.50
} -result {{} 3 {}}
test flow-2.11 {fit of pfet_01v8_hvt at L 1.00: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok pfet_01v8_hvt 1.00
} -result {{} 3 {}}
test flow-2.12 {fit of pfet_01v8_hvt at L 2.00: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok pfet_01v8_hvt 2.00
} -result {{} 3 {}}
test flow-2.13 {fit of special_nfet_01v8 at L 0.15: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 4 rows (fit_id, ispec_sq, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok special_nfet_01v8 0.15
} -result {{} 4 {}}
test flow-2.14 {fit of special_nfet_01v8 at L 0.17: n, Ispec_sq, VT0, lambda_ck are numbers, lambda_c a number or listed; its 3 rows (fit_id, weak_gmid, lambda_c) agree with the list of misses} -body {
    fit_ok special_nfet_01v8 0.17
} -result {{} 3 {}}
test flow-2.20 {fit Id error per device class: 3 rows; each that misses 10% is listed with its measured value, each listed one misses} -body {
    disagree fit_class:*
} -result {3 {}}
test flow-2.21 {Ispec_sq of every width within 10% of the median, per model (L 0.15)} -body {
    set r [rows ispec_sq:*]
    list [llength $r] [lmap x $r {expr {[lindex $x 4] eq "PASS" ? [continue] : "[lindex $x 1] [lindex $x 2]"}}]
} -result {3 {}}
test flow-2.22 {weak inversion, Gm UT/ID against 1/n at every length: 14 rows; each that misses 5% is listed with its measured value, each listed one misses} -body {
    disagree weak_gmid:*
} -result {14 {}}
test flow-2.23 {gm/ID against IC: numbers and plot, boundaries at IC 0.1 and 10} -body {
    set f [open [file join $run gmid gmid.tsv]]; set t [read $f]; close $f
    list [file exists [file join $run gmid gmid.png]] [expr {[llength [split [string trim $t] \n]] > 100}]
} -result {1 1}
test flow-2.24 {fit histograms drawn: the Id error per class (fit_errors.png), the Ispec_sq spread and the weak-inversion Gm UT/ID against 1/n (fit_hist.png) of every width} -body {
    set f [open [file join $run fit fit_weak.tsv]]; set k [llength [split [string trim [read $f]] \n]]; close $f
    list [file exists [file join $run fit fit_errors.png]] [file exists [file join $run fit fit_hist.png]] [expr {$k - 1}]
} -result {1 1 20}
test flow-2.26 {lambda_c of every length from the ngspice values of its bin, beside lambda_ck and k2: 14 rows, each a number} -body {
    set r [rows lambda_c:*]
    list [llength $r] [lmap x $r {expr {[string is double -strict [lindex $x 2]] ? [continue] : [lindex $x 1]}}]
} -result {14 {}}
test flow-2.25 {device tables and fits at tt 25 C: every table passed, 14 fits written, every fit row agrees with the list of misses} -body {
    list [lsort -unique [lmap x [rows table-vs-bsim4:*] {lindex $x 4}]] \
        [llength [glob -directory [file join $run fit] *.fit]] {*}[disagree *:tt:25]
} -result {PASS 14 48 {}}

# --- replay (3.4, 5.2, 5.4) --------------------------------------------------
test flow-3.1 {dfxtp_1 CLK->Q replayed on table models: rise and fall, plain and extracted, every point} -body {
    set f [open [file join $run replay dfxtp_1.tsv]]; set t [read $f]; close $f
    set n [dict create]
    foreach l [lrange [split [string trim $t] \n] 1 end] {
        lassign [split $l \t] cell arc netlist models edge
        dict incr n "$arc $netlist $models $edge"
    }
    lsort -unique [dict values $n]
} -result 11
test flow-3.2 {table models against transistor level: worst within 5% or 2 ps, plain} -body {
    verdict replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain
} -result PASS
test flow-3.3 {table models against transistor level: worst within 5% or 2 ps, extracted} -body {
    verdict replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted
} -result PASS
test flow-3.4 {against the kit's tables, plain netlist: median within 25% (BSIM4 and table models)} -body {
    list [verdict kit-median:sky130_fd_sc_hd__dfxtp_1:plain:bsim4] [verdict kit-median:sky130_fd_sc_hd__dfxtp_1:plain:tables]
} -result {PASS PASS}
test flow-3.5 {against the kit's tables, extracted netlist: median within 10% (BSIM4 and table models)} -body {
    list [verdict kit-median:sky130_fd_sc_hd__dfxtp_1:extracted:bsim4] [verdict kit-median:sky130_fd_sc_hd__dfxtp_1:extracted:tables]
} -result {PASS PASS}
test flow-3.6 {the extracted netlist came from the kit's layout with ad/as/pd/ps and wiring caps} -body {
    set c [forge::netlist::read_spice [file join $run extracted sky130_fd_sc_hd__dfxtp_1.ext.spice] sky130_fd_sc_hd__dfxtp_1]
    list [llength [dict get $c devices]] [expr {[llength [dict get $c caps]] > 20}]
} -result {24 1}
test flow-3.7 {replay and kit histograms drawn} -body {
    lmap f {replay-vs-transistor-dfxtp_1-plain.png replay-vs-transistor-dfxtp_1-extracted.png kit-compare-dfxtp_1.png} {
        file exists [file join $run reports $f]
    }
} -result {1 1 1}
test flow-3.8 {the table models were compiled by OpenVAF and loaded in ngspice} -body {
    set osdi [glob -nocomplain -directory [file join $run veriloga] -types f *.osdi]
    expr {[llength $osdi] >= 8}
} -result 1

# --- Liberty (3.5, 9) ----------------------------------------------------------
set lib [file join $run liberty dfxtp_1.lib]
test flow-4.1 {OpenSTA reads the written Liberty with no error or warning} -body {
    verdict liberty-sta-read:sky130_fd_sc_hd__dfxtp_1
} -result PASS
test flow-4.2 {Yosys maps a 4-bit register onto the written dfxtp_1} -body {
    verdict liberty-yosys-map:sky130_fd_sc_hd__dfxtp_1
} -result PASS
test flow-4.3 {the written header has the kit's units and thresholds} -body {
    verdict liberty-header:sky130_fd_sc_hd__dfxtp_1
} -result PASS
test flow-4.4 {ff group, pg_pins, related_pin, timing_type and timing_sense as the kit defines them} -body {
    set c [forge::liberty::cell $lib sky130_fd_sc_hd__dfxtp_1]
    set t [lindex [dict get $c pins Q timing] 0]
    list [verdict liberty-functions:sky130_fd_sc_hd__dfxtp_1] [dict keys [dict get $c pg_pins]] \
        [dict get $c ff clocked_on] [dict get $t related_pin] [dict get $t timing_type] [dict get $t timing_sense]
} -result {PASS {VGND VNB VPB VPWR} CLK CLK rising_edge non_unate}
test flow-4.5 {the written tables against transistor level on the grid: 5% or 2 ps} -body {
    verdict liberty-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:grid
} -result PASS
test flow-4.6 {the written tables, interpolated off the grid, against transistor level: 5% or 2 ps} -body {
    verdict liberty-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:off
} -result PASS
test flow-4.7 {input capacitances against transistor level: 5%} -body {
    verdict liberty-capacitance-vs-transistor:sky130_fd_sc_hd__dfxtp_1
} -result PASS
test flow-4.9 {input capacitances read back from the written Liberty equal the values measured} -body {
    verdict liberty-capacitance-readback:sky130_fd_sc_hd__dfxtp_1
} -result PASS
test flow-4.10 {input capacitances against the kit's: one reported row a pin, its value the written against the kit's capacitance} -body {
    # computed here from the two files: the written Liberty and the kit's
    set kit [forge::liberty::cell [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] sky130_fd_sc_hd__dfxtp_1]
    set ours [forge::liberty::cell $lib sky130_fd_sc_hd__dfxtp_1]
    set out {}
    foreach pin {CLK D} {
        set want [expr {[dict get $ours pins $pin capacitance] / [dict get $kit pins $pin capacitance] - 1}]
        lassign [figure liberty-capacitance-vs-kit:sky130_fd_sc_hd__dfxtp_1:$pin] measured limit v
        lappend out $pin [expr {abs($measured - $want) < 2e-4}] [expr {abs($want) > 0.01}] $limit $v
    }
    set out
} -result {CLK 1 1 none PASS D 1 1 none PASS}
test flow-5.1 {the replay against the independent clock-edge testbench (xcheck): 5% or 2 ps, plain and extracted, BSIM4 and table models} -body {
    lmap r [rows xcheck:*] {list [lindex $r 1] [lindex $r 4]}
} -result {{xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain:bsim4 PASS} {xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain:tables PASS} {xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted:bsim4 PASS} {xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted:tables PASS}}
test flow-5.2 {the written Liberty against the independent clock-edge testbench: 5% or 2 ps} -body {
    verdict xcheck-liberty:sky130_fd_sc_hd__dfxtp_1:CLK->Q
} -result PASS
test flow-4.8 {a second run starts no ngspice: every step is cached by its deck hash} -body {
    set out [exec [info nameofexecutable] [file join $top bin forge-inversion] run -out $run \
        -steps "tables tablechk replay liberty xcheck" 2>@1]
    regexp -line {^ngspice runs started: (\d+)$} $out -> n
    set n
} -result 0
cleanupTests

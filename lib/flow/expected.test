# Tests of `check` (forge::flow::check, cmd_check): the figure rows a run
# must hold, derived from its inputs (OUT/inputs.tsv), and the list of
# misses by figure row. No ngspice: each test works on a copy of the figure
# files and inputs of a main-job run (tests/cases/check-run/, see its
# README.md) in the temporary folder, changed by the test.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::main

set case [file join $top tests cases check-run]
set tmp [::tcltest::temporaryDirectory]
set caselist [file join $case listed-misses.tsv]

# copyrun NAME -> a copy of the case run (checks/ and inputs.tsv)
proc copyrun {name} {
    set out [file join $::tmp $name]
    file delete -force $out
    file mkdir $out
    file copy [file join $::case checks] [file join $out checks]
    file copy [file join $::case inputs.tsv] [file join $out inputs.tsv]
    return $out
}
proc readlines {path} {
    set f [open $path]
    set l [split [string trimright [read $f] \n] \n]
    close $f
    return $l
}
proc writelines {path lines} {
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}
# edit OUT FILE FIGURE SCRIPT: run SCRIPT with `fields` set to the row's
# fields (figure measured limit verdict detail); the row becomes the list
# `fields` holds afterwards, joined by tabs (an empty list drops the row)
proc edit {out file figure script} {
    set p [file join $out checks $file.tsv]
    set new {}
    set hit 0
    foreach l [readlines $p] {
        if {[lindex [split $l \t] 0] eq $figure} {
            set fields [split $l \t]
            eval $script
            incr hit
            if {[llength $fields] > 0} { lappend new [join $fields \t] }
        } else {
            lappend new $l
        }
    }
    if {$hit != 1} { error "edit: $figure is in $file.tsv $hit times" }
    writelines $p $new
}
# judge OUT ?LISTED? -> {pass problems failed-figures}
proc judge {out {listed ""}} {
    if {$listed eq ""} { set listed $::caselist }
    set v [forge::flow::check $out $listed]
    list [dict get $v pass] [dict get $v problems] [lmap r [dict get $v failed] {lindex $r 1}]
}
# a copy of the case's list of misses with LINES added
proc listed_plus {name lines} {
    set p [file join $::tmp $name]
    writelines $p [concat [readlines $::caselist] $lines]
    return $p
}
proc errcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [dict get $opts -errorcode] $msg]
}

# --- the rows the inputs give ----------------------------------------------
test expected-1.1 {expected_rows of dfxtp_1, tt, 25 C: 21 tables x id, gm; 14 fits x 3 + 3 ispec_sq + 3 classes; 2 replay netlists; 2 x 2 kit medians; 10 Liberty rows; 5 xcheck rows} -body {
    set e [forge::flow::expected_rows [copyrun e11]]
    lsort -stride 2 [dict map {file names} $e {dict size $names}]
} -result {fit 48 kit-median 4 liberty 10 replay-vs-transistor 2 table-vs-bsim4 42 xcheck 5}
test expected-1.2 {the rows expected are exactly those the case run wrote, file by file} -body {
    set out [copyrun e12]
    set e [forge::flow::expected_rows $out]
    set diff {}
    foreach file [lsort [dict keys $e]] {
        set have [lsort [lmap r [readlines [file join $out checks $file.tsv]] {lindex [split $r \t] 0}]]
        set want [lsort [list figure {*}[dict keys [dict get $e $file]]]]
        if {$have ne $want} { lappend diff $file }
    }
    set diff
} -result {}
test expected-1.3 {the counts of values the inputs give: 40 points a table; 11 replay points x 4; the Liberty's 9 grid and 2 off-grid points x 4} -body {
    set e [forge::flow::expected_rows [copyrun e13]]
    list [dict get $e table-vs-bsim4 table-vs-bsim4:id:sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt:25 count] \
        [dict get $e replay-vs-transistor replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain count] \
        [dict get $e kit-median kit-median:sky130_fd_sc_hd__dfxtp_1:extracted:tables count] \
        [dict get $e liberty liberty-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:grid count] \
        [dict get $e liberty liberty-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:off count] \
        [dict get $e fit fit_id:sky130_fd_pr__nfet_01v8:l0.15:tt:25 count]
} -result {40 44 44 36 8 {}}

# --- check on the copy, and on the copy changed ---------------------------
test expected-2.1 {the untouched copy passes, its fit misses listed} -body {
    set v [forge::flow::check [copyrun e21] $caselist]
    list [dict get $v pass] [dict get $v problems] [llength [dict get $v failed]] \
        [expr {[llength [dict get $v misses]] == [llength [readlines $caselist]] - 1}]
} -result {1 {} 0 1}
foreach {n file figure} {
    2.2 table-vs-bsim4 table-vs-bsim4:gm:sky130_fd_pr__pfet_01v8_hvt:w0.84:l0.15:tt:25
    2.3 fit fit_id:sky130_fd_pr__nfet_01v8:l0.50:tt:25
    2.4 replay-vs-transistor replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted
    2.5 kit-median kit-median:sky130_fd_sc_hd__dfxtp_1:plain:tables
    2.6 liberty liberty-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:off
} {
    test expected-$n "one row removed from $file.tsv fails, naming it" -body {
        set out [copyrun e$n]
        edit $out $file $figure { set fields {} }
        judge $out
    } -result [list 0 [list "missing row $figure in $file.tsv"] {}]
}
test expected-2.7 {one whole step file removed fails, naming it} -body {
    set out [copyrun e27]
    file delete [file join $out checks kit-median.tsv]
    judge $out
} -result {0 {{figure file kit-median.tsv is missing: its step did not run (4 rows expected)}} {}}
test expected-2.8 {a Liberty step with only the OpenSTA row fails, naming each missing row} -body {
    set out [copyrun e28]
    set p [file join $out checks liberty.tsv]
    writelines $p [lrange [readlines $p] 0 1]
    lindex [judge $out] 1
} -result {{missing row liberty-yosys-map:sky130_fd_sc_hd__dfxtp_1 in liberty.tsv} {missing row liberty-header:sky130_fd_sc_hd__dfxtp_1 in liberty.tsv} {missing row liberty-capacitance-readback:sky130_fd_sc_hd__dfxtp_1 in liberty.tsv} {missing row liberty-capacitance-vs-transistor:sky130_fd_sc_hd__dfxtp_1 in liberty.tsv} {missing row liberty-capacitance-vs-kit:sky130_fd_sc_hd__dfxtp_1:CLK in liberty.tsv} {missing row liberty-capacitance-vs-kit:sky130_fd_sc_hd__dfxtp_1:D in liberty.tsv} {missing row liberty-functions:sky130_fd_sc_hd__dfxtp_1 in liberty.tsv} {missing row liberty-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:grid in liberty.tsv} {missing row liberty-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:off in liberty.tsv}}
test expected-2.9 {an extra row fails, naming it} -body {
    set out [copyrun e29]
    set p [file join $out checks table-vs-bsim4.tsv]
    writelines $p [concat [readlines $p] [list "table-vs-bsim4:id:sky130_fd_pr__nfet_01v8:w0.50:l0.15:tt:25\t0.01\t1\tPASS\tworst; 40 points; fails: 0"]]
    judge $out
} -result {0 {{extra row table-vs-bsim4:id:sky130_fd_pr__nfet_01v8:w0.50:l0.15:tt:25 in table-vs-bsim4.tsv: not a figure of the run's inputs}} {}}
test expected-2.10 {a garbled row, wrong field count, fails naming its line} -body {
    set out [copyrun e210]
    edit $out kit-median kit-median:sky130_fd_sc_hd__dfxtp_1:plain:bsim4 { set fields [lrange $fields 0 3] }
    lindex [judge $out] 1
} -match glob -result {{*kit-median.tsv line *: cannot read "kit-median:sky130_fd_sc_hd__dfxtp_1:plain:bsim4	*": 4 fields, expected 5} {missing row kit-median:sky130_fd_sc_hd__dfxtp_1:plain:bsim4 in kit-median.tsv}}
test expected-2.11 {a garbled row, a verdict that is not PASS or FAIL, fails naming its line} -body {
    set out [copyrun e211]
    edit $out replay-vs-transistor replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain { lset fields 3 OK }
    lindex [judge $out] 1 0
} -match glob -result {*replay-vs-transistor.tsv line *: cannot read *: verdict "OK" is not PASS or FAIL}
test expected-2.12 {a garbled row, a measured value that is not a number where one is expected, fails naming it} -body {
    set out [copyrun e212]
    edit $out table-vs-bsim4 table-vs-bsim4:id:sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt:25 { lset fields 1 none }
    judge $out
} -result {0 {{row table-vs-bsim4:id:sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt:25 in table-vs-bsim4.tsv: measured "none" is not a number}} {}}
test expected-2.13 {a row whose detail states fewer values than the inputs give fails} -body {
    set out [copyrun e213]
    edit $out replay-vs-transistor replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain {
        lset fields 4 [string map {{44 values} {36 values}} [lindex $fields 4]]
    }
    judge $out
} -result {0 {{row replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain in replay-vs-transistor.tsv: its detail states 36 values or points, the inputs give 44}} {}}
test expected-2.14 {a figure file of no step of the run fails} -body {
    set out [copyrun e214]
    file copy [file join $out checks kit-median.tsv] [file join $out checks kit-median-old.tsv]
    judge $out
} -result {0 {{extra figure file kit-median-old.tsv: no step of the run writes it}} {}}

test expected-2.15 {a table-vs-bsim4.tsv with one row (finding 2) fails, naming each of the 41 rows missing} -body {
    set out [copyrun e215]
    set p [file join $out checks table-vs-bsim4.tsv]
    writelines $p [lrange [readlines $p] 0 1]
    set pr [lindex [judge $out] 1]
    list [llength $pr] [llength [lsearch -all $pr "missing row table-vs-bsim4:*:tt:25 in table-vs-bsim4.tsv"]]
} -result {41 41}

# --- the inputs file ----------------------------------------------------------
test expected-3.1 {a missing inputs file fails} -body {
    set out [copyrun e31]
    file delete [file join $out inputs.tsv]
    errcode { forge::flow::check $out $caselist }
} -match glob -result {{FORGE CHECK INPUTS} {*e31/inputs.tsv is missing: the run records its inputs there (run it again)}}
test expected-3.2 {an inputs line that cannot be read fails naming it} -body {
    set out [copyrun e32]
    writelines [file join $out inputs.tsv] [list "key\tvalue" "cells\tdfxtp_1" "corner\ttt" "temp 25" "steps\tfit"]
    errcode { forge::flow::check $out $caselist }
} -match glob -result {{FORGE CHECK INPUTS} {*e32/inputs.tsv line 4: cannot read "temp 25"; expected one of cells, corner, temp, corners, devices, steps and its value, each once}}
test expected-3.3 {inputs without steps fail} -body {
    set out [copyrun e33]
    writelines [file join $out inputs.tsv] [list "key\tvalue" "cells\tdfxtp_1" "corner\ttt" "temp\t25"]
    errcode { forge::flow::check $out $caselist }
} -match glob -result {{FORGE CHECK INPUTS} {*e33/inputs.tsv: no steps}}
test expected-3.4 {a step that registers no expected figures fails the check} -body {
    set out [copyrun e34]
    writelines [file join $out inputs.tsv] [list "key\tvalue" "cells\tdfxtp_1" "corner\ttt" "temp\t25" "steps\ttables nostep"]
    errcode { forge::flow::check $out $caselist }
} -result {{FORGE CHECK STEP} {step "nostep" of the run has no expected figures (register it with forge::flow::expect)}}
test expected-3.5 {a missing list of misses fails the check} -body {
    forge::flow::check [copyrun e35] [file join $tmp e35-none.tsv]
} -returnCodes error -match glob -result {the list of misses "*e35-none.tsv" is missing}
test expected-3.6 {the figures of a run at 25 C judged as one at 100 C: every fit row is missing and extra} -body {
    set out [copyrun e36]
    writelines [file join $out inputs.tsv] [list "key\tvalue" "cells\tdfxtp_1" "corner\ttt" "temp\t100" "steps\tfit"]
    set v [forge::flow::check $out $caselist]
    set p [dict get $v problems]
    list [llength [lsearch -all $p "missing row *:tt:100 in fit.tsv"]] [llength [lsearch -all $p "extra row *:tt:25 in fit.tsv*"]] \
        [llength [lsearch -all $p "extra figure file *"]]
} -result {48 48 5}
test expected-3.7 {run records its inputs; a later run of other steps with the same inputs adds them; other inputs replace the record} -body {
    set out [file join $tmp e37]
    file delete -force $out
    file mkdir $out
    forge::flow::Write_inputs $out dfxtp_1 tt 25 {tables fit}
    forge::flow::Write_inputs $out dfxtp_1 tt 25 {tables replay}
    set a [forge::flow::read_inputs $out]
    forge::flow::Write_inputs $out dfxtp_1 tt 100 {tables}
    list $a [forge::flow::read_inputs $out]
} -result {{cells dfxtp_1 corner tt temp 25 steps {tables fit replay}} {cells dfxtp_1 corner tt temp 100 steps tables}}

# --- the list of misses by figure row ---------------------------------------------
test expected-4.1 {a fit row that newly fails and is not listed fails the check} -body {
    set out [copyrun e41]
    edit $out fit fit_id:sky130_fd_pr__nfet_01v8:l0.50:tt:25 { lset fields 1 0.1001; lset fields 3 FAIL }
    judge $out
} -result {0 {} fit_id:sky130_fd_pr__nfet_01v8:l0.50:tt:25}
test expected-4.2 {a listed fit row that passes fails the check: take it off the list} -body {
    set out [copyrun e42]
    edit $out fit weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:25 { lset fields 1 0.049; lset fields 3 PASS }
    set l [dict get [forge::checks::read_listed $caselist] weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:25 measured]
    list $l [judge $out]
} -match glob -result {* {0 {{listed weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:25 passes (measured 0.049): take it off the list}} {}}}
test expected-4.3 {a listed fit row whose measured value changed fails the check} -body {
    set out [copyrun e43]
    edit $out fit lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25 { lset fields 1 0.6 }
    judge $out
} -match glob -result {0 {{listed lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25: the run measured 0.6, the list says *}} lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25}
test expected-4.4 {a listed row absent from the run fails the check} -body {
    judge [copyrun e44] [listed_plus l44.tsv [list "fit_id:sky130_fd_pr__nfet_01v8:l0.30:tt:25\t0.2\tno such length"]]
} -result {0 {{listed fit_id:sky130_fd_pr__nfet_01v8:l0.30:tt:25 is not a row of the run}} {}}
test expected-4.5 {the replay gate missing, listed by its own name with its value: never listed, the check fails} -body {
    set out [copyrun e45]
    edit $out replay-vs-transistor replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain { lset fields 1 1.3; lset fields 3 FAIL }
    judge $out [listed_plus l45.tsv [list "replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain\t1.3\tslow"]]
} -result {0 {{listed replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain: its kind "replay-vs-transistor" is not a listable figure kind (fit.tsv: fit_id, fit_class, ispec_sq, weak_gmid, lambda_c; corners.tsv: vt0_temp, skew, id_order); a gate's figure is never listed}} replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain}
test expected-4.6 {the replay gate missing with `fit:anything` listed (finding 1): the check fails} -body {
    set out [copyrun e46]
    edit $out replay-vs-transistor replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain { lset fields 1 1.3; lset fields 3 FAIL }
    judge $out [listed_plus l46.tsv [list "fit:anything\t1.3\tslow"]]
} -result {0 {{listed fit:anything: its kind "fit" is not a listable figure kind (fit.tsv: fit_id, fit_class, ispec_sq, weak_gmid, lambda_c; corners.tsv: vt0_temp, skew, id_order); a gate's figure is never listed}} replay-vs-transistor:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain}
test expected-4.7 {a gate's row that fails, renamed to a listable kind and listed, is still a gate's row} -body {
    set out [copyrun e47]
    edit $out kit-median kit-median:sky130_fd_sc_hd__dfxtp_1:plain:tables { lset fields 0 fit_id:kit; lset fields 1 0.3; lset fields 3 FAIL }
    judge $out [listed_plus l47.tsv [list "fit_id:kit\t0.3\tslow"]]
} -result {0 {{missing row kit-median:sky130_fd_sc_hd__dfxtp_1:plain:tables in kit-median.tsv} {extra row fit_id:kit in kit-median.tsv: not a figure of the run's inputs} {listed fit_id:kit is a row of the gate file kit-median.tsv; a gate's row is never listed}} fit_id:kit}
test expected-4.8 {the command: exit 0 on the copy; MISS (listed) exactly on the listed rows, every other row PASS} -body {
    set out [copyrun e48]
    set rc [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] check -out $out -listed $caselist 2>@1} text]
    set lines [split $text \n]
    set listed [dict keys [forge::checks::read_listed $caselist]]
    set bad {}
    foreach l [lrange $lines 0 end-1] {
        set fig [lindex $l 0]
        set want [expr {$fig in $listed ? "MISS (listed)" : "PASS"}]
        # columns: figure, measured, limit, verdict (padded to 14), detail
        if {![regexp {\s(PASS|FAIL|MISS \(listed\))(\s\s|\s*$)} $l -> v] || $v ne $want} { lappend bad $l }
    }
    list $rc [llength [lrange $lines 0 end-1]] $bad [lindex $lines end]
} -result [list 0 111 {} "check: 0 figure(s) failed, 0 problem(s), [expr {[llength [readlines $caselist]] - 1}] listed miss(es)"]
test expected-4.9 {the command: a problem and an unlisted miss give a non-zero exit, both named} -body {
    set out [copyrun e49]
    edit $out fit fit_id:sky130_fd_pr__nfet_01v8:l0.50:tt:25 { lset fields 3 FAIL }
    edit $out liberty liberty-header:sky130_fd_sc_hd__dfxtp_1 { set fields {} }
    set rc [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] check -out $out -listed $caselist 2>@1} text]
    set text [regsub {\nchild process exited abnormally$} $text {}]
    list $rc [lsearch -all -inline [split $text \n] *FAIL*] [lindex [split $text \n] end]
} -match glob -result {1 {{fit_id:sky130_fd_pr__nfet_01v8:l0.50:tt:25 * FAIL *} {FAIL: missing row liberty-header:sky130_fd_sc_hd__dfxtp_1 in liberty.tsv}} {check: 1 figure(s) failed, 1 problem(s), * listed miss(es)}}
cleanupTests

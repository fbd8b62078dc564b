# characterise: the user's inputs (the specification, section 1) and the
# rows a run of it must hold. Bad input (a name not in the netlists, a
# section the library lacks, nokit, a temperature outside the range, an
# empty list, a list file that cannot be read, a device not of the cells)
# stops with an error naming it before any ngspice run and leaves nothing
# written; a folder that holds earlier results keeps them. A fake ngspice
# first on PATH marks any start. No real ngspice runs here (release1.test
# runs the CI sample; errors.test err-7.1 an unreadable cell list file).
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
set fi [file join $top bin forge-inversion]
lappend auto_path [file join $top lib]
package require forge::main
::tcltest::configure {*}$argv
set tmp [file join [::tcltest::temporaryDirectory] characterise-work]
file delete -force $tmp
file mkdir $tmp
set fakebin [file join $tmp fakebin]
set marker [file join $tmp ngspice-started]
file mkdir $fakebin
set f [open [file join $fakebin ngspice] w]
puts $f "#!/bin/sh\necho started >> '$marker'\nexit 1"
close $f
file attributes [file join $fakebin ngspice] -permissions 0755

# run ARGS -> {exit-status output} with the fake ngspice first on PATH
proc run {args} {
    global env
    set path $env(PATH)
    set env(PATH) $::fakebin:$path
    try {
        set rc [catch {exec [info nameofexecutable] $::fi {*}$args 2>@1} out opts]
    } finally {
        set env(PATH) $path
    }
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set code [dict get $opts -errorcode]
        return [list [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}] $out]
    }
    return [list 0 $out]
}
proc stacked {msg} {
    expr {[string match "*while executing*" $msg] || [string match "*invoked from within*" $msg]}
}
proc started {} { file exists $::marker }
proc Spill {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

# --- the cell list -----------------------------------------------------------
test char-1.1 {cell list file: one name a line, with and without the prefix, # comments and blank lines; each once, in order} -body {
    set p [Spill [file join $tmp cells.txt] "# first cells\nsky130_fd_sc_hd__dfxtp_1\n\n  dlxtp_1   # a latch\ndfxtp_1\n"]
    forge::flow::cell_list characterise $p
} -result {dfxtp_1 dlxtp_1}
test char-1.2 {cell list: a comma list, with spaces and the prefix} -body {
    forge::flow::cell_list characterise "dfxtp_1, sky130_fd_sc_hd__dfrtp_4 dlclkp_2"
} -result {dfxtp_1 dfrtp_4 dlclkp_2}
test char-1.3 {cell list file that names a cell not in the netlists: the cell is named} -body {
    set p [Spill [file join $tmp cells_bad.txt] "dfxtp_1\nnokit_cell_9\n"]
    catch {forge::flow::cell_list characterise $p} m o
    list [dict get $o -errorcode] [string match "characterise: -cells: *nokit_cell_9*" $m]
} -result {{FORGE INPUT CELL} 1}
test char-1.4 {cell list file with only comments: names no cell} -body {
    set p [Spill [file join $tmp cells_empty.txt] "# nothing\n\n"]
    catch {forge::flow::cell_list characterise $p} m o
    list [dict get $o -errorcode] [string match "*cells_empty.txt\" names no cell*" $m]
} -result {{FORGE INPUT CELL} 1}
test char-1.5 {a missing cell list file (a path) is named as missing, not read as a cell name} -body {
    catch {forge::flow::cell_list characterise [file join $tmp nosuch cells.txt]} m o
    list [dict get $o -errorcode] [string match "*cell list file \"*nosuch/cells.txt\" is missing*" $m]
} -result {{FORGE INPUT CELL} 1}
test char-1.6 {a cell list that is a folder is refused by name} -body {
    catch {forge::flow::cell_list characterise $tmp} m o
    list [dict get $o -errorcode] [string match "*is a folder; expected a cell list file*" $m]
} -result {{FORGE INPUT CELL} 1}
test char-1.8 {an empty -cells names no cell} -body {
    catch {forge::flow::cell_list characterise ""} m o
    list [dict get $o -errorcode] [string match "*names no cell*" $m]
} -result {{FORGE INPUT CELL} 1}
test char-1.9 {etc/first-cells.txt, the full release-1 set's cell list, is the specification's section 2 list, as is forge::flow::first_cells} -body {
    set f [open [file join [file dirname $top] shared spec SPEC.md]]; set spec [read $f]; close $f
    regexp {\n## 2\. The first cells\n([^\n]+)\n} $spec -> line
    set want [regexp -all -inline {[a-z]+_[0-9]+} $line]
    list [expr {[forge::flow::cell_list characterise [file join $top etc first-cells.txt]] eq $want}] \
        [expr {$forge::flow::first_cells eq $want}] [llength $want]
} -result {1 1 7}

# --- the corner rows ---------------------------------------------------------
test char-2.1 {-corners all: every sky130A row of the specification's corners.tsv, in its order} -body {
    set want {}
    set f [open [file join [file dirname $top] shared spec corners.tsv]]
    foreach line [lrange [split [string trim [read $f]] \n] 1 end] {
        lassign [split $line \t] kit section vdd temp
        if {$kit eq "sky130A"} { lappend want [list $section $temp] }
    }
    close $f
    set got [forge::flow::corner_rows characterise all]
    list [llength $got] [expr {$got eq $want}]
} -result {10 1}
test char-2.2 {-corners: SECTION:TEMP rows, commas and spaces, a row twice kept once, temperatures as figure names write them} -body {
    forge::flow::corner_rows characterise "ss:100, tt:25.0,tt:25 ff:-40 tt:27.5"
} -result {{ss 100} {tt 25} {ff -40} {tt 27.5}}
test char-2.3 {-corners nokit:25: the section is named with the sections that work} -body {
    catch {forge::flow::corner_rows characterise nokit:25} m o
    list [dict get $o -errorcode] [string match "*corner \"nokit\" is not a section of *sky130.lib.spice; expected one of tt, sf, ff, ss, fs*" $m]
} -result {{FORGE INPUT CORNER} 1}
test char-2.4 {-corners: a section of the library without a supply in the specification is named as such} -body {
    catch {forge::flow::corner_rows characterise ll:25} m o
    list [dict get $o -errorcode] [string match "*\"ll\" is a section of *without a corner pair in the specification*" $m]
} -result {{FORGE INPUT CORNER} 1}
test char-2.5 {-corners: temperatures just past the range on each side fail; the ends pass} -body {
    set got {}
    foreach t {-40.001 125.001 -40 125} {
        lappend got [catch {forge::flow::corner_rows characterise tt:$t}]
    }
    set got
} -result {1 1 0 0}
test char-2.6 {-corners: not SECTION:TEMP, an empty value, a non-number} -body {
    set got {}
    foreach v {tt tt:25:1 "" tt:warm} {
        catch {forge::flow::corner_rows characterise $v} m o
        lappend got [lindex [dict get $o -errorcode] 2]
    }
    set got
} -result {CORNER CORNER CORNER TEMP}

# --- the device sample ---------------------------------------------------------
test char-3.1 {-devices: a sample of the cells' device set, in the set's order, with or without the model prefix} -body {
    set devs [forge::fit::cells_devices dfxtp_1]
    forge::flow::device_subset characterise "pfet_01v8_hvt:0.42:0.15, $nfet:0.65:0.15 nfet_01v8:0.42:0.15" $devs
} -result {{sky130_fd_pr__nfet_01v8 0.42 0.15} {sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}}
test char-3.2 {-devices: a device not of the cells is named with the ones that are; a garbled item is named} -body {
    set devs [forge::fit::cells_devices dfxtp_1]
    catch {forge::flow::device_subset characterise nfet_01v8:0.43:0.15 $devs} m1 o1
    catch {forge::flow::device_subset characterise nfet_01v8:0.42 $devs} m2 o2
    list [dict get $o1 -errorcode] [string match "*nfet_01v8:0.43:0.15 is not a device of the cells asked; expected some of sky130_fd_pr__nfet_01v8:0.42:0.15,*" $m1] \
        [dict get $o2 -errorcode] [string match "*\"nfet_01v8:0.42\" is not MODEL:W:L*" $m2]
} -result {{FORGE INPUT DEVICE} 1 {FORGE INPUT DEVICE} 1}
test char-3.3 {-devices "" and all keep the whole set} -body {
    set devs [forge::fit::cells_devices dfxtp_1]
    list [expr {[forge::flow::device_subset characterise "" $devs] eq $devs}] \
        [expr {[forge::flow::device_subset characterise all $devs] eq $devs}] [llength $devs]
} -result {1 1 20}

# --- the command: bad input stops before any ngspice run, nothing written ------
test char-4.1 {characterise: each bad input exits 1 with its message, no stack trace, no folder made, no ngspice} -body {
    set got {}
    set cf [Spill [file join $tmp c41.txt] "dfxtp_1\nnosuchcell\n"]
    foreach {args pat} [list \
        {-cells nosuchcell} "*-cells: *nosuchcell*" \
        {-cells ""} "*names no cell*" \
        [list -cells $cf] "*nosuchcell*" \
        [list -cells [file join $tmp none.txt]] "*cell list file*is missing*" \
        {-cells dfxtp_1 -corners nokit:25} "*corner \"nokit\" is not a section*" \
        {-cells dfxtp_1 -corners tt:126} "*temperature 126 C is outside -40..125 C*" \
        {-cells dfxtp_1 -corners tt:-41} "*temperature -41 C is outside -40..125 C*" \
        {-cells dfxtp_1 -corners ""} "*names no corner row*" \
        {-cells dfxtp_1 -devices nfet_01v8:9:9} "*is not a device of the cells asked*" \
        {-cells dfxtp_1 -steps "tables replay"} "*step \"replay\" is not a step; expected some of tables tablechk fit gmid corners*"] {
        set out [file join $tmp c41-[llength $got]]
        lassign [run characterise {*}$args -out $out] rc msg
        lappend got [list $rc [string match $pat $msg] [stacked $msg] [file exists $out]]
    }
    list [lsort -unique $got] [started]
} -result {{{1 1 0 0}} 0}
test char-4.2 {characterise into a folder with earlier results: a bad input keeps every file there as it was} -body {
    set out [file join $tmp c42]
    file mkdir [file join $out tables]
    Spill [file join $out tables keep.tbl] "earlier\n"
    Spill [file join $out inputs.tsv] "key\tvalue\ncells\tdfxtp_1\n"
    lassign [run characterise -cells dfxtp_1 -corners ss:200 -out $out] rc msg
    set f [open [file join $out tables keep.tbl]]; set t1 [read $f]; close $f
    set f [open [file join $out inputs.tsv]]; set t2 [read $f]; close $f
    list $rc [string match "*temperature 200 C*" $msg] $t1 $t2 [lsort [glob -tails -directory $out *]] [started]
} -result [list 1 1 "earlier\n" "key\tvalue\ncells\tdfxtp_1\n" {inputs.tsv tables} 0]
test char-4.3 {characterise: -out naming a file is refused by name, the file kept} -body {
    set p [Spill [file join $tmp c43file] "x"]
    lassign [run characterise -cells dfxtp_1 -out $p] rc msg
    list $rc [string match "*-out \"$p\" is a file; expected a folder*" $msg] [file size $p] [started]
} -result {1 1 1 0}
test char-4.4 {help characterise: the synopsis names every flag} -body {
    lassign [run help characterise] rc msg
    list $rc {*}[lmap f {-cells -out -corners -devices -steps -listed} {string match "*$f*" $msg}]
} -result {0 1 1 1 1 1 1}

# --- the rows a run must hold ----------------------------------------------------
proc Inputs {dir lines} {
    file mkdir $dir
    Spill [file join $dir inputs.tsv] "key\tvalue\n[join $lines \n]\n"
    return $dir
}
test char-5.1 {read_inputs: the characterise form (cells, corners, devices, steps)} -body {
    set d [Inputs [file join $tmp i51] [list "cells\tdfxtp_1" "corners\ttt:25 ss:100" \
        "devices\t$nfet:0.42:0.15 $pfet:0.42:0.15" "steps\ttables tablechk fit"]]
    set in [forge::flow::read_inputs $d]
    list [forge::flow::Rows $in] [forge::flow::Devices $in fit] [dict get $in steps]
} -result [list {{tt 25} {ss 100}} [list [list $nfet 0.42 0.15] [list $pfet 0.42 0.15]] {tables tablechk fit}]
test char-5.2 {read_inputs: corner with corners, a key twice, devices missing: each an error naming the file} -body {
    set got {}
    foreach lines [list \
        [list "cells\tdfxtp_1" "corners\ttt:25" "devices\tx:1:1" "corner\ttt" "steps\tfit"] \
        [list "cells\tdfxtp_1" "corners\ttt:25" "corners\tss:100" "devices\tx:1:1" "steps\tfit"] \
        [list "cells\tdfxtp_1" "corners\ttt:25" "steps\tfit"]] {
        set d [Inputs [file join $tmp i52-[llength $got]] $lines]
        catch {forge::flow::read_inputs $d} m o
        lappend got [dict get $o -errorcode] [string match "*inputs.tsv*" $m]
    }
    set got
} -result {{FORGE CHECK INPUTS} 1 {FORGE CHECK INPUTS} 1 {FORGE CHECK INPUTS} 1}
test char-5.3 {expected rows: table check and fit rows at every corner row; ispec_sq only where a length has two widths; corner rows as the corner checks write them} -body {
    set d [Inputs [file join $tmp i53] [list "cells\tdfxtp_1" "corners\ttt:25 ss:100 tt:100 ff:100 sf:25" \
        "devices\t$nfet:0.42:0.15 $nfet:0.65:0.15 $pfet:0.42:0.15" "steps\ttables tablechk fit corners"]]
    set e [forge::flow::expected_rows $d]
    set tc [dict keys [dict get $e table-vs-bsim4]]
    set fit [dict keys [dict get $e fit]]
    set cor [lsort [dict keys [dict get $e corners]]]
    list [llength $tc] [expr {"table-vs-bsim4:gm:$pfet:w0.42:l0.15:sf:25" in $tc}] \
        [llength $fit] [expr {"ispec_sq:$nfet:l0.15:ff:100" in $fit}] [expr {"ispec_sq:$pfet:l0.15:ff:100" in $fit}] \
        $cor
} -result [list 30 1 [expr {5 * (3 + 1 + 3 + 2)}] 1 0 [list \
    id_order:$nfet:w0.42:l0.15:100 id_order:$nfet:w0.65:l0.15:100 id_order:$pfet:w0.42:l0.15:100 \
    skew:$nfet:w0.42:l0.15:sf:25 skew:$nfet:w0.65:l0.15:sf:25 skew:$pfet:w0.42:l0.15:sf:25 \
    ut_temp:ff ut_temp:sf ut_temp:ss ut_temp:tt \
    vt0_temp:$nfet:w0.42:l0.15:tt vt0_temp:$nfet:w0.65:l0.15:tt vt0_temp:$pfet:w0.42:l0.15:tt]]
test char-5.4 {expected rows: no id_order where one of ss, tt, ff lacks the temperature; no skew without tt at it; no vt0_temp with one temperature a section} -body {
    set d [Inputs [file join $tmp i54] [list "cells\tdfxtp_1" "corners\tss:100 ff:100 tt:25 fs:100" \
        "devices\t$nfet:0.42:0.15" "steps\tcorners"]]
    lsort [dict keys [dict get [forge::flow::expected_rows $d] corners]]
} -result {ut_temp:ff ut_temp:fs ut_temp:ss ut_temp:tt}
test char-5.5 {the list of misses of one run: entries of a corner row the run lacks are left out (a vt0_temp entry where the run has one temperature of its section); entries at the run's rows, and a gate's listed row, stay to be judged} -body {
    set expected [dict create fit [dict create fit_id:$nfet:l0.15:ss:100 {} weak_gmid:$nfet:l0.15:ss:100 {}] \
        table-vs-bsim4 [dict create table-vs-bsim4:id:x:ss:100 {}] corners [dict create]]
    set listed [dict create weak_gmid:$nfet:l0.15:ss:100 {measured 0.2 reason r} \
        weak_gmid:$nfet:l0.15:tt:25 {measured 0.3 reason r} \
        weak_gmid:$pfet:l0.30:ss:100 {measured 0.4 reason r} \
        lambda_c:$nfet:l0.15:ss:100.0 {measured 0.4 reason r} \
        vt0_temp:$nfet:w0.42:l0.15:tt {measured 0.1 reason r} \
        vt0_temp:$nfet:w0.42:l0.15:ss {measured 0.1 reason r} \
        skew:$nfet:w0.42:l0.15:sf:25 {measured 2 reason r} \
        id_order:$pfet:w0.42:l0.50:100 {measured 0.04 reason r} \
        id_order:$pfet:w0.42:l0.50:-40 {measured 0.0009 reason r} \
        fit_id:kit {measured 2 reason r} \
        table-vs-bsim4:id:x:ss:100 {measured 2 reason r}]
    lsort [dict keys [forge::flow::Listed_for $listed $expected {{ss 100} {tt 100} {ss -40} {ff 100}}]]
} -result [list fit_id:kit id_order:$pfet:w0.42:l0.50:100 lambda_c:$nfet:l0.15:ss:100.0 table-vs-bsim4:id:x:ss:100 vt0_temp:$nfet:w0.42:l0.15:ss \
    weak_gmid:$nfet:l0.15:ss:100 weak_gmid:$pfet:l0.30:ss:100]
test char-5.7 {the list of misses: no corner rows given, only the figure file decides (as before characterise)} -body {
    set expected [dict create fit [dict create]]
    set listed [dict create weak_gmid:$nfet:l0.15:tt:25 {measured 0.3 reason r} skew:a:sf:25 {measured 1 reason r}]
    dict keys [forge::flow::Listed_for $listed $expected]
} -result [list weak_gmid:$nfet:l0.15:tt:25]
test char-5.6 {the list of misses: the corners file's three listable kinds, and no other of it} -body {
    list [forge::checks::listable corners vt0_temp:a] [forge::checks::listable corners skew:a] \
        [forge::checks::listable corners id_order:a] [forge::checks::listable corners ut_temp:a] \
        [forge::checks::listable fit skew:a]
} -result {1 1 1 0 0}

# --- the report's greatest and least values, in both orders ---------------------
test char-6.1 {report: a range is the least..greatest value in either order of the inputs} -body {
    list [forge::flow::Range {1.5 1.2 1.9}] [forge::flow::Range {1.9 1.5 1.2}] [forge::flow::Range {1.2 1.9}] [forge::flow::Range {}]
} -result {1.2..1.9 1.2..1.9 1.2..1.9 -}
test char-6.2 {report: the worst Ispec_sq spread is the value of largest magnitude, with its sign, in either order} -body {
    list [forge::flow::Absmax {-0.3 0.2}] [forge::flow::Absmax {0.2 -0.3}] [forge::flow::Absmax {0.3 -0.2}] [forge::flow::Absmax {-0.2 0.3}]
} -result {-0.3 -0.3 0.3 0.3}

# --- the corner checks' inputs from the fit step's files ------------------------
# Fitfile DIR MODEL REF FAILED WIDTHS: a fit parameter file of L 0.15 at tt 25 C
# in DIR/fit/tt_25; WIDTHS: {w vt0 failed} each
proc Fitfile {dir model ref failed widths} {
    file mkdir [file join $dir fit tt_25]
    set t "# forge-inversion fit parameters 2\nmodel $model\nl_um 0.15\nreference_w $ref\ncorner tt\ntemp_c 25\n"
    append t "ut_v 0.0256925791211\nn 1.7\nispec_sq_a 4e-06\nvt0_v 0.7\nlambda_ck 1\nfailed $failed\n"
    foreach w $widths {
        lassign $w ww vt0 wf
        append t "width $ww vt0_v $vt0\nwidth $ww failed $wf\n"
    }
    append t "columns w_um vgs_v id_a ich_a gm_s gmch_s ic model_a rel_err window channel fitted\ndata\nend\n"
    Spill [file join $dir fit tt_25 ${model}_l0.15_tt_25.fit] $t
}
test char-7.1 {Row_fits: each width's own VT0; a failed width, a failed reference width (the group's reason) and a group with no file give none and their reason} -body {
    set d [file join $tmp rf71]
    Fitfile $d $nfet 0.42 no {{0.42 0.752 no} {0.65 0.746 no}}
    Fitfile $d $pfet 0.42 {lambda_ck stopped at its lower bound 0 (0)} \
        {{0.42 0.9 no} {1.00 0.88 {the reference width's fit failed}}}
    set r [forge::flow::Row_fits $d {tt 25} [list [list $nfet 0.42 0.15] [list $nfet 0.65 0.15] \
        [list $pfet 0.42 0.15] [list $pfet 1.00 0.15] [list sky130_fd_pr__special_nfet_01v8 0.36 0.15]]]
    list [dict get $r $nfet:0.42:0.15] [dict get $r $nfet:0.65:0.15] [dict get $r $pfet:0.42:0.15] \
        [dict get $r $pfet:1.00:0.15] [lindex [dict get $r sky130_fd_pr__special_nfet_01v8:0.36:0.15] 0] \
        [string match "no fit of sky130_fd_pr__special_nfet_01v8 L 0.15 at tt 25 C*" [lindex [dict get $r sky130_fd_pr__special_nfet_01v8:0.36:0.15] 2]]
} -result {{0.752 0.0256925791211 {}} {0.746 0.0256925791211 {}} {none 0.0256925791211 {lambda_ck stopped at its lower bound 0 (0)}} {none 0.0256925791211 {the reference width's fit failed}} none 1}
test char-7.2 {Row_fits: a fit file without the width asked is an error naming the file and the width} -body {
    set d [file join $tmp rf72]
    Fitfile $d $nfet 0.42 no {{0.42 0.752 no}}
    catch {forge::flow::Row_fits $d {tt 25} [list [list $nfet 0.65 0.15]]} m o
    list [dict get $o -errorcode] [string match "*_l0.15_tt_25.fit has no width 0.65 of $nfet" $m]
} -result {{FORGE FIT INPUT} 1}

# --- tools/list-misses ---------------------------------------------------------
test char-8.1 {list-misses: a run's failing listable rows with their values, no gate's row and no passing row; a folder without checks/ fails} -body {
    set d [file join $tmp lm81]
    forge::checks::write $d fit [list [forge::checks::row weak_gmid:$nfet:l0.15:ss:100 0.31 0.05 0 "plateau"] \
        [forge::checks::row fit_id:$nfet:l0.15:ss:100 0.02 0.10 1 ok]]
    forge::checks::write $d table-vs-bsim4 [list [forge::checks::row table-vs-bsim4:id:x:ss:100 1.5 1 0 bad]]
    forge::checks::write $d corners [list [forge::checks::row skew:$nfet:w0.42:l0.15:sf:25 2.19 slow 0 "faster"]]
    set out [exec [info nameofexecutable] [file join $top tools list-misses] $d "a test run"]
    set rows [lmap l [lrange [split [string trim $out] \n] 1 end] {lrange [split $l \t] 0 1}]
    set rc [catch {exec [info nameofexecutable] [file join $top tools list-misses] [file join $tmp none] x 2>@1} m]
    list [lsort $rows] $rc [string match "*has no checks/*" $m]
} -result [list [list [list skew:$nfet:w0.42:l0.15:sf:25 2.19] [list weak_gmid:$nfet:l0.15:ss:100 0.31]] 1 1]

file delete -force $tmp
cleanupTests

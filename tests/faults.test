# Planted faults (the specification, section 8). Each fault is a patch in
# tests/faults/ applied with no fuzz (patch --fuzz=0) to a copy of the code in
# a temporary folder; a check then runs in that copy. Each fault test asserts
# the figure row (or check line) that catches the fault and that its value
# lies past its limit by the amount the fault predicts, computed from the
# unpatched values of the same run; each fault's device, arc or row has a
# control: the same check on an unpatched copy, which passes. The list is
# fixed and runs on every CI run. A patch that does not apply with no fuzz is
# a failure.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require forge::spec

source [file join $top tests fault_copy.tcl]

# copy_with_fault NAME ?TAG? -> folder fault-NAME-TAG holding a copy of the
# code with tests/faults/NAME.patch applied; NAME "none": the unpatched copy
proc copy_with_fault {name {tag ""}} {
    global top
    set dir [file join [::tcltest::temporaryDirectory] fault-$name$tag]
    if {$name eq "none"} {
        file delete -force $dir
        file mkdir $dir
        Copy_code $dir
        return $dir
    }
    return [copy_with_patch [file join $top tests faults $name.patch] $dir]
}

# Near X REF REL ?ABS? -> "ok" when |X - REF| <= max(REL |REF|, ABS), else a
# sentence naming both values and the tolerance
proc Near {x ref rel {abs 0.0}} {
    foreach v [list $x $ref] {
        if {![string is double -strict $v]} { return "\"$v\" is not a number" }
    }
    set tol [expr {max($rel * abs($ref), $abs)}]
    if {abs($x - $ref) <= $tol} { return ok }
    return "$x differs from the expected $ref by [expr {abs($x - $ref)}], more than $tol"
}

# Result_of OUT -> the dict a check script printed on its line "RESULT ..."
proc Result_of {out} {
    if {![regexp -line {^RESULT (.*)$} $out -> r]} {
        return -code error -errorcode {FORGE FAULT OUTPUT} "no RESULT line in: [string range $out 0 3000]"
    }
    return $r
}

# --- faults 3 and 7: the sweep deck; caught by the table check (5.1) -------
#
# The check script runs the table check of section 5.1 on one device, MODEL
# W 0.42 L 0.15 (tt, 25 C): the sweep, the table, direct BSIM4 runs at the
# 40 unseen points of the fixed seed, and forge::table::judge_unseen. It
# prints the verdict and the worst error over bound of Id and of gm.
#
# With PREDICT (run in the unpatched control copy) it also prints the
# figures the fault must give: the same judgement (forge::checks::worst with
# table_rel and table_abs_id / table_abs_gm) of direct BSIM4 runs of the
# device as the faulted sweep simulates it, against the direct runs of the
# device the table is labelled as, at the same points. PREDICT "length": the
# same points at twice the length; "vds": each point with its vds sign
# reversed (the faulted deck applies V(d) = -vds with V(g), V(s), V(b) as
# asked). The faulted table differs from these direct runs only by the
# table's own error (its interpolation; for gm also the small-signal method
# against the central difference), which the control measures on the real
# device.
set table_script {
    package require forge::table
    package require forge::checks
    package require forge::spec
    lassign $argv model predict
    set out [file join [file dirname [info script]] out-table]
    set path [forge::table::sweep [list [list $model 0.42 0.15]] tt 25 $out]
    set t [forge::table::read $path]
    set pts [forge::table::unseen_points $t]
    set d [forge::table::direct $t $pts $out]
    set j [forge::table::judge_unseen $t $d]
    set r [dict create pass [dict get $j pass] id [dict get $j id] gm [dict get $j gm]]
    if {$predict ne ""} {
        set t2 $t
        set p2 $pts
        switch -- $predict {
            length { dict set t2 meta l_um [expr {2 * [dict get $t meta l_um]}] }
            vds {
                set p2 [lmap p $pts {
                    lassign $p vgs vds vsb
                    list $vgs [format %.4f [expr {-$vds}]] $vsb
                }]
            }
            default { error "unknown prediction \"$predict\"" }
        }
        set d2 [forge::table::direct $t2 $p2 $out]
        set ia {}
        set ga {}
        foreach a $d b $d2 {
            lassign $a vgs vds vsb id gm
            lassign $b - - - id2 gm2
            set label "vgs=$vgs vds=$vds vsb=$vsb"
            lappend ia [list $label $id2 $id]
            lappend ga [list $label $gm2 $gm]
        }
        set rel [forge::spec::limit table_rel]
        dict set r predicted [dict create \
            id [forge::checks::worst $ia $rel [forge::spec::limit table_abs_id]] \
            gm [forge::checks::worst $ga $rel [forge::spec::limit table_abs_gm]]]
    }
    puts "RESULT $r"
}

# Table_control MODEL PREDICT -> result dict of the unpatched copy (run once)
proc Table_control {model predict} {
    global table_script table_controls
    if {![info exists table_controls($model)]} {
        set dir [copy_with_fault none -table-[string map {sky130_fd_pr__ {}} $model]]
        set table_controls($model) [Result_of [run_in $dir $table_script $model $predict]]
    }
    return $table_controls($model)
}

# Table_fault NAME MODEL PREDICT TOL -> the judged figures of the faulted
# copy against the control's prediction: verdict, and per quantity (id, gm)
# whether the measured worst error over bound is above 1, whether it is
# within TOL (relative) of the predicted one, and whether the worst point is
# the predicted one. The tolerance is the faulted table's interpolation
# error at the worst point, relative to the error there (see each fault).
proc Table_fault {name model predict tol} {
    global table_script
    set c [Table_control $model $predict]
    set r [Result_of [run_in [copy_with_fault $name] $table_script $model]]
    set out [list pass [dict get $r pass]]
    foreach q {id gm} {
        set m [dict get $r $q ratio]
        set p [dict get $c predicted $q ratio]
        lappend out $q [list [expr {$m > 1.0}] [Near $m $p $tol] \
            [expr {[dict get $r $q worst] eq [dict get $c predicted $q worst] ? "same worst point" : "worst at [dict get $r $q worst], predicted at [dict get $c predicted $q worst]"}]]
    }
    return $out
}

# Fault 3: the pfet Vds sign reversed in the sweep deck (pfet_01v8_hvt). At
# the worst Id point of the seed (vgs +0.265, vds -1.763, vsb -0.367 V) the
# direct run gives -1.0e-11 A (the device is off; the bound is the 1 nA
# floor) and, at the reversed Vds, +7.2e-4 A: the faulted deck puts the drain
# 1.763 V above the source and the pfet conducts from its drain, whose
# potential is 1.5 V above the gate. The error is 7e5 times the bound; gm
# likewise (7e4). Tolerance 15%: the faulted table interpolates, on the grid
# laid out for the real device, a function of another shape, and at the
# worst gm point its gm departs from the direct runs by 8% of the error (Id:
# 0.8%), as measured on the main job's seed.
test faults-3.2 {control of fault 3: the table check of pfet_01v8_hvt W 0.42 L 0.15 on the unpatched copy passes} -body {
    set c [Table_control sky130_fd_pr__pfet_01v8_hvt vds]
    list [dict get $c pass] [expr {[dict get $c id ratio] <= 1.0}] [expr {[dict get $c gm ratio] <= 1.0}]
} -result {1 1 1}
test faults-3.1 {fault 3 (pfet Vds sign reversed) fails the table check of that pfet: Id and gm past their bound by the ratio of direct BSIM4 runs at the reversed Vds, within 15%} -body {
    Table_fault pfet-vds-sign-reversed sky130_fd_pr__pfet_01v8_hvt vds 0.15
} -result {pass 0 id {1 ok {same worst point}} gm {1 ok {same worst point}}}
test faults-3.3 {fault 3: the predicted Id and gm errors are more than 1000 times their bound (reverse conduction where the device is off)} -body {
    set c [Table_control sky130_fd_pr__pfet_01v8_hvt vds]
    list [expr {[dict get $c predicted id ratio] > 1000.0}] [expr {[dict get $c predicted gm ratio] > 1000.0}]
} -result {1 1}

# Fault 7: one transistor's length doubled in the sweep deck of one device
# (nfet_01v8 W 0.42; the table says L 0.15). The control is the same device.
# At the worst Id point of the seed (vgs 0.894, vds 0.212, vsb 0.854 V) the
# direct run gives 1.35 uA at L 0.15 and 2.63 uA at L 0.30 (near the
# threshold, the kit's model gives the longer device the larger current
# there): the error is 96% of Id, 19 times the 5% bound; gm 13 times. Tolerance 2%: the faulted table is of a device
# the grid suits (an nfet of L 0.30), so its interpolation error is of the
# order of the control's (worst 0.013 of the bound, 0.06% of the value), under 0.1%
# of the error at the worst point; measured 0.01% (Id) and 0.2% (gm).
test faults-7.0 {control of fault 7: the table check of nfet_01v8 W 0.42 L 0.15 on the unpatched copy passes} -body {
    set c [Table_control sky130_fd_pr__nfet_01v8 length]
    list [dict get $c pass] [expr {[dict get $c id ratio] <= 1.0}] [expr {[dict get $c gm ratio] <= 1.0}]
} -result {1 1 1}
test faults-7.1 {fault 7 (one transistor's length doubled) fails the table check of that nfet: Id and gm past their bound by the ratio of direct BSIM4 runs at L 0.30, within 2%} -body {
    Table_fault length-doubled sky130_fd_pr__nfet_01v8 length 0.02
} -result {pass 0 id {1 ok {same worst point}} gm {1 ok {same worst point}}}
test faults-7.2 {fault 7: the predicted worst Id and gm errors are more than 10 times their bound} -body {
    set c [Table_control sky130_fd_pr__nfet_01v8 length]
    list [expr {[dict get $c predicted id ratio] > 10.0}] [expr {[dict get $c predicted gm ratio] > 10.0}]
} -result {1 1}

# --- faults 4, 5 and 6: the Liberty writer ---------------------------------
#
# Judged on the replay of the main job (run here with the unpatched code, or
# taken from the cache when it ran already): a copy writes the Liberty into a
# fresh folder that links the run's results, and the Liberty figures of the
# arc dfxtp_1 CLK->Q must show the fault.
set build [expr {[info exists env(FORGE_BUILD)] ? $env(FORGE_BUILD) : [file join $top build]}]
set base [file join $build run]
exec [info nameofexecutable] [file join $top bin forge-inversion] run -out $base -steps "tables replay kit" 2>@1

set cell sky130_fd_sc_hd__dfxtp_1
set grid_row "liberty-vs-transistor:$cell:CLK->Q:grid"
set off_row "liberty-vs-transistor:$cell:CLK->Q:off"
set functions_row "liberty-functions:$cell"
set sta_row "liberty-sta-read:$cell"

# Liberty_of NAME -> dict rows (figure -> {measured limit verdict detail} of
# the Liberty step) and lib (the written file) of the copy with fault NAME
# ("none": the unpatched control), run once
proc Liberty_of {name} {
    global base liberty_runs
    if {[info exists liberty_runs($name)]} { return $liberty_runs($name) }
    set dir [copy_with_fault $name -liberty]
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
    set rows [dict create]
    foreach r [forge::checks::load $out] {
        if {[lindex $r 0] eq "liberty"} { dict set rows [lindex $r 1] [lrange $r 2 end] }
    }
    set liberty_runs($name) [dict create rows $rows lib [file join $out liberty dfxtp_1.lib]]
    return $liberty_runs($name)
}

# Row L FIGURE -> {measured limit verdict detail} of that figure (an error
# when the step wrote no such row)
proc Row {l figure} {
    if {![dict exists $l rows $figure]} {
        return -code error -errorcode {FORGE FAULT ROW} \
            "the Liberty step wrote no row $figure; it wrote: [join [dict keys [dict get $l rows]] {, }]"
    }
    return [dict get $l rows $figure]
}

# Liberty_expected LIB MAP SCALE -> dict grid|off -> forge::checks::worst
# dict: the Liberty-against-transistor comparison of the step
# (forge::flow::Liberty_vs_transistor) recomputed on the control's Liberty
# LIB as the fault writes it: each table TN read from the control's table
# MAP(TN), its values times SCALE, against the transistor-level (BSIM4,
# extracted) results of the run's replay at the same points.
proc Liberty_expected {lib map scale} {
    global cell
    set p [Liberty_points]
    set res [Liberty_res]
    set groups [forge::liberty::to_si [forge::liberty::header $lib] \
                    [lindex [forge::liberty::arc $lib $cell CLK Q] 0]]
    set out [dict create]
    foreach {set pts} [list grid [dict get $p grid] off [dict get $p off]] {
        set items {}
        foreach pt $pts {
            lassign $pt sv cv
            foreach {tn edge qn} {cell_rise rise delay cell_fall fall delay rise_transition rise transition fall_transition fall transition} {
                set lv [expr {$scale * [forge::liberty::table_value [dict get $groups tables [dict get $map $tn]] $sv $cv]}]
                set ref [Transistor $res $edge $qn $sv $cv]
                lappend items [list "$tn at [format %.4g $sv] s, [format %.4g $cv] F" $lv $ref]
            }
        }
        dict set out $set [forge::checks::worst $items [forge::spec::limit unseen_rel] [forge::spec::limit unseen_abs_s]]
    }
    return $out
}

# Liberty_points -> the replay's points of the arc (forge::flow::points:
# grid, off, index_1, index_2) from the kit's Liberty
proc Liberty_points {} {
    global cell
    package require forge::flow
    return [forge::flow::points [forge::flow::Kit_liberty tt 25] $cell]
}

# Liberty_res -> the run's replay results of dfxtp_1
proc Liberty_res {} {
    global base
    package require forge::flow
    return [forge::flow::Read_results [file join $base replay dfxtp_1.tsv]]
}

# Transistor RES EDGE Q SLEW LOAD -> the BSIM4 extracted replay value
proc Transistor {res edge qn sv cv} {
    foreach r $res {
        if {[dict get $r models] eq "bsim4" && [dict get $r netlist] eq "extracted" && [dict get $r edge] eq $edge
            && abs([dict get $r slew] - $sv) <= 1e-9 * $sv && abs([dict get $r load] - $cv) <= 1e-9 * $cv} {
            return [dict get $r $qn]
        }
    }
    return -code error -errorcode {FORGE FAULT INPUT} "no transistor-level $edge $qn at $sv s, $cv F"
}

# Caught L ROW EXPECTED ?TOL? -> {verdict, the measured worst error over
# bound against the expected one (within TOL, default 0.1%: the row prints 4
# digits), whether the row's worst item is the expected one}
proc Caught {l figure w {tol 1e-3}} {
    lassign [Row $l $figure] measured limit verdict detail
    set label [dict get $w worst]
    list $verdict [Near $measured [dict get $w ratio] $tol] \
        [expr {[string first "worst err/bound at $label:" $detail] >= 0 ? "same worst item" : "worst item not $label: $detail"}]
}

set identity {cell_rise cell_rise cell_fall cell_fall rise_transition rise_transition fall_transition fall_transition}
set swapped {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition}

test faults-4.0 {control of faults 4-6: on the unpatched copy the arc's Liberty-against-transistor rows (grid and off) and the functions row pass} -body {
    set l [Liberty_of none]
    list [lindex [Row $l $grid_row] 2] [lindex [Row $l $off_row] 2] [lrange [Row $l $functions_row] 0 2] \
        [lindex [Row $l $sta_row] 2]
} -result {PASS PASS {{0 differences} {0 differences} PASS} PASS}
test faults-4.1 {fault 4 (rise and fall swapped) fails the Liberty against transistor level on and off the grid, by the error of the control's falling tables against the rising ones at transistor level and back} -body {
    set l [Liberty_of rise-fall-swapped]
    set e [Liberty_expected [dict get [Liberty_of none] lib] $swapped 1.0]
    list [Caught $l $grid_row [dict get $e grid]] [Caught $l $off_row [dict get $e off]]
} -result {{FAIL ok {same worst item}} {FAIL ok {same worst item}}}
# Fault 4 must sit on an arc whose rise and fall differ by more than the
# tolerance (section 8). On the grid the faulted Liberty holds the table
# models' values of the other edge, which lie within the replay row's error
# (replay-vs-transistor, extracted: its worst error over bound, times the
# ratio of the two edges' bounds, at most 2.4 on this grid) of the
# transistor-level ones: so the grid row is the transistor-level rise/fall
# difference to within 3 times that error (on the main job 3 x 0.0305 = 0.09,
# 0.3% of the difference of 27.8); asserted within 1%.
test faults-4.2 {fault 4: the arc's rise and fall differ at transistor level by more than the tolerance, and the faulted grid row is that difference (within 1%, the same worst item)} -body {
    set res [Liberty_res]
    set items {}
    foreach pt [dict get [Liberty_points] grid] {
        lassign $pt sv cv
        foreach {q tr tf} {delay cell_rise cell_fall transition rise_transition fall_transition} {
            set r [Transistor $res rise $q $sv $cv]
            set f [Transistor $res fall $q $sv $cv]
            set at "at [format %.4g $sv] s, [format %.4g $cv] F"
            lappend items [list "$tr $at" $f $r] [list "$tf $at" $r $f]
        }
    }
    set w [forge::checks::worst $items [forge::spec::limit unseen_rel] [forge::spec::limit unseen_abs_s]]
    list [expr {[dict get $w ratio] > 1.0}] [lrange [Caught [Liberty_of rise-fall-swapped] $grid_row $w 1e-2] 1 end]
} -result {1 {ok {same worst item}}}
# Fault 5: at an item whose bound is relative (transistor level at least
# unseen_abs_s / unseen_rel, 40 ps) the faulted value is 1000 times the
# control's, which is within r0 unseen_rel of the reference (r0: the
# control row's worst error over bound), so its error over bound is
# (1000 - 1) / unseen_rel = 19980 to within 1000 r0; at an item with the
# absolute bound it is below that. So the row lies within 1000 r0 of 19980.
test faults-5.1 {fault 5 (a unit off by 1000) fails the Liberty against transistor level on and off the grid, by the error of 1000 times the control's tables} -body {
    set l [Liberty_of unit-off-by-1000]
    set e [Liberty_expected [dict get [Liberty_of none] lib] $identity 1000.0]
    list [Caught $l $grid_row [dict get $e grid]] [Caught $l $off_row [dict get $e off]]
} -result {{FAIL ok {same worst item}} {FAIL ok {same worst item}}}
test faults-5.2 {fault 5: each row is (1000 - 1) / unseen_rel = 19980 to within 1000 times the control row's worst error over bound} -body {
    set l [Liberty_of unit-off-by-1000]
    set c [Liberty_of none]
    set rel [forge::spec::limit unseen_rel]
    lmap figure [list $grid_row $off_row] {
        Near [lindex [Row $l $figure] 0] [expr {999.0 / $rel}] 0 [expr {1000.0 * [lindex [Row $c $figure] 0]}]
    }
} -result {ok ok}
test faults-5.3 {fault 5: every value of the four written tables is 1000 times the control's (to 1e-9)} -body {
    package require forge::liberty
    set bad {}
    set n 0
    foreach name {none unit-off-by-1000} {
        set lib [dict get [Liberty_of $name] lib]
        set t($name) [dict get [forge::liberty::to_si [forge::liberty::header $lib] \
                                    [lindex [forge::liberty::arc $lib $cell CLK Q] 0]] tables]
    }
    foreach tn {cell_rise cell_fall rise_transition fall_transition} {
        foreach a [dict get $t(none) $tn values] b [dict get $t(unit-off-by-1000) $tn values] {
            foreach x $a y $b {
                incr n
                if {[Near $y [expr {1000.0 * $x}] 1e-9] ne "ok"} { lappend bad "$tn: $y against $x" }
            }
        }
    }
    list $n $bad
} -result {36 {}}
test faults-6.1 {fault 6 (a wrong timing sense) fails the Liberty functions row, which names the arc's timing_sense against the kit's; OpenSTA still reads the file and its tables still pass} -body {
    set l [Liberty_of wrong-timing-sense]
    lassign [Row $l $functions_row] measured limit verdict detail
    list $verdict $measured [string match "*: arc CLK->Q timing_sense: positive_unate, kit non_unate" $detail] \
        [lindex [Row $l $sta_row] 2] [lindex [Row $l $grid_row] 2] [lindex [Row $l $off_row] 2]
} -result {FAIL {1 differences} 1 PASS PASS PASS}

# --- faults 1 and 2: the charge-based fit (the extension) ------------------
#
# Judged on the main job's tables of nfet_01v8 at L 0.15 (every width of the
# fit group, linked from the run), fitted by forge::fit::run of the copy:
# the Id figure of that group, fit_id:sky130_fd_pr__nfet_01v8:l0.15:tt:25,
# read from the group's fit line (worst_id_err, the worst |model/id - 1|
# over IC 0.1..100 of every width), which passes on the unpatched copy
# (faults-1.0), must fail. The fit follows ln Id (eqs. 1, 15) and ln(Gm
# UT/ID) against gms/id / n (eq. 19) over IC 0.01..100.
#
# Fault 1: UT from Celsius is 25 / 298.15 of the right one. The fit would
# need n x 298.15 / 25 to follow the slope of ln Id and stops at the
# fitter's bound n <= 10 (ext/fit.cpp): a failed fit, and its Id error at
# the parameters where it stopped is far past the limit. The plateau's Gm
# UT/ID, taken with the same UT, is 25 / 298.15 of the control's.
#
# Fault 2: with n dropped from Gm = Gms / n, the gm/ID rows pull n and
# lambda_ck away from what Id needs: the Id error passes the limit. The
# plateau's Gm UT/ID (measured, the same UT) is the control's.

# Fit_line NAME -> dict n worst verdict failed (the failed line's reason or
# "") of the fit line of nfet_01v8 L 0.15 and gmut (the plateau Gm UT/ID of
# W 0.42, fit_weak.tsv), from forge::fit::run of the copy with fault NAME
# ("none": the control), run once
proc Fit_line {name} {
    global base fit_lines
    if {[info exists fit_lines($name)]} { return $fit_lines($name) }
    set dir [copy_with_fault $name -fit]
    # the control's extension is built from its sources, as a faulted one is
    if {$name eq "none"} { exec make -s -C [file join $dir ext] 2>@1 }
    set paths [glob -nocomplain [file join $base tables sky130_fd_pr__nfet_01v8_w*_l0.15_tt_25.tbl]]
    if {[llength $paths] == 0} {
        return -code error -errorcode {FORGE FAULT INPUT} "the run $base has no nfet_01v8 L 0.15 table"
    }
    set out [run_in $dir {
        package require forge::fit
        puts [join [dict get [forge::fit::run [lrange $argv 1 end] [lindex $argv 0]] lines] \n]
    } [file join $dir out] {*}$paths]
    set head {sky130_fd_pr__nfet_01v8 0.15 tt 25}
    set gmut none
    set f [open [file join $dir out fit_weak.tsv]]
    foreach line [lrange [split [string trim [read $f]] \n] 1 end] {
        set r [split $line \t]
        if {[lindex $r 0] eq "sky130_fd_pr__nfet_01v8" && [lindex $r 2] == 0.42} { set gmut [lindex $r 7] }
    }
    close $f
    if {![regexp -line "^$head n=(\\S+) .* worst_id_err=(\\S+) (PASS|FAIL)\$" $out -> n worst v]
        || ![string is double -strict $gmut]} {
        return -code error -errorcode {FORGE FAULT OUTPUT} \
            "no fit or weak-inversion line for nfet_01v8 L 0.15 in: [string range $out 0 2000]"
    }
    set failed ""
    regexp -line "^failed $head W \\S+: (.*)\$" $out -> failed
    set fit_lines($name) [dict create n $n worst $worst verdict $v failed $failed gmut $gmut]
    return $fit_lines($name)
}

test faults-1.0 {control of faults 1 and 2: the Id row of nfet_01v8 L 0.15 passes on the unpatched copy, no fit failed} -body {
    set c [Fit_line none]
    list [dict get $c verdict] [expr {abs([dict get $c worst]) <= [forge::spec::limit fit_id_rel]}] [dict get $c failed]
} -result {PASS 1 {}}
test faults-1.1 {fault 1 (thermal voltage from Celsius) fails the Id row: n stops at the fitter's bound 10 (a failed fit), its Id error past the limit; the plateau's Gm UT/ID is 25/298.15 of the control's} -body {
    set c [Fit_line none]
    set f [Fit_line ut-from-celsius]
    list [dict get $f verdict] [expr {abs([dict get $f worst]) > [forge::spec::limit fit_id_rel]}] \
        [dict get $f n] [string match "n stopped at its upper bound 10*" [dict get $f failed]] \
        [Near [dict get $f gmut] [expr {[dict get $c gmut] * 25.0 / 298.15}] 1e-5]
} -result {FAIL 1 10 1 ok}
test faults-2.1 {fault 2 (n dropped from Gspec / n) fails the Id row: the gm/ID rows move n and the Id error passes the limit; the plateau's Gm UT/ID is the control's} -body {
    set c [Fit_line none]
    set f [Fit_line n-dropped-from-gspec]
    list [dict get $f verdict] [expr {abs([dict get $f worst]) > [forge::spec::limit fit_id_rel]}] \
        [expr {[dict get $f n] != [dict get $c n]}] [Near [dict get $f gmut] [dict get $c gmut] 1e-9]
} -result {FAIL 1 1 ok}

# --- the patches themselves -----------------------------------------------
test faults-9.1 {every planted-fault patch starts by saying it is a deliberate test bug} -body {
    set bad {}
    foreach p [glob [file join $top tests faults *.patch]] {
        set f [open $p]; gets $f first; close $f
        if {![string match "deliberate test bug*" $first]} { lappend bad [file tail $p] }
    }
    set bad
} -result {}
test faults-9.2 {every planted-fault patch applies to the code as it is with no fuzz (patch --fuzz=0, dry run)} -body {
    set bad {}
    set n 0
    foreach p [lsort [glob [file join $top tests faults *.patch]]] {
        incr n
        if {[catch {exec patch -d $top -p1 --dry-run --batch --forward --fuzz=0 -i $p 2>@1} msg]} {
            lappend bad "[file tail $p]: $msg"
        }
    }
    list [expr {$n >= 7}] $bad
} -result {1 {}}
test faults-9.3 {a patch whose context differs from the code by one line is refused with FORGE FAULT PATCH (with fuzz 2 it would apply)} -body {
    set f [open [file join $top tests faults ut-from-celsius.patch]]; set text [read $f]; close $f
    set n [regsub -all -line {^ double ThermalVoltage\(double tempC\)$} $text { double ThermalVoltage(double tempK)} garbled]
    set p [file join [::tcltest::temporaryDirectory] garbled.patch]
    set f [open $p w]; puts -nonewline $f $garbled; close $f
    set dir [file join [::tcltest::temporaryDirectory] fault-garbled]
    set rc [catch {copy_with_patch $p $dir} msg opts]
    set fuzz2 [catch {exec patch -d $dir -p1 --dry-run --batch --forward --fuzz=2 -i $p 2>@1}]
    list $n $rc [dict get $opts -errorcode] [string match "*does not apply with no fuzz*" $msg] $fuzz2
} -result {1 1 {FORGE FAULT PATCH} 1 0}
test faults-9.4 {a fault whose patch is missing is an error FORGE FAULT MISSING naming it} -body {
    set rc [catch {copy_with_fault nofault} msg opts]
    list $rc [dict get $opts -errorcode] [string match "*tests/faults/nofault.patch is missing" $msg]
} -result {1 {FORGE FAULT MISSING} 1}
cleanupTests

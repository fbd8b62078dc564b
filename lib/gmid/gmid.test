# Tests of forge::gmid: the IC boundaries (limits ic_weak_moderate and
# ic_moderate_strong) with cases on each side, the fitted gm/ID and its weak
# limit 1/(n UT), the per-point numbers on tables the model made itself
# (tests/cases/fit/make_table.tcl), the files and the command line.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::gmid
source [file join $top tests cases fit make_table.tcl]

proc relmatch {tol expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tol * max(abs($e), 1e-300)} { return 0 }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
# floats within 1e-6 relative
customMatch rel6 [list relmatch 1e-6]

proc errcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [dict get $opts -errorcode] $msg]
}

# The runner's flags first (-verbose pbe, -tmpdir): once configure is called
# with an option, tcltest no longer reads the command line itself. Without
# -tmpdir, test files go to a new folder outside the repository.
::tcltest::configure {*}$argv
if {"-tmpdir" ni $argv} {
    set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] forge-gmid-test-[pid]-[clock clicks]]
    file mkdir $tmp
    ::tcltest::configure -tmpdir $tmp
} else {
    set tmp [::tcltest::temporaryDirectory]
}
set dir [makeDirectory gmidtables]
set pn {n 1.45 ispec_sq 9e-7 vt0 0.67 lambda_ck 0.3}
set pp {n 1.4 ispec_sq 7e-8 vt0 0.65 lambda_ck 0.1}
make_table [file join $dir n42.tbl] sky130_fd_pr__nfet_01v8 n 0.42 0.15 $pn {leak 1e-14}
make_table [file join $dir n64.tbl] sky130_fd_pr__nfet_01v8 n 0.64 0.15 $pn
make_table [file join $dir p42.tbl] sky130_fd_pr__pfet_01v8_hvt p 0.42 0.15 $pp

test gmid-1.1 {region: the boundaries are the specification's ic_weak_moderate and ic_moderate_strong} -body {
    list [forge::spec::limit ic_weak_moderate] [forge::spec::limit ic_moderate_strong]
} -result {0.1 10}
test gmid-1.2 {region: IC 0.1 is weak, just above is moderate} -body {
    list [forge::gmid::region 0.1] [forge::gmid::region 0.1000001] [forge::gmid::region 0.0999999]
} -result {weak moderate weak}
test gmid-1.3 {region: IC 10 is moderate, just above is strong} -body {
    list [forge::gmid::region 10] [forge::gmid::region 10.000001] [forge::gmid::region 9.999999]
} -result {moderate strong moderate}

test gmid-2.1 {model_gmid: weak-inversion limit 1/(n UT)} -body {
    set fit [dict create n 1.45 lambda_ck 0.3 ut [forgenum::ekv ut 25]]
    expr {[forge::gmid::model_gmid $fit 1e-9] * 1.45 * [forgenum::ekv ut 25]}
} -match rel6 -result 1.0
test gmid-2.2 {curve: 181 points, IC 1e-6 to 1e3 ascending, gm/ID falling} -body {
    set fit [dict create n 1.45 lambda_ck 0.3 ut [forgenum::ekv ut 25]]
    set c [forge::gmid::curve $fit]
    set up 1
    set down 1
    for {set k 1} {$k < [llength $c]} {incr k} {
        if {[lindex $c $k 0] <= [lindex $c [expr {$k - 1}] 0]} { set up 0 }
        if {[lindex $c $k 1] >= [lindex $c [expr {$k - 1}] 1]} { set down 0 }
    }
    list [llength $c] [lindex $c 0 0] [lindex $c end 0] $up $down
} -match rel6 -result {181 1e-6 1000.0 1 1}

test gmid-3.1 {rows: on a model-made table gm/ID equals the fit's gm/ID at every point with IC above 1e-6} -body {
    set fit [forge::fit::fit_group [list [file join $dir n64.tbl]]]
    set worst 0
    foreach r [forge::gmid::rows $fit] {
        if {[dict get $r ic] < 1e-6} continue
        set e [expr {abs([dict get $r gm_over_id] / [dict get $r fit_gm_over_id] - 1)}]
        if {$e > $worst} { set worst $e }
    }
    expr {$worst < 1e-6}
} -result 1
test gmid-3.2 {rows: IC is id / (Ispec_sq W/L) and regions follow it (pfet, n-type sign)} -body {
    set fit [forge::fit::fit_group [list [file join $dir p42.tbl]]]
    set bad 0
    foreach r [forge::gmid::rows $fit] {
        set ic [expr {[dict get $r id_a] / ([dict get $fit ispec_sq] * 0.42 / 0.15)}]
        if {abs([dict get $r ic] / $ic - 1) > 1e-9} { incr bad }
        if {[dict get $r region] ne [forge::gmid::region $ic]} { incr bad }
    }
    list $bad [llength [forge::gmid::rows $fit]]
} -result {0 45}
test gmid-3.3 {rows: the channel's gm/ID at the off end is 1/(n UT) while the terminal one holds the leakage} -body {
    set fit [forge::fit::fit_group [list [file join $dir n42.tbl]]]
    set r [lindex [forge::gmid::rows $fit] 1]
    list [expr {abs([dict get $r gm_over_ich] * 1.45 * [forgenum::ekv ut 25] - 1) < 1e-3}] \
        [expr {[dict get $r gm_over_id] < 0.5 * [dict get $r gm_over_ich]}]
} -result {1 1}

test gmid-3.4 {rows: channel is 0 where the drain leakage exceeds 0.5% of ich and 1 above} -body {
    set fit [forge::fit::fit_group [list [file join $dir n42.tbl]]]
    set flags {}
    foreach r [forge::gmid::rows $fit] {
        set ok [expr {abs([dict get $r id_a] - [dict get $r ich_a]) <= 0.005 * [dict get $r ich_a]}]
        if {$ok != [dict get $r channel]} { lappend flags [dict get $r vgs_v] }
    }
    set r0 [lindex [forge::gmid::rows $fit] 0]
    list $flags [dict get $r0 channel] [dict get [lindex [forge::gmid::rows $fit] end] channel]
} -result {{} 0 1}
test gmid-3.5 {max_channel_gmid: the greatest gm/ID over channel-dominated rows, in both orders; a leakage row is ignored} -body {
    set a [dict create channel 1 gm_over_id 20.5]
    set b [dict create channel 1 gm_over_id 26.0]
    set c [dict create channel 0 gm_over_id 40.0]
    list [forge::gmid::max_channel_gmid [list $a $b]] [forge::gmid::max_channel_gmid [list $b $a]] \
        [forge::gmid::max_channel_gmid [list $c $a]] [forge::gmid::max_channel_gmid [list $a $c]] \
        [forge::gmid::max_channel_gmid [list $c]]
} -result {26.0 26.0 20.5 20.5 none}

test gmid-4.1 {run: writes the points, the curves and the PNG; one line per device} -body {
    set out [makeDirectory gmidout]
    set r [forge::gmid::run [lsort [glob -directory $dir *.tbl]] $out]
    set f [open [file join $out gmid.tsv]]; set rows [split [string trim [read $f]] \n]; close $f
    list [lmap p [dict get $r files] {file tail $p}] [llength $rows] [lindex $rows 0] \
        [llength [lsearch -all -regexp [dict get $r lines] {^sky130_fd_pr__\S+ [0-9.]+ 0.15 tt 25 ispec=}]] \
        [expr {[file size [file join $out gmid.png]] > 0}]
} -result {{gmid.tsv gmid_model.tsv gmid.png} 136 {model	l_um	w_um	corner	temp_c	vgs_v	id_a	ich_a	gm_s	gmch_s	ic	ic_ch	gm_over_id	gm_over_ich	fit_gm_over_id	region	channel	plateau} 3 1}
test gmid-4.2 {run: the device line counts the points of each region} -body {
    set r [forge::gmid::run [list [file join $dir n64.tbl]] [makeDirectory gmidout2]]
    set line [lindex [dict get $r lines] 0]
    regexp {weak=(\d+) moderate=(\d+) strong=(\d+)} $line -> a b c
    set fit [forge::fit::fit_group [list [file join $dir n64.tbl]]]
    set cnt [dict create weak 0 moderate 0 strong 0]
    foreach row [forge::gmid::rows $fit] { dict incr cnt [dict get $row region] }
    list [expr {$a == [dict get $cnt weak]}] [expr {$b == [dict get $cnt moderate]}] \
        [expr {$c == [dict get $cnt strong]}] [expr {$a + $b + $c}]
} -result {1 1 1 45}
test gmid-4.3 {cmd_gmid: a garbled table is an error} -body {
    set d [makeDirectory garbledgmid]
    set f [open [file join $d bad.tbl] w]; puts $f "not a table"; close $f
    lindex [errcode {forge::gmid::cmd_gmid [list -out [makeDirectory gx] -tables $d]}] 0
} -result {FORGE TABLE FORMAT}
test gmid-4.4 {cmd_gmid: -out is required} -body {
    errcode {forge::gmid::cmd_gmid {}}
} -result {{FORGE INPUT FLAG} {gmid: flag "-out" is required}}
test gmid-4.5 {cmd_gmid: a plot that cannot be drawn is an error (python that fails)} -body {
    set fake [makeFile "#!/bin/sh\nexit 3" fakepy]
    file attributes $fake -permissions 0755
    set saved [expr {[info exists forge::kit::python] ? $forge::kit::python : ""}]
    set forge::kit::python $fake
    set r [errcode {forge::gmid::run [list [file join $dir n64.tbl]] [makeDirectory gmidout3]}]
    lindex $r 0
} -cleanup {
    if {$saved eq ""} { unset -nocomplain forge::kit::python } else { set forge::kit::python $saved }
} -result {FORGE PLOT FAILED}

test gmid-4.6 {cmd_gmid: the device set of the cells asked (dfxtp_1) from -tables, said in the first line, no ngspice run; a folder lacking some is an error naming them} -body {
    set d [makeDirectory setgmid]
    foreach dev [forge::fit::cells_devices dfxtp_1] {
        lassign $dev model w l
        set pol [forge::table::polarity $model]
        make_table [file join $d [forge::table::file_name $model $w $l tt 25]] $model $pol $w $l \
            [expr {$pol eq "p" ? {n 1.4 ispec_sq 7e-8 vt0 0.65 lambda_ck 0.1} : {n 1.45 ispec_sq 9e-7 vt0 0.67 lambda_ck 0.3}}]
    }
    set before $forge::ngspice::started
    set lines [split [forge::gmid::cmd_gmid [list -out [makeDirectory setgmidout] -tables $d]] \n]
    file delete [file join $d [forge::table::file_name sky130_fd_pr__nfet_01v8 0.42 2 tt 25]]
    set e [errcode {forge::gmid::cmd_gmid [list -out [makeDirectory setgmidout2] -tables $d]}]
    list [lindex $lines 0] [expr {$forge::ngspice::started - $before}] [lindex $e 0] \
        [string match "gmid: -tables \"$d\" has no table at tt 25 C of 1 device(s) of dfxtp_1: sky130_fd_pr__nfet_01v8 W 0.42 L 2;*" [lindex $e 1]]
} -result [list "gmid: 20 table(s) of dfxtp_1 (their devices and the fits' lengths) at tt 25 C, from [file join [temporaryDirectory] setgmid]" 0 {FORGE INPUT MISSING} 1]
test gmid-4.7 {rows: gm_over_ich is gmch / ich of the channel, ic_ch = ich / Ispec; plateau marks the width's plateau points, and only them} -body {
    set fit [forge::fit::fit_group [list [file join $dir n42.tbl]]]
    set pl [lmap p [dict get $fit plateau 0.42 points] {lindex $p 0}]
    set marked {}
    set bad 0
    set isq [dict get $fit width 0.42 ispec_sq]
    foreach r [forge::gmid::rows $fit] {
        if {[dict get $r plateau]} { lappend marked [dict get $r vgs_v] }
        if {abs([dict get $r gm_over_ich] / ([dict get $r gmch_s] / [dict get $r ich_a]) - 1) > 1e-9} { incr bad }
        if {abs([dict get $r ic_ch] / ([dict get $r ich_a] / ($isq * 0.42 / 0.15)) - 1) > 1e-9} { incr bad }
    }
    list $marked $pl $bad
} -result {{-0.4 -0.35 -0.3} {-0.4 -0.35 -0.3} 0}

cleanupTests
file delete -force $tmp

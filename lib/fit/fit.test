# Tests of forge::fit: the fitted series of a table, the fit of a device
# group, the three checks with cases past each limit on each side, the
# parameter file, the run over several devices, the command line and the
# seed's common-source example. Tables are made by the model itself
# (tests/cases/fit/make_table.tcl).
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::fit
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
# floats within 1e-6 relative; 1e-3 relative for the paper's rounded figures
customMatch rel6 [list relmatch 1e-6]
customMatch rel3 [list relmatch 1e-3]

proc errcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [dict get $opts -errorcode] $msg]
}

# The runner's flags first (-verbose pbe, -tmpdir): once configure is called
# with an option, tcltest no longer reads the command line itself. Without
# -tmpdir, test files go to a new folder outside the repository.
::tcltest::configure {*}$argv
if {"-tmpdir" ni $argv} {
    set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] forge-fit-test-[pid]-[clock clicks]]
    file mkdir $tmp
    ::tcltest::configure -tmpdir $tmp
} else {
    set tmp [::tcltest::temporaryDirectory]
}
set dir [makeDirectory fitcases]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
set snfet sky130_fd_pr__special_nfet_01v8
set pn {n 1.45 ispec_sq 9e-7 vt0 0.67 lambda_ck 0.3}
set pp {n 1.4 ispec_sq 7e-8 vt0 0.65 lambda_ck 0.1}
set ps {n 1.41 ispec_sq 9.6e-7 vt0 0.64 lambda_ck 0.27}
proc T {name args} {
    global dir
    return [make_table [file join $dir $name] {*}$args]
}
set tn42 [T n42.tbl $nfet n 0.42 0.15 $pn {leak 1e-14}]
set tn64 [T n64.tbl $nfet n 0.64 0.15 $pn]
set tp42 [T p42.tbl $pfet p 0.42 0.15 $pp]
set tp64 [T p64.tbl $pfet p 0.64 0.15 $pp]

# ---------------------------------------------------------------- series
test fit-1.1 {series: Vsb 0 and the largest |Vds|, n-type sign, Vgs ascending (pfet)} -body {
    set s [forge::fit::series [forge::table::read $tp42]]
    list [dict get $s vds] [llength [dict get $s rows]] [lindex [dict get $s rows] 0 0] \
        [lindex [dict get $s rows] end 0] [expr {[lindex [dict get $s rows] end 1] > 0}]
} -result {1.8 45 -0.4 1.8 1}
test fit-1.2 {series: id is the drain terminal (leakage included), ich the source terminal} -body {
    set s [forge::fit::series [forge::table::read $tn42]]
    lassign [lindex [dict get $s rows] 0] vgs id ich
    list [expr {$id - $ich}]
} -match rel6 -result 1e-14
test fit-1.3 {series: a table without a 0 V point on its vsb axis is an error} -body {
    set t [T novsb.tbl $nfet n 0.42 0.15 $pn {novsb0 1}]
    errcode {forge::fit::series [forge::table::read $t]}
} -result [list {FORGE FIT TABLE} "table \"[file join $dir novsb.tbl]\": its vsb axis has no 0 V point; the fit needs Vsb = 0"]

# ---------------------------------------------------------------- fitting
test fit-2.1 {fit_device: recovers the parameters of an nfet table with drain leakage} -body {
    set f [forge::fit::fit_device -table $tn42]
    lmap k {n ispec_sq vt0 lambda_ck} {dict get $f $k}
} -match rel6 -result {1.45 9e-7 0.67 0.3}
test fit-2.2 {fit_device: recovers a pfet's (n-type sign) and its Id error is near 0, PASS} -body {
    set f [forge::fit::fit_device -table $tp42]
    concat [lmap k {n ispec_sq vt0 lambda_ck} {dict get $f $k}] \
        [expr {abs([dict get $f id_check measured]) < 1e-6}] [dict get $f id_check verdict]
} -match rel6 -result {1.4 7e-8 0.65 0.1 1 PASS}
test fit-2.3 {fit_group: two widths share one Ispec_sq} -body {
    set f [forge::fit::fit_group [list $tn42 $tn64]]
    list [dict get $f ispec_sq] [dict get $f widths] [dict get $f lambda_c] [dict get $f k2]
} -match rel6 -result {9e-7 {0.42 0.64} unidentified unidentified}
test fit-2.4 {fit_group: tables of different lengths are refused} -body {
    set t [T n42l18.tbl $nfet n 0.42 0.18 $pn]
    lindex [errcode {forge::fit::fit_group [list $tn42 $t]}] 0
} -result {FORGE FIT INPUT}
test fit-2.5 {fit_device: a missing table is an error} -body {
    errcode {forge::fit::fit_device -table [file join $dir nosuch.tbl]}
} -result [list {FORGE TABLE MISSING} "table \"[file join $dir nosuch.tbl]\" is missing"]
test fit-2.6 {fit_device: a garbled table is an error naming the line} -body {
    set f [open $tn42]; set text [read $f]; close $f
    set g [file join $dir garbled.tbl]
    set f [open $g w]; puts -nonewline $f [string map {"0.9 0 " "0.9 0 x"} $text]; close $f
    lindex [errcode {forge::fit::fit_device -table $g}] 0
} -result {FORGE TABLE FORMAT}
test fit-2.7 {fit_device: a table cut short is an error} -body {
    set f [open $tn42]; set text [read $f]; close $f
    set g [file join $dir short.tbl]
    set f [open $g w]; puts -nonewline $f [string range $text 0 [expr {[string length $text] / 2}]]; close $f
    lindex [errcode {forge::fit::fit_device -table $g}] 0
} -result {FORGE TABLE FORMAT}
test fit-2.8 {fit_device: -table is required} -body {
    errcode {forge::fit::fit_device}
} -result {{FORGE INPUT FLAG} {fit_device: flag "-table" is required}}
test fit-2.9 {fit_device: a bump of 25% on Vgs 0.9..1.2 V is seen as an Id error past the limit} -body {
    set t [T bump.tbl $nfet n 0.42 0.15 $pn {bump {0.9 1.2 1.25}}]
    set c [dict get [forge::fit::fit_device -table $t] id_check]
    list [expr {abs([dict get $c measured]) > 0.1}] [dict get $c verdict]
} -result {1 FAIL}

test fit-2.10 {fit_device: every point of the judged window was fitted in the window set, the weak set is below weak_ic_max, the selection settled} -body {
    set t [T bump2.tbl $nfet n 0.42 0.15 $pn {leak 1e-14 bump {0.9 1.2 1.25}}]
    set f [forge::fit::fit_device -table $t]
    set judged 0; set unfitted 0; set weakbad 0
    foreach r [dict get $f rows] {
        lassign $r w vgs id ich gm ic m err in ch used
        if {$in} { incr judged; if {$used ne "window"} { incr unfitted } }
        if {$used eq "weak" && !($ich / ([dict get $f ispec_sq] * 0.42 / 0.15) < 0.01 && $ch)} { incr weakbad }
        if {!$in && $used eq "window"} { incr unfitted }
    }
    list [expr {$judged > 10}] [expr {$judged == [dict get $f id_check count]}] $unfitted $weakbad \
        [dict get $f selection] [expr {[llength [dict get $f fit_weak]] > 3}]
} -result {1 1 0 0 fixed 1}
test fit-2.11 {selection_step: a repeat of the last selection settles, a new one is fitted} -body {
    list [dict get [forge::fit::selection_step {{{1 2} {7}}} {{1 2} {7}}] action] \
        [dict get [forge::fit::selection_step {{{1 2} {7}}} {{1 2 3} {7}}] action] \
        [dict get [forge::fit::selection_step {} {{1 2} {7}}] action] \
        [dict get [forge::fit::selection_step {} {{1 2} {7}}] sets]
} -result {fixed fit fit {{1 2} {7}}}
test fit-2.12 {selection_step: a repeat of an earlier selection is a cycle, fitted on the union from it on} -body {
    set h {{{0 1} {9}} {{1 2} {7 8}} {{2 3} {8}}}
    set c [forge::fit::selection_step $h {{1 2} {7 8}}]
    list [dict get $c action] [dict get $c length] [dict get $c sets]
} -result {cycle 2 {{1 2 3} {7 8}}}
test fit-2.13 {fit_device: a table with no channel-dominated point (drain leakage 1 mA) cannot be fitted} -body {
    set t [T allleak.tbl $nfet n 0.42 0.15 $pn {leak 1e-3}]
    errcode {forge::fit::fit_device -table $t}
} -result [list {FORGE FIT INPUT} "sky130_fd_pr__nfet_01v8 L 0.15 W 0.42 tt 25 C: 0 channel-dominated points (|id - ich| <= 0.005 ich, gm > 0); the fit needs at least 4"]

# ---------------------------------------------------------------- Id error check
# limits: fit_id_rel 0.10, window fit_ic_lo 0.1 .. fit_ic_hi 100
test fit-3.1 {id_error_check: the limits are the specification's} -body {
    list [forge::spec::limit fit_id_rel] [forge::spec::limit fit_ic_lo] [forge::spec::limit fit_ic_hi] \
        [dict get [forge::fit::id_error_check {{1 0}}] limit]
} -result {0.10 0.1 100 0.10}
test fit-3.2 {id_error_check: +0.1001 just past the limit fails} -body {
    dict get [forge::fit::id_error_check {{1 0.02} {5 0.1001}}] verdict
} -result FAIL
test fit-3.3 {id_error_check: -0.1001 just past the limit on the other side fails} -body {
    dict get [forge::fit::id_error_check {{1 0.02} {5 -0.1001}}] verdict
} -result FAIL
test fit-3.4 {id_error_check: 0.0999 and -0.0999 just inside pass} -body {
    list [dict get [forge::fit::id_error_check {{1 0.0999} {5 -0.0999}}] verdict] \
        [dict get [forge::fit::id_error_check {{1 0.0999} {5 -0.0999}}] count]
} -result {PASS 2}
test fit-3.5 {id_error_check: IC just below fit_ic_lo and just above fit_ic_hi are outside the window} -body {
    dict get [forge::fit::id_error_check {{0.0999 0.5} {100.01 -0.5} {1 0.01}}] verdict
} -result PASS
test fit-3.6 {id_error_check: IC at fit_ic_lo and at fit_ic_hi are inside the window} -body {
    list [dict get [forge::fit::id_error_check {{0.1 0.5} {1 0.01}}] verdict] \
        [dict get [forge::fit::id_error_check {{100 -0.5} {1 0.01}}] verdict]
} -result {FAIL FAIL}
test fit-3.7 {id_error_check: no point in the window fails (the check cannot run)} -body {
    set c [forge::fit::id_error_check {{0.01 0} {200 0}}]
    list [dict get $c verdict] [dict get $c count] [dict get $c reason]
} -result {FAIL 0 {no point with IC in 0.1..100}}
test fit-3.8 {id_error_check: worst of unequal errors, in both orders (largest magnitude, sign kept)} -body {
    list [dict get [forge::fit::id_error_check {{1 0.05 a} {2 -0.08 b} {3 0.07 c}}] measured] \
        [dict get [forge::fit::id_error_check {{3 0.07 c} {2 -0.08 b} {1 0.05 a}}] measured] \
        [dict get [forge::fit::id_error_check {{3 0.07 c} {2 -0.08 b} {1 0.05 a}}] at] \
        [dict get [forge::fit::id_error_check {{1 -0.02 a} {2 0.03 b}}] measured] \
        [dict get [forge::fit::id_error_check {{2 0.03 b} {1 -0.02 a}}] measured]
} -result {-0.08 -0.08 b 0.03 0.03}

# ---------------------------------------------------------------- Ispec check
# limit ispec_sq_spread 0.10 of the median
test fit-4.1 {ispec_check: the limit is the specification's} -body {
    list [forge::spec::limit ispec_sq_spread] [dict get [forge::fit::ispec_check {{a 1} {b 1}}] limit]
} -result {0.10 0.10}
test fit-4.2 {ispec_check: one width 10.01% above the median fails, the others pass, the failing one is named} -body {
    set c [forge::fit::ispec_check {{w0.42 1.1001e-6} {w0.64 1e-6} {w0.65 1e-6}}]
    list [dict get $c verdict] [dict get $c at] [dict get $c median]
} -result {FAIL w0.42 1e-6}
test fit-4.3 {ispec_check: one width 10.01% below the median fails} -body {
    dict get [forge::fit::ispec_check {{w0.42 0.8999e-6} {w0.64 1e-6} {w0.65 1e-6}}] verdict
} -result FAIL
test fit-4.4 {ispec_check: 9.99% above and below pass} -body {
    list [dict get [forge::fit::ispec_check {{a 1.0999e-6} {b 1e-6} {c 1e-6}}] verdict] \
        [dict get [forge::fit::ispec_check {{a 0.9001e-6} {b 1e-6} {c 1e-6}}] verdict]
} -result {PASS PASS}
test fit-4.5 {ispec_check: worst deviation of unequal values, in both orders} -body {
    set a [forge::fit::ispec_check {{x 1.05} {y 1.0} {z 0.92}}]
    set b [forge::fit::ispec_check {{z 0.92} {y 1.0} {x 1.05}}]
    list [dict get $a measured] [dict get $a at] [dict get $b measured] [dict get $b at]
} -match rel6 -result {-0.08 z -0.08 z}
test fit-4.6 {ispec_check: one width cannot be checked: FAIL} -body {
    set c [forge::fit::ispec_check {{w0.36 1e-6}}]
    list [dict get $c verdict] [dict get $c reason]
} -result {FAIL {1 width(s); the check needs two or more}}
test fit-4.7 {median: odd and even counts, any order} -body {
    list [forge::fit::median {3 1 2}] [forge::fit::median {1 2 3}] [forge::fit::median {4 1 3 2}] \
        [forge::fit::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

# ---------------------------------------------------------------- weak check
# limits weak_gmid_rel 0.05, weak_ic_max 0.01; n 1.5 so 1/n = 2/3
test fit-5.1 {weak_check: the limits are the specification's} -body {
    list [forge::spec::limit weak_gmid_rel] [forge::spec::limit weak_ic_max] \
        [dict get [forge::fit::weak_check {{1e-5 0.6}} 1.5] limit]
} -result {0.05 0.01 0.05}
test fit-5.2 {weak_check: Gm UT/ID 5.01% above 1/n fails} -body {
    dict get [forge::fit::weak_check [list [list 1e-5 [expr {1.0501 / 1.5}]]] 1.5] verdict
} -result FAIL
test fit-5.3 {weak_check: 5.01% below 1/n fails} -body {
    dict get [forge::fit::weak_check [list [list 1e-5 [expr {0.9499 / 1.5}]]] 1.5] verdict
} -result FAIL
test fit-5.4 {weak_check: 4.99% above and below pass} -body {
    list [dict get [forge::fit::weak_check [list [list 1e-5 [expr {1.0499 / 1.5}]]] 1.5] verdict] \
        [dict get [forge::fit::weak_check [list [list 1e-5 [expr {0.9501 / 1.5}]]] 1.5] verdict]
} -result {PASS PASS}
test fit-5.5 {weak_check: the lowest IC is used, in both orders} -body {
    set good [expr {1.0 / 1.5}]
    set a [forge::fit::weak_check [list {1e-3 0.3} [list 1e-5 $good]] 1.5]
    set b [forge::fit::weak_check [list [list 1e-5 $good] {1e-3 0.3}] 1.5]
    list [dict get $a ic] [dict get $a verdict] [dict get $b ic] [dict get $b verdict]
} -result {1e-5 PASS 1e-5 PASS}
test fit-5.6 {weak_check: lowest IC at weak_ic_max is not below it: FAIL; just below: PASS} -body {
    set good [expr {1.0 / 1.5}]
    list [dict get [forge::fit::weak_check [list [list 0.01 $good]] 1.5] verdict] \
        [dict get [forge::fit::weak_check [list [list 0.00999 $good]] 1.5] verdict]
} -result {FAIL PASS}
test fit-5.7 {weak_check: no point: FAIL} -body {
    dict get [forge::fit::weak_check {} 1.5] verdict
} -result FAIL
test fit-5.8 {WeakPoints: on a model-made table with drain leakage 1e-14 A, the lowest channel-dominated point (ich >= 2e-12 A, Vgs 0.2 V) gives 1/n within 1e-5} -body {
    set f [forge::fit::fit_device -table $tn42]
    set s [lindex [dict get $f series] 0]
    set w [forge::fit::WeakPoints $s [dict get $f ispec_sq] [dict get $f ut]]
    set c [forge::fit::weak_check $w [dict get $f n]]
    # the point below the chosen one: drain and source differ by more than 0.5%
    set below {}
    foreach r [dict get $s rows] {
        if {[lindex $r 0] < [dict get $c at]} { set below $r }
        if {[lindex $r 0] == [dict get $c at]} { set ich [lindex $r 2] }
    }
    lassign $below bv bid bich
    list [dict get $c at] [expr {abs([dict get $c measured]) < 1e-5}] [dict get $c verdict] \
        [expr {$ich >= 2e-12}] \
        [expr {($bid - $bich) / $bich > 0.005}] [forge::fit::LeakBelow $s [dict get $c at]]
} -result {0.2 1 PASS 1 1 12}
test fit-5.9 {leak_max: a tenth of weak_gmid_rel} -body {
    forge::fit::leak_max
} -match rel6 -result 0.005
test fit-5.10 {channel: |id - ich| 0.501% of ich above or below fails, 0.499% passes (both sides)} -body {
    list [forge::fit::channel 1.00501e-6 1e-6 1e-5] [forge::fit::channel 0.99499e-6 1e-6 1e-5] \
        [forge::fit::channel 1.00499e-6 1e-6 1e-5] [forge::fit::channel 0.99501e-6 1e-6 1e-5]
} -result {0 0 1 1}
test fit-5.11 {channel: gm <= 0 or ich <= 0 is not channel-dominated} -body {
    list [forge::fit::channel 1e-6 1e-6 0] [forge::fit::channel 1e-6 1e-6 -1e-9] \
        [forge::fit::channel 0 0 1e-5] [forge::fit::channel 1e-6 -1e-6 1e-5]
} -result {0 0 0 0}
test fit-5.12 {weak check: gate-induced drain leakage (negative gm at the off end) is left out; the fit recovers the parameters within 0.1% and Gm UT/ID meets 1/n within 0.2% (the leakage's share of gm at the points kept)} -body {
    set t [T gidl.tbl $pfet p 0.42 0.15 $pp {gidl {2e-12 4}}]
    set f [forge::fit::fit_device -table $t]
    set s [lindex [dict get $f series] 0]
    set gmneg 0
    foreach r [dict get $s rows] { if {[lindex $r 3] < 0} { incr gmneg } }
    set c [forge::fit::weak_check [forge::fit::WeakPoints $s [dict get $f ispec_sq] [dict get $f ut]] [dict get $f n]]
    concat [lmap k {n ispec_sq vt0 lambda_ck} {dict get $f $k}] [expr {$gmneg > 0}] [dict get $c verdict] \
        [expr {abs([dict get $c measured]) < 2e-3}]
} -match rel3 -result {1.4 7e-8 0.65 0.1 1 PASS 1}
test fit-5.13 {weak check: a source-side leakage of 1e-15 A is left out where it exceeds 0.5% of ich and the check passes within that share; taking the lowest point with ich > 0 would fail} -body {
    set t [T sleak.tbl $nfet n 0.42 0.15 $pn {sleak 1e-15}]
    set f [forge::fit::fit_device -table $t]
    set s [lindex [dict get $f series] 0]
    set c [forge::fit::weak_check [forge::fit::WeakPoints $s [dict get $f ispec_sq] [dict get $f ut]] [dict get $f n]]
    # the old choice: the lowest point with ich > 0, Gm UT/ID = gm UT / ich there
    lassign [lindex [dict get $s rows] 0] v0 id0 ich0 gm0
    set old [expr {[dict get $f n] * $gm0 * [dict get $f ut] / $ich0 - 1.0}]
    list [dict get $c verdict] [expr {abs([dict get $c measured]) < 0.006}] [expr {$old < -0.05}] \
        [expr {[forge::fit::LeakBelow $s [dict get $c at]] > 0}]
} -result {PASS 1 1 1}
test fit-5.14 {weak check: Gm 8% high at the lowest channel-dominated point only: the check fails there, the fit's n hardly moves} -body {
    # the lowest channel-dominated Vgs of n42 with leak 1e-14 is 0.2 V (fit-5.8)
    set t [T gmbump.tbl $nfet n 0.42 0.15 $pn {leak 1e-14 gmscale {0.19 0.21 1.08}}]
    set f [forge::fit::fit_device -table $t]
    set c [forge::fit::weak_check [forge::fit::WeakPoints [lindex [dict get $f series] 0] [dict get $f ispec_sq] [dict get $f ut]] [dict get $f n]]
    list [dict get $c at] [dict get $c verdict] [expr {[dict get $c measured] > 0.05}] \
        [expr {abs([dict get $f n] / 1.45 - 1) < 0.02}]
} -result {0.2 FAIL 1 1}
test fit-5.15 {worst_weak: a FAIL before a PASS, then the larger |measured|, in both orders} -body {
    set a [dict create verdict PASS measured 0.03 w a]
    set b [dict create verdict PASS measured -0.04 w b]
    set c [dict create verdict FAIL measured 0.051 w c]
    set d [dict create verdict FAIL measured -0.2 w d]
    set e [dict create verdict FAIL measured none w e]
    list [dict get [forge::fit::worst_weak [list $a $b]] w] [dict get [forge::fit::worst_weak [list $b $a]] w] \
        [dict get [forge::fit::worst_weak [list $b $c]] w] [dict get [forge::fit::worst_weak [list $c $b]] w] \
        [dict get [forge::fit::worst_weak [list $c $d]] w] [dict get [forge::fit::worst_weak [list $d $c]] w] \
        [dict get [forge::fit::worst_weak [list $d $e]] w] [dict get [forge::fit::worst_weak [list $e $d]] w]
} -result {b b c c d d e e}

# ---------------------------------------------------------------- class check
test fit-6.1 {class_check: worst over the fits of a class, in both orders of the fits} -body {
    set a [dict create model m corner tt temp_c 25 l_um 0.15 rows {{0.42 0.5 1e-6 1e-6 0 1 0 0.04 1} {0.42 0.6 1e-6 1e-6 0 2 0 -0.06 1}}]
    set b [dict create model m corner tt temp_c 25 l_um 0.18 rows {{0.42 0.5 1e-6 1e-6 0 1 0 0.09 1}}]
    set x [lindex [forge::fit::class_check [list $a $b]] 0 3]
    set y [lindex [forge::fit::class_check [list $b $a]] 0 3]
    list [dict get $x measured] [dict get $x at] [dict get $y measured] [dict get $y at]
} -result {0.09 l0.18:w0.42:vgs0.5 0.09 l0.18:w0.42:vgs0.5}

# ---------------------------------------------------------------- files
test fit-7.1 {write_params / read_params: round trip of the parameters and rows} -body {
    set f [forge::fit::fit_group [list $tn42 $tn64]]
    set p [forge::fit::write_params [file join $dir p.fit] $f]
    set d [forge::fit::read_params $p]
    list [dict get $d model] [dict get $d l_um] [dict get $d widths] [dict get $d n] \
        [dict get $d ispec_sq_a] [dict get $d lambda_c] [llength [dict get $d rows]] [dict get $d sign]
} -match rel6 -result {sky130_fd_pr__nfet_01v8 0.15 {0.42 0.64} 1.45 9e-7 unidentified 90 n-type}
test fit-7.2 {read_params: a file cut before "end" is an error} -body {
    set f [open [file join $dir p.fit]]; set text [read $f]; close $f
    set g [file join $dir cut.fit]
    set f [open $g w]; puts -nonewline $f [string range $text 0 end-4]; close $f
    errcode {forge::fit::read_params $g}
} -result [list {FORGE FIT FORMAT} "fit file \"[file join $dir cut.fit]\" ends before its \"end\" line"]
test fit-7.3 {read_params: a missing file is an error} -body {
    lindex [errcode {forge::fit::read_params [file join $dir none.fit]}] 0
} -result {FORGE FIT MISSING}

test fit-7.4 {read_params: rows hold 11 fields (window, channel, fitted set); a row of 10 is an error naming the line} -body {
    set d [forge::fit::read_params [file join $dir p.fit]]
    set r0 [lindex [dict get $d rows] 0]
    set f [open [file join $dir p.fit]]; set text [read $f]; close $f
    set lines [split $text \n]
    set k [expr {[lsearch -exact $lines data] + 1}]
    set g [file join $dir short.fit]
    set f [open $g w]; puts -nonewline $f [join [lreplace $lines $k $k [lrange [lindex $lines $k] 0 9]] \n]; close $f
    lassign [errcode {forge::fit::read_params $g}] code msg
    list [llength $r0] [lindex $r0 9] [lindex $r0 10] $code \
        [expr {$msg eq "fit file \"$g\" line [expr {$k + 1}]: 10 fields, expected 11"}]
} -result {11 0 - {FORGE FIT FORMAT} 1}
test fit-7.5 {write_params: the fitted-set keys} -body {
    set d [forge::fit::read_params [file join $dir p.fit]]
    list [dict get $d leak_max] [dict get $d selection] [expr {[dict get $d fitted_window_points] + [dict get $d fitted_weak_points] == [dict get $d fitted_points]}]
} -result {0.005 fixed 1}

# ---------------------------------------------------------------- run and CLI
# Three classes: nfet two widths (pass), pfet two widths (pass), special nfet
# with a 25% bump (its fit fails the Id limit); the rest pass.
set rundir [makeDirectory runtables]
foreach {name args} [list \
        n42.tbl [list $nfet n 0.42 0.15 $pn] n64.tbl [list $nfet n 0.64 0.15 $pn] \
        p42.tbl [list $pfet p 0.42 0.15 $pp] p64.tbl [list $pfet p 0.64 0.15 $pp] \
        s36.tbl [list $snfet n 0.36 0.15 $ps {bump {0.9 1.2 1.25}}]] {
    make_table [file join $rundir $name] {*}$args
}
test fit-8.1 {run: one device fails its Id check, the others pass; files written} -body {
    set out [makeDirectory runout]
    set r [forge::fit::run [lsort [glob -directory $rundir *.tbl]] $out]
    set v {}
    foreach c [dict get $r checks] { lappend v [lindex $c 0] [lindex $c 3] }
    list $v [lsort [lmap p [dict get $r files] {file tail $p}]]
} -result [list [list \
    fit_id:sky130_fd_pr__nfet_01v8:l0.15:tt:25 PASS ispec_sq:sky130_fd_pr__nfet_01v8:l0.15:tt:25 PASS \
    weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:25 PASS \
    fit_id:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25 PASS ispec_sq:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25 PASS \
    weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25 PASS \
    fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25 FAIL \
    weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25 PASS \
    fit_class:sky130_fd_pr__nfet_01v8:tt:25 PASS fit_class:sky130_fd_pr__pfet_01v8_hvt:tt:25 PASS \
    fit_class:sky130_fd_pr__special_nfet_01v8:tt:25 FAIL] \
    {fit_checks.tsv fit_errors.png fit_errors.tsv sky130_fd_pr__nfet_01v8_l0.15_tt_25.fit sky130_fd_pr__pfet_01v8_hvt_l0.15_tt_25.fit sky130_fd_pr__special_nfet_01v8_l0.15_tt_25.fit}]
test fit-8.2 {run: an Ispec_sq 20% off on one width fails the Ispec check naming that width} -body {
    set d [makeDirectory ispectables]
    make_table [file join $d a.tbl] $nfet n 0.42 0.15 $pn
    make_table [file join $d b.tbl] $nfet n 0.64 0.15 $pn
    make_table [file join $d c.tbl] $nfet n 0.65 0.15 [dict replace $pn ispec_sq 1.08e-6]
    set r [forge::fit::run [lsort [glob -directory $d *.tbl]] [makeDirectory ispecout]]
    set c [lsearch -inline -index 0 [dict get $r checks] ispec_sq:*]
    list [lindex $c 3] [string match "widths w0.42:* w0.64:* w0.65:0.2 *" [lindex $c 4]]
} -result {FAIL 1}
test fit-8.2b {run: widths that differ only in VT0 (a narrow-width threshold shift of 30 mV) pass the Ispec check: n and lambda_ck are held at the length's fit, VT0 and Ispec_sq fitted per width (VT0 30 +- 2 mV apart)} -body {
    set d [makeDirectory vt0tables]
    make_table [file join $d a.tbl] $nfet n 0.42 0.15 [dict replace $pn vt0 0.70]
    make_table [file join $d b.tbl] $nfet n 0.64 0.15 $pn
    make_table [file join $d c.tbl] $nfet n 0.65 0.15 $pn
    set out [makeDirectory vt0out]
    set r [forge::fit::run [lsort [glob -directory $d *.tbl]] $out]
    set c [lsearch -inline -index 0 [dict get $r checks] ispec_sq:*]
    set p [forge::fit::read_params [file join $out sky130_fd_pr__nfet_01v8_l0.15_tt_25.fit]]
    set f [dict get $r fits]
    list [lindex $c 3] [expr {abs([lindex $c 1]) < 1e-3}] \
        [expr {[dict get $p width 0.42 n] == [dict get $p n] && [dict get $p width 0.64 lambda_ck] == [dict get $p lambda_ck]}] \
        [expr {abs([dict get $p width 0.42 vt0_v] - [dict get $p width 0.64 vt0_v] - 0.03) < 2e-3}]
} -result {PASS 1 1 1}

test fit-8.3 {cmd_fit: one line per fit in the documented form} -body {
    set lines [split [forge::fit::cmd_fit [list -out [makeDirectory cliout] -tables $rundir]] \n]
    set fitlines [lsearch -all -inline -regexp $lines {^sky130_fd_pr__\S+ [0-9.]+ tt 25 n=}]
    list [llength $fitlines] [regexp {^sky130_fd_pr__nfet_01v8 0.15 tt 25 n=1.45 ispec_sq=9e-07 vt0=0.67 lambda_c=unidentified lambda_ck=0.3 worst_id_err=\S+ PASS$} [lindex $fitlines 0]] \
        [regexp {^sky130_fd_pr__special_nfet_01v8 0.15 tt 25 n=\S+ .* worst_id_err=-?0\.[1-9]\S* FAIL$} [lindex $fitlines 2]]
} -result {3 1 1}
test fit-8.4 {cmd_fit: -tables that is not a folder} -body {
    errcode {forge::fit::cmd_fit [list -out [makeDirectory x] -tables [file join $dir nofolder]]}
} -result [list {FORGE INPUT MISSING} "fit: -tables \"[file join $dir nofolder]\" is not a directory"]
test fit-8.5 {cmd_fit: -tables with no table} -body {
    set e [makeDirectory emptytables]
    errcode {forge::fit::cmd_fit [list -out [makeDirectory x] -tables $e]}
} -result [list {FORGE INPUT MISSING} "fit: -tables \"[file join [temporaryDirectory] emptytables]\" holds no .tbl file"]
test fit-8.6 {cmd_fit: -out is required} -body {
    errcode {forge::fit::cmd_fit {}}
} -result {{FORGE INPUT FLAG} {fit: flag "-out" is required}}
test fit-8.7 {cmd_fit: a garbled table among good ones stops the run with its error} -body {
    set d [makeDirectory garbledrun]
    file copy -force [file join $rundir n42.tbl] [file join $d n42.tbl]
    set f [open [file join $d bad.tbl] w]; puts $f "# forge-inversion device table 2\nmodel x"; close $f
    lindex [errcode {forge::fit::cmd_fit [list -out [makeDirectory x] -tables $d]}] 0
} -result {FORGE TABLE FORMAT}
test fit-8.8 {unmet: the failing checks and every fit's lambda_c} -body {
    set r [forge::fit::run [lsort [glob -directory $rundir *.tbl]] [makeDirectory unmetout]]
    lmap u [forge::fit::unmet $r] {lindex $u 0}
} -result {fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25 fit_class:sky130_fd_pr__special_nfet_01v8:tt:25 lambda_c:sky130_fd_pr__nfet_01v8:l0.15:tt:25 lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25 lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25}

test fit-8.9 {cmd_fit: the fitted-set and weak-inversion lines} -body {
    set lines [split [forge::fit::cmd_fit [list -out [makeDirectory cliout2] -tables $rundir]] \n]
    list [regexp {^fitset sky130_fd_pr__nfet_01v8 0.15 tt 25 window=\d+ weak=\d+ rounds=\d+ selection=fixed round0_n=\S+$} [lindex [lsearch -all -inline $lines fitset*] 0]] \
        [regexp {^weak_gmid sky130_fd_pr__nfet_01v8 0.15 tt 25 w=0.\d+ vgs=\S+ ic=\S+ gmut_id=\S+ inv_n=\S+ rel=\S+ left_out=\d+ PASS$} [lindex [lsearch -all -inline $lines weak_gmid*] 0]]
} -result {1 1}
test fit-8.10 {unmet: lambda_c's reason names what k2 needs and the fitted lambda_ck} -body {
    set r [forge::fit::run [list [file join $rundir n42.tbl]] [makeDirectory unmetout2]]
    set u [lsearch -inline -index 0 [forge::fit::unmet $r] lambda_c:*]
    list [lindex $u 1] [regexp {k2 \(eq\. 12c\) needs theta and psip: .* no k1 qi term.* body factor.*; lambda_ck 0\.3 is fitted$} [lindex $u 2]]
} -result {unidentified 1}

# ---------------------------------------------------------------- the paper
test fit-9.1 {paper: lambda_ck from (ICopt, wopt) and from (ICopt, idbopt)} -body {
    set p [forge::fit::paper]
    list [dict get $p lck_from_w] [dict get $p lck_from_idb]
} -match rel3 -result {0.4556 0.4510}
test fit-9.2 {paper: w IC / ell = 8.883 against the printed 8.78: the figures disagree, except at the ends of their rounding} -body {
    set p [forge::fit::paper]
    list [dict get $p idb_from_w] [dict get $p consistent] [dict get $p consistent_in_rounding]
} -match rel3 -result {8.883 0 1}
test fit-9.3 {paper: at lambda_ck from wopt the minimum of idb is at IC 5.41 (idb 8.78), not 6.3; at lambda_ck 0 at 6.32} -body {
    set p [forge::fit::paper]
    list [dict get $p opt_w icopt] [dict get $p opt_w idbopt] [dict get $p opt_zero icopt]
} -match rel3 -result {5.413 8.779 6.316}
test fit-9.4 {paper: the printed figures come from the specification's limits} -body {
    set p [forge::fit::paper]
    list [dict get $p omega] [dict get $p ell] [dict get $p icopt] [dict get $p wopt] [dict get $p idbopt]
} -result {0.83 1 6.3 1.41 8.78}
test fit-9.5 {cmd_paper: says where the minimum falls} -body {
    set t [forge::fit::cmd_paper {}]
    list [regexp {lambda_ck from wopt \(0\.4556\): ICopt 5\.413 .* does not fall there} $t] \
        [regexp {lambda_ck 0 \(0\.0000\): ICopt 6\.316 .* falls there} $t] \
        [regexp {the printed figures disagree} $t]
} -result {1 1 1}


# --- which tables fit fits (the folder's own, by corner; never a sweep into a
# folder that holds tables of another corner)
# corner_copy SRC DST SECTION TEMP: a copy of table SRC said to be of SECTION, TEMP
proc corner_copy {src dst section temp} {
    set f [open $src]; set t [read $f]; close $f
    regsub -line {^corner tt$} $t "corner $section" t
    regsub -line {^temp_c 25$} $t "temp_c $temp" t
    set f [open $dst w]; puts -nonewline $f $t; close $f
    return $dst
}
test fit-8.11 {cmd_fit: without -tables it fits the tables of OUT/tables, says so, and starts no ngspice run} -body {
    set out [makeDirectory own]
    file mkdir [file join $out tables]
    foreach n {n42 n64} { file copy [file join $rundir $n.tbl] [file join $out tables $n.tbl] }
    set before $forge::ngspice::started
    set lines [split [forge::fit::cmd_fit [list -out $out]] \n]
    list [lindex $lines 0] [expr {$forge::ngspice::started - $before}] \
        [llength [lsearch -all -regexp $lines {^sky130_fd_pr__nfet_01v8 0.15 tt 25 n=}]] \
        [llength [glob -directory [file join $out tables] *.tbl]]
} -result [list "fit: 2 table(s) of [file join [temporaryDirectory] own tables]: 2 at tt 25 C" 0 1 2]
test fit-8.12 {cmd_fit: a folder of tt 25 C tables is never swept into at ss 100 C; the error names what it holds} -body {
    set out [makeDirectory own2]
    file mkdir [file join $out tables]
    file copy [file join $rundir n42.tbl] [file join $out tables n42.tbl]
    set before $forge::ngspice::started
    set e [errcode {forge::fit::cmd_fit [list -out $out -corner ss -temp 100]}]
    list {*}$e [expr {$forge::ngspice::started - $before}] [llength [glob -directory [file join $out tables] *.tbl]] \
        [file exists [file join $out fit]]
} -result [list {FORGE INPUT CORNER} "fit: [file join [temporaryDirectory] own2 tables] holds tables of tt 25 C, none of ss 100 C; it is not swept into: give -corner and -temp of its tables, or another -out" 0 1 0]
test fit-8.13 {cmd_fit: -tables of two corners fits each corner on its own and says which} -body {
    set d [makeDirectory twocorners]
    file copy [file join $rundir n42.tbl] [file join $d a_tt.tbl]
    corner_copy [file join $rundir n42.tbl] [file join $d b_ss.tbl] ss 100
    set lines [split [forge::fit::cmd_fit [list -out [makeDirectory twoout] -tables $d]] \n]
    list [lindex $lines 0] [lsort [lmap l [lsearch -all -inline -regexp $lines {^sky130_fd_pr__nfet_01v8 0.15 \S+ \S+ n=}] {lrange $l 2 3}]]
} -result [list "fit: 2 table(s) of [file join [temporaryDirectory] twocorners]: 1 at tt 25 C, 1 at ss 100 C" {{ss 100} {tt 25}}]
test fit-8.14 {cmd_fit: -corner and -temp take only that corner's tables of a mixed folder (-temp 100.0 finds temp_c 100)} -body {
    set out [makeDirectory own3]
    file mkdir [file join $out tables]
    file copy [file join $rundir n42.tbl] [file join $out tables a_tt.tbl]
    file copy [file join $rundir n64.tbl] [file join $out tables b_tt.tbl]
    corner_copy [file join $rundir n42.tbl] [file join $out tables c_ss.tbl] ss 100
    set lines [split [forge::fit::cmd_fit [list -out $out -corner ss -temp 100.0]] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^sky130_fd_pr__nfet_01v8 0.15 ss 100 n=}]] \
        [llength [lsearch -all -regexp $lines {^sky130_fd_pr__nfet_01v8 0.15 tt 25 n=}]]
} -result [list "fit: 1 table(s) of [file join [temporaryDirectory] own3 tables]: 1 at ss 100 C" 1 0]
test fit-8.15 {cmd_fit: a table whose header has no corner line is named} -body {
    set d [makeDirectory nocorner]
    set f [open [file join $rundir n42.tbl]]; set t [read $f]; close $f
    set f [open [file join $d x.tbl] w]; puts -nonewline $f [string map {"\ncorner tt\n" "\n"} $t]; close $f
    errcode {forge::fit::cmd_fit [list -out [makeDirectory nocornerout] -tables $d]}
} -result [list {FORGE TABLE FORMAT} "table \"[file join [temporaryDirectory] nocorner x.tbl]\" has no \"corner\" line"]

cleanupTests
file delete -force $tmp

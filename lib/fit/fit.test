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
test fit-2.3 {fit_group: the reference width (the smallest) has all four free; the other width, n and lambda_ck held, recovers its own Ispec_sq and VT0} -body {
    set f [forge::fit::fit_group [list $tn64 $tn42]]
    set w [dict get $f width 0.64]
    list [dict get $f reference_w] [dict get $f widths] [dict get $f ispec_sq] [dict get $w ispec_sq] \
        [dict get $w vt0] [dict get $w n] [dict get $w lambda_ck] [dict get $f failed] [dict get $w failed] \
        [dict exists $f lambda_c]
} -match rel6 -result {0.42 {0.42 0.64} 9e-7 9e-7 0.67 1.45 0.3 {} {} 0}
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

test fit-2.10 {fit_device: the fitted points are those with IC = id / Ispec in points_ic_lo..fit_ic_hi (0.01..100), every judged point among them; the selection settled} -body {
    set t [T bump2.tbl $nfet n 0.42 0.15 $pn {leak 1e-14 bump {0.9 1.2 1.25}}]
    set f [forge::fit::fit_device -table $t]
    set judged 0; set unfitted 0; set wrong 0
    foreach r [dict get $f rows] {
        lassign $r w vgs id ich gm gmch ic m err in ch fitted
        if {$in} { incr judged; if {!$fitted} { incr unfitted } }
        if {$fitted != ($ic >= 0.01 && $ic <= 100)} { incr wrong }
    }
    list $forge::fit::points_ic_lo [expr {$judged > 10}] [expr {$judged == [dict get $f id_check count]}] \
        $unfitted $wrong [dict get $f selection] [expr {[llength [dict get $f fitted]] > $judged}]
} -result {0.01 1 1 0 0 settled 1}
test fit-2.11 {selection_step: a repeat of the last selection settles, a new one is fitted} -body {
    list [dict get [forge::fit::selection_step {{1 2 7}} {1 2 7}] action] \
        [dict get [forge::fit::selection_step {{1 2 7}} {1 2 3 7}] action] \
        [dict get [forge::fit::selection_step {} {1 2 7}] action] \
        [dict get [forge::fit::selection_step {} {1 2 7}] sets]
} -result {fixed fit fit {1 2 7}}
test fit-2.12 {selection_step: a repeat of an earlier selection is a cycle, fitted on the union from it on} -body {
    set h {{0 1 9} {1 2 7 8} {2 3 8}}
    set c [forge::fit::selection_step $h {1 2 7 8}]
    list [dict get $c action] [dict get $c length] [dict get $c sets]
} -result {cycle 2 {1 2 3 7 8}}
test fit-2.13 {fit_device: a table with no channel-dominated point (drain leakage 1 mA) cannot be fitted} -body {
    set t [T allleak.tbl $nfet n 0.42 0.15 $pn {leak 1e-3}]
    errcode {forge::fit::fit_device -table $t}
} -result [list {FORGE FIT INPUT} "sky130_fd_pr__nfet_01v8 L 0.15 tt 25 C W 0.42: 0 channel-dominated points (|id - ich| <= 0.005 ich, gm > 0); the fit needs at least 4"]

# --- failed fits: never a result
test fit-2.14 {a fit whose lambda_ck stops at the fitter's bound 0 is a failed fit with its reason; its parameters and Id error are still reported; the group's Id check fails on it} -body {
    set t [T lck0.tbl $nfet n 0.42 0.15 [dict replace $pn lambda_ck 0]]
    set f [forge::fit::fit_device -table $t]
    set c [forge::fit::group_id_check $f]
    list [dict get $f failed] [dict get $f lambda_ck] [expr {abs([dict get $c measured]) < 1e-6}] \
        [dict get $c verdict] [dict get $c reason]
} -result {{lambda_ck stopped at its lower bound 0 (0)} 0.0 1 FAIL {W 0.42: failed fit: lambda_ck stopped at its lower bound 0 (0)}}
test fit-2.15 {a fit that does not converge is a failed fit; with lambda_ck held at 1, 10, 100, 1000 the cost falls throughout, and the reason says why (eq. 15's velocity-saturated limit)} -body {
    set t [T lckbig.tbl $nfet n 0.42 0.15 {n 1.45 ispec_sq 9e-4 vt0 0.67 lambda_ck 3000}]
    set f [forge::fit::fit_device -table $t]
    list [string match "no convergence (*no convergence after 200 iterations*); with lambda_ck held the cost falls throughout (* at 1, * at 10, * at 100, * at 1000): the points follow eq. 15's velocity-saturated limit, where Ispec_sq and lambda_ck are not told apart" [dict get $f failed]] \
        [dict get [forge::fit::group_id_check $f] verdict]
} -result {1 FAIL}
test fit-2.16 {a fit whose n stops at the fitter's bound 10 (data of n 12) is a failed fit} -body {
    set t [T n12.tbl $nfet n 0.42 0.15 {n 12 ispec_sq 9e-7 vt0 0.3 lambda_ck 0.3}]
    set f [forge::fit::fit_device -table $t]
    list [string match "n stopped at its upper bound 10 (10)*" [dict get $f failed]] [dict get $f n]
} -result {1 10.0}
test fit-2.17 {Bound_reason: just inside and just past each bound, on each side; a held parameter is not judged; VT0 outside the swept Vgs range} -body {
    set s [forge::fit::series [forge::table::read $tn42]]
    set ok {n 1.5 ispec_sq 1e-6 vt0 0.6 lambda_ck 0.3}
    set out {}
    foreach {k v} {n 1.000002 n 1.0000005 n 9.99998 n 9.999995 lambda_ck 2e-6 lambda_ck 5e-7
                   lambda_ck 999.998 lambda_ck 999.9995 vt0 1.8 vt0 1.81 vt0 -0.4 vt0 -0.41} {
        lappend out [forge::fit::Bound_reason [dict replace $ok $k $v] $s {}]
    }
    lappend out [forge::fit::Bound_reason [dict replace $ok n 1.0 lambda_ck 0.0] $s {n lambda_ck}]
    set out
} -result {{} {n stopped at its lower bound 1 (1)} {} {n stopped at its upper bound 10 (10)} {} {lambda_ck stopped at its lower bound 0 (5e-07)} {} {lambda_ck stopped at its upper bound 1000 (1000)} {} {VT0 1.81 V left the swept Vgs range -0.4..1.8 V it started in} {} {VT0 -0.41 V left the swept Vgs range -0.4..1.8 V it started in} {}}
test fit-2.18 {Noconverge_reason: a cost falling throughout names the velocity-saturated limit; one that rises does not; no trend: the message alone} -body {
    list [string match "*falls throughout (0.3 at 1, 0.2 at 10)*velocity-saturated limit*" \
              [forge::fit::Noconverge_reason m {{1 0.3} {10 0.2}}]] \
        [forge::fit::Noconverge_reason m {{1 0.2} {10 0.3}}] [forge::fit::Noconverge_reason m {}]
} -result {1 {no convergence (m); with lambda_ck held the cost is 0.2 at 1, 0.3 at 10} {no convergence (m)}}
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

# ---------------------------------------------------------------- weak-inversion plateau
# limits weak_gmid_rel 0.05, weak_ic_max 0.01, weak_plateau_points 3,
# weak_plateau_rel 0.01 (the specification, section 4.3)
# Hseries GS ?ICS?: a series of made-up points whose channel Gm UT/ID are GS
# (UT 0.025, ich 1e-12 a point unless ICS gives IC = ich / (Ispec_sq W/L) with
# Ispec_sq 1e-6, W/L 1); a G of "-" is a point with gmch <= 0
proc Hseries {gs {ics {}}} {
    set rows {}
    set v -0.4
    set k 0
    foreach g $gs {
        set ich [expr {[llength $ics] ? [lindex $ics $k] * 1e-6 : 1e-12}]
        set gmch [expr {$g eq "-" ? -1e-12 : $g * $ich / 0.025}]
        lappend rows [list [format %.2f $v] $ich $ich 1e-9 $gmch]
        set v [expr {$v + 0.05}]
        incr k
    }
    return [dict create meta {w_um 1 l_um 1} rows $rows vds 1.8 sign 1.0 path made-up]
}
test fit-5.1 {plateau and weak_check: the limits are the specification's} -body {
    list [forge::spec::limit weak_gmid_rel] [forge::spec::limit weak_ic_max] \
        [forge::spec::limit weak_plateau_points] [forge::spec::limit weak_plateau_rel] \
        [dict get [forge::fit::weak_check [forge::fit::plateau [Hseries {0.6 0.6 0.6}] 1e-6 0.025] 1.5] limit]
} -result {0.05 0.01 3 0.01 0.05}
test fit-5.2 {weak_check: n Gm UT/ID 5.01% above or below 1 fails, 4.99% passes (both sides)} -body {
    set out {}
    foreach r {1.0501 0.9499 1.0499 0.9501} {
        set pl [forge::fit::plateau [Hseries [lrepeat 3 [expr {$r / 1.5}]]] 1e-6 0.025]
        lappend out [dict get [forge::fit::weak_check $pl 1.5] verdict]
    }
    set out
} -result {FAIL FAIL PASS PASS}
test fit-5.3 {weak_check: a sweep with no plateau fails, measured none, with the plateau's reason} -body {
    set pl [forge::fit::plateau [Hseries {0.5 0.6 0.7 0.8}] 1e-6 0.025]
    set c [forge::fit::weak_check $pl 1.5]
    list [dict get $pl found] [dict get $c verdict] [dict get $c measured] [dict get $c reason]
} -result {0 FAIL none {no 3 consecutive swept points below IC 0.01 agree within 1.0%: the lowest give Gm UT/ID -0.40 V 0.5, -0.35 V 0.6, -0.30 V 0.7, -0.25 V 0.8}}
test fit-5.4 {plateau: three points 0.99% apart agree, 1.01% apart do not (largest / smallest - 1)} -body {
    set a [forge::fit::plateau [Hseries [list 0.7 [expr {0.7 * 1.0099}] 0.7]] 1e-6 0.025]
    set b [forge::fit::plateau [Hseries [list 0.7 [expr {0.7 * 1.0101}] 0.7]] 1e-6 0.025]
    list [dict get $a found] [dict get $b found]
} -result {1 0}
test fit-5.4b {plateau: two consecutive points that agree are not a plateau of three (weak_plateau_points); the same two with a third that agrees are} -body {
    set a [forge::fit::plateau [Hseries {0.7 0.7 0.6 0.6 0.5}] 1e-6 0.025]
    set b [forge::fit::plateau [Hseries {0.7 0.7 0.6 0.6 0.6}] 1e-6 0.025]
    list [dict get $a found] [dict get $b found] [dict get $b vgs_lo]
} -result {0 1 -0.30}
test fit-5.5 {plateau: the lowest run of three is taken, its mean and span reported; a first point off moves it up one} -body {
    set a [forge::fit::plateau [Hseries {0.70 0.701 0.702 0.60 0.60 0.60}] 1e-6 0.025]
    set b [forge::fit::plateau [Hseries {0.50 0.70 0.701 0.702 0.60 0.60}] 1e-6 0.025]
    list [dict get $a vgs_lo] [dict get $a vgs_hi] [dict get $a gmut] [dict get $b vgs_lo] [dict get $b gmut] \
        [expr {abs([dict get $a n] * [dict get $a gmut] - 1) < 1e-12}]
} -match rel6 -result {-0.40 -0.30 0.701 -0.35 0.701 1}
test fit-5.6 {plateau: a point at IC weak_ic_max is not below it (no plateau of three); at 0.99 of it, it is} -body {
    set a [forge::fit::plateau [Hseries {0.7 0.7 0.7} {1e-4 1e-3 0.01}] 1e-6 0.025]
    set b [forge::fit::plateau [Hseries {0.7 0.7 0.7} {1e-4 1e-3 0.0099}] 1e-6 0.025]
    list [dict get $a found] [dict get $b found] [dict get $b ic_hi]
} -match rel6 -result {0 1 0.0099}
test fit-5.7 {plateau: the points must be consecutive on the sweep: one with gmch <= 0 between breaks the run} -body {
    set a [forge::fit::plateau [Hseries {0.7 0.7 - 0.7 0.6 0.6 0.6}] 1e-6 0.025]
    list [dict get $a vgs_lo] [dict get $a gmut]
} -match rel6 -result {-0.20 0.6}
test fit-5.7b {plateau: ic_holds is the IC of the last point above the plateau whose Gm UT/ID is within weak_gmid_rel of it: 4.99% below still holds, 5.01% below ends it (and 5.01% above)} -body {
    set ics {1e-6 2e-6 3e-6 4e-6 5e-6 6e-6}
    set a [forge::fit::plateau [Hseries [list 0.7 0.7 0.7 [expr {0.7 * 0.9501}] [expr {0.7 * 0.9499}] 0.7] $ics] 1e-6 0.025]
    set b [forge::fit::plateau [Hseries [list 0.7 0.7 0.7 [expr {0.7 * 1.0501}] 0.7 0.7] $ics] 1e-6 0.025]
    list [dict get $a ic_holds] [dict get $b ic_holds]
} -match rel6 -result {4e-6 3e-6}
test fit-5.8 {plateau on a model-made nfet table with drain leakage 1e-14 A: the channel current's plateau sits at the lowest points (where id is leakage) and meets 1/n within 1e-4} -body {
    set f [forge::fit::fit_device -table $tn42]
    set pl [dict get $f plateau 0.42]
    set s [lindex [dict get $f series] 0]
    lassign [lindex [dict get $s rows] 0] v0 id0 ich0
    set c [forge::fit::weak_check $pl [dict get $f n]]
    list [dict get $pl vgs_lo] [dict get $pl vgs_hi] [expr {$id0 > 100 * $ich0}] [dict get $c verdict] \
        [expr {abs([dict get $c measured]) < 1e-4}]
} -result {-0.4 -0.3 1 PASS 1}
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
test fit-5.12 {plateau: gate-induced drain leakage (negative drain gm at the off end) does not touch the channel's plateau; the fit recovers the parameters within 0.1%} -body {
    set t [T gidl.tbl $pfet p 0.42 0.15 $pp {gidl {2e-12 4}}]
    set f [forge::fit::fit_device -table $t]
    set s [lindex [dict get $f series] 0]
    set gmneg 0
    foreach r [dict get $s rows] { if {[lindex $r 3] < 0} { incr gmneg } }
    set c [forge::fit::weak_check [dict get $f plateau 0.42] [dict get $f n]]
    concat [lmap k {n ispec_sq vt0 lambda_ck} {dict get $f $k}] [expr {$gmneg > 0}] [dict get $c verdict] \
        [expr {abs([dict get $c measured]) < 1e-4}] [dict get $c vgs_lo]
} -match rel3 -result {1.4 7e-8 0.65 0.1 1 PASS 1 -0.4}
test fit-5.13 {plateau: a source-side leakage of 1e-15 A lowers Gm UT/ID where it is a share of ich: the plateau sits above it, within 1% of 1/n} -body {
    set t [T sleak.tbl $nfet n 0.42 0.15 $pn {sleak 1e-15}]
    set f [forge::fit::fit_device -table $t]
    set c [forge::fit::weak_check [dict get $f plateau 0.42] [dict get $f n]]
    list [dict get $c verdict] [expr {abs([dict get $c measured]) < 0.01}] [expr {[dict get $c vgs_lo] > -0.4}]
} -result {PASS 1 1}
test fit-5.14 {plateau: Gm 8% high at the lowest point only moves the plateau up one point (PASS); 8% high at the three lowest is the plateau (FAIL, +8%)} -body {
    set a [forge::fit::fit_device -table [T gm1.tbl $nfet n 0.42 0.15 $pn {gmscale {-0.41 -0.39 1.08}}]]
    set b [forge::fit::fit_device -table [T gm3.tbl $nfet n 0.42 0.15 $pn {gmscale {-0.41 -0.29 1.08}}]]
    set ca [forge::fit::weak_check [dict get $a plateau 0.42] [dict get $a n]]
    set cb [forge::fit::weak_check [dict get $b plateau 0.42] [dict get $b n]]
    list [dict get $ca vgs_lo] [dict get $ca verdict] [dict get $cb vgs_lo] [dict get $cb verdict] \
        [expr {abs([dict get $cb measured] - 0.08) < 1e-3}]
} -result {-0.35 PASS -0.4 FAIL 1}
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
# Cfit MODEL L W ROWS FAILED: a made-up fit with one width
proc Cfit {model l w rows failed} {
    dict create model $model corner tt temp_c 25 l_um $l width [dict create $w [dict create rows $rows failed $failed]]
}
test fit-6.1 {class_check: worst over every width of the fits of a class, in both orders of the fits} -body {
    set a [Cfit m 0.15 0.42 {{0.42 0.5 1e-6 1e-6 0 0 1 0 0.04 1} {0.42 0.6 1e-6 1e-6 0 0 2 0 -0.06 1}} {}]
    dict set a width 0.64 [dict create rows {{0.64 0.5 1e-6 1e-6 0 0 1 0 -0.07 1}} failed {}]
    set b [Cfit m 0.18 0.42 {{0.42 0.5 1e-6 1e-6 0 0 1 0 0.065 1}} {}]
    set x [lindex [forge::fit::class_check [list $a $b]] 0 3]
    set y [lindex [forge::fit::class_check [list $b $a]] 0 3]
    list [dict get $x measured] [dict get $x at] [dict get $y measured] [dict get $y at] [dict get $x verdict]
} -result {-0.07 l0.15:w0.64:vgs0.5 -0.07 l0.15:w0.64:vgs0.5 PASS}
test fit-6.2 {class_check: one failed fit in a class fails it and is named, its errors inside the limit} -body {
    set a [Cfit m 0.15 0.42 {{0.42 0.5 1e-6 1e-6 0 0 1 0 0.01 1}} {}]
    set b [Cfit m 0.18 0.42 {{0.42 0.5 1e-6 1e-6 0 0 1 0 0.02 1}} {lambda_ck stopped at its lower bound 0 (0)}]
    set c [Cfit q 0.18 0.42 {{0.42 0.5 1e-6 1e-6 0 0 1 0 0.02 1}} {}]
    set r [forge::fit::class_check [list $a $b $c]]
    list [dict get [lindex $r 0 3] verdict] [dict get [lindex $r 0 3] reason] [dict get [lindex $r 1 3] verdict]
} -result {FAIL {failed fits: L 0.18 W 0.42} PASS}

# Gfit W1 ERRS1 W2 ERRS2 ?FAILED2?: a made-up group of two widths, each with
# points at IC 1 carrying the errors given
proc Gfit {w1 e1 w2 e2 {failed2 ""}} {
    set wd [dict create]
    foreach {w es f} [list $w1 $e1 "" $w2 $e2 $failed2] {
        set rows [lmap e $es {list $w 0.5 1e-6 1e-6 1e-5 1e-5 1 1e-6 $e 1 1 1}]
        dict set wd $w [dict create rows $rows failed $f]
    }
    dict create width $wd
}
test fit-6.1b {group_id_check: one width past the limit on either side fails the group and is named, the other passing; the worst of unequal errors in both orders of the widths; a failed width with errors inside the limit fails it} -body {
    set hi [forge::fit::group_id_check [Gfit 0.42 {0.02 -0.05} 0.64 {0.1001 0.03}]]
    set lo [forge::fit::group_id_check [Gfit 0.42 {0.02 -0.05} 0.64 {-0.1001 0.03}]]
    set in [forge::fit::group_id_check [Gfit 0.42 {0.02 -0.05} 0.64 {0.0999 0.03}]]
    set rev [forge::fit::group_id_check [Gfit 0.64 {0.0999 0.03} 0.42 {0.02 -0.05}]]
    set bad [forge::fit::group_id_check [Gfit 0.42 {0.02} 0.64 {0.01} "n stopped at its upper bound 10 (10)"]]
    list [dict get $hi verdict] [dict get $hi at] [dict get $lo verdict] [dict get $lo measured] \
        [dict get $in verdict] [dict get $in measured] [dict get $rev measured] [dict get $rev at] \
        [dict get $bad verdict] [dict get $bad reason]
} -result {FAIL w0.64:vgs0.5 FAIL -0.1001 PASS 0.0999 0.0999 w0.64:vgs0.5 FAIL {W 0.64: failed fit: n stopped at its upper bound 10 (10)}}

# ---------------------------------------------------------------- lambda_c
test fit-6.3 {lambda_c_check: k2 = lambda_c / lambda_ck; 0.9999 fails (eq. 12c: k2 >= 1), 1.0001 and 1 pass; lambda_ck 0 or none cannot give k2} -body {
    list [dict get [forge::fit::lambda_c_check 0.09999 0.1] verdict] [dict get [forge::fit::lambda_c_check 0.10001 0.1] verdict] \
        [dict get [forge::fit::lambda_c_check 0.1 0.1] verdict] [dict get [forge::fit::lambda_c_check 0.067 0.43] k2] \
        [dict get [forge::fit::lambda_c_check 0.067 0] verdict] [dict get [forge::fit::lambda_c_check 0.067 none] k2]
} -match rel6 -result {FAIL PASS PASS 0.155814 FAIL none}
test fit-6.4 {Lambda_c: the reference width's ngspice values give lambda_c, its inputs and k2; a failed fit's row fails with its reason; a device without values is an error} -body {
    set f [forge::fit::fit_group [list $tn42 $tn64]]
    set dp [dict create [list $nfet 0.42 0.15] {lambda_c 0.06 u0_t 0.032 vsat_t 1.93e5 leff 1.26e-7 bin b.48} \
                        [list $nfet 0.64 0.15] {lambda_c 0.5 u0_t 1 vsat_t 1 leff 1 bin x}]
    set g [forge::fit::Lambda_c $f $dp]
    set h [forge::fit::Lambda_c [dict replace $f failed "stopped"] $dp]
    list [dict get $g lambda_c] [dict get $g k2] [dict get $g lambda_c_check verdict] [dict get $g lambda_c_inputs] \
        [dict get $h lambda_c_check verdict] [dict get $h lambda_c_check reason] \
        [errcode {forge::fit::Lambda_c $f [dict create [list $nfet 0.64 0.15] {}]}]
} -match rel6 -result [list 0.06 0.2 FAIL {u0 0.032 m2/Vs, vsat 193000 m/s, Leff 1.26e-07 m (bin b.48, tt 25 C), UT 0.0256926 V} FAIL {the fit failed: stopped} [list {FORGE FIT INPUT} "no ngspice values (forge::devparam) for $nfet 0.42 0.15"]]

# ---------------------------------------------------------------- files
test fit-6.5 {Lambda_c: a lambda_c whose independent check disagrees fails its row even with k2 >= 1; a width whose bin BSIM4's parameter check refuses is named, the passing one not} -body {
    set f [forge::fit::fit_group [list $tn42 $tn64]]
    set dp [dict create [list $nfet 0.42 0.15] {lambda_c 0.6 u0_t 0.03 vsat_t 1e5 leff 1e-7 bin b.1
                            check {verdict disagrees flat_err 0.02} modcheck {verdict passed messages {}}} \
                        [list $nfet 0.64 0.15] {lambda_c 0.5 u0_t 0.03 vsat_t 1e5 leff 1e-7 bin b.2
                            check {verdict agrees flat_err 1e-16} modcheck {verdict refused messages {{Fatal: Dsub = -0.05 is negative.}}}}]
    set g [forge::fit::Lambda_c $f $dp]
    list [expr {[dict get $g k2] >= 1}] [dict get $g lambda_c_check verdict] \
        [string match "*independent check of u0 and vsat*disagrees: drain current off by 0.02" [dict get $g lambda_c_check reason]] \
        [dict get $g kit_check]
} -result {1 FAIL 1 {W 0.64: BSIM4's parameter check refuses bin b.2 (Fatal: Dsub = -0.05 is negative.); the kit's .spiceinit (ng_nomodcheck) runs it anyway}}
test fit-7.1 {write_params / read_params: round trip of the parameters, both widths and the rows} -body {
    set f [forge::fit::fit_group [list $tn42 $tn64]]
    set p [forge::fit::write_params [file join $dir p.fit] $f]
    set d [forge::fit::read_params $p]
    list [dict get $d model] [dict get $d l_um] [dict get $d widths] [dict get $d reference_w] [dict get $d n] \
        [dict get $d ispec_sq_a] [dict get $d lambda_c] [dict get $d failed] [llength [dict get $d rows]] [dict get $d sign] \
        [dict get $d width 0.64 ispec_sq_a] [dict get $d width 0.64 failed] [dict get $d n_plateau]
} -match rel6 -result {sky130_fd_pr__nfet_01v8 0.15 {0.42 0.64} 0.42 1.45 9e-7 {not measured} no 90 n-type 9e-7 no 1.45}
test fit-7.2 {read_params: a file cut before "end" is an error} -body {
    set f [open [file join $dir p.fit]]; set text [read $f]; close $f
    set g [file join $dir cut.fit]
    set f [open $g w]; puts -nonewline $f [string range $text 0 end-4]; close $f
    errcode {forge::fit::read_params $g}
} -result [list {FORGE FIT FORMAT} "fit file \"[file join $dir cut.fit]\" ends before its \"end\" line"]
test fit-7.3 {read_params: a missing file is an error} -body {
    lindex [errcode {forge::fit::read_params [file join $dir none.fit]}] 0
} -result {FORGE FIT MISSING}

test fit-7.4 {read_params: rows hold 12 fields (gmch, window, channel, fitted); a row of 11 is an error naming the line} -body {
    set d [forge::fit::read_params [file join $dir p.fit]]
    set r0 [lindex [dict get $d rows] 0]
    set f [open [file join $dir p.fit]]; set text [read $f]; close $f
    set lines [split $text \n]
    set k [expr {[lsearch -exact $lines data] + 1}]
    set g [file join $dir short.fit]
    set f [open $g w]; puts -nonewline $f [join [lreplace $lines $k $k [lrange [lindex $lines $k] 0 10]] \n]; close $f
    lassign [errcode {forge::fit::read_params $g}] code msg
    list [llength $r0] [lindex $r0 9] [lindex $r0 10] $code \
        [expr {$msg eq "fit file \"$g\" line [expr {$k + 1}]: 11 fields, expected 12"}]
} -result {12 0 0 {FORGE FIT FORMAT} 1}
test fit-7.5 {write_params: the fitted-set keys and the points' IC range} -body {
    set d [forge::fit::read_params [file join $dir p.fit]]
    list [dict get $d points_ic] [dict get $d ic_window] [dict get $d selection] \
        [expr {[dict get $d fitted_points] > [dict get $d window_points] / 2}]
} -result {{0.01 100} {0.1 100} settled 1}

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
test fit-8.1 {run: one device fails its Id check, the others pass; its fitted n follows the bump, so its weak-inversion plateau (the model's 1/n) fails too; files written} -body {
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
    weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25 FAIL \
    fit_class:sky130_fd_pr__nfet_01v8:tt:25 PASS fit_class:sky130_fd_pr__pfet_01v8_hvt:tt:25 PASS \
    fit_class:sky130_fd_pr__special_nfet_01v8:tt:25 FAIL] \
    {fit_checks.tsv fit_errors.png fit_errors.tsv fit_hist.png fit_weak.tsv fit_widths.tsv sky130_fd_pr__nfet_01v8_l0.15_tt_25.fit sky130_fd_pr__pfet_01v8_hvt_l0.15_tt_25.fit sky130_fd_pr__special_nfet_01v8_l0.15_tt_25.fit}]
test fit-8.2 {run: an Ispec_sq 20% off on one width fails the Ispec check naming that width} -body {
    set d [makeDirectory ispectables]
    make_table [file join $d a.tbl] $nfet n 0.42 0.15 $pn
    make_table [file join $d b.tbl] $nfet n 0.64 0.15 $pn
    make_table [file join $d c.tbl] $nfet n 0.65 0.15 [dict replace $pn ispec_sq 1.08e-6]
    set r [forge::fit::run [lsort [glob -directory $d *.tbl]] [makeDirectory ispecout]]
    set c [lsearch -inline -index 0 [dict get $r checks] ispec_sq:*]
    list [lindex $c 3] [string match "widths w0.42:* w0.64:* w0.65:0.2 *" [lindex $c 4]]
} -result {FAIL 1}
test fit-8.2b {run: widths that differ only in VT0 (a narrow-width threshold shift of 30 mV) pass the Ispec check: n and lambda_ck are held at the reference width's fit, VT0 and Ispec_sq fitted per width (VT0 30 +- 2 mV apart)} -body {
    set d [makeDirectory vt0tables]
    make_table [file join $d a.tbl] $nfet n 0.42 0.15 [dict replace $pn vt0 0.70]
    make_table [file join $d b.tbl] $nfet n 0.64 0.15 $pn
    make_table [file join $d c.tbl] $nfet n 0.65 0.15 $pn
    set out [makeDirectory vt0out]
    set r [forge::fit::run [lsort [glob -directory $d *.tbl]] $out]
    set c [lsearch -inline -index 0 [dict get $r checks] ispec_sq:*]
    set p [forge::fit::read_params [file join $out sky130_fd_pr__nfet_01v8_l0.15_tt_25.fit]]
    list [lindex $c 3] [expr {abs([lindex $c 1]) < 1e-3}] \
        [expr {[dict get $p width 0.64 n] == [dict get $p n] && [dict get $p width 0.64 lambda_ck] == [dict get $p lambda_ck]}] \
        [expr {abs([dict get $p width 0.42 vt0_v] - [dict get $p width 0.64 vt0_v] - 0.03) < 2e-3}]
} -result {PASS 1 1 1}
test fit-8.3 {run: the lines of a length, a width and the per-class line in the documented form} -body {
    set r [forge::fit::run [lsort [glob -directory $rundir *.tbl]] [makeDirectory runout3]]
    set lines [dict get $r lines]
    set fitlines [lsearch -all -inline -regexp $lines {^sky130_fd_pr__\S+ [0-9.]+ tt 25 n=}]
    list [llength $fitlines] \
        [regexp {^sky130_fd_pr__nfet_01v8 0.15 tt 25 n=1.45 ispec_sq=9e-07 vt0=0.67 lambda_ck=0.3 n_plateau=1.45 lambda_c=not_measured k2=not_measured worst_id_err=\S+ PASS$} [lindex $fitlines 0]] \
        [regexp {^sky130_fd_pr__special_nfet_01v8 0.15 tt 25 n=\S+ .* worst_id_err=-?0\.[1-9]\S* FAIL$} [lindex $fitlines 2]] \
        [regexp {^width sky130_fd_pr__nfet_01v8 0.15 tt 25 W 0.64 ispec_sq=9e-07 vt0=0.67 worst_id_err=\S+ PASS$} [lsearch -inline $lines width*]] \
        [regexp {^fitset sky130_fd_pr__nfet_01v8 0.15 tt 25 W 0.42 points=\d+ rounds=\d+ selection=settled iterations=\d+$} [lsearch -inline $lines fitset*]] \
        [regexp {^weak_gmid sky130_fd_pr__nfet_01v8 0.15 tt 25 w=0.\d+ n_fit=1.45 n_plateau=1.45 gmut_plateau=0.689655 vgs=-0.4..-0.3 ic_hi=\S+ holds_to_ic=\S+ rel=\S+ PASS$} [lsearch -inline $lines weak_gmid*]] \
        [regexp {^class sky130_fd_pr__special_nfet_01v8 tt 25 worst_id_err=\S+ at=l0.15:w0.36:vgs\S+ FAIL$} [lindex $lines end]]
} -result {3 1 1 1 1 1 1}
test fit-8.4 {run: fit_widths.tsv holds each width's Ispec_sq against the median, fit_weak.tsv each width's plateau against 1/n} -body {
    set out [makeDirectory runout4]
    forge::fit::run [lsort [glob -directory $rundir *.tbl]] $out
    set f [open [file join $out fit_widths.tsv]]; set w [split [string trim [read $f]] \n]; close $f
    set f [open [file join $out fit_weak.tsv]]; set k [split [string trim [read $f]] \n]; close $f
    set r1 [split [lindex $w 1] \t]
    set k1 [split [lindex $k 1] \t]
    list [lindex $w 0] [llength $w] [lrange $r1 0 4] [lindex $r1 end] \
        [lindex $k 0] [llength $k] [lrange $k1 0 4] [lindex $k1 9] [lindex $k1 12]
} -result [list "model\tl_um\tw_um\tcorner\ttemp_c\tispec_sq_a\tmedian_a\tdev\tvt0_v\tworst_id_err\tverdict" 5 \
    {sky130_fd_pr__nfet_01v8 0.15 0.42 tt 25} PASS \
    "model\tl_um\tw_um\tcorner\ttemp_c\tn_fit\tn_plateau\tgmut_plateau\trel\tvgs_lo\tvgs_hi\tic_hi\tverdict\tic_holds" 6 \
    {sky130_fd_pr__nfet_01v8 0.15 0.42 tt 25} -0.4 PASS]
test fit-8.5 {run: a group that cannot be fitted at all (no channel-dominated point) fails each of its rows, measured none, and its class; the run goes on} -body {
    set d [makeDirectory cannottables]
    make_table [file join $d a.tbl] $nfet n 0.42 0.15 $pn {leak 1e-3}
    make_table [file join $d b.tbl] $pfet p 0.42 0.15 $pp
    set r [forge::fit::run [lsort [glob -directory $d *.tbl]] [makeDirectory cannotout]]
    lmap c [dict get $r checks] {list [lindex $c 0] [expr {[lindex $c 1] eq "none" ? "none" : abs([lindex $c 1]) < 1e-6}] [lindex $c 3]}
} -result {{fit_id:sky130_fd_pr__nfet_01v8:l0.15:tt:25 none FAIL} {weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:25 none FAIL} {fit_id:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25 1 PASS} {weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25 1 PASS} {fit_class:sky130_fd_pr__pfet_01v8_hvt:tt:25 1 PASS} {fit_class:sky130_fd_pr__nfet_01v8:tt:25 none FAIL}}
test fit-8.6 {cmd_fit: -out is required} -body {
    errcode {forge::fit::cmd_fit {}}
} -result {{FORGE INPUT FLAG} {fit: flag "-out" is required}}
test fit-8.7 {cmd_fit: -tables that is not a folder} -body {
    errcode {forge::fit::cmd_fit [list -out [makeDirectory x] -tables [file join $dir nofolder]]}
} -result [list {FORGE INPUT MISSING} "fit: -tables \"[file join $dir nofolder]\" is not a directory"]
test fit-8.8 {cmd_fit: the device set comes from the cells asked: a -tables folder that lacks some of dfxtp_1's devices at the corner is an error naming them} -body {
    lassign [errcode {forge::fit::cmd_fit [list -out [makeDirectory x] -tables $rundir]}] code msg
    list $code [string match "fit: -tables \"$rundir\" has no table at tt 25 C of 15 device(s) of dfxtp_1: sky130_fd_pr__nfet_01v8 W 0.65 L 0.15, sky130_fd_pr__pfet_01v8_hvt W 0.75 L 0.15, *, sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.17; expected one a device (forge-inversion tables, or fit without -tables)" $msg]
} -result {{FORGE INPUT MISSING} 1}
test fit-8.9 {cmd_fit: a cell not in the kit's netlists is an error naming it} -body {
    lindex [errcode {forge::fit::cmd_fit [list -out [makeDirectory x] -tables $rundir -cells nosuchcell]}] 0
} -result {FORGE INPUT CELL}
test fit-8.10 {cmd_fit: a garbled table header in -tables stops the run with its error} -body {
    set d [makeDirectory garbledrun]
    file copy -force [file join $rundir n42.tbl] [file join $d n42.tbl]
    set f [open [file join $d bad.tbl] w]; puts $f "# forge-inversion device table 2\nmodel x"; close $f
    lindex [errcode {forge::fit::cmd_fit [list -out [makeDirectory x] -tables $d]}] 0
} -result {FORGE TABLE FORMAT}
test fit-8.11 {unmet: the failing checks' rows, each with its measured value and reason} -body {
    set r [forge::fit::run [lsort [glob -directory $rundir *.tbl]] [makeDirectory unmetout]]
    lmap u [forge::fit::unmet $r] {list [lindex $u 0] [string is double -strict [lindex $u 1]] \
        [regexp {^limit 0\.(1|10|05): (worst at|W 0\.36: Gm UT/ID)} [lindex $u 2]]}
} -result {{fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25 1 1} {weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25 1 1} {fit_class:sky130_fd_pr__special_nfet_01v8:tt:25 1 1}}
test fit-8.12 {Tables: with -tables, the device set's tables at the corner asked; tables of other devices or corners in the folder are not fitted} -body {
    set d [makeDirectory settables]
    set n 0
    foreach dev [forge::fit::cells_devices dfxtp_1] {
        lassign $dev model w l
        set pol [forge::table::polarity $model]
        make_table [file join $d [forge::table::file_name $model $w $l tt 25]] $model $pol $w $l [expr {$pol eq "p" ? $pp : $pn}]
        incr n
    }
    make_table [file join $d extra.tbl] $nfet n 1.00 0.15 $pn
    make_table [file join $d hot.tbl] $nfet n 0.42 0.15 $pn {temp 100}
    lassign [forge::fit::Tables fit dfxtp_1 $d [makeDirectory setout] "" ""] tables from devs
    list $n [llength $tables] [llength $devs] [expr {[file join $d extra.tbl] in $tables}] \
        [expr {[file join $d hot.tbl] in $tables}] [expr {$from eq $d}]
} -result {20 20 20 0 0 1}
test fit-8.13 {tools/fit_study.tcl: on model-made tables every alternative recovers the model (worst Id error near 0), one line each (the table with a 25% bump aside); a group of two widths gets its one-set line} -body {
    set out [exec [info nameofexecutable] [file join $top tools fit_study.tcl] $rundir 2>@1]
    set lines [split [string trim $out] \n]
    set big {}
    foreach l $lines {
        if {[string match "alone s36*" $l]} continue
        if {![regexp {worst (\S+)$} $l -> w] || abs($w) > 1e-3} { lappend big $l }
    }
    list [llength $lines] [llength [lsearch -all $lines {group *one-set:*}]] $big
} -result {32 2 {}}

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


test fit-9.6 {paper: which printed figures agree with one lambda_ck: at lambda_ck 0.4556 the minimum of idb is 8.7793 (the printed 8.78) at IC 5.413; idb within 1% of it for IC 4.76..6.22, 1.18% above it at the printed 6.3} -body {
    set p [forge::fit::paper]
    lassign [dict get $p flat_w] lo hi
    set t [forge::fit::cmd_paper {}]
    list [dict get $p opt_w idbopt] $lo $hi [expr {[dict get $p idb_at_icopt_w] / [dict get $p opt_w idbopt] - 1}] \
        [regexp {which printed figures agree with one lambda_ck: at lambda_ck 0\.4556 .* minimum of idb is 8\.7793, the printed idbopt 8\.78 to its rounding, but at IC 5\.413, not the printed ICopt 6\.3; idb stays within 1% of its minimum for IC 4\.76\.\.6\.22 and is 8\.8830 \(\+1\.18%\) at IC 6\.3} $t]
} -match rel3 -result {8.7793 4.76 6.22 0.01181 1}
test fit-9.7 {Flat: idb at each end of the range is 1% above the minimum (eq. 24), the ends on each side of it} -body {
    set p [forge::fit::paper]
    set l [dict get $p lck_from_w]
    set o [dict get $p opt_w]
    lassign [forge::fit::Flat 0.83 1 $l [dict get $o icopt] [dict get $o idbopt] 0.01] lo hi
    list [expr {[forgenum::ekv cs_idb $lo 0.83 1 $l] / [dict get $o idbopt]}] \
        [expr {[forgenum::ekv cs_idb $hi 0.83 1 $l] / [dict get $o idbopt]}] \
        [expr {$lo < [dict get $o icopt] && [dict get $o icopt] < $hi}]
} -match rel6 -result {1.01 1.01 1}

cleanupTests
file delete -force $tmp

# Tests of forge::corners: the temperature rows (VT0, UT), the order
# ss < tt < ff, the model library header's words and the skew rows of sf and
# fs. Each check has cases just past its limit on each side, a swapped pair
# of sections or temperatures that must fail, a single failing item among
# passing ones in both orders of the input, and its input errors.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::corners
package require forge::kit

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
# floats within 1e-6 relative; 1e-3 for differences of nearly equal values
customMatch rel6 [list relmatch 1e-6]
customMatch rel3 [list relmatch 1e-3]

proc errcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [dict get $opts -errorcode] $msg]
}

::tcltest::configure {*}$argv

set cases [file join $top tests cases corners]
set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8
set h sky130_fd_pr__pfet_01v8_hvt
# k T / q at T C, as the fit uses it
proc ut {t {rel 0}} { expr {8.617333262e-5 * ($t + 273.15) * (1.0 + $rel)} }
# a temperature item of a good fit
proc T {model w l section temp vt0 {rel 0}} { list $model $w $l $section $temp $vt0 [ut $temp $rel] "" }
# figure, measured and verdict of rows
proc fmv {rows} { lmap r $rows { lrange $r 0 1 } }
proc verdicts {rows} { lmap r $rows { list [lindex $r 0] [lindex $r 3] } }
proc row {rows figure} {
    foreach r $rows { if {[lindex $r 0] eq $figure} { return $r } }
    return "no row $figure"
}

# ---------------------------------------------------------------- VT0 against temperature
test corners-1.1 {temp_rows: |VT0| falling at each step passes; measured the largest d|VT0|/dT, limit 0; the row names W and L %.2f and the section} -body {
    set r [forge::corners::temp_rows [list [T $n 0.42 0.15 tt -40 0.70] [T $n 0.42 0.15 tt 25 0.65] \
                                          [T $n 0.42 0.15 tt 100 0.62]]]
    lindex $r 0
} -result {vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt -0.0004 0 PASS {VT0 -40 C 0.7 V, 25 C 0.65 V, 100 C 0.62 V; worst pair 25..100 C: d|VT0|/dT -0.0004 V/K}}

test corners-1.2 {temp_rows: VT0 that rises by 1 nV fails, falls by 1 nV passes, stays equal fails (|VT0| must strictly fall)} -body {
    set out {}
    foreach v {0.600000001 0.599999999 0.6} {
        set r [lindex [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.6] [T $n 0.42 0.15 tt 100 $v]]] 0]
        lappend out [lindex $r 3] [lindex $r 1]
    }
    set out
} -match rel3 -result {FAIL 1.33333e-11 PASS -1.33333e-11 FAIL 0}

test corners-1.3 {temp_rows: the equal VT0's detail says |VT0| does not fall over that pair} -body {
    lindex [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.6] [T $n 0.42 0.15 tt 100 0.6]]] 0 4
} -result {VT0 25 C 0.6 V, 100 C 0.6 V; worst pair 25..100 C: d|VT0|/dT 0 V/K; |VT0| does not fall with temperature over 25..100 C}

test corners-1.4 {temp_rows: a pfet's VT0 is negative; |VT0| falling (VT0 -0.65 to -0.60) passes, growing (to -0.66) fails} -body {
    set a [lindex [forge::corners::temp_rows [list [T $p 0.42 0.15 tt 25 -0.65] [T $p 0.42 0.15 tt 100 -0.60]]] 0]
    set b [lindex [forge::corners::temp_rows [list [T $p 0.42 0.15 tt 25 -0.65] [T $p 0.42 0.15 tt 100 -0.66]]] 0]
    list [lindex $a 3] [lindex $a 1] [lindex $b 3] [lindex $b 1]
} -match rel6 -result {PASS -0.000666667 FAIL 0.000133333}

test corners-1.5 {temp_rows: the VT0 of two temperatures exchanged fails} -body {
    set r [lindex [forge::corners::temp_rows [list [T $n 0.42 0.15 ss -40 0.66] [T $n 0.42 0.15 ss 100 0.74]]] 0]
    list [lindex $r 0] [lindex $r 3] [lindex $r 1]
} -match rel6 -result {vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:ss FAIL 0.000571429}

test corners-1.6 {temp_rows: one rising pair among three temperatures fails with its rate the measured worst, the items in either order} -body {
    set its [list [T $n 0.42 0.15 tt -40 0.70] [T $n 0.42 0.15 tt 25 0.65] [T $n 0.42 0.15 tt 100 0.68]]
    set out {}
    foreach order [list $its [lreverse $its]] {
        set r [lindex [forge::corners::temp_rows $order] 0]
        lappend out [lindex $r 3] [lindex $r 1] [regexp -inline {worst pair [^:]*} [lindex $r 4]]
    }
    set out
} -match rel6 -result {FAIL 0.0004 {{worst pair 25..100 C}} FAIL 0.0004 {{worst pair 25..100 C}}}

test corners-1.7 {temp_rows: one rising pair as the first of three temperatures: its rate is the worst (the largest, not the smallest)} -body {
    set r [lindex [forge::corners::temp_rows [list [T $n 0.42 0.15 tt -40 0.64] [T $n 0.42 0.15 tt 25 0.65] \
                                                 [T $n 0.42 0.15 tt 100 0.50]]] 0]
    list [lindex $r 3] [lindex $r 1]
} -match rel6 -result {FAIL 0.000153846}

test corners-1.8 {temp_rows: one device of three fails, listed first or last: the same rows, the failing one named, each measured its own} -body {
    set good1 [list [T $n 0.42 0.15 tt 25 0.65] [T $n 0.42 0.15 tt 100 0.60]]
    set good2 [list [T $p 0.42 0.15 tt 25 -0.70] [T $p 0.42 0.15 tt 100 -0.64]]
    set bad [list [T $n 0.64 0.15 tt 25 0.65] [T $n 0.64 0.15 tt 100 0.66]]
    set a [forge::corners::temp_rows [concat $bad $good1 $good2]]
    set b [forge::corners::temp_rows [concat $good1 $good2 $bad]]
    list [expr {$a eq $b}] [verdicts [lrange $a 0 2]] [lmap r [lrange $b 0 2] { lindex $r 1 }]
} -match rel6 -result {1 {{vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt PASS} {vt0_temp:sky130_fd_pr__nfet_01v8:w0.64:l0.15:tt FAIL} {vt0_temp:sky130_fd_pr__pfet_01v8:w0.42:l0.15:tt PASS}} {-0.000666667 0.000133333 -0.0008}}

test corners-1.9 {temp_rows: a failed fit at one temperature gives measured none and FAIL, naming the temperature and its reason; its VT0 need not be a number} -body {
    set r [forge::corners::temp_rows [list [T $n 0.42 0.15 ss -40 0.70] \
        [list $n 0.42 0.15 ss 100 none [ut 100] "no convergence in 200 iterations"]]]
    lindex $r 0
} -result {vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:ss none 0 FAIL {failed fit at 100 C: no convergence in 200 iterations; VT0 -40 C 0.7 V, 100 C failed}}

test corners-1.10 {temp_rows: a failed fit's VT0 is not a result even when it is a number: a falling VT0 there still fails} -body {
    lrange [lindex [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] \
        [list $n 0.42 0.15 tt 100 0.60 [ut 100] "lambda_ck at its bound"]]] 0] 0 3
} -result {vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt none 0 FAIL}

test corners-1.11 {temp_rows: a device and section at one temperature writes no vt0 row (only its section's ut row); sections are apart} -body {
    set r [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [T $n 0.42 0.15 ss 100 0.60]]]
    lmap x $r { lindex $x 0 }
} -result {ut_temp:ss ut_temp:tt}

test corners-1.12 {temp_rows: W and L print %.2f in the row name; no items, no rows} -body {
    list [lindex [forge::corners::temp_rows [list [T $n 0.420001 1 tt 25 0.65] [T $n 0.42 1.0 tt 100 0.6]]] 0 0] \
        [forge::corners::temp_rows {}]
} -result {vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l1.00:tt {}}

# ---------------------------------------------------------------- UT against k T / q
test corners-2.1 {temp_rows: UT equal to k T / q at every temperature passes; measured 0, limit 1e-6} -body {
    set r [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [T $n 0.42 0.15 tt 100 0.6] \
                                          [T $p 0.42 0.15 tt 25 -0.7]]]
    row $r ut_temp:tt
} -result {ut_temp:tt 0 1e-6 PASS {UT 25 C 0.0256926 V (kT/q 0.0256926), 100 C 0.0321556 V (kT/q 0.0321556); worst relative deviation from kT/q 0 at 0.0256926 V at 25 C (sky130_fd_pr__nfet_01v8 W 0.42 L 0.15)}}

test corners-2.2 {temp_rows: UT 1.1e-6 above or below k T / q fails, 0.9e-6 above or below passes; measured signed} -body {
    set out {}
    foreach rel {1.1e-6 0.9e-6 -1.1e-6 -0.9e-6} {
        set r [row [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [T $n 0.42 0.15 tt 100 0.6 $rel]]] ut_temp:tt]
        lappend out [lindex $r 3] [lindex $r 1]
    }
    set out
} -match rel3 -result {FAIL 1.1e-06 PASS 9e-07 FAIL -1.1e-06 PASS -9e-07}

test corners-2.3 {temp_rows: the UT of two temperatures exchanged fails, the detail names the pair that does not rise} -body {
    set r [row [forge::corners::temp_rows [list [list $n 0.42 0.15 tt 25 0.65 [ut 100] ""] \
                                               [list $n 0.42 0.15 tt 100 0.6 [ut 25] ""]]] ut_temp:tt]
    list [lindex $r 3] [lindex $r 1] [regexp -inline {UT does not rise.*} [lindex $r 4]]
} -match rel6 -result {FAIL 0.251551 {{UT does not rise from 25 C (0.0321556 V) to 100 C (0.0256926 V)}}}

test corners-2.4 {temp_rows: UT that does not rise fails even within 1e-6 of k T / q (0.0001 and 0.0002 C, one UT); rising by k T / q passes} -body {
    set u [ut 0.00015]
    set a [row [forge::corners::temp_rows [list [list $n 0.42 0.15 tt 0.0001 0.65 $u ""] \
                                               [list $n 0.42 0.15 tt 0.0002 0.6 $u ""]]] ut_temp:tt]
    set b [row [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 0.0001 0.65] [T $n 0.42 0.15 tt 0.0002 0.6]]] ut_temp:tt]
    list [lindex $a 3] [expr {abs([lindex $a 1]) < 1e-6}] [regexp -inline {UT does not rise from 0.0001 C} [lindex $a 4]] \
        [lindex $b 3]
} -result {FAIL 1 {{UT does not rise from 0.0001 C}} PASS}

test corners-2.5 {temp_rows: two items of one section and temperature with different UT (each within 1e-6): FAIL naming both} -body {
    set a [list $n 0.42 0.15 tt 25 0.65 [ut 25 1e-7] ""]
    set b [list $p 0.42 0.15 tt 25 -0.7 [ut 25 -1e-7] ""]
    set r [row [forge::corners::temp_rows [list $a $b]] ut_temp:tt]
    list [lindex $r 3] [regexp -inline {two UT at 25 C.*} [lindex $r 4]]
} -result [list FAIL [list "two UT at 25 C: 0.0256926 V (\"$n 0.42 0.15 tt 25 0.65 [ut 25 1e-7] {}\") and 0.0256926 V (\"$p 0.42 0.15 tt 25 -0.7 [ut 25 -1e-7] {}\")"]]

test corners-2.6 {temp_rows: deviations +0.5e-6 and -1.2e-6: the worst is the larger magnitude (-1.2e-6, FAIL), the items in either order} -body {
    set its [list [T $n 0.42 0.15 tt -40 0.7 0.5e-6] [T $n 0.42 0.15 tt 25 0.65] [T $n 0.42 0.15 tt 100 0.6 -1.2e-6]]
    set out {}
    foreach order [list $its [lreverse $its]] {
        set r [row [forge::corners::temp_rows $order] ut_temp:tt]
        lappend out [lindex $r 3] [lindex $r 1]
    }
    set out
} -match rel3 -result {FAIL -1.2e-06 FAIL -1.2e-06}

test corners-2.7 {temp_rows: one temperature of three with UT 1.1e-6 off, first or last in the input: FAIL with its deviation and temperature} -body {
    set bad [T $n 0.42 0.15 tt 125 0.58 1.1e-6]
    set good [list [T $n 0.42 0.15 tt -40 0.7] [T $n 0.42 0.15 tt 25 0.65]]
    set out {}
    foreach its [list [concat [list $bad] $good] [concat $good [list $bad]]] {
        set r [row [forge::corners::temp_rows $its] ut_temp:tt]
        lappend out [lindex $r 3] [lindex $r 1] [regexp -inline {at [0-9.]+ V at 125 C} [lindex $r 4]]
    }
    set out
} -match rel3 -result {FAIL 1.1e-06 {{at 0.03431 V at 125 C}} FAIL 1.1e-06 {{at 0.03431 V at 125 C}}}

test corners-2.8 {temp_rows: a failed fit without a UT is left out of the UT row and named; with a UT it is judged; a section with no UT at all: none, FAIL} -body {
    set a [row [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [list $n 0.42 0.15 tt 100 none none "no points"]]] ut_temp:tt]
    set b [row [forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [list $n 0.42 0.15 tt 100 none [ut 100 2e-6] "no points"]]] ut_temp:tt]
    set c [row [forge::corners::temp_rows [list [list $n 0.42 0.15 ff -40 none none "no points"]]] ut_temp:ff]
    list [lindex $a 3] [regexp -inline {left out: .*} [lindex $a 4]] [lindex $b 3] [lrange $c 1 4]
} -result {PASS {{left out: sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 at 100 C (failed fit, no UT)}} FAIL {none 1e-6 FAIL {no UT to judge; left out: sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 at -40 C (failed fit, no UT)}}}

test corners-2.9 {temp_rows: one ut row a section, each judged on its own items} -body {
    set r [forge::corners::temp_rows [list [T $n 0.42 0.15 ss 100 0.6 2e-6] [T $n 0.42 0.15 ss -40 0.7 2e-6] \
                                          [T $n 0.42 0.15 ff -40 0.66] [T $n 0.42 0.15 ff 100 0.58]]]
    verdicts $r
} -result {{vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:ff PASS} {vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:ss PASS} {ut_temp:ff PASS} {ut_temp:ss FAIL}}

# ---------------------------------------------------------------- temp_rows' input errors
test corners-3.1 {temp_rows: an item with a field missing is an error naming it} -body {
    errcode { forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [list $n 0.42 0.15 tt 100 0.6 ""]] }
} -result [list {FORGE CORNERS INPUT} "temperature item \"$n 0.42 0.15 tt 100 0.6 {}\" has 7 fields; expected {model w l section temp vt0 ut failed}"]

test corners-3.2 {temp_rows: a non-number VT0, UT, temperature or W of a good fit is an error naming the item and the field; NaN and Inf too} -body {
    list [errcode { forge::corners::temp_rows [list [list $n 0.42 0.15 tt 25 0.6x 0.0257 ""]] }] \
        [lindex [errcode { forge::corners::temp_rows [list [list $n 0.42 0.15 tt 25 0.6 NaN ""]] }] 1] \
        [lindex [errcode { forge::corners::temp_rows [list [list $n 0.42 0.15 tt hot 0.6 0.0257 ""]] }] 1] \
        [lindex [errcode { forge::corners::temp_rows [list [list $n Inf 0.15 tt 25 0.6 0.0257 ""]] }] 1] \
        [lindex [errcode { forge::corners::temp_rows [list [list $n 0.42 0.15 tt 25 none none "no points"] [list $n 0.42 0.15 tt {} 0.6 0.0257 ""]]}] 1]
} -result [list [list {FORGE CORNERS INPUT} "item \"$n 0.42 0.15 tt 25 0.6x 0.0257 {}\": vt0 \"0.6x\" is not a finite number"] \
               "item \"$n 0.42 0.15 tt 25 0.6 NaN {}\": ut \"NaN\" is not a finite number" \
               "item \"$n 0.42 0.15 tt hot 0.6 0.0257 {}\": temp \"hot\" is not a finite number" \
               "item \"$n Inf 0.15 tt 25 0.6 0.0257 {}\": w \"Inf\" is not a finite number" \
               "item \"$n 0.42 0.15 tt {} 0.6 0.0257 {}\": temp \"\" is not a finite number"]

test corners-3.3 {temp_rows: a device, section and temperature given twice (25 and 25.0, W 0.42 and 0.421) is an error naming both} -body {
    list [errcode { forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [T $n 0.42 0.15 tt 25.0 0.64]] }] \
        [lindex [errcode { forge::corners::temp_rows [list [T $n 0.42 0.15 tt 25 0.65] [T $n 0.421 0.15 tt 25 0.65]] }] 0]
} -result [list [list {FORGE CORNERS INPUT} "temperature item \"$n 0.42 0.15 tt 25.0 0.64 [ut 25] {}\": $n W 0.42 L 0.15 tt at 25 C is given twice (also \"$n 0.42 0.15 tt 25 0.65 [ut 25] {}\"); expected one item a device, section and temperature"] \
               {FORGE CORNERS INPUT}]

test corners-3.4 {temp_rows: a temperature at or below absolute zero is an error naming the item} -body {
    errcode { forge::corners::temp_rows [list [list $n 0.42 0.15 tt -273.15 0.6 0.0257 ""]] }
} -result [list {FORGE CORNERS INPUT} "item \"$n 0.42 0.15 tt -273.15 0.6 0.0257 {}\": temp \"-273.15\" C is not above absolute zero"]

# ---------------------------------------------------------------- the order ss < tt < ff
# a current item
proc I {model w l section temp id} { list $model $w $l $section $temp $id }
proc three {model w l temp ss tt ff} {
    list [I $model $w $l ss $temp $ss] [I $model $w $l tt $temp $tt] [I $model $w $l ff $temp $ff]
}

test corners-4.1 {order_rows: ss < tt < ff passes; measured the smaller ratio; the detail gives the currents and ratios} -body {
    forge::corners::order_rows [three $n 0.42 0.15 25 10e-6 12e-6 15e-6]
} -result {rows {{id_order:sky130_fd_pr__nfet_01v8:w0.42:l0.15:25 1.2 1 PASS {|Id| at 25 C: ss 10 uA, tt 12 uA, ff 15 uA; tt/ss 1.2, ff/tt 1.25}}} skipped {}}

test corners-4.2 {order_rows: a ratio of exactly 1 fails (tt = ss, then ff = tt) and the detail names it, 1+1e-9 passes} -body {
    set out {}
    foreach {ss tt ff} {1e-5 1e-5 2e-5   1e-5 2e-5 2e-5   1e-5 1.000000001e-5 2e-5   1e-5 2e-5 2.000000002e-5} {
        set r [lindex [dict get [forge::corners::order_rows [three $n 0.42 0.15 25 $ss $tt $ff]] rows] 0]
        lappend out [lindex $r 3] [lindex $r 1] [regexp -all -inline {; [a-z]+ is not [a-z]+er than tt} [lindex $r 4]]
    }
    set out
} -result {FAIL 1 {{; ss is not slower than tt}} FAIL 1 {{; ff is not faster than tt}} PASS 1 {} PASS 1 {}}

test corners-4.3 {order_rows: ss and ff exchanged fails; tt and ff exchanged fails with ff/tt the measured (the smaller ratio)} -body {
    set a [lindex [dict get [forge::corners::order_rows [three $n 0.42 0.15 25 15e-6 12e-6 10e-6]] rows] 0]
    set b [lindex [dict get [forge::corners::order_rows [three $n 0.42 0.15 25 10e-6 15e-6 12e-6]] rows] 0]
    list [lindex $a 3] [lindex $a 1] [lindex $b 3] [lindex $b 1] [lindex $b 4]
} -match rel6 -result {FAIL 0.8 FAIL 0.8 {|Id| at 25 C: ss 10 uA, tt 15 uA, ff 12 uA; tt/ss 1.5, ff/tt 0.8; ff is not faster than tt}}

test corners-4.4 {order_rows: a pfet's currents are negative; the check and its detail use |Id|} -body {
    forge::corners::order_rows [three $p 0.42 0.15 -40 -4e-6 -5e-6 -6.5e-6]
} -result {rows {{id_order:sky130_fd_pr__pfet_01v8:w0.42:l0.15:-40 1.25 1 PASS {|Id| at -40 C: ss 4 uA, tt 5 uA, ff 6.5 uA; tt/ss 1.25, ff/tt 1.3}}} skipped {}}

test corners-4.5 {order_rows: one device and temperature of three fails, listed first or last: the same rows, each with its own measured} -body {
    set bad [three $n 0.64 0.15 25 10e-6 9e-6 12e-6]
    set good [concat [three $n 0.42 0.15 25 10e-6 12e-6 15e-6] [three $n 0.42 0.15 100 8e-6 9e-6 10e-6]]
    set a [forge::corners::order_rows [concat $bad $good]]
    set b [forge::corners::order_rows [concat $good $bad]]
    list [expr {$a eq $b}] [lmap r [dict get $a rows] { list [lindex $r 0] [lindex $r 3] [lindex $r 1] }]
} -match rel6 -result {1 {{id_order:sky130_fd_pr__nfet_01v8:w0.42:l0.15:25 PASS 1.2} {id_order:sky130_fd_pr__nfet_01v8:w0.42:l0.15:100 PASS 1.11111} {id_order:sky130_fd_pr__nfet_01v8:w0.64:l0.15:25 FAIL 0.9}}}

test corners-4.6 {order_rows: a device and temperature without all of ss, tt and ff writes no row and is returned as skipped with what it lacks} -body {
    forge::corners::order_rows [list [I $n 0.42 0.15 tt 25 12e-6] [I $n 0.42 0.15 sf 25 11e-6] \
        [I $n 0.42 0.15 ss 100 8e-6] [I $n 0.42 0.15 ff 100 10e-6] [I $p 0.42 0.15 ff -40 -7e-6]]
} -result {rows {} skipped {{sky130_fd_pr__nfet_01v8 0.42 0.15 25 {ss ff}} {sky130_fd_pr__nfet_01v8 0.42 0.15 100 tt} {sky130_fd_pr__pfet_01v8 0.42 0.15 -40 {ss tt}}}}

test corners-4.7 {order_rows: a zero, non-finite or non-number current, a missing field or a duplicate is an error naming the item} -body {
    list [errcode { forge::corners::order_rows [three $n 0.42 0.15 25 10e-6 0 15e-6] }] \
        [lindex [errcode { forge::corners::order_rows [three $n 0.42 0.15 25 10e-6 Inf 15e-6] }] 1] \
        [lindex [errcode { forge::corners::order_rows [three $n 0.42 0.15 25 10e-6 -NaN 15e-6] }] 1] \
        [lindex [errcode { forge::corners::order_rows [list [list $n 0.42 0.15 tt 25]] }] 1] \
        [lindex [errcode { forge::corners::order_rows [concat [three $n 0.42 0.15 25 1e-5 2e-5 3e-5] [list [I $n 0.42 0.15 tt 25.0 2e-5]]] }] 1]
} -result [list [list {FORGE CORNERS INPUT} "current item \"$n 0.42 0.15 tt 25 0\": id is 0; expected a non-zero drain current"] \
               "item \"$n 0.42 0.15 tt 25 Inf\": id \"Inf\" is not a finite number" \
               "item \"$n 0.42 0.15 tt 25 -NaN\": id \"-NaN\" is not a finite number" \
               "current item \"$n 0.42 0.15 tt 25\" has 5 fields; expected {model w l section temp id}" \
               "current item \"$n 0.42 0.15 tt 25.0 2e-5\": $n W 0.42 L 0.15 tt at 25 C is given twice; expected one item a device, section and temperature"]

# ---------------------------------------------------------------- the library header's words
test corners-5.1 {header_words on the kit's combined library: tt typical, ss slow, sf slow N fast P, fs fast N slow P} -body {
    set w [forge::corners::header_words [forge::kit::model_lib]]
    list [dict get $w tt] [dict get $w ss] [dict get $w sf] [dict get $w fs] \
        [forge::corners::words [forge::kit::model_lib] sf] [forge::corners::words [forge::kit::model_lib] fs]
} -result {{n typical p typical} {n slow p slow} {n slow p fast} {n fast p slow} {n slow p fast} {n fast p slow}}

test corners-5.2 {words: the kit's combined library has no header line for ff (its list of basic corners omits it): an error naming the file and section} -body {
    errcode { forge::corners::words [forge::kit::model_lib] ff }
} -result [list {FORGE CORNERS HEADER} "model library \"[forge::kit::model_lib]\" has no header line naming the n and p devices of section \"ff\"; expected a line such as \"* sf  --- Slow N/Fast P device, ...\" for it"]

test corners-5.3 {header_words on a garbled copy: only well-formed lines of the leading comment block are read} -body {
    forge::corners::header_words [file join $cases garbled.lib.spice]
} -result {ss {n slow p slow} fs {n fast p slow}}

test corners-5.4 {words on a garbled copy: a misspelt word, no "---", a line after the first .lib: each an error naming file and section} -body {
    set f [file join $cases garbled.lib.spice]
    lmap s {sf tt ff hh} { lindex [errcode { forge::corners::words $f $s }] 0 }
} -result {{FORGE CORNERS HEADER} {FORGE CORNERS HEADER} {FORGE CORNERS HEADER} {FORGE CORNERS HEADER}}

test corners-5.5 {header_words: two lines of one section that disagree are an error naming the file, lines and section} -body {
    errcode { forge::corners::header_words [file join $cases conflict.lib.spice] }
} -result [list {FORGE CORNERS HEADER} "model library \"[file join $cases conflict.lib.spice]\": lines 2 and 4 name different devices for section \"sf\" (n slow p fast against n fast p slow); expected one"]

test corners-5.6 {header_words: a header that names no devices gives none; words on it and on a missing file are errors naming the file} -body {
    set f [file join $cases nowords.lib.spice]
    set m [file join $cases missing.lib.spice]
    list [forge::corners::header_words $f] [lindex [errcode { forge::corners::words $f mc }] 1] [errcode { forge::corners::words $m tt }]
} -result [list {} "model library \"[file join $cases nowords.lib.spice]\" has no header line naming the n and p devices of section \"mc\"; expected a line such as \"* sf  --- Slow N/Fast P device, ...\" for it" \
               [list {FORGE CORNERS MISSING} "model library \"[file join $cases missing.lib.spice]\" is missing; expected the kit's libs.tech/combined/sky130.lib.spice"]]

# ---------------------------------------------------------------- sf and fs against tt
set kitwords {tt {n typical p typical} ss {n slow p slow} sf {n slow p fast} fs {n fast p slow}}

test corners-6.1 {skew_rows: sf makes the nfet slower and the pfet faster, fs the reverse: PASS, measured |Id_section|/|Id_tt|, limit the header's word} -body {
    set its [list [I $n 0.42 0.15 tt 25 12.9e-6] [I $n 0.42 0.15 sf 25 10e-6] [I $n 0.42 0.15 fs 25 15e-6] \
                  [I $p 0.42 0.15 tt 25 -5e-6] [I $p 0.42 0.15 sf 25 -6e-6] [I $p 0.42 0.15 fs 25 -4e-6]]
    set r [forge::corners::skew_rows $its $kitwords]
    list [lmap x [dict get $r rows] { lrange $x 0 3 }] [dict get $r skipped]
} -match rel6 -result {{{skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:fs:25 1.16279 fast PASS} {skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:sf:25 0.775194 slow PASS} {skew:sky130_fd_pr__pfet_01v8:w0.42:l0.15:fs:25 0.8 slow PASS} {skew:sky130_fd_pr__pfet_01v8:w0.42:l0.15:sf:25 1.2 fast PASS}} {}}

test corners-6.2 {skew_rows: a disagreement is written plainly: which way the tables make the device, and what the header calls it} -body {
    set r [forge::corners::skew_rows [list [I $n 0.42 0.15 tt 25 12.9e-6] [I $n 0.42 0.15 sf 25 28.2e-6]] $kitwords]
    lindex [dict get $r rows] 0
} -result {skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:sf:25 2.18605 slow FAIL {the tables make sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 faster than tt: 28.2 uA against 12.9 uA at 25 C; the library header calls sf slow N: the tables and the header disagree}}

test corners-6.3 {skew_rows: a ratio of exactly 1 fails for "fast" and for "slow"; 1+1e-9 passes "fast", 1-1e-9 passes "slow"} -body {
    set out {}
    foreach {model id} [list $p -1e-5 $n 1e-5 $p -1.000000001e-5 $n 0.999999999e-5] {
        set tt [expr {$model eq $p ? -1e-5 : 1e-5}]
        set r [lindex [dict get [forge::corners::skew_rows [list [I $model 0.42 0.15 tt 25 $tt] [I $model 0.42 0.15 sf 25 $id]] $kitwords] rows] 0]
        lappend out [lindex $r 2] [lindex $r 3]
    }
    set out
} -result {fast FAIL slow FAIL fast PASS slow PASS}

test corners-6.4 {skew_rows: a ratio of exactly 1 is said to be neither faster nor slower} -body {
    lindex [dict get [forge::corners::skew_rows [list [I $p 0.42 0.15 tt 25 -1e-5] [I $p 0.42 0.15 sf 25 -1e-5]] $kitwords] rows] 0 4
} -result {the tables make sky130_fd_pr__pfet_01v8 W 0.42 L 0.15 no faster and no slower than tt: 10 uA against 10 uA at 25 C; the library header calls sf fast P: the tables and the header disagree}

test corners-6.5 {skew_rows: the words of n and p exchanged fail both devices of a section that pass with the kit's words} -body {
    set its [list [I $n 0.42 0.15 tt 25 12.9e-6] [I $n 0.42 0.15 sf 25 10e-6] [I $p 0.42 0.15 tt 25 -5e-6] [I $p 0.42 0.15 sf 25 -6e-6]]
    set r [forge::corners::skew_rows $its {sf {n fast p slow}}]
    lmap x [dict get $r rows] { lrange $x 2 4 }
} -result {{fast FAIL {the tables make sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 slower than tt: 10 uA against 12.9 uA at 25 C; the library header calls sf fast N: the tables and the header disagree}} {slow FAIL {the tables make sky130_fd_pr__pfet_01v8 W 0.42 L 0.15 faster than tt: 6 uA against 5 uA at 25 C; the library header calls sf slow P: the tables and the header disagree}}}

test corners-6.6 {skew_rows: one device of three disagrees, listed first or last: the same rows, each with its own measured} -body {
    set bad [list [I $n 0.64 0.15 tt 25 20e-6] [I $n 0.64 0.15 sf 25 21e-6]]
    set good [list [I $n 0.42 0.15 tt 25 12.9e-6] [I $n 0.42 0.15 sf 25 10e-6] [I $h 0.42 0.15 tt 25 -3e-6] [I $h 0.42 0.15 sf 25 -3.3e-6]]
    set a [forge::corners::skew_rows [concat $bad $good] $kitwords]
    set b [forge::corners::skew_rows [concat $good $bad] $kitwords]
    list [expr {$a eq $b}] [lmap r [dict get $a rows] { list [lindex $r 0] [lindex $r 3] [lindex $r 1] }]
} -match rel6 -result {1 {{skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:sf:25 PASS 0.775194} {skew:sky130_fd_pr__nfet_01v8:w0.64:l0.15:sf:25 FAIL 1.05} {skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.15:sf:25 PASS 1.1}}}

test corners-6.7 {skew_rows: a section the header names no devices for, or calls typical: measured none, FAIL, the ratio in the detail} -body {
    set its [list [I $n 0.42 0.15 tt 25 12.9e-6] [I $n 0.42 0.15 sf 25 10e-6]]
    list [lindex [dict get [forge::corners::skew_rows $its {fs {n fast p slow}}] rows] 0] \
        [lindex [dict get [forge::corners::skew_rows $its {sf {n typical p fast}}] rows] 0]
} -result {{skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:sf:25 none none FAIL {the tables make sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 slower than tt: 10 uA against 12.9 uA at 25 C (ratio 0.775194); the library header names no devices for sf: nothing to judge against}} {skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:sf:25 none typical FAIL {the tables make sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 slower than tt: 10 uA against 12.9 uA at 25 C; the library header calls sf typical N (ratio 0.775194), which gives no direction to judge}}}

test corners-6.8 {skew_rows: sf or fs without tt at its temperature writes no row and is returned as skipped; tt alone and ss or ff are not skew items} -body {
    forge::corners::skew_rows [list [I $n 0.42 0.15 tt 25 12.9e-6] [I $n 0.42 0.15 sf 100 10e-6] \
        [I $n 0.42 0.15 ss 25 9e-6] [I $p 0.42 0.15 fs -40 -3e-6]] $kitwords
} -result {rows {} skipped {{sky130_fd_pr__nfet_01v8 0.42 0.15 100 tt} {sky130_fd_pr__pfet_01v8 0.42 0.15 -40 tt}}}

test corners-6.9 {skew_rows: a model that is neither nfet nor pfet, header words that are not {n WORD p WORD}, a zero current: errors naming them} -body {
    list [errcode { forge::corners::skew_rows [list [I nokit_res 1 1 tt 25 1e-6] [I nokit_res 1 1 sf 25 1e-6]] $kitwords }] \
        [errcode { forge::corners::skew_rows {} {sf {n quick p fast}} }] \
        [lindex [errcode { forge::corners::skew_rows {} {sf} }] 0] \
        [lindex [errcode { forge::corners::skew_rows [list [I $n 0.42 0.15 sf 25 0]] $kitwords }] 0]
} -result [list [list {FORGE CORNERS INPUT} {current item of model "nokit_res": model "nokit_res" is neither an nfet nor a pfet}] \
               [list {FORGE CORNERS INPUT} {header words of section "sf" "n quick p fast" are not {n WORD p WORD} with WORD one of slow, fast, typical}] \
               {FORGE CORNERS INPUT} {FORGE CORNERS INPUT}]

test corners-6.10 {skew_rows on the kit's own header words: the same verdicts as the words written out} -body {
    set its [list [I $n 0.42 0.15 tt 25 12.9e-6] [I $n 0.42 0.15 fs 25 15e-6] [I $p 0.42 0.15 tt 25 -5e-6] [I $p 0.42 0.15 fs 25 -6e-6]]
    verdicts [dict get [forge::corners::skew_rows $its [forge::corners::header_words [forge::kit::model_lib]]] rows]
} -result {{skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:fs:25 PASS} {skew:sky130_fd_pr__pfet_01v8:w0.42:l0.15:fs:25 FAIL}}

cleanupTests

# Tests of the extension's charge-based model and fitter (ext/fit.cpp):
# forgenum::ekv and forgenum::ekvfit. Equation numbers are those of the seed
# "Design methodology for ultra low-power analog circuits using next
# generation BSIM6 MOSFET compact model".
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require forgenum

# Floats: each expected value matches within a relative tolerance of 1e-9
# (lists compared element by element; non-numbers compared exactly).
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
customMatch rel9 [list relmatch 1e-9]
customMatch rel6 [list relmatch 1e-6]
customMatch rel3 [list relmatch 1e-3]

proc errcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [dict get $opts -errorcode] $msg]
}

# ---------------------------------------------------------------- UT
test fitx-1.1 {ut: k T / q with T in kelvin at 25 C} -body {
    forgenum::ekv ut 25
} -match rel9 -result [expr {1.380649e-23 * 298.15 / 1.602176634e-19}]
test fitx-1.2 {ut: -40 C is 233.15 K} -body {
    forgenum::ekv ut -40
} -match rel9 -result [expr {1.380649e-23 * 233.15 / 1.602176634e-19}]
test fitx-1.3 {ut: at or below 0 K is an error} -body {
    errcode {forgenum::ekv ut -273.15}
} -result {{FORGE NUM VALUE} {temperature -273.150000 C is at or below 0 K}}

# ---------------------------------------------------------------- qi
test fitx-2.1 {lnqi: the charge relation 2 qi + ln qi = V holds to 1e-12 (relative to max(1,|V|)) from -800 to 1e6} -body {
    set bad {}
    foreach v {-800 -701 -699 -50 -5 -0.5 0 0.5 1 1.9999 2 2.0001 3 10 100 1e3 1e6} {
        set x [forgenum::ekv lnqi $v]
        set r [expr {2.0 * exp($x) + $x - $v}]
        if {abs($r) > 1e-12 * max(1.0, abs($v))} { lappend bad [list $v $r] }
    }
    set bad
} -result {}
test fitx-2.2 {qi: V = 2 gives qi = 1 exactly (2 + ln 1 = 2)} -body {
    forgenum::ekv qi 2
} -match rel9 -result 1.0
test fitx-2.3 {qi: weak-inversion limit qi -> e^V} -body {
    expr {[forgenum::ekv qi -30] / exp(-30)}
} -match rel6 -result 1.0
test fitx-2.4 {qi: strong-inversion limit qi -> V/2 - ln(V/2)/2 ...: at V = 1e6 qi within 1e-4 of V/2} -body {
    expr {[forgenum::ekv qi 1e6] / 5e5}
} -match rel3 -result 1.0
test fitx-2.5 {qi: not a number names the argument} -body {
    errcode {forgenum::ekv qi 1.2x}
} -result {{FORGE NUM VALUE} {forgenum::ekv qi: V (argument 1) is not a finite number: "1.2x"}}

# ---------------------------------------------------------------- eq. 15, 17-19
test fitx-3.1 {idsat: lambda_ck 0 gives qs + qs^2 (long channel)} -body {
    list [forgenum::ekv idsat 0.3 0] [forgenum::ekv idsat 7 0]
} -match rel9 -result [list [expr {0.3 + 0.09}] 56.0]
test fitx-3.2 {gms: eq. 17 equals d idsat / d (up - us) (central difference, h 1e-5)} -body {
    set out {}
    foreach {q l} {0.01 0.45 1.0 0.45 5.0 0.45 5.0 2.0 20.0 0} {
        set v [expr {2 * $q + log($q)}]
        set ip [forgenum::ekv idsat [forgenum::ekv qi [expr {$v + 1e-5}]] $l]
        set im [forgenum::ekv idsat [forgenum::ekv qi [expr {$v - 1e-5}]] $l]
        lappend out [expr {($ip - $im) / 2e-5 / [forgenum::ekv gms $q $l]}]
    }
    set out
} -match rel6 -result {1.0 1.0 1.0 1.0 1.0}
test fitx-3.3 {gms_of_id: eq. 18 at id = idsat(qs) equals eq. 17 at qs} -body {
    set out {}
    foreach {q l} {1e-6 0.45 0.2 0.45 3.0 0.3 50.0 1.2 4.0 0} {
        lappend out [expr {[forgenum::ekv gms_of_id [forgenum::ekv idsat $q $l] $l] / [forgenum::ekv gms $q $l]}]
    }
    set out
} -match rel9 -result {1.0 1.0 1.0 1.0 1.0}
test fitx-3.4 {gmsid: eq. 19 is eq. 18 over id} -body {
    expr {[forgenum::ekv gmsid 6.3 0.45] * 6.3 / [forgenum::ekv gms_of_id 6.3 0.45]}
} -match rel9 -result 1.0
test fitx-3.5 {gmsid: weak-inversion limit 1 (so Gm UT/ID -> 1/n) at IC 1e-9 for lambda_ck 0, 0.45, 2} -body {
    list [forgenum::ekv gmsid 1e-9 0] [forgenum::ekv gmsid 1e-9 0.45] [forgenum::ekv gmsid 1e-9 2]
} -match rel6 -result {1.0 1.0 1.0}
test fitx-3.6 {gmsid: strong inversion without velocity saturation -> 1/sqrt(IC) (IC 1e8)} -body {
    expr {[forgenum::ekv gmsid 1e8 0] * sqrt(1e8)}
} -match rel3 -result 1.0
test fitx-3.7 {gmsid: strong inversion with velocity saturation -> 1/(lambda_ck IC) (IC 1e10, lambda_ck 0.45)} -body {
    expr {[forgenum::ekv gmsid 1e10 0.45] * 0.45 * 1e10}
} -match rel3 -result 1.0
test fitx-3.8 {gmsid: no cancellation at IC 1e-300} -body {
    forgenum::ekv gmsid 1e-300 0.45
} -match rel9 -result 1.0
test fitx-3.9 {idsat: negative lambda_ck is an error naming the argument} -body {
    errcode {forgenum::ekv idsat 1 -0.1}
} -result {{FORGE NUM VALUE} {forgenum::ekv idsat: LCK (argument 2) must not be negative: "-0.1"}}

# ---------------------------------------------------------------- id, ic, k1, k2
test fitx-4.1 {id: Ispec_sq W/L idsat(qs), qs from (VGS - VT0)/(n UT) at VSB 0} -body {
    set ut [forgenum::ekv ut 25]
    set q [forgenum::ekv qi [expr {(0.9 - 0.5) / (1.4 * $ut)}]]
    expr {[forgenum::ekv id 0.9 0 2.8 1.4 5e-7 0.5 0.3 $ut] / (5e-7 * 2.8 * [forgenum::ekv idsat $q 0.3])}
} -match rel9 -result 1.0
test fitx-4.2 {id: VSB enters as (VGS + VSB - VT0)/(n UT) - VSB/UT} -body {
    set ut [forgenum::ekv ut 25]
    set q [forgenum::ekv qi [expr {(0.9 + 0.6 - 0.5) / (1.4 * $ut) - 0.6 / $ut}]]
    expr {[forgenum::ekv id 0.9 0.6 2.8 1.4 5e-7 0.5 0.3 $ut] / (5e-7 * 2.8 * [forgenum::ekv idsat $q 0.3])}
} -match rel9 -result 1.0
test fitx-4.3 {ic: ID / (Ispec_sq W/L)} -body {
    forgenum::ekv ic 1e-6 5e-7 2.0
} -match rel9 -result 1.0
test fitx-4.4 {k2: eq. 12c as 1 + theta psip (n-1)/n; k1: eq. 12b as theta (1/2 - (n-1)/n)} -body {
    list [forgenum::ekv k2 0.01 30 1.5] [forgenum::ekv k1 0.01 1.5]
} -match rel9 -result [list [expr {1 + 0.01 * 30 / 3.0}] [expr {0.01 * (0.5 - 1 / 3.0)}]]
test fitx-4.5 {id: wrong argument count} -body {
    errcode {forgenum::ekv id 1 2 3}
} -result {{FORGE NUM ARGS} {wrong # args: should be "forgenum::ekv id VGS VSB WL N ISPEC_SQ VT0 LCK UT"}}
test fitx-4.6 {ekv: unknown subcommand lists the choices} -body {
    errcode {forgenum::ekv nosuch 1}
} -result {{FORGE NUM SUBCOMMAND} {forgenum::ekv: bad subcommand "nosuch": must be ut, qi, lnqi, idsat, gms, gms_of_id, gmsid, id, ic, k1, k2, solve_lck, cs_w, cs_idb, or cs_opt}}
test fitx-4.7 {ekv: no subcommand} -body {
    errcode {forgenum::ekv}
} -result {{FORGE NUM ARGS} {wrong # args: should be "forgenum::ekv subcommand ?arg ...?"}}

# ---------------------------------------------------------------- section 3
test fitx-5.1 {solve_lck: recovers the lambda_ck that made gms} -body {
    forgenum::ekv solve_lck 6.3 [forgenum::ekv gms_of_id 6.3 0.4567]
} -match rel9 -result 0.4567
test fitx-5.2 {solve_lck: gms above what lambda_ck 0 gives is a DOMAIN error} -body {
    lindex [errcode {forgenum::ekv solve_lck 6.3 2.1}] 0
} -result {FORGE NUM DOMAIN}
test fitx-5.3 {cs_w, cs_idb: eqs. 23-24 at gms of eq. 18} -body {
    set g [forgenum::ekv gms_of_id 6.3 0.45]
    list [expr {[forgenum::ekv cs_w 6.3 0.83 1 0.45] / (0.83 / ($g - 0.83))}] \
        [expr {[forgenum::ekv cs_idb 6.3 0.83 1 0.45] / (0.83 / ($g - 0.83) * 6.3)}]
} -match rel9 -result {1.0 1.0}
test fitx-5.4 {cs_idb: gms at or below Omega ell is a DOMAIN error} -body {
    lindex [errcode {forgenum::ekv cs_idb 0.5 0.83 1 0.45}] 0
} -result {FORGE NUM DOMAIN}
test fitx-5.5 {cs_opt: the minimum found is below idb at IC 0.1% either side, and below a 2000-step log scan} -body {
    set o [forgenum::ekv cs_opt 0.83 1 0.45]
    set ic [dict get $o icopt]
    set v [dict get $o idbopt]
    set ok [expr {$v <= [forgenum::ekv cs_idb [expr {$ic * 1.001}] 0.83 1 0.45]
                  && $v <= [forgenum::ekv cs_idb [expr {$ic * 0.999}] 0.83 1 0.45]}]
    for {set k 0} {$k <= 2000} {incr k} {
        set x [expr {10 ** (log10(2.0) + 3.0 * $k / 2000)}]
        if {[catch {forgenum::ekv cs_idb $x 0.83 1 0.45} y]} continue
        if {$y < $v * (1 - 1e-12)} { set ok 0 }
    }
    set ok
} -result 1
test fitx-5.6 {cs_opt: with lambda_ck 0 the optimum is at IC 6.316 (idb 4.254)} -body {
    set o [forgenum::ekv cs_opt 0.83 1 0]
    list [dict get $o icopt] [dict get $o idbopt]
} -match rel3 -result {6.316 4.2536}
test fitx-5.7 {cs_opt: 1/lambda_ck at or below Omega ell is a DOMAIN error} -body {
    lindex [errcode {forgenum::ekv cs_opt 0.83 1 1.3}] 0
} -result {FORGE NUM DOMAIN}

# ---------------------------------------------------------------- the fitter
proc synth {params wls {vsbs {0}} {noise 0}} {
    set ut [forgenum::ekv ut 25]
    lassign $params n is vt l
    set pts {}
    set k 0
    foreach wl $wls { foreach vsb $vsbs {
        for {set i -8} {$i <= 36} {incr i} {
            set vg [expr {$i * 0.05}]
            set id [forgenum::ekv id $vg $vsb $wl $n $is $vt $l $ut]
            # deterministic +-noise alternating
            set id [expr {$id * (1 + $noise * (($k % 2) ? 1 : -1))}]
            incr k
            lappend pts [list $vg 1.8 $vsb $id $wl]
        }
    }}
    return $pts
}
proc pick {r} { lmap k {n ispec_sq vt0 lambda_ck} {dict get $r $k} }

test fitx-6.1 {ekvfit: recovers n, Ispec_sq, VT0, lambda_ck from data the model made (two widths)} -body {
    set r [forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8 4.2667}] -temp 25]
    concat [pick $r] [dict get $r converged]
} -match rel6 -result {1.35 4e-7 0.45 0.6 1}
test fitx-6.2 {ekvfit: recovers the parameters with Vsb 0 and 0.9 V points} -body {
    pick [forgenum::ekvfit -points [synth {1.5 9e-7 0.7 0.25} {2.8} {0 0.9}] -temp 25]
} -match rel6 -result {1.5 9e-7 0.7 0.25}
test fitx-6.3 {ekvfit: data made with lambda_ck 0 give lambda_ck below 1e-6 (its bound is 0)} -body {
    set r [forgenum::ekvfit -points [synth {1.4 7e-8 0.65 0} {2.8}] -temp 25]
    list [dict get $r n] [dict get $r ispec_sq] [dict get $r vt0] [expr {[dict get $r lambda_ck] >= 0 && [dict get $r lambda_ck] < 1e-6}]
} -match rel6 -result {1.4 7e-8 0.65 1}
test fitx-6.4 {ekvfit: temperature in C is turned into kelvin (fit at 100 C of data made at 100 C)} -body {
    set ut [forgenum::ekv ut 100]
    set pts {}
    for {set i 0} {$i <= 36} {incr i} {
        set vg [expr {$i * 0.05}]
        lappend pts [list $vg 1.8 0 [forgenum::ekv id $vg 0 2.8 1.3 5e-7 0.5 0.4 $ut] 2.8]
    }
    pick [forgenum::ekvfit -points $pts -temp 100]
} -match rel6 -result {1.3 5e-7 0.5 0.4}
test fitx-6.5 {ekvfit: +-1% alternating noise: parameters within 1%, max_abs_rel near 1%} -body {
    set r [forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8} {0} 0.01] -temp 25]
    concat [pick $r] [expr {[dict get $r max_abs_rel] < 0.012 && [dict get $r max_abs_rel] > 0.008}]
} -match rel3 -result {1.35 4e-7 0.45 0.6 1}
test fitx-6.6 {ekvfit: rel holds model/data - 1 per point} -body {
    set pts [synth {1.35 4e-7 0.45 0.6} {2.8}]
    lset pts 30 3 [expr {[lindex $pts 30 3] * 1.5}]
    set r [forgenum::ekvfit -points $pts -temp 25]
    list [llength [dict get $r rel]] [expr {[lindex [dict get $r rel] 30] < -0.2}] \
        [expr {abs([lindex [dict get $r rel] 30]) == [dict get $r max_abs_rel]}]
} -result {45 1 1}
test fitx-6.7 {ekvfit: no convergence within -maxiter is an error naming the iterations} -body {
    errcode {forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8}] -temp 25 -maxiter 1}
} -match regexp -result {^\{FORGE NUM NOCONVERGE\} \{forgenum::ekvfit: no convergence after 1 iterations \(limit 1\), cost \S+ over 45 points\}$}
test fitx-6.8 {ekvfit: a point that is not 5 numbers names it} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2} {0.6 1.8 0 1e-6} {0.7 1.8 0 1e-6 2} {0.8 1.8 0 1e-6 2}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: point 1 is not a list of 5 or 6 numbers {vgs vds vsb id wl ?weight?}: "0.6 1.8 0 1e-6"}}
test fitx-6.9 {ekvfit: a garbled element names its point and field} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2} {0.6 1.8 0 1e-6 2} {0.7 1.8 x 1e-6 2} {0.8 1.8 0 1e-6 2}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: point 2 element 2 (vsb) is not a finite number: "x"}}
test fitx-6.10 {ekvfit: a current that is not positive is an error} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2} {0.6 1.8 0 0 2} {0.7 1.8 0 1e-6 2} {0.8 1.8 0 1e-6 2}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: point 1 element 3 (id) must be greater than 0: "0"}}
test fitx-6.11 {ekvfit: fewer than 4 points} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: -points holds 1 points; four parameters need at least 4}}
test fitx-6.12 {ekvfit: -temp is required} -body {
    errcode {forgenum::ekvfit -points {}}
} -result {{FORGE NUM ARGS} {forgenum::ekvfit: -temp is required}}
test fitx-6.13 {ekvfit: unknown option lists the choices} -body {
    errcode {forgenum::ekvfit -bad 1}
} -result {{FORGE NUM OPTION} {forgenum::ekvfit: bad option "-bad": must be -points, -temp, -maxiter, -gmid, -start, or -hold}}
test fitx-6.14 {ekvfit: -maxiter must be a positive integer} -body {
    errcode {forgenum::ekvfit -points {} -temp 25 -maxiter 0}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: -maxiter must be a positive integer: "0"}}
test fitx-6.15 {ekvfit: odd argument count} -body {
    errcode {forgenum::ekvfit -points}
} -result {{FORGE NUM ARGS} {wrong # args: should be "forgenum::ekvfit -points ROWS -temp TEMP_C ?-gmid GROWS? ?-start PARAMS? ?-hold NAMES? ?-maxiter N?"}}
test fitx-6.16 {ekvfit: the initial guess comes from the data alone (same data, same start, same result)} -body {
    set pts [synth {1.35 4e-7 0.45 0.6} {2.8} {0} 0.01]
    set a [forgenum::ekvfit -points $pts -temp 25]
    set b [forgenum::ekvfit -points $pts -temp 25]
    list [expr {[dict get $a initial] eq [dict get $b initial]}] [expr {[pick $a] eq [pick $b]}]
} -result {1 1}

# ---------------------------------------------------------------- weights, -gmid, -start
# gmrows PARAMS WL ICMAX -> {id wl gmutid} rows made by eq. 19 (Gm UT/ID =
# gms/id / n) at the model's currents of the Vgs grid with IC below ICMAX
proc gmrows {params wl icmax} {
    set ut [forgenum::ekv ut 25]
    lassign $params n is vt l
    set out {}
    for {set i -8} {$i <= 36} {incr i} {
        set id [forgenum::ekv id [expr {$i * 0.05}] 0 $wl $n $is $vt $l $ut]
        set ic [expr {$id / ($is * $wl)}]
        if {$ic < $icmax} { lappend out [list $id $wl [expr {[forgenum::ekv gmsid $ic $l] / $n}]] }
    }
    return $out
}
# window PARAMS WL LO HI -> the Id points of synth with IC in LO..HI
proc window {params wl lo hi} {
    lassign $params n is
    set out {}
    foreach p [synth $params [list $wl]] {
        set ic [expr {[lindex $p 3] / ($is * $wl)}]
        if {$ic >= $lo && $ic <= $hi} { lappend out $p }
    }
    return $out
}
test fitx-7.1 {ekvfit -gmid: Id points of IC 0.1..100 and eq. 19 rows below IC 0.01 recover all four parameters} -body {
    set P {1.45 9e-7 0.67 0.35}
    set r [forgenum::ekvfit -points [window $P 2.8 0.1 100] -gmid [gmrows $P 2.8 0.01] -temp 25]
    concat [pick $r] [llength [dict get $r gmid_rel]] [expr {[llength [dict get $r rel]] == [llength [window $P 2.8 0.1 100]]}]
} -match rel6 -result [list 1.45 9e-7 0.67 0.35 [llength [gmrows {1.45 9e-7 0.67 0.35} 2.8 0.01]] 1]
test fitx-7.2 {ekvfit -gmid: a row's Gm UT/ID 25% high with weight 1e-6 leaves the fit and shows as gmid_rel -0.2} -body {
    set P {1.45 9e-7 0.67 0.35}
    set g [gmrows $P 2.8 0.01]
    lassign [lindex $g 3] id wl gu
    lset g 3 [list $id $wl [expr {$gu * 1.25}] 1e-6]
    set r [forgenum::ekvfit -points [window $P 2.8 0.1 100] -gmid $g -temp 25]
    concat [pick $r] [lindex [dict get $r gmid_rel] 3] [expr {abs([lindex [dict get $r gmid_rel] 2]) < 1e-6}]
} -match rel3 -result {1.45 9e-7 0.67 0.35 -0.2 1}
test fitx-7.3 {ekvfit: a point 50% high weighted 1e-6 does not move the fit; at weight 1 it does} -body {
    set P {1.35 4e-7 0.45 0.6}
    set pts [synth $P {2.8}]
    set bad [lreplace [lindex $pts 30] 3 3 [expr {[lindex $pts 30 3] * 1.5}]]
    set a [forgenum::ekvfit -points [lreplace $pts 30 30 [concat $bad 1e-6]] -temp 25]
    set b [forgenum::ekvfit -points [lreplace $pts 30 30 $bad] -temp 25]
    list [relmatch 1e-6 $P [pick $a]] [relmatch 1e-3 $P [pick $b]] [relmatch 1e-3 0.5 [expr {-[lindex [dict get $a rel] 30] / (1 + [lindex [dict get $a rel] 30])}]]
} -result {1 0 1}
test fitx-7.4 {ekvfit -start: the start is the initial guess returned and a start at the answer converges to it} -body {
    set P {1.35 4e-7 0.45 0.6}
    set r [forgenum::ekvfit -points [synth $P {2.8}] -temp 25 -start {n 1.35 ispec_sq 4e-7 vt0 0.45 lambda_ck 0.6}]
    concat [pick $r] [lmap k {n ispec_sq vt0 lambda_ck} {dict get $r initial $k}]
} -match rel6 -result {1.35 4e-7 0.45 0.6 1.35 4e-7 0.45 0.6}
test fitx-7.5 {ekvfit -start: a start off by 30% in n and Ispec_sq and 0.1 V in VT0 still finds the answer} -body {
    set P {1.45 9e-7 0.67 0.35}
    pick [forgenum::ekvfit -points [window $P 2.8 0.1 100] -gmid [gmrows $P 2.8 0.01] -temp 25 \
              -start {n 1.9 ispec_sq 1.2e-6 vt0 0.77 lambda_ck 0.1}]
} -match rel6 -result {1.45 9e-7 0.67 0.35}
test fitx-7.6 {ekvfit -start: a dict without lambda_ck is an error naming what it needs} -body {
    errcode {forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8}] -temp 25 -start {n 1.35 ispec_sq 4e-7 vt0 0.45}}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: -start is not a dict holding n ispec_sq vt0 lambda_ck: "n 1.35 ispec_sq 4e-7 vt0 0.45"}}
test fitx-7.7 {ekvfit -start: a negative Ispec_sq is an error} -body {
    errcode {forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8}] -temp 25 -start {n 1.35 ispec_sq -4e-7 vt0 0.45 lambda_ck 0.6}}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: -start ispec_sq must be greater than 0: "-4e-7"}}
test fitx-7.8 {ekvfit: a weight of 0 is an error naming the point and field} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2 1} {0.6 1.8 0 1e-6 2 0} {0.7 1.8 0 1e-6 2} {0.8 1.8 0 1e-6 2}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: point 1 element 5 (weight) must be greater than 0: "0"}}
test fitx-7.9 {ekvfit -gmid: a row that is not 3 or 4 numbers names it} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2}} -gmid {{1e-9 2 0.7} {1e-9 2}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: gmid row 1 is not a list of 3 or 4 numbers {id wl gmutid ?weight?}: "1e-9 2"}}
test fitx-7.10 {ekvfit -gmid: a Gm UT/ID that is not positive names its row and field} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2}} -gmid {{1e-9 2 0.7} {1e-9 2 -0.1} {1e-10 2 0.7}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: gmid row 1 element 2 (gmutid) must be greater than 0: "-0.1"}}
test fitx-7.11 {ekvfit -gmid: no Id point (VT0 undetermined) is an error} -body {
    errcode {forgenum::ekvfit -points {} -gmid {{1e-9 2 0.7} {2e-9 2 0.7} {3e-9 2 0.7} {4e-9 2 0.7}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: -points holds no point; VT0 needs at least one}}
test fitx-7.12 {ekvfit -gmid: fewer than 4 rows of both kinds together} -body {
    errcode {forgenum::ekvfit -points {{0.5 1.8 0 1e-6 2}} -gmid {{1e-9 2 0.7} {2e-9 2 0.7}} -temp 25}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: -points and -gmid hold 1 + 2 rows; four parameters need at least 4}}
test fitx-7.13 {ekvfit -gmid: 4 rows of both kinds together are enough to run} -body {
    set P {1.45 9e-7 0.67 0.35}
    set g [lrange [gmrows $P 2.8 0.01] end-1 end]
    set w [lrange [window $P 2.8 0.1 100] 0 1]
    dict get [forgenum::ekvfit -points $w -gmid $g -temp 25 -start {n 1.45 ispec_sq 9e-7 vt0 0.67 lambda_ck 0.35}] converged
} -result 1

test fitx-7.14 {ekvfit -hold: n and lambda_ck held at their start, Ispec_sq and VT0 found from a start 30% and 0.1 V off} -body {
    set P {1.45 9e-7 0.67 0.35}
    set r [forgenum::ekvfit -points [window $P 2.8 0.1 100] -gmid [gmrows $P 2.8 0.01] -temp 25 \
               -start {n 1.45 ispec_sq 1.2e-6 vt0 0.77 lambda_ck 0.35} -hold {n lambda_ck}]
    pick $r
} -match rel6 -result {1.45 9e-7 0.67 0.35}
test fitx-7.15 {ekvfit -hold: a held n off by 10% stays there exactly while the rest moves} -body {
    set P {1.45 9e-7 0.67 0.35}
    set r [forgenum::ekvfit -points [window $P 2.8 0.1 100] -temp 25 \
               -start {n 1.595 ispec_sq 9e-7 vt0 0.67 lambda_ck 0.35} -hold n]
    list [dict get $r n] [expr {[dict get $r vt0] != 0.67}]
} -result {1.595 1}
test fitx-7.16 {ekvfit -hold: needs -start} -body {
    errcode {forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8}] -temp 25 -hold n}
} -result {{FORGE NUM ARGS} {forgenum::ekvfit: -hold needs -start (the values held)}}
test fitx-7.17 {ekvfit -hold: an unknown name lists the parameters} -body {
    errcode {forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8}] -temp 25 -start {n 1.35 ispec_sq 4e-7 vt0 0.45 lambda_ck 0.6} -hold {n theta}}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit -hold: bad parameter "theta": must be n, ispec_sq, vt0, or lambda_ck}}
test fitx-7.18 {ekvfit -hold: holding all four leaves nothing to fit} -body {
    errcode {forgenum::ekvfit -points [synth {1.35 4e-7 0.45 0.6} {2.8}] -temp 25 -start {n 1.35 ispec_sq 4e-7 vt0 0.45 lambda_ck 0.6} -hold {n ispec_sq vt0 lambda_ck}}
} -result {{FORGE NUM VALUE} {forgenum::ekvfit: -hold leaves no parameter to fit}}
test fitx-7.19 {ekvfit -hold: two free parameters need 2 points, 1 is too few} -body {
    list [errcode {forgenum::ekvfit -points {{0.9 1.8 0 1e-5 2.8}} -temp 25 -start {n 1.35 ispec_sq 4e-7 vt0 0.45 lambda_ck 0.6} -hold {n lambda_ck}}] \
        [dict get [forgenum::ekvfit -points [lrange [synth {1.35 4e-7 0.45 0.6} {2.8}] 30 31] -temp 25 -start {n 1.35 ispec_sq 5e-7 vt0 0.5 lambda_ck 0.6} -hold {n lambda_ck}] converged]
} -result {{{FORGE NUM VALUE} {forgenum::ekvfit: -points holds 1 points; 2 free parameters need at least 2}} 1}

cleanupTests

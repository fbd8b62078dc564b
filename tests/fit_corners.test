# The charge-based fit away from tt 25 C (the specification, sections 3.2,
# 4.3, 5.3, 10), on the project's own sweeps of a fixed sample of devices at
# ss 100 C and ff -40 C: the same method holds where the kit's model lets it,
# and a fit that stops at a bound or does not converge is a failed fit with
# its reason, never a result. The plateau of the weak-inversion check is
# compared with an independent simulation (operating points of the source
# current, tests/cases/fit/plateau_direct.sp). ngspice: 8 sweeps and their
# devparam runs, about a minute on 2 cores.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require forge::fit
package require forge::devparam
package require forge::ngspice
package require forge::kit
::tcltest::configure {*}$argv
set build [expr {[info exists env(FORGE_BUILD)] ? $env(FORGE_BUILD) : [file join $top build]}]
set out [file join $build fit-corners]
file mkdir $out

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
set snfet sky130_fd_pr__special_nfet_01v8
set sample {
    ss 100 {{sky130_fd_pr__nfet_01v8 0.42 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}
            {sky130_fd_pr__pfet_01v8_hvt 0.42 1} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.5}}
    ff -40 {{sky130_fd_pr__nfet_01v8 0.42 0.15} {sky130_fd_pr__special_nfet_01v8 0.36 0.15}
            {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15} {sky130_fd_pr__nfet_01v8 0.42 0.5}}
}
# the sweeps, the ngspice values and the fits of each corner, once
foreach {corner temp devs} $sample {
    set tabs($corner) [forge::table::sweep $devs $corner $temp $out]
    set dp($corner) [forge::devparam::measure $devs $corner $temp $out]
    set res($corner) [forge::fit::run $tabs($corner) [file join $out fit-$corner] $dp($corner)]
}

# Fit CORNER MODEL L -> the fit dict of that group
proc Fit {corner model l} {
    foreach f [dict get $::res($corner) fits] {
        if {[dict get $f model] eq $model && abs([dict get $f l_um] - $l) < 1e-9} { return $f }
    }
    return -code error "no fit of $model L $l at $corner"
}
# Row CORNER NAME -> {measured limit verdict detail} of a check row
proc Row {corner name} {
    set r [lsearch -inline -index 0 [dict get $::res($corner) checks] $name]
    if {$r eq ""} { return -code error "no row $name at $corner" }
    return [lrange $r 1 end]
}

test fc-1.1 {ss 100 C: nfet_01v8 L 0.15 converges inside the fitter's bounds and meets the Id limit} -body {
    set f [Fit ss $nfet 0.15]
    lassign [Row ss fit_id:$nfet:l0.15:ss:100] m lim v
    list [dict get $f failed] $v [expr {abs($m) <= $lim}] [expr {[dict get $f n] > 1.1 && [dict get $f n] < 3}] \
        [expr {[dict get $f lambda_ck] > 0.05 && [dict get $f lambda_ck] < 10}]
} -result {{} PASS 1 1 1}
test fc-1.2 {ss 100 C: pfet_01v8_hvt L 1.0 converges with lambda_ck away from its bound 0 (from the profile start; from the round-0 fit it stops at 0) and meets the Id limit within 2%} -body {
    set f [Fit ss $pfet 1.0]
    lassign [Row ss fit_id:$pfet:l1.00:ss:100] m lim v
    list [dict get $f failed] $v [expr {abs($m) < 0.02}] [expr {[dict get $f lambda_ck] > 0.1}]
} -result {{} PASS 1 1}
test fc-1.3 {ss 100 C: pfet_01v8_hvt L 0.5, a bin BSIM4's parameter check refuses: a failed fit (lambda_ck at its bound 0), no weak-inversion plateau, the kit's check named on its rows} -body {
    set f [Fit ss $pfet 0.50]
    lassign [Row ss fit_id:$pfet:l0.50:ss:100] m lim v detail
    lassign [Row ss weak_gmid:$pfet:l0.50:ss:100] wm wlim wv wdetail
    list [dict get $f failed] $v $wv $wm [string match "*no 3 consecutive swept points below IC 0.01*" $wdetail] \
        [string match "*BSIM4's parameter check refuses bin *Dsub*Pclm*" $detail] \
        [string match "*BSIM4's parameter check refuses bin *" $wdetail]
} -result {{lambda_ck stopped at its lower bound 0 (0)} FAIL FAIL none 1 1 1}
test fc-2.1 {ff -40 C: nfet_01v8 and special_nfet_01v8 at L 0.15 do not converge: failed fits whose reason is eq. 15's velocity-saturated limit (the cost falls with lambda_ck held at 1, 10, 100, 1000); their rows fail with the error at the last parameters} -body {
    set got {}
    foreach {model l w} [list $nfet 0.15 0.42 $snfet 0.15 0.36] {
        set f [Fit ff $model $l]
        lassign [Row ff fit_id:$model:l0.15:ff:-40] m lim v detail
        lappend got [string match "no convergence (*); with lambda_ck held the cost falls throughout (*): the points follow eq. 15's velocity-saturated limit, where Ispec_sq and lambda_ck are not told apart" [dict get $f failed]] \
            $v [string is double -strict $m] [string match "*W $w: failed fit: no convergence*" $detail]
    }
    set got
} -result {1 FAIL 1 1 1 FAIL 1 1}
test fc-2.2 {ff -40 C: pfet_01v8_hvt L 0.15 and nfet_01v8 L 0.5 converge and meet the Id limit} -body {
    set got {}
    foreach {model l} [list $pfet 0.15 $nfet 0.50] {
        lassign [Row ff fit_id:$model:l[format %.2f $l]:ff:-40] m lim v
        lappend got [dict get [Fit ff $model $l] failed] $v
    }
    set got
} -result {{} PASS {} PASS}
test fc-2.3 {no fit row of either corner passes on a failed fit} -body {
    set bad {}
    foreach c {ss ff} {
        foreach f [dict get $res($c) fits] {
            if {[dict get $f failed] eq ""} continue
            set name fit_id:[dict get $f model]:l[forge::fit::Um [dict get $f l_um]]:[dict get $f corner]:[dict get $f temp_c]
            if {[lindex [Row $c $name] 2] ne "FAIL"} { lappend bad $name }
        }
    }
    set bad
} -result {}

# --- the plateau against an independent simulation ---------------------------
# Direct CORNER TEMP MODEL W L VGS -> Gm UT/ID of the source current at each of
# VGS (n-type sign), by central differences of ln ich over +-10 mV, from
# operating points of the kit's model library loaded with its section
proc Direct {corner temp model w l vgs} {
    set pol [forge::table::polarity $model]
    set s [expr {$pol eq "p" ? -1.0 : 1.0}]
    set h 0.01
    set vl {}
    foreach v $vgs { lappend vl [expr {$s * ($v - $h)}] [expr {$s * ($v + $h)}] }
    set f [open [file join $::top tests cases fit plateau_direct.sp]]; set t [read $f]; close $f
    set deck [string map [list @LIB@ [forge::kit::model_lib] @CORNER@ $corner @TEMP@ $temp \
        @MODEL@ $model @W_UM@ $w @L_UM@ $l @VDS@ [expr {$s * [forge::spec::vdd $corner]}] \
        @N@ [llength $vl] @VG_LIST@ $vl] $t]
    set dir [forge::ngspice::prepare [file join $::out runs] $deck -label "plateau direct $model $corner $temp" \
        -values direct.txt]
    forge::ngspice::run_many [list $dir]
    forge::ngspice::check $dir
    set is [dict get [forge::table::ReadColumns [file join $dir direct.txt]] is_v]
    set ut [forgenum::ekv ut $temp]
    set out {}
    foreach {a b} $is {
        # ich = -s is; its ratio is that of is
        lappend out [expr {(log($b / $a)) / (2 * $h) * $ut}]
    }
    return $out
}
test fc-3.1 {the plateau's Gm UT/ID (the tables' gmis at the plateau's points) agrees with central differences of the source current from operating points within 1% at each point, at ss 100 C (nfet L 0.15) and ff -40 C (pfet L 0.15)} -body {
    set agree {}
    foreach {corner temp model l} [list ss 100 $nfet 0.15 ff -40 $pfet 0.15] {
        set f [Fit $corner $model $l]
        set pl [dict get $f plateau [dict get $f reference_w]]
        set vg [lmap p [dict get $pl points] {lindex $p 0}]
        set d [Direct $corner $temp $model [dict get $f reference_w] $l $vg]
        foreach p [dict get $pl points] g $d {
            lappend agree [expr {abs([lindex $p 2] / $g - 1) < 0.01}]
        }
        lappend agree [dict get $pl found]
    }
    set agree
} -result {1 1 1 1 1 1 1 1}

cleanupTests

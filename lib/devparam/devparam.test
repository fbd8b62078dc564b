# Tests of forge::devparam: the BSIM4 binning and temperature arithmetic on
# made-up numbers, the reading of ngspice's output (fixtures the project
# wrote, tests/cases/devparam), real ngspice runs of sky130A devices with
# the independent altermod check, planted bugs in a copy of the code, BSIM4's
# parameter check of a bin it refuses, and the command.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::devparam
package require forge::main

set cases [file join $top tests cases devparam]
set out [file join [temporaryDirectory] devparam-out]

# floats: relative tolerance 1e-12 for the arithmetic on made-up numbers
proc closeTo {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > max(1e-12 * abs($e), 1e-300)} { return 0 }
    }
    return 1
}
customMatch close closeTo
# relative 1e-6 for figures of the real ngspice runs against the values
# measured when this file was written (ngspice 45, sky130A as installed)
proc closeTo6 {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * abs($e)} { return 0 }
    }
    return 1
}
customMatch close6 closeTo6

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f; return $path }

# --- binning ------------------------------------------------------------
# Leff 0.1 um, Weff 0.4 um; each term alone gives its own value
test devparam-1.1 {binned: the L term alone is PL / Leff (SI units)} -body {
    forge::devparam::binned 0 3e-7 0 0 1e-7 4e-7 2
} -match close -result 3.0
test devparam-1.2 {binned: the W term alone is PW / Weff} -body {
    forge::devparam::binned 0 0 5e-7 0 1e-7 4e-7 2
} -match close -result 1.25
test devparam-1.3 {binned: the P term alone is PP / (Leff Weff)} -body {
    forge::devparam::binned 0 0 0 7e-14 1e-7 4e-7 2
} -match close -result 1.75
test devparam-1.4 {binned: P0 and the three terms add} -body {
    forge::devparam::binned 2 3e-7 5e-7 7e-14 1e-7 4e-7 2
} -match close -result 8.0
test devparam-1.5 {binned: Leff and Weff are not swappable (a device 0.4 um long, 0.1 um wide)} -body {
    forge::devparam::binned 2 3e-7 5e-7 7e-14 4e-7 1e-7 2
} -match close -result 9.5
test devparam-1.6 {binned: BINUNIT 1 bins in micrometres, the same terms under BINUNIT 2 in metres} -body {
    list [forge::devparam::binned 2 0.3 0.5 0.07 1e-7 4e-7 1] \
        [forge::devparam::binned 2 0.3 0.5 0.07 1e-7 4e-7 2]
} -match close -result {8.0 1750004250002.0002}
test devparam-1.7 {binned: BINUNIT 0 bins in metres as 2 does} -body {
    forge::devparam::binned 2 3e-7 5e-7 7e-14 1e-7 4e-7 0
} -match close -result 8.0
test devparam-1.8 {binned: a BINUNIT that is not an integer is named} -body {
    forge::devparam::binned 2 3e-7 5e-7 7e-14 1e-7 4e-7 1.5
} -returnCodes error -result {binunit 1.5 is not an integer; expected 1 (micrometres) or another integer (metres)}
test devparam-1.9 {binned: a term that is not a number is named} -body {
    forge::devparam::binned 2 3e-7 x 7e-14 1e-7 4e-7 2
} -returnCodes error -result {PW "x" is not a finite number}
test devparam-1.10 {binned: Leff 0 is named} -body {
    catch {forge::devparam::binned 2 3e-7 5e-7 7e-14 0 4e-7 2} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{Leff 0 m is not above 0} {FORGE DEVPARAM VALUE}}

# --- temperature ----------------------------------------------------------
# Tnom 300 K, T 350 K (76.85 C): T/Tnom = 7/6
test devparam-1.11 {at_temp: u0 (T/Tnom)^ute and vsat - at (T/Tnom - 1)} -body {
    set r [forge::devparam::at_temp 0.03 2e5 -1.5 4e4 300 76.85 0]
    list [dict get $r u0_t] [dict get $r vsat_t]
} -match close -result {0.023806802565579894 193333.33333333334}
test devparam-1.12 {at_temp: T and Tnom are not swappable (Tnom 350 K, T 300 K gives other values)} -body {
    set r [forge::devparam::at_temp 0.03 2e5 -1.5 4e4 350 26.85 0]
    list [dict get $r u0_t] [dict get $r vsat_t]
} -match close -result {0.03780432074071252 205714.2857142857}
test devparam-1.13 {at_temp: at T = Tnom both are the binned values} -body {
    set r [forge::devparam::at_temp 0.03 2e5 -1.5 4e4 300 26.85 0]
    list [dict get $r u0_t] [dict get $r vsat_t]
} -match close -result {0.03 2e5}
test devparam-1.14 {at_temp: a TEMPMOD other than 0 is not covered and named} -body {
    catch {forge::devparam::at_temp 0.03 2e5 -1.5 4e4 300 76.85 1} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{tempmod 1 is not covered; expected 0 (u0 (T/Tnom)^ute, vsat - at (T/Tnom - 1))} {FORGE DEVPARAM MODEL}}
test devparam-1.15 {u0_si: a u0 above 1 is in cm2/Vs; up scales by 1 - up exp(-Leff/lp)} -body {
    list [forge::devparam::u0_si 350 0 1 1e-7] [forge::devparam::u0_si 0.035 0.2 1e-7 1e-7] \
        [forge::devparam::u0_si 0.035 0 0 1e-7]
} -match close -result {0.035 0.03242484391179991 0.035}
test devparam-1.16 {u0_si: up with lp 0 is named} -body {
    forge::devparam::u0_si 0.035 0.2 0 1e-7
} -returnCodes error -result {lp 0 is not above 0 (up is 0.2)}
test devparam-1.17 {ut and lambda_c = 2 u0 UT / (vsat Leff) at 25 C} -body {
    list [forge::devparam::ut 25] [forge::devparam::lambda_c 0.03 1e5 1e-7 25]
} -match close -result {0.025692579120652998 0.154155474723918}
test devparam-1.18 {lambda_c: vsat and Leff are not swappable with u0 (each named when not above 0)} -body {
    list [catch {forge::devparam::lambda_c 0.03 -1e5 1e-7 25} m1] $m1 \
        [catch {forge::devparam::lambda_c 0.03 1e5 0 25} m2] $m2
} -result {1 {vsat -1e5 is not above 0} 1 {Leff 0 is not above 0}}

# --- the bin's bounds -------------------------------------------------------
test devparam-1.19 {in_bin: L and W inside the bin} -body {
    forge::devparam::in_bin 1.5e-7 4.2e-7 1.5e-7 1.8e-7 4.2e-7 5.5e-7
} -result 1
test devparam-1.20 {in_bin: lmin and lmax swapped is named} -body {
    forge::devparam::in_bin 1.5e-7 4.2e-7 1.8e-7 1.5e-7 4.2e-7 5.5e-7
} -returnCodes error -result {the bin's lmin 1.8e-7 m exceeds its lmax 1.5e-7 m}
test devparam-1.21 {in_bin: wmin and wmax swapped is named} -body {
    forge::devparam::in_bin 1.5e-7 4.2e-7 1.5e-7 1.8e-7 5.5e-7 4.2e-7
} -returnCodes error -result {the bin's wmin 5.5e-7 m exceeds its wmax 4.2e-7 m}
test devparam-1.22 {in_bin: an L beyond lmax is named} -body {
    forge::devparam::in_bin 2e-7 4.2e-7 1.5e-7 1.8e-7 4.2e-7 5.5e-7
} -returnCodes error -result {L 2e-7 m lies outside the bin's lmin..lmax 1.5e-7..1.8e-7 m}

# --- reading ngspice's output ------------------------------------------
test devparam-2.1 {read_values: the params fixture, by printed name} -body {
    set v [forge::devparam::read_values [file join $cases params.txt]]
    list [dict size $v] [dict get $v {@m.x1.msky130_fd_pr__nfet_01v8[leff]}] \
        [dict get $v {@x1:nshort_model.7[pvsat]}]
} -match close -result {50 1.2e-7 4.8e-10}
test devparam-2.2 {read_values: a garbled line is named with its line} -body {
    set t [string map {{[weff] = } {[weff] : }} [slurp [file join $cases params.txt]]]
    forge::devparam::read_values [spit [file join [temporaryDirectory] garbled.txt] $t]
} -cleanup {
    file delete [file join [temporaryDirectory] garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 12: "@m.x1.msky130_fd_pr__nfet_01v8\[weff\] : 3.99999999999999982e-07" is not a "NAME = VALUE" line of ngspice's print}
test devparam-2.3 {read_values: a value that is not a number is named} -body {
    set t [regsub {(\[u0\] = )\S+} [slurp [file join $cases params.txt]] {\1nan}]
    forge::devparam::read_values [spit [file join [temporaryDirectory] nan.txt] $t]
} -cleanup {
    file delete [file join [temporaryDirectory] nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 14: the value of @x1:nshort_model.7\[u0\] "nan" is not a finite number}
test devparam-2.4 {read_values: a file without the first line is named} -body {
    set t [join [lrange [split [slurp [file join $cases params.txt]] \n] 1 end] \n]
    forge::devparam::read_values [spit [file join [temporaryDirectory] nohead.txt] $t]
} -cleanup {
    file delete [file join [temporaryDirectory] nohead.txt]
} -returnCodes error -match glob -result {*nohead.txt line 1: "@m.x1.msky130_fd_pr__nfet_01v8\[l\] = *"; expected "forge-inversion devparam values"}
test devparam-2.5 {raw_values: a value ngspice did not print is named with the device} -body {
    set t [regsub -line {^@x1:nshort_model.7\[lat\] = .*\n} [slurp [file join $cases params.txt]] {}]
    set path [spit [file join [temporaryDirectory] nolat.txt] $t]
    catch {forge::devparam::raw_values [forge::devparam::read_values $path] \
               m.x1.msky130_fd_pr__nfet_01v8 x1:nshort_model.7 {made-up device} $path} msg opts
    list [string map [list $path PATH] $msg] [dict get $opts -errorcode]
} -cleanup {
    file delete [file join [temporaryDirectory] nolat.txt]
} -result {{devparam: made-up device: ngspice printed no value of @x1:nshort_model.7[lat] in PATH} {FORGE DEVPARAM VALUE}}
test devparam-2.6 {figures: the fixture binned (u0 0.0525, vsat 1.6e5, ua 2e-9) and at 86.85 C (T/Tnom 1.2)} -body {
    set path [file join $cases params.txt]
    set raw [forge::devparam::raw_values [forge::devparam::read_values $path] \
                 m.x1.msky130_fd_pr__nfet_01v8 x1:nshort_model.7 fixture $path]
    set f [forge::devparam::figures fixture $raw 86.85]
    lmap k {u0 vsat ute at ua u0_t vsat_t ut lambda_c} {dict get $f $k}
} -match close -result {0.0525 160000.0 -1.0 30000.0 2e-9 0.04375 154000.0 0.0310223997432 0.14688636242045455}
test devparam-2.7 {figures: values the formulas do not cover are named with the device} -body {
    set path [file join $cases params.txt]
    set raw [forge::devparam::raw_values [forge::devparam::read_values $path] \
                 m.x1.msky130_fd_pr__nfet_01v8 x1:nshort_model.7 fixture $path]
    set msgs {}
    foreach {k v} {mulu0 1.1 wpemod 1 mobmod 3 tempmod 2 binunit 0.5 lmax 1.4e-7} {
        catch {forge::devparam::figures fixture [dict replace $raw $k $v] 25} msg
        lappend msgs $msg
    }
    catch {forge::devparam::figures fixture [dict replace $raw sa 1e-6 sb 2e-6] 25} msg
    lappend msgs $msg
    join $msgs \n
} -result {devparam: fixture: mulu0 1.1 is not covered; expected 1
devparam: fixture: wpemod 1 is not covered; expected 0 (no well proximity effect)
devparam: fixture: mobmod 3 is not covered; expected 0, 1 or 2 (BSIM4.5's, each with u0(T) as its low-field mobility)
devparam: fixture: tempmod 2 is not covered; expected 0 (u0 (T/Tnom)^ute, vsat - at (T/Tnom - 1))
devparam: fixture: binunit 0.5 is not an integer; expected 1 (micrometres) or another integer (metres)
devparam: fixture: the bin's lmin 1.49999999999999993e-07 m exceeds its lmax 1.4e-7 m
devparam: fixture: stress inputs sa 1e-6 and sb 2e-6 are not covered; expected sa or sb 0 (no stress effect)}
test devparam-2.8 {read_probe: instance, whole bin name, BSIM4 code and version} -body {
    forge::devparam::read_probe [file join $cases probe.txt]
} -result {instance m.x1.msky130_fd_pr__nfet_01v8 bin x1:nshort_model.7 code BSIM4v5 version 4.5}
test devparam-2.9 {read_probe: a listing without the "model =" line is named} -body {
    set t [regsub -line {^\s*model\s+=.*\n} [slurp [file join $cases probe.txt]] {}]
    forge::devparam::read_probe [spit [file join [temporaryDirectory] probe-nobin.txt] $t]
} -cleanup {
    file delete [file join [temporaryDirectory] probe-nobin.txt]
} -returnCodes error -match glob -result {*probe-nobin.txt names no bin of the device (expected the listing of "show INST : l" with altshow and "showmod INST : version")}
test devparam-2.10 {read_probe: a bin that is not BSIM4 is named} -body {
    set t [string map {BSIM4v5 BSIM3v32} [slurp [file join $cases probe.txt]]]
    forge::devparam::read_probe [spit [file join [temporaryDirectory] probe-b3.txt] $t]
} -cleanup {
    file delete [file join [temporaryDirectory] probe-b3.txt]
} -returnCodes error -match glob -result {*probe-b3.txt: the bin x1:nshort_model.7 is a BSIM3v32 model; expected a BSIM4 one}
test devparam-2.11 {read_modcheck: a refused bin, its model and its Fatal and Warning lines} -body {
    forge::devparam::read_modcheck [file join $cases refused.ngspice.out]
} -result {verdict refused bin x1:phighvt_model.3 messages {{Fatal: Dsub = -0.1 is negative.} {Fatal: Pclm = -0.2 is not positive.} {Warning: Pdibl2 = -0.0003 is negative.}}}
test devparam-2.12 {read_modcheck: a bin passed with a warning} -body {
    forge::devparam::read_modcheck [file join $cases passed.ngspice.out]
} -result {verdict passed bin {} messages {{Warning: Eta0 = -0.03 is negative.}}}
test devparam-2.13 {read_modcheck: a refusal without a Fatal line is an error} -body {
    set t [regsub -all -line {^Fatal: .*\n} [slurp [file join $cases refused.ngspice.out]] {}]
    forge::devparam::read_modcheck [spit [file join [temporaryDirectory] refused-nofatal.log] $t]
} -cleanup {
    file delete [file join [temporaryDirectory] refused-nofatal.log]
} -returnCodes error -match glob -result {*refused-nofatal.log: BSIM4's parameter check refused the bin x1:phighvt_model.3 but no "Fatal:" line names why}
test devparam-2.14 {read_values and read_modcheck: a missing file is named} -body {
    list [catch {forge::devparam::read_values [file join $cases nosuch.txt]} m1] \
        [string match {ngspice output "*nosuch.txt" is missing} $m1] \
        [catch {forge::devparam::read_modcheck [file join $cases nosuch.log]} m2] \
        [string match {ngspice left no log "*nosuch.log"} $m2]
} -result {1 1 1 1}

# --- real ngspice runs ------------------------------------------------------
# Measured when this file was written (ngspice 45, sky130A, tt, 25 C):
# nfet_01v8 W 0.42 L 0.15: bin x1:nshort_model.48, Leff 1.26136e-07 m,
# u0(T) 0.032070141122719067 m2/Vs, vsat(T) 194205.50105046906 m/s,
# lambda_c 0.06727256502547466.
set nfet {sky130_fd_pr__nfet_01v8 0.42 0.15}
set t0 [clock milliseconds]
set tt [forge::devparam::measure [list $nfet] tt 25 $out]
set r [dict get $tt $nfet]
test devparam-3.1 {nfet_01v8 W 0.42 L 0.15 tt 25 C: bin and Leff ngspice reports} -body {
    list [dict get $r bin] [dict get $r code] [dict get $r version] [dict get $r vgs] [dict get $r vds]
} -result {x1:nshort_model.48 BSIM4v5 4.5 1.8 1.8}
test devparam-3.2 {nfet_01v8 W 0.42 L 0.15 tt 25 C: Leff, Weff, u0(T), vsat(T), lambda_c within 1e-6 of the measured} -body {
    lmap k {leff weff u0_t vsat_t lambda_c} {dict get $r $k}
} -match close6 -result {1.26136e-07 3.76282e-07 0.032070141122719067 194205.50105046906 0.06727256502547466}
test devparam-3.3 {nfet_01v8: lambda_c is 2 u0(T) UT / (vsat(T) Leff) of the reported values} -body {
    expr {2 * [dict get $r u0_t] * 8.617333262e-5 * 298.15 / ([dict get $r vsat_t] * [dict get $r leff]) / [dict get $r lambda_c]}
} -match close -result 1.0
test devparam-3.4 {nfet_01v8: the independent altermod check: the same current to 1e-6; u0 x 2 and vsat x 2 move it by over 20%} -body {
    set c [dict get $r check]
    list [dict get $c verdict] [expr {[dict get $c flat_err] <= 1e-6}] \
        [expr {[dict get $c u0x2_moved] > 0.2}] [expr {[dict get $c vsatx2_moved] > 0.2}] \
        [expr {[dict get $c id_kit] == [dict get $r id]}]
} -result {agrees 1 1 1 1}
test devparam-3.5 {nfet_01v8: BSIM4's check passes the bin without a message} -body {
    dict get $r modcheck
} -result {verdict passed messages {}}
test devparam-3.6 {measure again: every run is cached by its deck hash} -body {
    set n $forge::ngspice::started
    set again [forge::devparam::measure [list $nfet] tt 25 $out]
    list [expr {$forge::ngspice::started - $n}] \
        [expr {[dict get $again $nfet lambda_c] == [dict get $r lambda_c]}]
} -result {0 1}

# Planted bugs: a copy of the code with one error, loaded into its own
# interpreter; the altered run must disagree.
proc planted {from to} {
    set src [slurp [file join $::top lib devparam devparam.tcl]]
    if {[string first $from $src] < 0} { error "the planted bug's text \"$from\" is not in devparam.tcl" }
    set path [spit [file join [temporaryDirectory] devparam-planted.tcl] [string map [list $from $to] $src]]
    set i [interp create]
    $i eval [list set auto_path $::auto_path]
    $i eval {package require forge::devparam}
    $i eval [list source $path]
    set rc [catch {$i eval [list forge::devparam::measure [list $::nfet] tt 25 $::out]} res opts]
    interp delete $i
    file delete $path
    if {$rc} { return -options $opts $res }
    return [dict get $res $::nfet check]
}
test devparam-4.1 {planted bug: Tnom/T in place of T/Tnom in u0(T) is caught by the altered run} -body {
    set c [planted {pow($r, $ute)} {pow(1.0 / $r, $ute)}]
    list [dict get $c verdict] [expr {[dict get $c flat_err] > 1e-3}]
} -result {disagrees 1}
test devparam-4.2 {planted bug: BINUNIT ignored (micrometre units for binunit 2) is caught by the altered run} -body {
    set c [planted {set s [expr {$binunit == 1 ? 1e-6 : 1.0}]} {set s 1e-6}]
    list [dict get $c verdict] [expr {[dict get $c flat_err] > 1e-3}]
} -result {disagrees 1}
test devparam-4.3 {planted bug: Inv_L and Inv_W swapped in the binning gives a negative u0, an error} -body {
    catch {planted {$pl * $s / $leff + $pw * $s / $weff} {$pl * $s / $weff + $pw * $s / $leff}} msg
    string match {devparam: sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 at tt 25 C: u0 -0.108* m2/Vs and vsat(T) * m/s must be above 0} $msg
} -result 1

# The bin BSIM4's check refuses: pfet_01v8_hvt W 0.42 L 0.5 at ss. With the
# project's .spiceinit (ngbehavior=hsa) ngspice 45 gives L 0.5 bin
# x1:phighvt_model.45 (lmin 0.5 um). Measured at 100 C: lambda_c 0.00520458
# (check off).
set pfet {sky130_fd_pr__pfet_01v8_hvt 0.42 0.5}
set ss [forge::devparam::measure [list $pfet] ss 100 $out]
set p [dict get $ss $pfet]
test devparam-5.1 {pfet_01v8_hvt W 0.42 L 0.5 ss: BSIM4's check refuses the bin: Dsub and Pclm} -body {
    set m [dict get $p modcheck]
    list [dict get $p bin] [dict get $m verdict] \
        [lsearch -all -inline -glob [dict get $m messages] {Fatal: *}]
} -result {x1:phighvt_model.45 refused {{Fatal: Dsub = -0.0586198 is negative.} {Fatal: Pclm = -0.145303 is not positive.}}}
test devparam-5.2 {pfet_01v8_hvt ss: the check's Warning lines are kept} -body {
    lsearch -all -inline -glob [dict get $p modcheck messages] {Warning: *}
} -result {{Warning: A2 = 1.1991 is larger than 1. A2 is set to 1 and A1 is set to 0.} {Warning: Pscbe2 = -2.49853e-08 is not positive.} {Warning: Pdibl2 = -0.000340201 is negative.}}
test devparam-5.3 {pfet_01v8_hvt ss 100 C: its values measured with the check off (supply -1.6 V), checked by altermod} -body {
    list [dict get $p vgs] [dict get $p check verdict] [expr {abs([dict get $p id]) > 1e-6}]
} -result {-1.6 agrees 1}
test devparam-5.4 {pfet_01v8_hvt ss 100 C: lambda_c and Leff within 1e-6 of the measured} -body {
    list [dict get $p lambda_c] [dict get $p leff]
} -match close6 -result {0.0052045829 5.3452e-07}

# --- the command ------------------------------------------------------------
test devparam-6.1 {devparam: one line per device of dfxtp_1 and the fits' lengths, each checked} -body {
    set text [forge::cli::dispatch [list devparam -out $out]]
    set lines [split $text \n]
    set n [llength [lsearch -all $lines {sky130_fd_pr__* altermod agrees * modcheck passed*}]]
    set l [lsearch -inline $lines {sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 *}]
    list [llength $lines] $n [string match "* bin x1:nshort_model.48 leff 1.26136e-07 u0_t 0.0320701 vsat_t 194206 lambda_c 0.0672726 altermod agrees *" $l] \
        [string match "devparam: 20 device(s) of dfxtp_1 at tt 25 C; every figure in *devparam_tt_25.tsv" [lindex $lines end]]
} -result {21 20 1 1}
test devparam-6.2 {devparam: the TSV holds a row a device with its lambda_c} -body {
    set rows [split [string trim [slurp [file join $out devparam devparam_tt_25.tsv]]] \n]
    set head [split [lindex $rows 0] \t]
    set row [split [lsearch -inline $rows "sky130_fd_pr__nfet_01v8\t0.42\t0.15\t*"] \t]
    list [llength $rows] [lindex $row [lsearch $head lambda_c]] [lindex $row [lsearch $head check_verdict]]
} -match glob -result {21 0.0672725650254* agrees}
test devparam-6.3 {devparam: a corner the library lacks is named} -body {
    forge::cli::dispatch [list devparam -out $out -corner nokit]
} -returnCodes error -match glob -result {devparam: corner "nokit" is not a section of *; expected one of tt, *}
test devparam-6.4 {devparam: help is registered} -body {
    lindex [split [forge::cli::help devparam] \n] 0
} -result {devparam -out DIR ?-cells LIST? ?-corner SECTION? ?-temp C?}
test devparam-6.5 {measure: a device that is not a transistor is named} -body {
    forge::devparam::measure {{sky130_fd_pr__res_generic_nd 1 1}} tt 25 $out
} -returnCodes error -result {model "sky130_fd_pr__res_generic_nd" is neither an nfet nor a pfet}
test devparam-6.6 {this file's ngspice work stays under a minute} -body {
    expr {([clock milliseconds] - $t0) < 60000}
} -result 1

file delete -force $out
cleanupTests

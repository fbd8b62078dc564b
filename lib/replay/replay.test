# Tests of forge::replay: reading ngspice's measurements, the threshold and
# ramp arithmetic, the deck, the replay-vs-transistor-level gate (5.2), the
# kit-median gate and its class-bound rule (5.4, 5.5), and one real
# transistor-level ngspice run of dfxtp_1 at one point.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::replay

set cases [file join $top tests cases replay]
set kitlib [forge::kit::liberty_file sky130_fd_sc_hd__tt_025C_1v80]
set tiny [file join $cases tiny.lib]
if {[info exists env(FORGE_BUILD)]} { set build $env(FORGE_BUILD) } else { set build [file join $top build] }
set work [file join $build replay.test.[pid]]
file mkdir $work

# Floats: relative tolerance 1e-9 (arithmetic) unless a test says otherwise.
proc near {expected actual {rel 1e-9}} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($a - $e) > $rel * max(abs($e), 1e-300)} { return 0 }
    }
    return 1
}
customMatch near near
# ngspice numbers against what was measured on this machine: within 1%.
proc near1pct {expected actual} { near $expected $actual 0.01 }
customMatch near1pct near1pct

proc errcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [dict get $opts -errorcode] $msg]
}

proc readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# A run folder holding TEXT as its ngspice.out.
proc canned {name text} {
    set d [file join $::work canned $name]
    file mkdir $d
    set h [open [file join $d ngspice.out] w]; puts -nonewline $h $text; close $h
    return $d
}

set names {cell_rise__clk_to_q rise_transition__clk_to_q cell_fall__clk_to_q
    fall_transition__clk_to_q check__clock_slew_for_rise check__clock_slew_for_fall
    check__output_before_rise check__output_before_fall check__output_end}
set ok [readf [file join $cases ngspice_ok.out]]
set kit_th [forge::replay::thresholds [forge::liberty::header $kitlib]]
# the meta data of the canned run (clock 53.1329 ps, max step 2 ps)
set meta {arc clk_to_q maxstep 2e-12 ramp_between 5.31329e-11}

# ---------------------------------------------------------------- parsing

test replay-1.1 {parse_measures: every value of the canned output} -body {
    dict values [forge::replay::parse_measures $ok $names canned]
} -match near -result {2.079194e-10 4.369420e-11 1.815201e-10 2.325681e-11 5.313290e-11
    5.313288e-11 5.943361e-09 1.8 1.030000e-08}

test replay-1.2 {parse_measures: a missing measurement is an error naming it} -body {
    set text [regsub -line {^fall_transition__clk_to_q=.*$} $ok ""]
    errcode {forge::replay::parse_measures $text $names canned}
} -result {{FORGE REPLAY MEASURE} {measurement fall_transition__clk_to_q is missing from canned}}

test replay-1.3 {parse_measures: a garbled number is an error naming it} -body {
    set text [string map {2.079194e-10 2.0791x4e-10} $ok]
    errcode {forge::replay::parse_measures $text $names canned}
} -result {{FORGE REPLAY MEASURE} {measurement cell_rise__clk_to_q in canned is "2.0791x4e-10"; expected a number}}

test replay-1.4 {parse_measures: a measurement ngspice reports failed is an error with its reason} -body {
    errcode {forge::replay::parse_measures [readf [file join $cases ngspice_failed.out]] $names canned}
} -result {{FORGE REPLAY MEASURE} {measurement cell_fall__clk_to_q failed in canned: targ(TARG) : out of interval}}

test replay-1.5 {parse_measures: an empty value is an error} -body {
    set text [regsub -line {^(check__output_end\s*=).*$} $ok {\1}]
    errcode {forge::replay::parse_measures $text $names canned}
} -result {{FORGE REPLAY MEASURE} {measurement check__output_end in canned is ""; expected a number}}

test replay-1.6 {parse_measures: nan is an error} -body {
    set text [string map {1.815201e-10 nan} $ok]
    lindex [errcode {forge::replay::parse_measures $text $names canned}] 1
} -result {measurement cell_fall__clk_to_q in canned is "nan"; expected a finite number}

test replay-1.7 {parse_measures: a measurement printed twice is an error} -body {
    set text "$ok\ncell_rise__clk_to_q =  3e-10\n"
    lindex [errcode {forge::replay::parse_measures $text $names canned}] 1
} -result {measurement cell_rise__clk_to_q appears 2 times in canned; expected once}

test replay-1.8 {Results: the canned run gives delays and Liberty transitions (derate 1)} -body {
    set d [canned ok $ok]
    forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11
} -match near -result {2.079194e-10 4.369420e-11 1.815201e-10 2.325681e-11 1.664}

test replay-1.9 {Results: ngspice's elapsed time missing is an error} -body {
    set d [canned noelapsed [regsub -line {^Total elapsed.*$} $ok ""]]
    lindex [errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}] 0
} -result {FORGE REPLAY MEASURE}

# -------------------------------------------- settle, ramp and step checks
# settle: the output within 3% of the rail, 0.054 V of 1.8 V

test replay-2.1 {settle: output before the falling edge just below 97% of the supply fails} -body {
    set d [canned s1 [string map {"check__output_before_fall=  1.800000e+00" "check__output_before_fall=  1.745999e+00"} $ok]]
    errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}
} -result [list {FORGE REPLAY SETTLE} "check__output_before_fall = 1.746 V in [file join $work canned s1 ngspice.out]: the output did not settle high (within 3.0% of the 1.8 V supply)"]

test replay-2.2 {settle: output before the falling edge just above 97% passes} -body {
    set d [canned s2 [string map {"check__output_before_fall=  1.800000e+00" "check__output_before_fall=  1.746001e+00"} $ok]]
    lindex [forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11] 0
} -match near -result 2.079194e-10

test replay-2.3 {settle: output before the rising edge just above 3% fails} -body {
    set d [canned s3 [string map {"check__output_before_rise=  5.943361e-09" "check__output_before_rise=  5.4001e-02"} $ok]]
    lrange [errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}] 0 0
} -result {{FORGE REPLAY SETTLE}}

test replay-2.4 {settle: output before the rising edge just below 3% passes} -body {
    set d [canned s4 [string map {"check__output_before_rise=  5.943361e-09" "check__output_before_rise=  5.3999e-02"} $ok]]
    lindex [forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11] 2
} -match near -result 1.815201e-10

test replay-2.5 {settle: output at the end not back low fails (did not toggle)} -body {
    set d [canned s5 [string map {"check__output_end   =  1.030000e-08" "check__output_end   =  1.8"} $ok]]
    lindex [errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}] 1
} -match glob -result {check__output_end = 1.8 V in * the output did not settle low *}

test replay-2.6 {ramp: the clock ramp 0.5% + 1 fs longer than asked fails} -body {
    set d [canned r1 [string map {"check__clock_slew_for_fall=  5.313288e-11" "check__clock_slew_for_fall=  5.339857e-11"} $ok]]
    lindex [errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}] 0
} -result {FORGE REPLAY RAMP}

test replay-2.7 {ramp: the clock ramp 0.5% - 1 fs shorter than asked fails, just inside passes} -body {
    set d [canned r2 [string map {"check__clock_slew_for_rise=  5.313290e-11" "check__clock_slew_for_rise=  5.286723e-11"} $ok]]
    set d2 [canned r3 [string map {"check__clock_slew_for_rise=  5.313290e-11" "check__clock_slew_for_rise=  5.286824e-11"} $ok]]
    list [lindex [errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}] 0] \
        [llength [forge::replay::Results $d2 $meta $kit_th 1.8 5.31329e-11]]
} -result {{FORGE REPLAY RAMP} 5}

test replay-2.8 {step: an output transition under ten maximum steps fails} -body {
    set d [canned t1 [string map {"fall_transition__clk_to_q=  2.325681e-11" "fall_transition__clk_to_q=  1.999e-11"} $ok]]
    errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}
} -result [list {FORGE REPLAY STEP} "fall_transition__clk_to_q = 1.999e-11 s in [file join $work canned t1 ngspice.out] is less than ten maximum time steps (2e-12 s)"]

test replay-2.9 {step: an output transition just over ten maximum steps passes} -body {
    set d [canned t2 [string map {"fall_transition__clk_to_q=  2.325681e-11" "fall_transition__clk_to_q=  2.001e-11"} $ok]]
    lindex [forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11] 3
} -match near -result 2.001e-11

test replay-2.10 {Results: a removed ngspice output is an error naming the file} -body {
    set d [file join $work canned none]
    file mkdir $d
    errcode {forge::replay::Results $d $meta $kit_th 1.8 5.31329e-11}
} -result [list {FORGE REPLAY MISSING} "file \"[file join $work canned none ngspice.out]\" is missing"]

# ------------------------------------------------ thresholds and ramps

test replay-3.1 {thresholds: the kit tt header as read (the ones the deck uses)} -body {
    dict get $kit_th
} -result {time_unit 1e-9 capacitive_load_unit 1e-12 input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0 slew_derate_from_library 1.0}

test replay-3.2 {ramp: kit thresholds 20-80, derate 1: 0-100 time is the transition / 0.6, its 20-80 time the transition} -body {
    set full [forge::replay::ramp_time $kit_th rise 100e-12]
    list $full [expr {$full * (80 - 20) / 100.0}]
} -match near -result {166.66666666666666e-12 100e-12}

test replay-3.3 {ramp: made-up thresholds 30-70, derate 0.5: 0-100 time = T*0.5/0.4; 30-70 time = T*0.5} -body {
    set th [forge::replay::thresholds [forge::liberty::header $tiny]]
    set full [forge::replay::ramp_time $th fall 100e-12]
    list $full [expr {$full * 0.4}] [forge::replay::lib_transition $th rise 50e-12]
} -match near -result {125e-12 50e-12 100e-12}

test replay-3.4 {thresholds: a header without a threshold is an error naming it} -body {
    errcode {forge::replay::thresholds [dict remove $kit_th slew_upper_threshold_pct_fall]}
} -result {{FORGE REPLAY HEADER} {Liberty header has no slew_upper_threshold_pct_fall; expected a percentage}}

test replay-3.5 {thresholds: lower not below upper is an error} -body {
    errcode {forge::replay::thresholds [dict replace $kit_th slew_lower_threshold_pct_rise 80.0]}
} -result {{FORGE REPLAY HEADER} {Liberty header slew thresholds (rise) 80.0..80.0: expected lower < upper}}

test replay-3.6 {thresholds: derate 0 or over 1 is an error} -body {
    list [lindex [errcode {forge::replay::thresholds [dict replace $kit_th slew_derate_from_library 0]}] 0] \
         [lindex [errcode {forge::replay::thresholds [dict replace $kit_th slew_derate_from_library 1.01]}] 0]
} -result {{FORGE REPLAY HEADER} {FORGE REPLAY HEADER}}

test replay-3.7 {ramp: a bad edge name is an error} -body {
    errcode {forge::replay::ramp_time $kit_th up 1e-12}
} -result {{FORGE REPLAY USAGE} {edge "up": expected rise or fall}}

# ---------------------------------------------------------------- the deck

set cellsub [forge::netlist::read_cell dfxtp_1]
proc bench_opts {th slew load} {
    return [dict create cell sky130_fd_sc_hd__dfxtp_1 ports [dict get $::cellsub ports] \
        roles [forge::replay::roles sky130_fd_sc_hd__dfxtp_1] th $th vdd 1.8 temp 25 \
        corner tt slew $slew load $load netlist plain models_name bsim4 \
        models_block "* models here" subckt [dict get $::cellsub text]]
}
# Crossing times of level v on the rising segments of a PWL list after t0.
proc crossing {pwl v t0} {
    set pts {}
    foreach {t x} $pwl { lappend pts [list $t $x] }
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] ta va
        lassign [lindex $pts $i] tb vb
        if {$ta >= $t0 && $va < $v && $vb >= $v} {
            return [expr {$ta + ($v - $va) * ($tb - $ta) / ($vb - $va)}]
        }
    }
    return -1
}

test replay-4.1 {deck: the clock ramp's 30-70 time equals the Liberty transition x derate (made-up header)} -body {
    set th [forge::replay::thresholds [forge::liberty::header $tiny]]
    lassign [forge::replay::bench [bench_opts $th 80e-12 5e-15]] v m
    set pwl [dict get $v CLOCK_PWL]
    set t0 [dict get $m e2]
    list [expr {[crossing $pwl [expr {0.7 * 1.8}] $t0] - [crossing $pwl [expr {0.3 * 1.8}] $t0]}] \
        [dict get $m ramp_between]
} -match near -result {40e-12 40e-12}

test replay-4.2 {deck: trip points and slew levels in volts from the header} -body {
    lassign [forge::replay::bench [bench_opts $kit_th 50e-12 5e-15]] v m
    lmap k {V_IN_RISE V_OUT_RISE V_OUT_FALL V_SLEW_LO_RISE V_SLEW_HI_RISE V_SLEW_LO_FALL V_SLEW_HI_FALL} {dict get $v $k}
} -match near -result {0.9 0.9 0.9 0.36 1.44 0.36 1.44}

test replay-4.3 {deck: maximum step a tenth of the clock ramp between thresholds, or of 20 ps} -body {
    lassign [forge::replay::bench [bench_opts $kit_th 10e-12 5e-15]] v1 m1
    lassign [forge::replay::bench [bench_opts $kit_th 500e-12 5e-15]] v2 m2
    list [dict get $m1 maxstep] [dict get $m2 maxstep]
} -match near -result {1e-12 2e-12}

test replay-4.4 {deck: D settles at least 1 ns plus half a ramp before each measured edge} -body {
    lassign [forge::replay::bench [bench_opts $kit_th 1.5e-9 0.16e-12]] v m
    expr {[dict get $m setup] >= 1e-9 + [forge::replay::ramp_time $kit_th rise 1.5e-9] / 2}
} -result 1

test replay-4.5 {deck: rendered text holds the options, the DUT line and the measurement names} -body {
    lassign [forge::replay::deck [bench_opts $kit_th 50e-12 5e-15]] text m
    list [regexp -line {^\.option chgtol=1e-16$} $text] [regexp -line {^\.temp 25$} $text] \
        [regexp -line {^XDUT clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1$} $text] \
        [regexp -all -line {^\.meas tran (cell_rise|cell_fall|rise_transition|fall_transition)__clk_to_q } $text] \
        [regexp -line {^\.tran 2e-12 } $text]
} -result {1 1 1 4 1}

test replay-4.6 {deck: a port with no role is an error naming it} -body {
    set o [bench_opts $kit_th 50e-12 5e-15]
    dict set o ports {CLK D VGND VNB VPB VPWR Q SCE}
    errcode {forge::replay::bench $o}
} -result {{FORGE REPLAY CELL} {sky130_fd_sc_hd__dfxtp_1: port SCE has no role in the testbench; expected a clock, data, output, supply or tied pin}}

test replay-4.7 {deck: a non-positive load is an error} -body {
    errcode {forge::replay::bench [bench_opts $kit_th 50e-12 0]}
} -result {{FORGE REPLAY POINT} {sky130_fd_sc_hd__dfxtp_1: load "0" is not a positive number}}

test replay-4.8 {default points: 2 slews x 2 loads from the kit indices, 2 off the grid inside it} -body {
    set p [forge::replay::default_points $kitlib dfxtp_1]
    lmap x [concat {*}$p] {format %.6g $x}
} -result {5.31329e-11 3.43455e-15 5.31329e-11 2.35923e-14 2.82311e-10 3.43455e-15 2.82311e-10 2.35923e-14 8.06684e-11 1.45729e-14 1.85946e-10 5.56026e-15}

# ------------------------------------- replayed vs transistor level (5.2)

proc item {edge slew load delay trans {netlist plain}} {
    dict create cell sky130_fd_sc_hd__dfxtp_1 arc CLK->Q related CLK pin Q edge $edge \
        slew $slew load $load delay $delay transition $trans netlist $netlist models x
}
# transistor level: delay 100 ps (bound 5 ps, relative term), transition 20 ps (bound 2 ps, absolute term)
set B [list [item rise 50e-12 5e-15 100e-12 20e-12]]

test replay-5.1 {compare: relative term, just past above fails} -body {
    set c [forge::replay::compare [list [item rise 50e-12 5e-15 105.001e-12 20e-12]] $B]
    list [dict get $c pass] [dict get $c failing]
} -result {0 {{sky130_fd_sc_hd__dfxtp_1 CLK->Q plain rise delay slew=50.00ps load=5.000fF}}}

test replay-5.2 {compare: relative term, just past below fails} -body {
    dict get [forge::replay::compare [list [item rise 50e-12 5e-15 94.999e-12 20e-12]] $B] pass
} -result 0

test replay-5.3 {compare: relative term, just inside passes; worst error and bound reported} -body {
    set c [forge::replay::compare [list [item rise 50e-12 5e-15 104.999e-12 20e-12]] $B]
    list [dict get $c pass] [dict get $c worst error] [dict get $c worst bound]
} -match near -result {1 4.999e-12 5e-12}

test replay-5.4 {compare: absolute term, just past above fails} -body {
    set c [forge::replay::compare [list [item rise 50e-12 5e-15 100e-12 22.001e-12]] $B]
    list [dict get $c pass] [dict get $c failing] [dict get $c worst bound]
} -result {0 {{sky130_fd_sc_hd__dfxtp_1 CLK->Q plain rise transition slew=50.00ps load=5.000fF}} 2e-12}

test replay-5.5 {compare: absolute term, just past below fails} -body {
    dict get [forge::replay::compare [list [item rise 50e-12 5e-15 100e-12 17.999e-12]] $B] pass
} -result 0

test replay-5.6 {compare: absolute term, just inside passes} -body {
    dict get [forge::replay::compare [list [item rise 50e-12 5e-15 100e-12 21.999e-12]] $B] pass
} -result 1

set B3 [list [item rise 50e-12 5e-15 100e-12 40e-12] [item fall 50e-12 5e-15 90e-12 30e-12] \
            [item rise 200e-12 20e-15 300e-12 200e-12]]
test replay-5.7 {compare: one point fails, the rest pass; only it is named} -body {
    set A3 [list [item rise 50e-12 5e-15 101e-12 40.5e-12] [item fall 50e-12 5e-15 90e-12 30e-12] \
                [item rise 200e-12 20e-15 316e-12 201e-12]]
    set c [forge::replay::compare $A3 $B3]
    list [dict get $c pass] [dict get $c n] [dict get $c failing] [dict get $c worst name]
} -result {0 6 {{sky130_fd_sc_hd__dfxtp_1 CLK->Q plain rise delay slew=200.00ps load=20.000fF}} {sky130_fd_sc_hd__dfxtp_1 CLK->Q plain rise delay slew=200.00ps load=20.000fF}}

test replay-5.8 {compare: worst on unequal errors, both orders (error/bound 0.2 vs 0.8)} -body {
    set small [item rise 50e-12 5e-15 101e-12 40e-12]
    set big [item fall 50e-12 5e-15 93.6e-12 30e-12]
    set bs [list [item rise 50e-12 5e-15 100e-12 40e-12] [item fall 50e-12 5e-15 90e-12 30e-12]]
    set w1 [dict get [forge::replay::compare [list $small $big] $bs] worst]
    set w2 [dict get [forge::replay::compare [list $big $small] [lreverse $bs]] worst]
    list [format %.4g [dict get $w1 error]] [format %.4g [dict get $w2 error]] \
        [dict get $w1 name] [dict get $w2 name]
} -result {3.6e-12 3.6e-12 {sky130_fd_sc_hd__dfxtp_1 CLK->Q plain fall delay slew=50.00ps load=5.000fF} {sky130_fd_sc_hd__dfxtp_1 CLK->Q plain fall delay slew=50.00ps load=5.000fF}}

test replay-5.9 {compare: a replayed point without a transistor-level result is an error} -body {
    errcode {forge::replay::compare [list [item rise 60e-12 5e-15 100e-12 20e-12]] $B}
} -result {{FORGE REPLAY COMPARE} {sky130_fd_sc_hd__dfxtp_1 CLK->Q plain rise delay slew=60.00ps load=5.000fF has no transistor-level result}}

test replay-5.10 {compare: a transistor-level point left out of the replay is an error} -body {
    lindex [errcode {forge::replay::compare [lrange $B3 0 0] $B3}] 1
} -result {sky130_fd_sc_hd__dfxtp_1 CLK->Q plain fall delay slew=50.00ps load=5.000fF has no replayed result}

test replay-5.11 {compare: limits read from the specification} -body {
    set c [forge::replay::compare $B $B]
    list [dict get $c rel] [dict get $c abs]
} -result {0.05 2e-12}

# -------------------------------------------- the kit median gate (5.4, 5.5)

proc kit_items {netlist rels {arc CLK->Q}} {
    set out {}
    set i 0
    foreach r $rels {
        lappend out [dict create netlist $netlist models bsim4 cell sky130_fd_sc_hd__dfxtp_1 \
            arc $arc rel $r name "$netlist item $i"]
        incr i
    }
    return $out
}
proc gate_pass {rows} { lmap r $rows {dict get $r pass} }

test replay-6.1 {kit gate plain: median 25.01% fast fails, 25.01% slow fails, 24.99% passes} -body {
    list [gate_pass [forge::replay::kit_gate [kit_items plain {-0.2501 -0.2501 -0.1}]]] \
         [gate_pass [forge::replay::kit_gate [kit_items plain {0.2501 0.2501 0.1}]]] \
         [gate_pass [forge::replay::kit_gate [kit_items plain {-0.2499 0.2499 0.9}]]]
} -result {0 0 1}

test replay-6.2 {kit gate extracted: median 10.01% either side fails, 9.99% passes} -body {
    list [gate_pass [forge::replay::kit_gate [kit_items extracted {0.1001 -0.1001 0.5}]]] \
         [gate_pass [forge::replay::kit_gate [kit_items extracted {-0.1001 -0.1001 0}]]] \
         [gate_pass [forge::replay::kit_gate [kit_items extracted {0.0999 -0.0999 0.0}]]]
} -result {0 0 1}

test replay-6.3 {kit gate: extracted fails while plain passes; each its own row and limit} -body {
    set rows [forge::replay::kit_gate [concat [kit_items plain {0.2 0.3 0.1}] \
                                         [kit_items extracted {0.2 0.3 0.1}]]]
    lmap r $rows {list [dict get $r netlist] [dict get $r limit_name] [dict get $r pass]}
} -result {{plain kit_median_plain 1} {extracted kit_median_extracted 0}}

test replay-6.4 {kit gate: median and worst of the row (worst by |rel|)} -body {
    set r [lindex [forge::replay::kit_gate [kit_items plain {0.1 -0.4 0.2 0.3}]] 0]
    list [dict get $r median] [dict get $r worst] [dict get $r worst_rel] [dict get $r limit]
} -result {0.25 {plain item 1} -0.4 0.25}

test replay-6.5 {median: unequal inputs, odd and even counts, both orders} -body {
    list [forge::replay::median {0.1 0.3 0.2}] [forge::replay::median {0.2 0.3 0.1}] \
         [forge::replay::median {0.1 0.4 0.2 0.3}] [forge::replay::median {0.3 0.2 0.4 0.1}]
} -match near -result {0.2 0.2 0.25 0.25}

test replay-6.6 {worst: unequal inputs in both orders} -body {
    set a {name a v 1.0}
    set b {name b v 3.0}
    list [dict get [forge::replay::worst [list $a $b] v] name] \
         [dict get [forge::replay::worst [list $b $a] v] name]
} -result {b b}

test replay-6.7 {median of nothing is an error} -body {
    errcode {forge::replay::median {}}
} -result {{FORGE REPLAY EMPTY} {median of no values}}

set cb {class flops arcs {sky130_fd_sc_hd__dfxtp_1:CLK->Q} netlist plain bound 0.5
    reason {measured: plain netlists lack wiring capacitance} measured 0.3}

test replay-6.8 {class bound: at twice the limit it is accepted and used for its class} -body {
    set r [lindex [forge::replay::kit_gate [kit_items plain {0.3 0.3 0.3}] [list $cb]] 0]
    list [dict get $r pass] [dict get $r limit] [dict get $r limit_name] [dict get $r class]
} -result {1 0.5 {class flops} flops}

test replay-6.9 {class bound: just past twice the limit is refused} -body {
    errcode {forge::replay::kit_gate [kit_items plain {0.3}] [list [dict replace $cb bound 0.5001]]}
} -result {{FORGE REPLAY BOUND} {class bound flops: 0.5001 exceeds 2 times the limit 0.25 (wider_bound_max_factor)}}

test replay-6.10 {class bound: not wider than the limit is refused} -body {
    lindex [errcode {forge::replay::kit_gate [kit_items plain {0.3}] [list [dict replace $cb bound 0.25]]}] 1
} -result {class bound flops: 0.25 is not wider than the limit 0.25}

test replay-6.11 {class bound: without a reason, or without a measured figure, refused} -body {
    list [lindex [errcode {forge::replay::kit_gate {} [list [dict replace $cb reason ""]]}] 1] \
         [lindex [errcode {forge::replay::kit_gate {} [list [dict remove $cb measured]]}] 1] \
         [lindex [errcode {forge::replay::kit_gate {} [list [dict replace $cb measured big]]}] 1]
} -result {{class bound has no reason} {class bound has no measured} {class bound flops: measured "big" is not a number; expected the measured figure behind the reason}}

test replay-6.12 {class bound: a point's bound is refused} -body {
    lindex [errcode {forge::replay::kit_gate {} [list [dict replace $cb slew 50e-12]]}] 1
} -result {class bound key "slew": a wider bound is one figure for a class of arcs, never a point's; expected class, arcs, netlist, bound, reason, measured}

test replay-6.13 {class bound: arcs outside the class keep the base limit} -body {
    set rows [forge::replay::kit_gate [concat [kit_items plain {0.3 0.3}] \
        [kit_items plain {0.3 0.3} GATE->Q]] [list $cb]]
    lmap r $rows {list [dict get $r class] [dict get $r limit] [dict get $r pass]}
} -result {{flops 0.5 1} {{} 0.25 0}}

test replay-6.14 {kit gate: a netlist kind without a limit is an error} -body {
    errcode {forge::replay::kit_gate [kit_items file {0.1}]}
} -result {{FORGE REPLAY LIMIT} {netlist kind "file" has no kit limit; expected plain or extracted}}

# -------------------------------------- kit_compare on a made-up Liberty

proc res {edge slew load delay trans} {
    dict create cell sky130_fd_sc_hd__dfxtp_1 arc CLK->Q related CLK pin Q edge $edge \
        slew $slew load $load delay $delay transition $trans netlist extracted models bsim4
}

# cell_rise rows (slew 0.01 0.1 0.5 ns) x (load 0.001 0.01 0.1 pF):
# {0.30 0.40 1.20} {0.35 0.47 1.30} {0.50 0.66 1.62}. At slew 0.3 ns (last
# interval, u 0.5) and load 0.055 pF (last interval, v 0.5):
# (0.47 + 1.30 + 0.66 + 1.62) / 4 = 1.0125 ns; rise_transition there
# (0.102 + 0.96 + 0.108 + 0.98) / 4 = 0.5375 ns.
test replay-7.1 {kit_compare: off the grid in both axes, last interval, bilinear; relative error} -body {
    set c [forge::replay::kit_compare -cell dfxtp_1 -liberty $tiny \
        -results [list [res rise 0.3e-9 0.055e-12 1.1e-9 0.5e-9]]]
    concat [lmap it [dict get $c items] {dict get $it table}] \
        [lmap it [dict get $c items] {format %.10g [dict get $it kit]}] \
        [lmap it [dict get $c items] {format %.8f [dict get $it rel]}]
} -result {cell_rise rise_transition 1.0125e-09 5.375e-10 0.08641975 -0.06976744}

test replay-7.2 {kit_compare: first interval off grid in both axes (fall tables)} -body {
    # slew 0.055 ns (u 0.5), load 0.0055 pF (v 0.5): (0.28 + 0.36 + 0.33 + 0.42) / 4
    set c [forge::replay::kit_compare -cell dfxtp_1 -liberty $tiny \
        -results [list [res fall 0.055e-9 0.0055e-12 0.3475e-9 0.04e-9]]]
    lmap it [dict get $c items] {dict get $it kit}
} -match near -result {0.3475e-9 0.04075e-9}

test replay-7.3 {kit_compare: gates from the items (extracted limit)} -body {
    set c [forge::replay::kit_compare -cell dfxtp_1 -liberty $tiny \
        -results [list [res fall 0.055e-9 0.0055e-12 0.3475e-9 0.04075e-9]]]
    list [dict get $c pass] [dict get [lindex [dict get $c gates] 0] limit_name]
} -result {1 kit_median_extracted}

test replay-7.4 {kit_compare: a point outside the table is an error, never extrapolated} -body {
    lindex [errcode {forge::replay::kit_compare -cell dfxtp_1 -liberty $tiny \
        -results [list [res fall 0.6e-9 0.0055e-12 0.3e-9 0.04e-9]]}] 0
} -result {FORGE REPLAY POINT}

test replay-7.5 {kit_compare: no results of the cell is an error} -body {
    errcode {forge::replay::kit_compare -cell dlxtp_1 -liberty $tiny \
        -results [list [res fall 0.06e-9 0.0055e-12 0.3e-9 0.04e-9]]}
} -result {{FORGE REPLAY EMPTY} {kit_compare: no results of sky130_fd_sc_hd__dlxtp_1}}

test replay-7.6 {kit_compare: a missing Liberty file is an error} -body {
    lindex [errcode {forge::replay::kit_compare -cell dfxtp_1 -liberty [file join $cases none.lib] \
        -results [list [res fall 0.06e-9 0.0055e-12 0.3e-9 0.04e-9]]}] 0
} -result {FORGE INPUT FILE}

test replay-7.7 {plots: kit errors and replay-vs-transistor-level histograms are drawn from their TSVs} -body {
    set c [forge::replay::kit_compare -cell dfxtp_1 -liberty $tiny -results [list \
        [res fall 0.055e-9 0.0055e-12 0.36e-9 0.041e-9] [res rise 0.3e-9 0.055e-12 1.1e-9 0.5e-9]]]
    set t1 [forge::replay::write_kit_tsv [file join $work kit.tsv] $c]
    set p1 [forge::replay::plot replay_kit_errors.py $t1 [file join $work kit.png] --cell sky130_fd_sc_hd__dfxtp_1 \
        --corner tt --temp=25 --liberty tiny.lib --limit kit_median_plain=[forge::spec::limit kit_median_plain] \
        --limit kit_median_extracted=[forge::spec::limit kit_median_extracted] \
        --median=extracted:bsim4=[format %.4f [dict get [lindex [dict get $c gates] 0] median]]]
    set t2 [forge::replay::write_compare_tsv [file join $work cmp.tsv] \
        [forge::replay::compare [list [item rise 50e-12 5e-15 101e-12 40.5e-12]] \
             [list [item rise 50e-12 5e-15 100e-12 40e-12]]]]
    set p2 [forge::replay::plot replay_compare.py $t2 [file join $work cmp.png] --cell sky130_fd_sc_hd__dfxtp_1 \
        --netlist plain --corner tt --temp=25 --limit unseen_rel=[forge::spec::limit unseen_rel] \
        --limit unseen_abs_s=[forge::spec::limit unseen_abs_s]]
    list [llength [split [string trim [readf $t1]] \n]] [file size $p1] [file size $p2]
} -match glob -result {5 [1-9]* [1-9]*}

test replay-7.8 {plots: an empty TSV fails the plot} -body {
    set t [file join $work empty.tsv]
    set h [open $t w]; puts $h "netlist\tmodels\tcell\tarc\tedge\tquantity\tslew_ps\tload_fF\tours_ps\tkit_ps\trel"; close $h
    lindex [errcode {forge::replay::plot replay_kit_errors.py $t [file join $work e.png] --cell sky130_fd_sc_hd__dfxtp_1 \
        --corner tt --temp=25 --liberty tiny.lib --limit kit_median_plain=[forge::spec::limit kit_median_plain] \
        --limit kit_median_extracted=[forge::spec::limit kit_median_extracted]}] 0
} -result {FORGE REPLAY PLOT}

# ---------------------------------------------- measure: inputs and a real run

test replay-8.1 {measure: a cell without testbench roles is an error; nothing written} -body {
    set out [file join $work m1]
    list [errcode {forge::replay::measure -cell nocell -out $out}] [file exists $out]
} -result {{{FORGE REPLAY CELL} {cell "sky130_fd_sc_hd__nocell" has no testbench pin roles; expected one of sky130_fd_sc_hd__dfxtp_1}} 0}

test replay-8.2 {measure: a corner the model library lacks is an error; nothing written} -body {
    set out [file join $work m2]
    list [lindex [errcode {forge::replay::measure -cell dfxtp_1 -corner nokit -out $out}] 0] [file exists $out]
} -result {{FORGE INPUT CORNER} 0}

test replay-8.3 {measure: a temperature outside -40..125 C is an error; nothing written} -body {
    set out [file join $work m3]
    list [errcode {forge::replay::measure -cell dfxtp_1 -temp 125.5 -out $out}] [file exists $out]
} -result {{{FORGE INPUT TEMP} {temperature 125.5 C is outside -40..125 C}} 0}

test replay-8.4 {measure: a garbled point is an error; nothing written} -body {
    set out [file join $work m4]
    list [errcode {forge::replay::measure -cell dfxtp_1 -points {{5e-11 x}} -out $out}] [file exists $out]
} -result {{{FORGE INPUT NUMBER} {replay::measure: point load "x" is not a number}} 0}

test replay-8.5 {measure: unknown models are an error} -body {
    set out [file join $work m5]
    lindex [errcode {forge::replay::measure -cell dfxtp_1 -points {{5e-11 5e-15}} -models nokit -out $out}] 0
} -result {FORGE REPLAY MODELS}

test replay-8.6 {CLI: bad -models and -netlist are errors naming the command measure} -body {
    list [errcode {forge::cli::dispatch {measure -cells dfxtp_1 -out x -models nokit}}] \
         [errcode {forge::cli::dispatch {measure -cells dfxtp_1 -out x -netlist both}}]
} -result {{{FORGE INPUT MODELS} {measure: -models "nokit"; expected bsim4 or tables}} {{FORGE INPUT NETLIST} {measure: -netlist "both"; expected plain, extracted or all}}}

test replay-8.7 {CLI row: cell arc netlist models edge slew(ps) load(fF) delay(ps) trans(ps)} -body {
    forge::replay::row [dict create cell sky130_fd_sc_hd__dfxtp_1 arc CLK->Q netlist plain \
        models bsim4 edge rise slew 53.1329e-12 load 3.43455e-15 delay 207.92e-12 transition 43.69e-12]
} -result {sky130_fd_sc_hd__dfxtp_1 CLK->Q plain bsim4 rise 53.13 3.435 207.92 43.69}

test replay-8.8 {models variant: a dict with a block, hashed inputs and a rewrite of the subckt} -body {
    set m [forge::replay::Models [dict create name fake block "* load fake models" \
        inputs [list $tiny] rewrite {string toupper} init "osdi x.osdi\n"] \
        sky130_fd_sc_hd__dfxtp_1 tt 25 [file join $work m8]]
    set h [lindex [exec sha256sum $tiny] 0]
    list [dict get $m name] [expr {[dict get $m block] eq "* models: fake\n* input tiny.lib sha256 $h\n* load fake models"}] \
        [{*}[dict get $m rewrite] x1] [dict get $m init]
} -result {fake 1 X1 {osdi x.osdi
}}

test replay-8.9 {models variant: a dict with an unknown key, or a missing input file, is an error} -body {
    list [errcode {forge::replay::Models {name a block b osdi c} sky130_fd_sc_hd__dfxtp_1 tt 25 x}] \
         [lindex [errcode {forge::replay::Models [list name a block b inputs [file join $cases none.osdi]] sky130_fd_sc_hd__dfxtp_1 tt 25 x}] 0]
} -result {{{FORGE REPLAY MODELS} {models dict key "osdi": expected name, block, inputs, rewrite or init}} {FORGE REPLAY MISSING}}

test replay-8.10 {netlist variant: a SPICE file is read for the cell's subckt; a missing one is an error} -body {
    set f [file join $work cell.sp]
    set h [open $f w]; puts $h [dict get $cellsub text]; close $h
    lassign [forge::replay::Netlist sky130_fd_sc_hd__dfxtp_1 $f $work] kind c
    list $kind [dict get $c ports] [llength [dict get $c devices]] \
        [errcode {forge::replay::Netlist sky130_fd_sc_hd__dfxtp_1 [file join $work none.sp] $work}]
} -result [list file {CLK D VGND VNB VPB VPWR Q} 24 [list {FORGE REPLAY NETLIST} "netlist \"[file join $work none.sp]\": expected plain, extracted or an existing SPICE file"]]

# One real run: dfxtp_1, plain kit netlist, BSIM4 tt, 25 C, 1.8 V, at the kit's
# index point clock 53.1329 ps, load 3.43455 fF. Measured on this machine
# (ngspice 45): rise delay 207.92 ps, rise transition 43.69 ps, fall delay
# 181.52 ps, fall transition 23.26 ps. Checked within 1%.
set point [list [lindex [forge::replay::default_points $kitlib dfxtp_1] 0]]
test replay-9.1 {real run: dfxtp_1 plain, both Q edges at one point} -body {
    set n0 $forge::ngspice::started
    set r [forge::replay::measure -cell dfxtp_1 -netlist plain -corner tt -temp 25 \
        -points $point -out [file join $work real]]
    set ::real $r
    list [expr {$forge::ngspice::started - $n0}] [lmap x $r {dict get $x edge}] \
        [concat {*}[lmap x $r {list [dict get $x delay] [dict get $x transition]}]]
} -match glob -result {1 {rise fall} *}

test replay-9.2 {real run: the numbers measured on this machine, within 1%} -body {
    concat {*}[lmap x $real {list [dict get $x delay] [dict get $x transition]}]
} -match near1pct -result {207.92e-12 43.69e-12 181.52e-12 23.26e-12}

test replay-9.3 {real run: a second call starts no ngspice and gives the same numbers} -body {
    set n0 $forge::ngspice::started
    set r [forge::replay::measure -cell dfxtp_1 -netlist plain -corner tt -temp 25 \
        -points $point -out [file join $work real]]
    list [expr {$forge::ngspice::started - $n0}] [expr {$r eq $real}]
} -result {0 1}

test replay-9.4 {real run: the run folder holds the deck with the simulation settings} -body {
    set deck [readf [file join [dict get [lindex $real 0] dir] deck.sp]]
    list [regexp -line {^\.option chgtol=1e-16$} $deck] [regexp -line {^\.temp 25$} $deck] \
        [regexp -line {^VSUPPLY vdd 0 1.8$} $deck] [regexp -line {^\.tran 2e-12 \S+ 0 2e-12$} $deck]
} -result {1 1 1 1}

test replay-9.5 {CLI: replay -netlist plain prints one row a default point and edge, writes the TSV} -body {
    set out [forge::cli::dispatch [list measure -cells dfxtp_1 -corner tt -temp 25 \
        -out [file join $work cli] -netlist plain]]
    set rows [split $out \n]
    set good 0
    foreach r $rows {
        if {[regexp {^sky130_fd_sc_hd__dfxtp_1 CLK->Q plain bsim4 (rise|fall)( [0-9]+\.[0-9]+){4}$} $r]} { incr good }
    }
    set ::clirow [lindex $rows 0]
    list [llength $rows] $good [lrange $::clirow 0 4] \
        [llength [split [string trim [readf [file join $work cli replay_bsim4.tsv]]] \n]]
} -result {12 12 {sky130_fd_sc_hd__dfxtp_1 CLK->Q plain bsim4 rise} 13}

test replay-9.6 {CLI: the first row's slew, load, delay and transition (ps, fF; delay and transition as measured, 1%)} -body {
    lrange $::clirow 5 end
} -match near1pct -result {53.13 3.435 207.92 43.69}

file delete -force $work
cleanupTests

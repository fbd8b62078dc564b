# Tests of forge::xcheck: the ramp conversion, the waveform reader, the
# crossing code on synthetic waveforms, the measurement and its checks, the
# deck, the comparison gate at its limit edges, the comparison fed mutated
# copies of real results (it must catch a factor of 2 in delay, rise and fall
# swapped, a swapped clock edge or timing sense, min for max), one real
# transistor-level run of dfxtp_1 (plain netlist, one point, both edges), and
# a planted fault in the replay's transition conversion that it catches.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::xcheck
package require forge::replay

set cases [file join $top tests cases xcheck]
set kitlib [forge::kit::liberty_file sky130_fd_sc_hd__tt_025C_1v80]
set kit_header [forge::liberty::header $kitlib]
set kit_th [forge::xcheck::thresholds $kit_header]
if {[info exists env(FORGE_BUILD)]} { set build $env(FORGE_BUILD) } else { set build [file join $top build] }
set work [file join $build xcheck.test.[pid]]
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
# Crossing times of sampled waveforms against their exact values: within
# 0.02 ps (the chord error of 1 ps samples of the test waveforms).
proc near_ps {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 0.02e-12} { return 0 }
    }
    return 1
}
customMatch near_ps near_ps
# ngspice numbers against what was measured on this machine: within 1%.
proc near1pct {expected actual} { near $expected $actual 0.01 }
customMatch near1pct near1pct

proc errcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [dict get $opts -errorcode] $msg]
}
proc code {script} {
    catch {uplevel 1 $script} msg opts
    return [dict get $opts -errorcode]
}
proc writef {path text} {
    file mkdir [file dirname $path]
    set h [open $path w]; puts -nonewline $h $text; close $h
    return $path
}
proc readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# A header dict like the kit's with other thresholds and derate: rise slew
# thresholds 10/90, fall 30/70, trip points 40 (rise) and 60 (fall), derate
# 0.5.
set odd_header $kit_header
foreach {k v} {slew_lower_threshold_pct_rise 10.0 slew_upper_threshold_pct_rise 90.0
               slew_lower_threshold_pct_fall 30.0 slew_upper_threshold_pct_fall 70.0
               input_threshold_pct_rise 40.0 output_threshold_pct_rise 40.0
               input_threshold_pct_fall 60.0 output_threshold_pct_fall 60.0
               slew_derate_from_library 0.5} {
    dict set odd_header $k $v
}
set odd_th [forge::xcheck::thresholds $odd_header]

# ------------------------------------------------------- thresholds and ramps

test xcheck-1.1 {thresholds: the kit header's trip points, slew thresholds and derate} -body {
    lmap k {input_threshold_pct_rise output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
            slew_derate_from_library} {dict get $kit_th $k}
} -match near -result {50 50 50 20 80 20 80 1}

test xcheck-1.2 {thresholds: a header without a threshold is an error naming it} -body {
    errcode {forge::xcheck::thresholds [dict remove $kit_header slew_upper_threshold_pct_fall]}
} -result {{FORGE XCHECK HEADER} {Liberty header has no slew_upper_threshold_pct_fall}}

test xcheck-1.3 {thresholds: lower not below upper, 100 percent, derate 0 or above 1, a word: errors} -body {
    set out {}
    foreach {k v} {slew_lower_threshold_pct_rise 80.0 output_threshold_pct_rise 100.0
                   slew_derate_from_library 0.0 slew_derate_from_library 1.0001
                   input_threshold_pct_rise fifty} {
        lappend out [code {forge::xcheck::thresholds [dict replace $kit_header $k $v]}]
    }
    set out
} -result [lrepeat 5 {FORGE XCHECK HEADER}]

test xcheck-1.4 {ramp_full: 0-100% time from a Liberty transition, each edge its own thresholds, derate 0.5} -body {
    # rise: 100 ps * 0.5 / 0.8 = 62.5 ps; fall: 100 ps * 0.5 / 0.4 = 125 ps
    list [forge::xcheck::ramp_full $odd_th rise 100e-12] [forge::xcheck::ramp_full $odd_th fall 100e-12]
} -match near -result {62.5e-12 125e-12}

test xcheck-1.5 {ramp_full: the kit header (20/80, derate 1): 53.1329 ps -> 88.5548 ps} -body {
    forge::xcheck::ramp_full $kit_th rise 53.1329e-12
} -match near -result 88.55483333e-12

test xcheck-1.6 {lib_slew: a time between the thresholds divided by the derate} -body {
    list [forge::xcheck::lib_slew $odd_th rise 50e-12] [forge::xcheck::lib_slew $kit_th fall 50e-12]
} -match near -result {100e-12 50e-12}

test xcheck-1.7 {ramp and back: a ramp of ramp_full's time read between its thresholds gives the slew back} -body {
    set out {}
    foreach edge {rise fall} {
        set R [forge::xcheck::ramp_full $odd_th $edge 70e-12]
        set lo [dict get $odd_th slew_lower_threshold_pct_$edge]
        set hi [dict get $odd_th slew_upper_threshold_pct_$edge]
        lappend out [forge::xcheck::lib_slew $odd_th $edge [expr {$R * ($hi - $lo) / 100.0}]]
    }
    set out
} -match near -result {70e-12 70e-12}

test xcheck-1.8 {the replay's ramp_time and lib_transition agree with this package's on the odd header} -body {
    set rt [forge::replay::thresholds $odd_header]
    set out {}
    foreach edge {rise fall} {
        lappend out [expr {[forge::replay::ramp_time $rt $edge 70e-12] / [forge::xcheck::ramp_full $odd_th $edge 70e-12]}]
        lappend out [expr {[forge::replay::lib_transition $rt $edge 30e-12] / [forge::xcheck::lib_slew $odd_th $edge 30e-12]}]
    }
    set out
} -match near -result {1 1 1 1}

test xcheck-1.9 {ramp_full: a bad edge or slew is an error} -body {
    list [code {forge::xcheck::ramp_full $kit_th up 1e-12}] [code {forge::xcheck::ramp_full $kit_th rise -1e-12}] \
        [code {forge::xcheck::lib_slew $kit_th down 1e-12}]
} -result {{FORGE XCHECK USAGE} {FORGE INPUT NUMBER} {FORGE XCHECK USAGE}}

# ------------------------------------------------------------------ crossings

# exp-shaped samples (not linear between samples): the crossing is the
# linear interpolation between the two samples around it
set ct {0 1 2 3 4 5}
set cv [lmap t $ct {expr {1.8 * (1 - exp(-$t / 1.5))}}]

test xcheck-2.1 {crossing: rising, linear interpolation between the samples around it} -body {
    # v(1) = 0.8273, v(2) = 1.3257: 0.9 V at 1 + (0.9 - v1) / (v2 - v1)
    set v1 [lindex $cv 1]; set v2 [lindex $cv 2]
    list [forge::xcheck::crossing $ct $cv 0.9 rise 0] [expr {1 + (0.9 - $v1) / ($v2 - $v1)}]
} -match near -result [list [expr {1 + (0.9 - 1.8 * (1 - exp(-1 / 1.5))) / (1.8 * (exp(-1 / 1.5) - exp(-2 / 1.5)))}] \
                           [expr {1 + (0.9 - 1.8 * (1 - exp(-1 / 1.5))) / (1.8 * (exp(-1 / 1.5) - exp(-2 / 1.5)))}]]

test xcheck-2.2 {crossing: falling, in the last interval} -body {
    set fv [lmap v $cv {expr {1.8 - $v}}]
    # 1.8 - v: at 4 0.1249, at 5 0.0640; 0.1 V is crossed between 4 and 5
    set a [lindex $fv 4]; set b [lindex $fv 5]
    list [forge::xcheck::crossing $ct $fv 0.1 fall 0] [expr {4 + (0.1 - $a) / ($b - $a)}]
} -match near -result [lrepeat 2 [expr {4 + (0.1 - 1.8 * exp(-4 / 1.5)) / (1.8 * (exp(-5 / 1.5) - exp(-4 / 1.5)))}]]

# non-monotone: up through 1 V at 1.5, down through it at 3.5, up at 5.25
set nt {0 1 2 3 4 5 6}
set nv {0 0.5 1.5 1.5 0.5 0.8 1.2}

test xcheck-2.3 {crossing: non-monotone, the first rising crossing} -body {
    forge::xcheck::crossing $nt $nv 1.0 rise 0
} -match near -result 1.5

test xcheck-2.4 {crossing: non-monotone, the first rising crossing after a time skips the earlier one} -body {
    list [forge::xcheck::crossing $nt $nv 1.0 rise 1.6] [forge::xcheck::crossing $nt $nv 1.0 fall 0]
} -match near -result {5.5 3.5}

test xcheck-2.5 {crossing: an interval that crosses before AFTER is not taken; at AFTER it is} -body {
    list [forge::xcheck::crossing $nt $nv 1.0 rise 1.5] [code {forge::xcheck::crossing $nt $nv 1.0 fall 3.6}]
} -result {1.5 {FORGE XCHECK CROSSING}}

test xcheck-2.6 {crossing: a sample exactly at the level is the crossing, counted once} -body {
    set t {0 1 2 3}
    set v {0 1.0 1.5 2.0}
    list [forge::xcheck::crossing $t $v 1.0 rise 0] [code {forge::xcheck::crossing $t $v 1.0 rise 1.01}]
} -result {1.0 {FORGE XCHECK CROSSING}}

test xcheck-2.7 {crossing: a waveform that never crosses is an error naming it} -body {
    errcode {forge::xcheck::crossing {0 1 2} {0 0.5 0.8} 0.9 rise 0 "test wave"}
} -result {{FORGE XCHECK CROSSING} {test wave never crosses 0.9 V (rise) at or after 0 s}}

test xcheck-2.8 {crossing: a rising waveform has no falling crossing} -body {
    code {forge::xcheck::crossing $ct $cv 0.9 fall 0}
} -result {FORGE XCHECK CROSSING}

test xcheck-2.9 {crossing: a step between two samples at one time crosses at that time} -body {
    list [forge::xcheck::crossing {0 1 1 2} {0 0.4 1.6 2.0} 1.0 rise 0] \
        [forge::xcheck::crossing {0 1 1 2} {0 0.4 0.6 2.0} 1.0 rise 0]
} -match near -result [list 1.0 [expr {1 + 0.4 / 1.4}]]

test xcheck-2.10 {crossing: unequal lengths, a bad direction or level, a time going back: errors} -body {
    list [code {forge::xcheck::crossing {0 1} {0} 0.5 rise 0}] \
        [code {forge::xcheck::crossing {0 1} {0 1} 0.5 up 0}] \
        [code {forge::xcheck::crossing {0 1} {0 1} half rise 0}] \
        [code {forge::xcheck::crossing {0 2 1} {0 0.2 1} 0.5 rise 0}]
} -result {{FORGE XCHECK WAVE} {FORGE XCHECK USAGE} {FORGE INPUT NUMBER} {FORGE XCHECK WAVE}}

# ------------------------------------------------------------------ waveform files

set wave_text " time                v(clk)              v(q)               \n 0.000000000000e+00  0.000000000000e+00  1.800000000000e+00 \n 1.000000000000e-12  9.000000000000e-01  1.790000000000e+00 \n 2.000000000000e-12  1.800000000000e+00  1.000000000000e-01 \n"

test xcheck-3.1 {read_wave: names and columns of a wrdata file (wr_singlescale, wr_vecnames)} -body {
    set w [forge::xcheck::read_wave [writef [file join $work w1.txt] $wave_text]]
    list [dict get $w names] [near {1.8 1.79 0.1} [forge::xcheck::column $w v(q)]] \
        [near {0 1e-12 2e-12} [forge::xcheck::column $w time]]
} -result {{time v(clk) v(q)} 1 1}

test xcheck-3.2 {read_wave: a missing file, a header without time, one row: errors} -body {
    list [code {forge::xcheck::read_wave [file join $work nowhere.txt]}] \
        [code {forge::xcheck::read_wave [writef [file join $work w2.txt] [string map {time t} $wave_text]]}] \
        [code {forge::xcheck::read_wave [writef [file join $work w3.txt] [join [lrange [split $wave_text \n] 0 1] \n]]}]
} -result [lrepeat 3 {FORGE NGSPICE OUTPUT}]

test xcheck-3.3 {read_wave: a garbled number names its file and line} -body {
    set f [writef [file join $work w4.txt] [string map {9.000000000000e-01 9.0e-0x1} $wave_text]]
    errcode {forge::xcheck::read_wave $f}
} -result [list {FORGE NGSPICE OUTPUT} "[file join $work w4.txt] line 3: \"9.0e-0x1\" is not a finite number"]

test xcheck-3.4 {read_wave: a short row, nan, a time that goes back: errors} -body {
    set lines [split $wave_text \n]
    list [code {forge::xcheck::read_wave [writef [file join $work w5.txt] [string map {"1.790000000000e+00 " ""} $wave_text]]}] \
        [code {forge::xcheck::read_wave [writef [file join $work w6.txt] [string map {1.790000000000e+00 nan} $wave_text]]}] \
        [code {forge::xcheck::read_wave [writef [file join $work w7.txt] [string map {2.000000000000e-12 0.500000000000e-12} $wave_text]]}]
} -result [lrepeat 3 {FORGE NGSPICE OUTPUT}]

test xcheck-3.5 {column: a vector the file does not hold is an error} -body {
    set w [forge::xcheck::read_wave [file join $work w1.txt]]
    errcode {forge::xcheck::column $w v(qn)}
} -result [list {FORGE XCHECK WAVE} "[file join $work w1.txt] has no vector v(qn); it holds time, v(clk), v(q)"]

# ------------------------------------------------------------------ measurement

# A synthetic wave: 1 ps samples to T_STOP; the clock rises linearly from
# t_edge over ramp R; the output is a tanh edge centred on tc with time
# constant tau (its level crossings are known exactly). Rise: 0 -> vdd.
proc synth {edge slew tc tau args} {
    set o [dict merge {step 1e-12 t_edge 2e-9 t_stop 4e-9 vdd 1.8 th {} glitch 0} $args]
    set th [expr {[dict get $o th] eq "" ? $::kit_th : [dict get $o th]}]
    set vdd [dict get $o vdd]
    set R [forge::xcheck::ramp_full $th rise $slew]
    set te [dict get $o t_edge]
    set n [expr {int(round([dict get $o t_stop] / [dict get $o step]))}]
    set t {}; set c {}; set q {}
    for {set i 0} {$i <= $n} {incr i} {
        set ti [expr {$i * [dict get $o step]}]
        lappend t $ti
        lappend c [expr {$ti <= $te ? 0.0 : ($ti >= $te + $R ? $vdd : $vdd * ($ti - $te) / $R)}]
        set s [expr {0.5 * (1 + tanh(($ti - $tc) / $tau))}]
        if {$edge eq "fall"} { set s [expr {1 - $s}] }
        set v [expr {$vdd * $s}]
        if {[dict get $o glitch] && abs($ti - 1e-9) < 20e-12} { set v [expr {$v + ($edge eq "rise" ? 0.2 : -0.2)}] }
        lappend q $v
    }
    set wave [dict create names {time v(clk) v(q)} columns [list $t $c $q] file synth]
    set meta [dict create edge $edge th $th vdd $vdd slew $slew t_edge $te \
        t_stop [dict get $o t_stop] clock v(clk) output v(q) file synth]
    return [list $wave $meta]
}
# exact values of the synthetic edge: tanh crossing of fraction f at tc + tau atanh(2f - 1)
proc at {f tc tau} {
    set x [expr {2.0 * $f - 1.0}]
    expr {$tc + $tau * 0.5 * log((1 + $x) / (1 - $x))}
}

test xcheck-4.1 {measure_wave: rising output, delay from the clock's 50% to the output's 50%, 20-80 transition} -body {
    lassign [synth rise 53.1329e-12 2.3e-9 20e-12] w m
    set r [forge::xcheck::measure_wave $w $m]
    set R [expr {53.1329e-12 / 0.6}]
    list [dict get $r delay] [dict get $r transition] [dict get $r clock_slew]
} -match near_ps -result [list [expr {2.3e-9 - (2e-9 + 0.5 * 53.1329e-12 / 0.6)}] \
    [expr {[at 0.8 0 20e-12] - [at 0.2 0 20e-12]}] 53.1329e-12]

test xcheck-4.2 {measure_wave: falling output, 80-20 transition} -body {
    lassign [synth fall 122.5e-12 2.4e-9 30e-12] w m
    set r [forge::xcheck::measure_wave $w $m]
    list [dict get $r delay] [dict get $r transition]
} -match near_ps -result [list [expr {2.4e-9 - (2e-9 + 0.5 * 122.5e-12 / 0.6)}] \
    [expr {[at 0.8 0 30e-12] - [at 0.2 0 30e-12]}]]

test xcheck-4.3 {measure_wave: the odd header's trip points (40 rise, 60 fall), thresholds and derate} -body {
    lassign [synth fall 100e-12 2.4e-9 30e-12 th $odd_th] w m
    set r [forge::xcheck::measure_wave $w $m]
    # clock rises over 62.5 ps and trips at 40%; output falls and trips at
    # 60% (fraction 0.6 of the way down is fraction 0.4 of a rising tanh);
    # fall slew thresholds 70..30, divided by derate 0.5
    list [dict get $r delay] [dict get $r transition] [dict get $r clock_slew]
} -match near_ps -result [list [expr {[at 0.4 2.4e-9 30e-12] - (2e-9 + 0.4 * 62.5e-12)}] \
    [expr {([at 0.7 0 30e-12] - [at 0.3 0 30e-12]) / 0.5}] 100e-12]

test xcheck-4.4 {measure_wave: an output that moved before the clock edge is an error} -body {
    lassign [synth rise 53.1329e-12 2.3e-9 20e-12 glitch 1] w m
    code {forge::xcheck::measure_wave $w $m}
} -result {FORGE XCHECK SETTLE}

test xcheck-4.5 {measure_wave: an output that has not settled at the end is an error} -body {
    lassign [synth rise 53.1329e-12 2.3e-9 20e-12 t_stop 2.31e-9] w m
    code {forge::xcheck::measure_wave $w $m}
} -result {FORGE XCHECK SETTLE}

test xcheck-4.6 {measure_wave: an output that stays at its rail (no switch) is an error} -body {
    lassign [synth rise 53.1329e-12 9e-9 20e-12] w m
    code {forge::xcheck::measure_wave $w $m}
} -result {FORGE XCHECK SETTLE}

test xcheck-4.7 {measure_wave: a clock ramp 0.3% off the asked transition is an error; 0.1% passes} -body {
    lassign [synth rise 53.1329e-12 2.3e-9 20e-12] w m
    set a [code {forge::xcheck::measure_wave $w [dict replace $m slew [expr {53.1329e-12 * 1.003}]]}]
    set b [dict get [forge::xcheck::measure_wave $w [dict replace $m slew [expr {53.1329e-12 * 1.001}]]] clock_slew]
    list $a [expr {abs($b - 53.1329e-12) < 0.02e-12}]
} -result {{FORGE XCHECK RAMP} 1}

test xcheck-4.8 {measure_wave: fewer than ten samples across the output transition is an error} -body {
    lassign [synth rise 53.1329e-12 2.3e-9 4e-12 step 2e-12] w m
    errcode {forge::xcheck::measure_wave $w $m}
} -result {{FORGE XCHECK STEP} {synth: 3 samples between the output's slew thresholds; expected at least 10}}

test xcheck-4.9 {measure_wave: an output that crosses before the clock's trip point is an error} -body {
    lassign [synth rise 282.3e-12 2.1e-9 20e-12] w m
    code {forge::xcheck::measure_wave $w $m}
} -result {FORGE XCHECK MEASURE}

test xcheck-4.10 {measure_wave: a wave that ends before the run's end is an error} -body {
    lassign [synth rise 53.1329e-12 2.3e-9 20e-12] w m
    code {forge::xcheck::measure_wave $w [dict replace $m t_stop 5e-9]}
} -result {FORGE XCHECK WAVE}

# ------------------------------------------------------------------ netlists and the deck

test xcheck-5.1 {state_node: the one gate net of the output stage; kit and a case file} -body {
    list [forge::xcheck::state_node [forge::netlist::read_cell dfxtp_1] Q] \
        [forge::xcheck::state_node [forge::netlist::read_spice [file join $cases out_stage.spice] inv_out] Y]
} -result {a_1059_315# n1}

test xcheck-5.2 {state_node: two gate nets, or none, on the output are errors} -body {
    set f [file join $cases out_stage.spice]
    list [errcode {forge::xcheck::state_node [forge::netlist::read_spice $f nand_out] Y}] \
        [code {forge::xcheck::state_node [forge::netlist::read_spice $f no_out] Y}]
} -result {{{FORGE XCHECK NETLIST} {nand_out: the transistors on Y have 2 gate nets (B, A); expected one (an output stage)}} {FORGE XCHECK NETLIST}}

proc bench_opts {edge args} {
    set c [forge::netlist::read_cell dfxtp_1]
    return [dict merge [dict create cell sky130_fd_sc_hd__dfxtp_1 ports [dict get $c ports] \
        roles [forge::xcheck::roles sky130_fd_sc_hd__dfxtp_1] state a_1059_315# th $::kit_th \
        vdd 1.8 temp 25 corner tt slew 53.1329e-12 load 3.43e-15 edge $edge kind plain \
        file [forge::kit::cell_netlist] model_lib [forge::kit::model_lib]] $args]
}

test xcheck-5.3 {bench: stored state, data and ramp of each output edge} -body {
    set out {}
    foreach edge {rise fall} {
        lassign [forge::xcheck::bench [bench_opts $edge]] v m
        lappend out [dict get $v V_OUTPUT] [dict get $v V_STATE] [dict get $v V_DATA]
    }
    lassign [forge::xcheck::bench [bench_opts rise]] v m
    lappend out [dict get $v STATE_NODE] [dict get $v RAMP] [dict get $v T_EDGE] [dict get $v T_TOP]
} -result {0 1.8 1.8 1.8 0 0 xdut.a_1059_315# 8.855483333e-11 2e-09 2.088554833e-09}

test xcheck-5.4 {deck: the kit's model library by section and the kit netlist as files; wrdata, no .meas} -body {
    lassign [forge::xcheck::bench [bench_opts fall]] v m
    set text [forge::deck::render xcheck/clk_to_q_edge.sp $v]
    list [regexp -line "^\\.lib \"[forge::kit::model_lib]\" tt\$" $text] \
        [regexp -line "^\\.include \"[forge::kit::cell_netlist]\"\$" $text] \
        [regexp -line {^\.ic v\(xdut\.a_1059_315#\)=0 v\(q\)=1\.8$} $text] \
        [regexp -line {^XDUT clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1$} $text] \
        [regexp -line {^wrdata wave\.txt v\(clk\) v\(q\)$} $text] \
        [regexp -nocase -line {^\s*\.?meas} $text] [regexp {flat_} $text] [regexp {\{\{} $text]
} -result {1 1 1 1 1 0 0 0}

test xcheck-5.5 {bench: a port without a role, a non-positive load: errors} -body {
    list [code {forge::xcheck::bench [bench_opts rise ports {CLK D VGND VNB VPB VPWR Q SET}]}] \
        [code {forge::xcheck::bench [bench_opts rise load 0]}] \
        [code {forge::xcheck::bench [bench_opts up]}]
} -result {{FORGE XCHECK CELL} {FORGE XCHECK POINT} {FORGE XCHECK USAGE}}

test xcheck-5.6 {sample: the grid corner of greatest slew and load, the centre, the first off-grid point} -body {
    forge::xcheck::sample {grid {{1 10} {1 20} {1 30} {2 10} {2 20} {2 30} {3 10} {3 20} {3 30}}
        off {{1.5 25} {2.5 15}} index_1 {1 2 3} index_2 {10 20 30}}
} -result {{3 30} {2 20} {1.5 25}}

test xcheck-5.7 {sample: no off-grid point, or a grid of two entries, is an error} -body {
    list [code {forge::xcheck::sample {grid {{1 10}} off {} index_1 {1 2 3} index_2 {10 20 30}}}] \
        [code {forge::xcheck::sample {grid {{1 10}} off {{1 1}} index_1 {1 2} index_2 {10 20 30}}}] \
        [code {forge::xcheck::sample {grid {} index_1 {1 2 3} index_2 {10 20 30}}}]
} -result [lrepeat 3 {FORGE XCHECK POINT}]

test xcheck-5.8 {roles: a cell without xcheck roles is an error} -body {
    errcode {forge::xcheck::roles sky130_fd_sc_hd__nokit_1}
} -result {{FORGE XCHECK CELL} {cell "sky130_fd_sc_hd__nokit_1" has no xcheck pin roles; expected one of sky130_fd_sc_hd__dfxtp_1}}

test xcheck-5.9 {expected: five rows a cell, each comparing 12 values} -body {
    set e [forge::xcheck::expected {cells dfxtp_1 corner tt temp 25 steps xcheck}]
    list [dict keys $e] [lsort -unique [dict values $e]]
} -result {{xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain:bsim4 xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain:tables xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted:bsim4 xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted:tables xcheck-liberty:sky130_fd_sc_hd__dfxtp_1:CLK->Q} {{form number count 12}}}

test xcheck-5.10 {run: a missing extracted netlist, a bad corner, a bad point: errors, no ngspice} -body {
    set n0 $forge::ngspice::started
    list [code {forge::xcheck::run -cell dfxtp_1 -netlist extracted -points {{5e-11 3e-15}} -out [file join $work empty] -liberty $kitlib}] \
        [code {forge::xcheck::run -cell dfxtp_1 -netlist plain -points {{5e-11 3e-15}} -out [file join $work empty] -liberty $kitlib -corner nokit}] \
        [code {forge::xcheck::run -cell dfxtp_1 -netlist plain -points {{5e-11}} -out [file join $work empty] -liberty $kitlib}] \
        [code {forge::xcheck::run -cell dfxtp_1 -netlist layout -points {{5e-11 3e-15}} -out [file join $work empty] -liberty $kitlib}] \
        [expr {$forge::ngspice::started - $n0}]
} -result {{FORGE XCHECK NETLIST} {FORGE INPUT CORNER} {FORGE XCHECK POINT} {FORGE XCHECK NETLIST} 0}

# ------------------------------------------------------------------ the comparison gate

# result dicts: {edge slew load delay transition}
proc res {edge slew load delay trans} {
    dict create edge $edge slew $slew load $load delay $delay transition $trans
}
set ref1 [list [res rise 1e-10 1e-14 300e-12 20e-12]]

test xcheck-6.1 {compare: relative term (5% of 300 ps = 15 ps): 0.01 ps inside passes on each side} -body {
    list [dict get [forge::xcheck::compare $ref1 [list [res rise 1e-10 1e-14 314.99e-12 20e-12]] t] pass] \
        [dict get [forge::xcheck::compare $ref1 [list [res rise 1e-10 1e-14 285.01e-12 20e-12]] t] pass]
} -result {1 1}

test xcheck-6.2 {compare: relative term: 0.01 ps past 15 ps fails, above and below} -body {
    list [dict get [forge::xcheck::compare $ref1 [list [res rise 1e-10 1e-14 315.01e-12 20e-12]] t] pass] \
        [dict get [forge::xcheck::compare $ref1 [list [res rise 1e-10 1e-14 284.99e-12 20e-12]] t] pass]
} -result {0 0}

test xcheck-6.3 {compare: absolute term (2 ps on a 20 ps transition, 5% is 1 ps): inside passes, past fails, each side} -body {
    set out {}
    foreach t {21.99e-12 18.01e-12 22.01e-12 17.99e-12} {
        lappend out [dict get [forge::xcheck::compare $ref1 [list [res rise 1e-10 1e-14 300e-12 $t]] t] pass]
    }
    set out
} -result {1 1 0 0}

set ref6 [list [res rise 1e-10 1e-14 300e-12 40e-12] [res fall 1e-10 1e-14 280e-12 25e-12] \
              [res rise 2e-10 2e-14 350e-12 60e-12] [res fall 2e-10 2e-14 330e-12 35e-12]]

test xcheck-6.4 {compare: one value of many past its bound fails, naming it; the rest pass} -body {
    set other $ref6
    lset other 3 [res fall 2e-10 2e-14 330e-12 37.1e-12]
    set w [forge::xcheck::compare $ref6 $other t]
    list [dict get $w pass] [dict get $w fails] [dict get $w worst] [dict get $w n]
} -result {0 {{fall transition at slew 200.00 ps, load 20.000 fF}} {fall transition at slew 200.00 ps, load 20.000 fF} 8}

test xcheck-6.5 {compare: the worst of two unequal errors, in both orders} -body {
    set a [res rise 1e-10 1e-14 310e-12 40e-12]
    set b [res fall 1e-10 1e-14 300e-12 25e-12]
    set r [list [res rise 1e-10 1e-14 300e-12 40e-12] [res fall 1e-10 1e-14 280e-12 25e-12]]
    set w1 [forge::xcheck::compare $r [list $a $b] t]
    set w2 [forge::xcheck::compare [lreverse $r] [list $b $a] t]
    # fall delay 20 ps of 14 ps bound (1.43) is worse than rise delay 10 of 15 (0.67)
    list [dict get $w1 worst] [dict get $w2 worst] [dict get $w1 ratio] [dict get $w2 ratio]
} -match glob -result {{fall delay at slew 100.00 ps, load 10.000 fF} {fall delay at slew 100.00 ps, load 10.000 fF} 1.428571428571* 1.428571428571*}

test xcheck-6.6 {compare: a point the other side lacks, or holds twice, is an error; no xcheck results is an error} -body {
    list [code {forge::xcheck::compare $ref6 [lrange $ref6 0 2] t}] \
        [code {forge::xcheck::compare $ref6 [concat $ref6 [lrange $ref6 0 0]] t}] \
        [code {forge::xcheck::compare {} $ref6 t}]
} -result {{FORGE XCHECK COMPARE} {FORGE XCHECK COMPARE} {FORGE XCHECK EMPTY}}

test xcheck-6.7 {compare: a result without an edge, or with a delay that is not a number, is an error} -body {
    set r0 [lindex $ref6 0]
    list [code {forge::xcheck::compare $ref6 [lreplace $ref6 0 0 [dict remove $r0 edge]] t}] \
        [code {forge::xcheck::compare $ref6 [lreplace $ref6 0 0 [dict replace $r0 delay 3.0e-1O]] t}] \
        [code {forge::xcheck::compare [lreplace $ref6 0 0 [dict remove $r0 transition]] $ref6 t}] \
        [code {forge::xcheck::compare $ref6 [lreplace $ref6 0 0 [dict replace $r0 load 1e-1x]] t}]
} -result {{FORGE XCHECK COMPARE} {FORGE CHECK ITEM} {FORGE XCHECK COMPARE} {FORGE XCHECK COMPARE}}

# ------------------------------------------------------------------ real results, mutated
# From one run of forge-inversion (dfxtp_1, tt, 25 C; `run -steps "tables
# replay kit liberty"`, then `run -steps xcheck` into the same folder):
# tests/cases/xcheck/results.tsv is OUT/xcheck/dfxtp_1.tsv without its run
# folder column (this bench at the three sampled points, plain and
# extracted); replay.tsv the rows of OUT/replay/dfxtp_1.tsv at those points
# (bsim4 and tables, plain and extracted); dfxtp_1.lib the Liberty that run
# wrote (OUT/liberty/dfxtp_1.lib).

proc read_tsv {path} {
    set lines [split [string trimright [readf $path] \n] \n]
    set keys [split [lindex $lines 0] \t]
    set out {}
    foreach l [lrange $lines 1 end] {
        set d [dict create]
        foreach k $keys v [split $l \t] { dict set d $k $v }
        lappend out $d
    }
    return $out
}
set real_ours [read_tsv [file join $cases results.tsv]]
set real_replay [read_tsv [file join $cases replay.tsv]]
set real_lib [file join $cases dfxtp_1.lib]
proc pick {list netlist {models ""}} {
    lmap r $list {expr {[dict get $r netlist] eq $netlist && ($models eq "" || [dict get $r models] eq $models) ? $r : [continue]}}
}
# mutate LIST SCRIPT: each result dict r passed through SCRIPT (r in scope)
proc mutate {list script} {
    lmap r $list { apply [list r $script] $r }
}
# swap the value of KEYS between the rise and the fall result of each point
proc swap_edges {list keys} {
    set out {}
    foreach r $list {
        foreach s $list {
            if {[dict get $s edge] ne [dict get $r edge] && [dict get $s slew] == [dict get $r slew]
                    && [dict get $s load] == [dict get $r load]} {
                foreach k $keys { dict set r $k [dict get $s $k] }
            }
        }
        lappend out $r
    }
    return $out
}

# a comparison's verdict and whether its worst error is past three times its
# bound (the least of the mutations below, the delays alone swapped on the
# extracted netlist, measured 3.2 times)
proc far {w} { list [dict get $w pass] [expr {[dict get $w ratio] > 3}] }

test xcheck-7.1 {real results: each replay variant and the Liberty pass against this bench} -body {
    set out {}
    foreach netlist {plain extracted} {
        foreach models {bsim4 tables} {
            lappend out [dict get [forge::xcheck::compare [pick $real_ours $netlist] [pick $real_replay $netlist $models] t] pass]
        }
    }
    set ex [pick $real_ours extracted]
    set pts [lmap r $ex {expr {[dict get $r edge] eq "rise" ? [list [dict get $r slew] [dict get $r load]] : [continue]}}]
    lappend out [dict get [forge::xcheck::compare $ex [forge::xcheck::liberty_results $real_lib sky130_fd_sc_hd__dfxtp_1 $pts] t] pass]
} -result {1 1 1 1 1}

test xcheck-7.2 {mutated: every delay times 2, or halved, fails on each netlist} -body {
    set out {}
    foreach netlist {plain extracted} {
        set b [pick $real_replay $netlist bsim4]
        foreach f {2.0 0.5} {
            lappend out [far [forge::xcheck::compare [pick $real_ours $netlist] \
                [mutate $b "dict set r delay \[expr {\[dict get \$r delay\] * $f}\]"] t]]
        }
    }
    set out
} -result [lrepeat 4 {0 1}]

test xcheck-7.3 {mutated: one point's rise delay times 2 fails, with the rest unchanged} -body {
    set b [pick $real_replay extracted bsim4]
    set i [lsearch -exact [lmap r $b {dict get $r edge}] rise]
    set x [lindex $b $i]
    dict set x delay [expr {[dict get $x delay] * 2}]
    lset b $i $x
    set w [forge::xcheck::compare [pick $real_ours extracted] $b t]
    list [dict get $w pass] [llength [dict get $w fails]] [string match "rise delay*" [dict get $w worst]]
} -result {0 1 1}

test xcheck-7.4 {mutated: rise and fall swapped (delay and transition; delay only; transition only) fails} -body {
    set out {}
    foreach netlist {plain extracted} {
        set b [pick $real_replay $netlist bsim4]
        foreach keys {{delay transition} delay transition} {
            lappend out [far [forge::xcheck::compare [pick $real_ours $netlist] [swap_edges $b $keys] t]]
        }
    }
    set out
} -result [lrepeat 6 {0 1}]

test xcheck-7.5 {mutated: delay measured from the clock's falling edge (the clock high for 2 ns) fails} -body {
    set out {}
    foreach netlist {plain extracted} {
        lappend out [far [forge::xcheck::compare [pick $real_ours $netlist] \
            [mutate [pick $real_replay $netlist bsim4] {dict set r delay [expr {[dict get $r delay] - 2e-9}]}] t]]
    }
    set out
} -result [lrepeat 2 {0 1}]

test xcheck-7.6 {mutated: min for max (each value the lesser of its rise and fall; the greater) fails} -body {
    set out {}
    foreach netlist {plain extracted} {
        set b [pick $real_replay $netlist bsim4]
        foreach fn {min max} {
            set m {}
            foreach r $b {
                foreach s $b {
                    if {[dict get $s edge] ne [dict get $r edge] && [dict get $s slew] == [dict get $r slew]
                            && [dict get $s load] == [dict get $r load]} {
                        foreach k {delay transition} {
                            dict set r $k [tcl::mathfunc::$fn [dict get $r $k] [dict get $s $k]]
                        }
                    }
                }
                lappend m $r
            }
            lappend out [far [forge::xcheck::compare [pick $real_ours $netlist] $m t]]
        }
    }
    set out
} -result [lrepeat 4 {0 1}]

# a copy of the real Liberty with MAP applied to its text
proc lib_copy {name map} {
    set path [file join $::work $name.lib]
    writef $path [string map $map [readf $::real_lib]]
    forge::liberty::forget $path
    return $path
}
proc lib_pass {path} {
    set ex [pick $::real_ours extracted]
    set pts [lmap r $ex {expr {[dict get $r edge] eq "rise" ? [list [dict get $r slew] [dict get $r load]] : [continue]}}]
    far [forge::xcheck::compare $ex [forge::xcheck::liberty_results $path sky130_fd_sc_hd__dfxtp_1 $pts] t]
}

test xcheck-7.7 {mutated Liberty: cell_rise and cell_fall swapped; rise and fall transition swapped: each fails} -body {
    list [lib_pass [lib_copy swap_cell {cell_rise cell_fall cell_fall cell_rise}]] \
        [lib_pass [lib_copy swap_trans {rise_transition fall_transition fall_transition rise_transition}]]
} -result {{0 1} {0 1}}

test xcheck-7.8 {mutated Liberty: time unit 1ps for 1ns (a factor of 1000) fails} -body {
    lib_pass [lib_copy unit {{time_unit : "1ns"} {time_unit : "1ps"}}]
} -result {0 1}

test xcheck-7.9 {the real Liberty passes: the control of its mutated copies} -body {
    lib_pass $real_lib
} -result {1 0}

test xcheck-7.10 {mutated Liberty: a falling_edge arc, or a positive_unate sense, is refused} -body {
    list [code {lib_pass [lib_copy edge {rising_edge falling_edge}]}] \
        [code {lib_pass [lib_copy sense {non_unate positive_unate}]}]
} -result {{FORGE XCHECK LIBERTY} {FORGE XCHECK LIBERTY}}

test xcheck-7.11 {figures: the five rows of a cell from real results, each naming 12 values} -body {
    set f [forge::xcheck::figures dfxtp_1 $real_ours $real_replay $real_lib]
    list [lmap r [dict get $f rows] {lindex $r 0}] [lsort -unique [lmap r [dict get $f rows] {lindex $r 3}]] \
        [lsort -unique [lmap r [dict get $f rows] {lindex [regexp -inline {\d+ values} [lindex $r 4]] 0}]] [llength [dict get $f items]]
} -result {{xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain:bsim4 xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:plain:tables xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted:bsim4 xcheck:sky130_fd_sc_hd__dfxtp_1:CLK->Q:extracted:tables xcheck-liberty:sky130_fd_sc_hd__dfxtp_1:CLK->Q} PASS {{12 values}} 60}

test xcheck-7.12 {figures: one replay variant mutated fails its own row only} -body {
    set m [mutate $real_replay {
        if {[dict get $r netlist] eq "plain" && [dict get $r models] eq "tables"} {
            dict set r delay [expr {[dict get $r delay] * 2}]
        }
        return $r
    }]
    lmap r [dict get [forge::xcheck::figures dfxtp_1 $real_ours $m $real_lib] rows] {lindex $r 3}
} -result {PASS FAIL PASS PASS PASS}

test xcheck-7.13 {figures: a missing netlist of this bench's results, or a missing Liberty, is an error} -body {
    list [code {forge::xcheck::figures dfxtp_1 [pick $real_ours plain] $real_replay $real_lib}] \
        [code {forge::xcheck::figures dfxtp_1 $real_ours $real_replay [file join $work none.lib]}]
} -result {{FORGE XCHECK EMPTY} {FORGE XCHECK LIBERTY}}

test xcheck-7.14 {figures: replay results without one variant, or without one point, are an error} -body {
    set no_tables [lmap r $real_replay {expr {[dict get $r netlist] eq "extracted" && [dict get $r models] eq "tables" ? [continue] : $r}}]
    list [code {forge::xcheck::figures dfxtp_1 $real_ours $no_tables $real_lib}] \
        [code {forge::xcheck::figures dfxtp_1 $real_ours [lrange $real_replay 1 end] $real_lib}]
} -result {{FORGE XCHECK COMPARE} {FORGE XCHECK COMPARE}}

test xcheck-7.15 {the flow: xcheck is the last step of a full run and its expected rows are this package's} -body {
    package require forge::flow
    set in {cells dfxtp_1 corner tt temp 25 steps xcheck}
    list [lindex $forge::flow::steps end] [expr {[forge::flow::Expected_xcheck $in] eq [forge::xcheck::expected $in]}] \
        [info commands ::forge::flow::Step_xcheck]
} -result {xcheck 1 ::forge::flow::Step_xcheck}

# ------------------------------------------------------------------ a real run
# dfxtp_1, plain kit netlist, tt 25 C, clock 53.1329 ps, load 3.43 fF, as
# measured on this machine (ngspice 45): rise delay 207.59 ps, transition
# 43.65 ps; fall delay 181.64 ps, transition 23.24 ps.

test xcheck-8.1 {real run: two ngspice runs, rise then fall, the numbers measured on this machine within 1%} -body {
    set n0 $forge::ngspice::started
    set real [forge::xcheck::run -cell dfxtp_1 -netlist plain -points {{5.31329e-11 3.43e-15}} \
        -out [file join $work run] -liberty $kitlib -jobs 2]
    list [expr {$forge::ngspice::started - $n0}] [lmap r $real {dict get $r edge}] \
        [near1pct {207.59e-12 43.65e-12 181.64e-12 23.24e-12} [concat {*}[lmap r $real {list [dict get $r delay] [dict get $r transition]}]]]
} -result {2 {rise fall} 1}

test xcheck-8.2 {real run: a second call starts no ngspice and gives the same numbers} -body {
    set n0 $forge::ngspice::started
    set again [forge::xcheck::run -cell dfxtp_1 -netlist plain -points {{5.31329e-11 3.43e-15}} \
        -out [file join $work run] -liberty $kitlib -jobs 2]
    list [expr {$forge::ngspice::started - $n0}] [expr {$again eq $real}]
} -result {0 1}

test xcheck-8.3 {real run: the waveform is in the run folder, the clock as asked} -body {
    set r [lindex $real 0]
    set w [forge::xcheck::read_wave [file join [dict get $r dir] wave.txt]]
    list [dict get $w names] [expr {abs([dict get $r clock_slew] - 5.31329e-11) < 0.05e-12}] \
        [regexp {\.lib "[^"]*/libs.tech/combined/sky130.lib.spice" tt} [readf [file join [dict get $r dir] deck.sp]]]
} -result {{time v(clk) v(q)} 1 1}

# ------------------------------------------------------------------ a planted fault
# tests/faults/replay-transition-full-swing.patch makes
# forge::replay::lib_transition scale every replayed transition by 5/3 (the
# 20-80 time taken to the full swing). The replay of the point of
# xcheck-8.1 (plain netlist, BSIM4) on the unpatched code, the control, and
# on a patched copy, each against this bench's run of xcheck-8.1: the
# control passes, the fault fails on both transitions: the rise one (43.6 ps
# made 72.7 ps) about 13 times its 5% bound, the fall one (23.2 ps made
# 38.7 ps) about 8 times its 2 ps bound. The patch changes no deck, so the
# copy reuses the control's ngspice run.

# copy_with_fault NAME -> a folder holding lib/ and templates/ with the patch applied (no fuzz)
proc copy_with_fault {name} {
    set dir [file join $::work fault-$name]
    file delete -force $dir
    file mkdir $dir
    foreach d {lib templates} { file copy [file join $::top $d] [file join $dir $d] }
    exec patch -d $dir -p1 --batch --forward --fuzz=0 -i [file join $::top tests faults $name.patch]
    return $dir
}
set replay_point {
    forge::replay::measure -cell dfxtp_1 -netlist plain -corner tt -temp 25 \
        -points {{5.31329e-11 3.43e-15}} -out $out -models bsim4 -jobs 1
}

test xcheck-9.1 {planted fault control: the unpatched replay at the point passes against this bench} -body {
    set out [file join $work replay]
    set control [eval $replay_point]
    set w [forge::xcheck::compare $real $control control]
    list [dict get $w pass] [expr {[dict get $w ratio] < 0.1}]
} -result {1 1}

test xcheck-9.2 {planted fault: transitions 5/3 of their value fail on both edges, each over 5 times its bound} -body {
    set dir [copy_with_fault replay-transition-full-swing]
    set h [open [file join $dir run.tcl] w]
    puts $h [list set auto_path [linsert $auto_path 0 [file join $dir lib]]]
    puts $h "package require forge::replay"
    puts $h [list set out [file join $work replay]]
    puts $h "puts \[[string trim $replay_point]\]"
    close $h
    set n0 [llength [glob -nocomplain -directory [file join $work replay runs] *]]
    # progress lines go to stderr, the result alone to stdout
    set faulty [exec [info nameofexecutable] [file join $dir run.tcl] 2>@stderr]
    set w [forge::xcheck::compare $real $faulty fault]
    set ratios {}
    foreach label [dict get $w fails] {
        foreach it [dict get $w items] {
            if {[lindex $it 0] eq $label} {
                lassign $it - m r
                lappend ratios [expr {abs($m - $r) / max(0.05 * $r, 2e-12) > 5}]
            }
        }
    }
    list [dict get $w pass] [lmap f [dict get $w fails] {lrange $f 0 1}] $ratios \
        [expr {[llength [glob -nocomplain -directory [file join $work replay runs] *]] - $n0}]
} -result {0 {{rise transition} {fall transition}} {1 1} 0}

file delete -force $work
cleanupTests

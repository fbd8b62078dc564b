# forge::xcheck -- a second, independently written transistor-level testbench
# and measurement of the clock-to-output arc (the specification, sections 5.2 and 9), against which
# the replay results and the written Liberty are compared.
#
# The replay (forge::replay) and the Liberty step are judged against
# transistor level with the replay's own testbench and .meas lines, so an
# edge-label, threshold or derate error there hits both sides. This package
# shares none of the replay's testbench or measurement code (it uses the
# project's ngspice runner, deck renderer, netlist and Liberty readers and
# forge::checks::worst):
#   - its own deck (templates/xcheck/clk_to_q_edge.sp): ONE rising clock edge
#     a run, from a settled stored state set with .ic on the node that drives
#     the output stage (found in the netlist) and on the output, the data
#     input held at its new value from the start; one run for the output
#     rising, one for it falling;
#   - the kit's BSIM4 models loaded as a user would,
#     `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice SECTION`
#     (not the project's flat copy), and the netlist included as a file: the
#     kit's hd SPICE netlist (plain) or the run's Magic extraction
#     (OUT/extracted/<cell>.ext.spice);
#   - the waveform written by ngspice (wrdata: time, v(clock), v(output)) and
#     the crossings read here by linear interpolation between samples;
#   - the conversion between a Liberty transition and a ramp written here.
# Thresholds, trip points, slew thresholds and slew_derate_from_library come
# from the kit Liberty header as read by forge::liberty::header.
#
# Liberty's convention, as used here: a transition value T in a table means
# that the time between the slew thresholds (lower..upper percent of the
# supply) is T * slew_derate_from_library. A linear ramp from rail to rail
# crosses those thresholds (upper - lower)/100 of its full time apart, so
# its 0-100% time is T * derate * 100 / (upper - lower); back, a time
# measured between the thresholds is the Liberty value measured / derate.
#
# Units: seconds, farads, volts.
#
# Public commands:
#   thresholds HEADER                   -> the header values the bench uses
#   ramp_full TH EDGE SLEW              -> 0-100% time of a ramp of Liberty transition SLEW
#   lib_slew TH EDGE MEASURED           -> Liberty transition of a time between thresholds
#   read_wave FILE                      -> {names {..} columns {..}} of a wrdata file
#   column WAVE NAME                    -> one column of a wave
#   crossing TIMES VALUES LEVEL DIR AFTER ?WHAT? -> time of the first crossing
#   sample POINTS                       -> {corner centre off} of forge::flow::points
#   state_node CELL_DICT OUTPUT         -> the net that drives the output stage
#   bench OPTS                          -> {values meta} of one run's deck
#   measure_wave WAVE META              -> {delay transition clock_slew ..}
#   run -cell C -netlist plain|extracted -points P -out DIR -liberty F ?-corner S? ?-temp T?
#   compare OURS OTHERS WHAT            -> forge::checks::worst of OTHERS against OURS
#   liberty_results FILE CELL POINTS    -> results read from a Liberty at the points
#   figures CELL OURS REPLAY WRITTEN    -> {rows lines items}: the figure rows of one cell
#   check -cell C -out DIR -liberty F -points P -replay R -written F ?-corner S? ?-temp T?
#       -> {rows lines results}: run, then figures
#   expected INPUTS                     -> the figure rows the xcheck step writes

package require forge::cli
package require forge::spec
package require forge::kit
package require forge::deck
package require forge::ngspice
package require forge::liberty
package require forge::netlist
package require forge::checks

namespace eval forge::xcheck {
    # Pin roles of the rising-edge flops this bench knows.
    variable cells {
        sky130_fd_sc_hd__dfxtp_1 {clock CLK data D output Q}
    }
    # Supply and well pins and the net each is tied to.
    variable supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
    # The stored state is set at t = 0 and left to settle this long before
    # the clock starts to rise (s).
    variable settle_s 2e-9
    # Time given after the clock ramp for the output to switch and settle:
    # this, plus tail_s_per_f times the load (s, s/F).
    variable tail_s 1.5e-9
    variable tail_s_per_f 6e4
    # Largest time step of the transient (s); every measured output
    # transition must hold at least min_samples samples between its slew
    # thresholds, so that linear interpolation between samples stays far
    # below the unseen_abs_s term (at 53.1 ps, 3.43 fF on the extracted
    # netlist, 0.5 ps moved no delay or transition by more than 0.006 ps).
    variable max_step_s 1e-12
    variable min_samples 10
    # Before the clock edge and at the end the output must lie within this
    # fraction of the supply of its rail.
    variable settle_frac 0.02
    # The clock ramp as read from the waveform must give the asked Liberty
    # transition within the larger of these.
    variable ramp_rel 0.002
    variable ramp_abs_s 0.05e-12
    # The number of points sample takes from each arc's points (the grid
    # corner, the grid centre, one off-grid point).
    variable sample_count 3
    namespace export thresholds ramp_full lib_slew read_wave column crossing sample \
        state_node bench measure_wave run compare liberty_results figures check expected
}

# --- thresholds and the ramp conversion -----------------------------------------

# The values of a forge::liberty::header dict this bench uses, each checked:
# trip points and slew thresholds in percent (0 < x < 100, lower < upper),
# slew_derate_from_library in (0, 1]. Raises {FORGE XCHECK HEADER} naming the key.
proc forge::xcheck::thresholds {header} {
    if {[catch {dict size $header}]} {
        forge::cli::fail XCHECK HEADER "Liberty header \"[string range $header 0 40]\" is not a dict"
    }
    set th [dict create]
    foreach key {input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                 slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
                 slew_derate_from_library} {
        if {![dict exists $header $key]} {
            forge::cli::fail XCHECK HEADER "Liberty header has no $key"
        }
        set v [dict get $header $key]
        if {![string is double -strict $v]} {
            forge::cli::fail XCHECK HEADER "Liberty header $key \"$v\" is not a number"
        }
        if {$key eq "slew_derate_from_library"} {
            if {$v <= 0 || $v > 1} {
                forge::cli::fail XCHECK HEADER "Liberty header slew_derate_from_library $v:\
                    expected a number in (0, 1]"
            }
        } elseif {$v <= 0 || $v >= 100} {
            forge::cli::fail XCHECK HEADER "Liberty header $key $v: expected a percentage\
                between 0 and 100"
        }
        dict set th $key [expr {double($v)}]
    }
    foreach edge {rise fall} {
        set lo [dict get $th slew_lower_threshold_pct_$edge]
        set hi [dict get $th slew_upper_threshold_pct_$edge]
        if {$lo >= $hi} {
            forge::cli::fail XCHECK HEADER "Liberty header slew thresholds of the $edge edge:\
                lower $lo is not below upper $hi"
        }
    }
    return $th
}

proc forge::xcheck::Edge {edge} {
    if {$edge ni {rise fall}} {
        forge::cli::fail XCHECK USAGE "edge \"$edge\": expected rise or fall"
    }
    return $edge
}

# 0-100% time of a linear ramp whose Liberty transition is SLEW (s).
proc forge::xcheck::ramp_full {th edge slew} {
    Edge $edge
    forge::cli::check_positive xcheck::ramp_full slew $slew
    set between [expr {$slew * [dict get $th slew_derate_from_library]}]
    set frac [expr {([dict get $th slew_upper_threshold_pct_$edge] \
                     - [dict get $th slew_lower_threshold_pct_$edge]) / 100.0}]
    return [expr {$between / $frac}]
}

# The Liberty transition of a time MEASURED between the slew thresholds (s).
proc forge::xcheck::lib_slew {th edge measured} {
    Edge $edge
    forge::cli::check_float xcheck::lib_slew measured $measured
    return [expr {$measured / [dict get $th slew_derate_from_library]}]
}

# --- the waveform -------------------------------------------------------------

# A wrdata file written with wr_singlescale and wr_vecnames: a header line of
# vector names, then one row of numbers a time point. Returns {names {..}
# columns {{..} ..} file FILE}, read by forge::ngspice::read_wrdata (its
# errors are {FORGE NGSPICE OUTPUT}, naming the file and line).
proc forge::xcheck::read_wave {file} {
    return [dict replace [forge::ngspice::read_wrdata $file] file $file]
}

# One column of a wave by its vector name (e.g. time, v(q)).
proc forge::xcheck::column {wave name} {
    set i [lsearch -exact [dict get $wave names] $name]
    if {$i < 0} {
        forge::cli::fail XCHECK WAVE "[dict get $wave file] has no vector $name; it holds\
            [join [dict get $wave names] {, }]"
    }
    return [lindex [dict get $wave columns] $i]
}

# The time of the first crossing of LEVEL in direction DIR (rise: from below
# to at or above, fall: from above to at or below) at or after AFTER, by
# linear interpolation between the two samples around it (a step between two
# samples at one time crosses at that time). A waveform that does not cross is an error
# {FORGE XCHECK CROSSING} naming WHAT.
proc forge::xcheck::crossing {times values level dir after {what waveform}} {
    if {$dir ni {rise fall}} {
        forge::cli::fail XCHECK USAGE "crossing direction \"$dir\": expected rise or fall"
    }
    foreach {k x} [list level $level after $after] {
        forge::cli::check_float xcheck::crossing $k $x
    }
    set n [llength $times]
    if {$n != [llength $values]} {
        forge::cli::fail XCHECK WAVE "$what: $n times and [llength $values] values"
    }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $after} continue
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t1 < $t0} {
            forge::cli::fail XCHECK WAVE "$what: time $t1 s after $t0 s goes back"
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$dir eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$hit} continue
        if {$t1 == $t0} {
            # a step at one time point crosses there
            set t $t0
        } else {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        if {$t >= $after} { return $t }
    }
    forge::cli::fail XCHECK CROSSING "$what never crosses [format %.6g $level] V\
        ($dir) at or after [format %.6g $after] s"
}

# The number of samples at times within [T0, T1].
proc forge::xcheck::Samples {times t0 t1} {
    set k 0
    foreach t $times { if {$t >= $t0 && $t <= $t1} { incr k } }
    return $k
}

# --- the points and the netlists ---------------------------------------------

# The fixed sample of points of an arc from forge::flow::points' dict: the
# grid corner of greatest clock transition and load, the grid centre (the
# middle entry of each axis) and the first off-grid point. {{slew load} ..}.
proc forge::xcheck::sample {p} {
    foreach k {grid off index_1 index_2} {
        if {![dict exists $p $k]} {
            forge::cli::fail XCHECK POINT "points dict has no $k; expected forge::flow::points'"
        }
    }
    set i1 [dict get $p index_1]
    set i2 [dict get $p index_2]
    if {[llength $i1] < 3 || [llength $i2] < 3 || [llength [dict get $p off]] < 1} {
        forge::cli::fail XCHECK POINT "points: [llength $i1] x [llength $i2] grid and\
            [llength [dict get $p off]] off-grid points; expected at least 3 x 3 and 1"
    }
    set corner [list [lindex $i1 end] [lindex $i2 end]]
    set mid [list [lindex $i1 [expr {[llength $i1] / 2}]] [lindex $i2 [expr {[llength $i2] / 2}]]]
    foreach q [list $corner $mid] {
        if {$q ni [dict get $p grid]} {
            forge::cli::fail XCHECK POINT "point $q is not on the grid of the points dict"
        }
    }
    return [list $corner $mid [lindex [dict get $p off] 0]]
}

proc forge::xcheck::roles {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        forge::cli::fail XCHECK CELL "cell \"$cell\" has no xcheck pin roles; expected one of\
            [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $cell]
}

# The net that drives the output stage: the one gate net of the transistors
# with a drain or source on OUTPUT. The bench sets it to the opposite of the
# output (an inverting stage); a non-inverting stage shows as an output that
# does not sit at its rail before the edge.
proc forge::xcheck::state_node {c output} {
    set gates {}
    foreach d [dict get $c devices] {
        if {![dict exists $d g]} continue
        if {[dict get $d d] eq $output || [dict get $d s] eq $output} {
            if {[dict get $d g] ni $gates} { lappend gates [dict get $d g] }
        }
    }
    if {[llength $gates] != 1} {
        forge::cli::fail XCHECK NETLIST "[dict get $c name]: the transistors on $output have\
            [llength $gates] gate nets ([join $gates {, }]); expected one (an output stage)"
    }
    return [lindex $gates 0]
}

# The netlist of a kind: {kind file cell-dict}. plain is the kit's hd SPICE
# netlist; extracted is OUT/extracted/<cell>.ext.spice, made by the replay
# step (a missing one is an error, it is not made here).
proc forge::xcheck::Netlist {cell kind out} {
    switch -- $kind {
        plain {
            set file [forge::kit::cell_netlist]
            set c [forge::netlist::read_cell $cell]
        }
        extracted {
            set file [file join $out extracted $cell.ext.spice]
            if {![file isfile $file]} {
                forge::cli::fail XCHECK NETLIST "extracted netlist \"$file\" is missing (the\
                    replay step extracts it)"
            }
            set c [forge::netlist::read_spice $file $cell]
        }
        default {
            forge::cli::fail XCHECK NETLIST "netlist \"$kind\": expected plain or extracted"
        }
    }
    if {[llength [dict get $c instances]] > 0} {
        forge::cli::fail XCHECK NETLIST "$cell ($kind, $file) calls other subcircuits;\
            expected a flat subckt"
    }
    return [list $kind $file $c]
}

# The instance line: each port of the subckt on the net of its role or supply.
proc forge::xcheck::Dut {cell ports roles} {
    variable supplies
    set map $supplies
    foreach role {clock data output} {
        set pin [dict get $roles $role]
        if {$pin ni $ports} {
            forge::cli::fail XCHECK CELL "$cell: $role pin $pin is not a port ([join $ports { }])"
        }
        dict set map $pin [string tolower $pin]
    }
    set nets {}
    foreach port $ports {
        if {![dict exists $map $port]} {
            forge::cli::fail XCHECK CELL "$cell: port $port has no net in the xcheck bench;\
                expected a clock, data, output or supply pin"
        }
        lappend nets [dict get $map $port]
    }
    return "XDUT [join $nets { }] $cell"
}

# --- the deck ------------------------------------------------------------------

proc forge::xcheck::Num {x} {
    return [format %.10g $x]
}

# Values of the template for one run and the meta data the measurement uses.
# OPTS: cell ports roles state th vdd temp corner slew load edge (of the
# output: rise or fall) kind file model_lib.
proc forge::xcheck::bench {opts} {
    variable settle_s
    variable tail_s
    variable tail_s_per_f
    variable max_step_s
    set th [dict get $opts th]
    set vdd [dict get $opts vdd]
    set slew [dict get $opts slew]
    set load [dict get $opts load]
    set edge [Edge [dict get $opts edge]]
    set cell [dict get $opts cell]
    foreach {k v} [list slew $slew load $load vdd $vdd] {
        if {![string is double -strict $v] || $v <= 0} {
            forge::cli::fail XCHECK POINT "$cell: $k \"$v\" is not a positive number"
        }
    }
    set roles [dict get $opts roles]
    # the clock always rises; its ramp from the Liberty transition
    set ramp [ramp_full $th rise $slew]
    set t_edge $settle_s
    set t_top [expr {$t_edge + $ramp}]
    set t_stop [expr {$t_top + $tail_s + $load * $tail_s_per_f}]
    # output rising: stored 0, data 1; falling: stored 1, data 0
    if {$edge eq "rise"} {
        lassign [list 0 $vdd $vdd] v_out v_state v_data
    } else {
        lassign [list $vdd 0 0] v_out v_state v_data
    }
    set clock [string tolower [dict get $roles clock]]
    set output [string tolower [dict get $roles output]]
    set values [dict create \
        CELL $cell \
        ARC_LABEL "[dict get $roles clock]->[dict get $roles output]" \
        Q_EDGE $edge \
        STATE_NODE xdut.[dict get $opts state] \
        NETLIST_KIND [dict get $opts kind] \
        NETLIST_FILE [dict get $opts file] \
        MODEL_LIB [dict get $opts model_lib] \
        CORNER [dict get $opts corner] \
        TEMP [dict get $opts temp] \
        VDD [Num $vdd] \
        SLEW [Num $slew] \
        RAMP [Num $ramp] \
        LOAD [Num $load] \
        T_EDGE [Num $t_edge] \
        T_TOP [Num $t_top] \
        T_STOP [Num $t_stop] \
        CLOCK $clock \
        DATA [string tolower [dict get $roles data]] \
        OUTPUT $output \
        V_DATA [Num $v_data] \
        V_STATE [Num $v_state] \
        V_OUTPUT [Num $v_out] \
        DUT [Dut $cell [dict get $opts ports] $roles] \
        MAX_STEP [Num $max_step_s] \
        WAVE_FILE wave.txt]
    set meta [dict create edge $edge th $th vdd $vdd slew $slew t_edge $t_edge \
        t_stop $t_stop clock v($clock) output v($output) file wave.txt]
    return [list $values $meta]
}

# --- the measurement -------------------------------------------------------------

# Delay and transition of the output from one wave, with the bench's checks:
# the output sat at its rail from t = 0 to the clock edge and sits at the
# other rail at the end; the clock ramp gives the asked Liberty transition;
# the output transition holds enough samples; the delay is positive.
# Returns {delay transition clock_slew t_clock t_output samples}.
proc forge::xcheck::measure_wave {wave meta} {
    variable settle_frac
    variable ramp_rel
    variable ramp_abs_s
    variable min_samples
    set th [dict get $meta th]
    set vdd [dict get $meta vdd]
    set edge [Edge [dict get $meta edge]]
    set file [dict get $wave file]
    set t [column $wave time]
    set clk [column $wave [dict get $meta clock]]
    set out [column $wave [dict get $meta output]]
    set t_edge [dict get $meta t_edge]
    if {[lindex $t end] < [dict get $meta t_stop] * (1 - 1e-9)} {
        forge::cli::fail XCHECK WAVE "$file ends at [lindex $t end] s before the run's end\
            [dict get $meta t_stop] s"
    }
    set band [expr {$settle_frac * $vdd}]
    if {$edge eq "rise"} { set from 0.0; set to $vdd } else { set from $vdd; set to 0.0 }
    # settled before the edge: every sample up to the edge on its rail
    foreach ti $t vi $out {
        if {$ti > $t_edge} break
        if {abs($vi - $from) > $band} {
            forge::cli::fail XCHECK SETTLE "$file: the output is [format %.4g $vi] V at\
                [format %.4g $ti] s before the clock edge; expected within $band V of $from V\
                (the stored state did not hold)"
        }
    }
    if {abs([lindex $out end] - $to) > $band} {
        forge::cli::fail XCHECK SETTLE "$file: the output ends at [format %.4g [lindex $out end]] V;\
            expected within $band V of $to V (it did not switch or settle)"
    }
    # the clock: its trip point and its slew thresholds (a rising edge)
    set v_in [expr {$vdd * [dict get $th input_threshold_pct_rise] / 100.0}]
    set t_clock [crossing $t $clk $v_in rise $t_edge "$file clock"]
    set c_lo [crossing $t $clk [expr {$vdd * [dict get $th slew_lower_threshold_pct_rise] / 100.0}] \
                  rise $t_edge "$file clock"]
    set c_hi [crossing $t $clk [expr {$vdd * [dict get $th slew_upper_threshold_pct_rise] / 100.0}] \
                  rise $t_edge "$file clock"]
    set clock_slew [lib_slew $th rise [expr {$c_hi - $c_lo}]]
    set want [dict get $meta slew]
    if {abs($clock_slew - $want) > max($ramp_rel * $want, $ramp_abs_s)} {
        forge::cli::fail XCHECK RAMP "$file: the clock's Liberty transition read from the\
            waveform is [format %.6g $clock_slew] s; the run asked for [format %.6g $want] s"
    }
    # the output: trip point and slew thresholds of its edge
    set v_out [expr {$vdd * [dict get $th output_threshold_pct_$edge] / 100.0}]
    set t_out [crossing $t $out $v_out $edge $t_edge "$file output"]
    set lo [expr {$vdd * [dict get $th slew_lower_threshold_pct_$edge] / 100.0}]
    set hi [expr {$vdd * [dict get $th slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "rise"} {
        set a [crossing $t $out $lo rise $t_edge "$file output"]
        set b [crossing $t $out $hi rise $a "$file output"]
    } else {
        set a [crossing $t $out $hi fall $t_edge "$file output"]
        set b [crossing $t $out $lo fall $a "$file output"]
    }
    set n [Samples $t $a $b]
    if {$n < $min_samples} {
        forge::cli::fail XCHECK STEP "$file: $n samples between the output's slew thresholds;\
            expected at least $min_samples"
    }
    set delay [expr {$t_out - $t_clock}]
    if {$delay <= 0} {
        forge::cli::fail XCHECK MEASURE "$file: the output crosses [format %.4g $delay] s after\
            the clock; expected after it"
    }
    return [dict create delay $delay transition [lib_slew $th $edge [expr {$b - $a}]] \
        clock_slew $clock_slew t_clock $t_clock t_output $t_out samples $n]
}

# run -cell C -netlist plain|extracted -points P -out DIR -liberty F
#     ?-corner S? ?-temp T? ?-jobs N?
# Two runs a point (output rising, output falling) in run folders below
# DIR/xcheck/runs. Returns a list of result dicts {cell arc related pin edge
# slew load delay transition clock_slew netlist models dir}, rise then fall
# a point, in s and F.
proc forge::xcheck::run {args} {
    set o [forge::cli::parse xcheck::run $args [list {-cell required} {-netlist value plain} \
        {-points required} {-out required_path} {-liberty required_path} {-corner value tt} \
        {-temp value 25} [list -jobs value [forge::ngspice::default_jobs]]]]
    set cell [forge::kit::cell_name [dict get $o cell]]
    set roles [roles $cell]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    set vdd [forge::spec::vdd $corner]
    set th [thresholds [forge::liberty::header [dict get $o liberty]]]
    set out [dict get $o out]
    lassign [Netlist $cell [dict get $o netlist] $out] kind file c
    set output [dict get $roles output]
    set state [state_node $c $output]
    set points [dict get $o points]
    if {[llength $points] == 0} {
        forge::cli::fail XCHECK POINT "xcheck::run: no points"
    }
    set inputs {}
    if {$kind eq "extracted"} { set inputs [list $file] }
    set dirs {}
    set metas {}
    set keys {}
    foreach p $points {
        if {[llength $p] != 2} {
            forge::cli::fail XCHECK POINT "point \"$p\": expected {slew_s load_F}"
        }
        lassign $p sv cv
        forge::cli::check_positive xcheck::run "point slew" $sv
        forge::cli::check_positive xcheck::run "point load" $cv
        foreach edge {rise fall} {
            lassign [bench [dict create cell $cell ports [dict get $c ports] roles $roles \
                state $state th $th vdd $vdd temp $temp corner $corner slew $sv load $cv \
                edge $edge kind $kind file $file model_lib [forge::kit::model_lib]]] values meta
            set text [forge::deck::render xcheck/clk_to_q_edge.sp $values]
            lappend dirs [forge::ngspice::prepare [file join $out xcheck runs] $text -inputs $inputs \
                -label "xcheck [string map {sky130_fd_sc_hd__ {}} $cell] $kind $edge slew\
                    [format %.4g [expr {$sv * 1e12}]] ps load [format %.4g [expr {$cv * 1e15}]] fF"]
            lappend metas $meta
            lappend keys [list $sv $cv $edge]
        }
    }
    forge::ngspice::run_many $dirs [dict get $o jobs]
    set res {}
    foreach dir $dirs meta $metas key $keys {
        lassign $key sv cv edge
        set m [measure_wave [read_wave [file join $dir [dict get $meta file]]] $meta]
        lappend res [dict create cell $cell arc "[dict get $roles clock]->$output" \
            related [dict get $roles clock] pin $output edge $edge slew $sv load $cv \
            delay [dict get $m delay] transition [dict get $m transition] \
            clock_slew [dict get $m clock_slew] netlist $kind models bsim4 dir $dir]
    }
    return $res
}

# --- comparisons -------------------------------------------------------------------

# A result dict must hold edge, slew, load, delay and transition.
proc forge::xcheck::Result {r what} {
    foreach k {edge slew load delay transition} {
        if {[catch {dict exists $r $k} has] || !$has} {
            forge::cli::fail XCHECK COMPARE "$what: result \"[string range $r 0 80]\" has no $k"
        }
    }
    foreach k {slew load} {
        if {![string is double -strict [dict get $r $k]]} {
            forge::cli::fail XCHECK COMPARE "$what: result $k \"[dict get $r $k]\" is not a number"
        }
    }
    return $r
}

# The result of LIST at (edge, slew, load), matched within 1e-6 relative; no
# match or two is an error naming WHAT.
proc forge::xcheck::Find {list edge slew load what} {
    set hit {}
    foreach r $list {
        Result $r $what
        if {[dict get $r edge] eq $edge && abs([dict get $r slew] - $slew) <= 1e-6 * $slew
                && abs([dict get $r load] - $load) <= 1e-6 * $load} {
            lappend hit $r
        }
    }
    if {[llength $hit] != 1} {
        forge::cli::fail XCHECK COMPARE "$what: [llength $hit] results for the output $edge at\
            slew [format %.4g $slew] s, load [format %.4g $load] F; expected one"
    }
    return [lindex $hit 0]
}

proc forge::xcheck::Label {edge q slew load} {
    return [format "%s %s at slew %.2f ps, load %.3f fF" $edge $q [expr {$slew * 1e12}] \
                [expr {$load * 1e15}]]
}

# compare OURS OTHERS WHAT: each delay and transition of OTHERS (result
# dicts: edge slew load delay transition) against this bench's result at the
# same point and edge (OURS), with the unseen bound (unseen_rel of ours, or
# unseen_abs_s, the larger). Every point and edge of OURS must be in OTHERS.
# Returns forge::checks::worst's dict plus items {label measured reference}.
proc forge::xcheck::compare {ours others what} {
    if {[llength $ours] == 0} {
        forge::cli::fail XCHECK EMPTY "$what: no xcheck results to compare with"
    }
    set items {}
    foreach r $ours {
        Result $r "$what (xcheck)"
        set edge [Edge [dict get $r edge]]
        set s [Find $others $edge [dict get $r slew] [dict get $r load] $what]
        foreach q {delay transition} {
            lappend items [list [Label $edge $q [dict get $r slew] [dict get $r load]] \
                [dict get $s $q] [dict get $r $q]]
        }
    }
    set w [forge::checks::worst $items [forge::spec::limit unseen_rel] \
               [forge::spec::limit unseen_abs_s]]
    dict set w items $items
    return $w
}

# The results a Liberty file gives at the points: cell_rise, cell_fall,
# rise_transition and fall_transition of the CLOCK->OUTPUT arc of CELL, read
# with forge::liberty in seconds and farads and interpolated at each point as
# a static timing tool does (forge::liberty::table_value). The arc must be
# one rising_edge group, non_unate (or with no sense): this bench applies
# a rising clock edge and sees both output edges.
proc forge::xcheck::liberty_results {file cell points} {
    set roles [roles $cell]
    set clk [dict get $roles clock]
    set q [dict get $roles output]
    set h [forge::liberty::header $file]
    set groups [forge::liberty::arc $file $cell $clk $q]
    if {[llength $groups] != 1} {
        forge::cli::fail XCHECK LIBERTY "$file: $cell has [llength $groups] timing groups\
            $clk->$q; expected one"
    }
    set g [forge::liberty::to_si $h [lindex $groups 0]]
    set type [expr {[dict exists $g timing_type] ? [dict get $g timing_type] : ""}]
    if {$type ne "rising_edge"} {
        forge::cli::fail XCHECK LIBERTY "$file: $cell $clk->$q timing_type \"$type\"; this\
            bench measures a rising clock edge (rising_edge)"
    }
    set sense [expr {[dict exists $g timing_sense] ? [dict get $g timing_sense] : ""}]
    if {$sense ni {"" non_unate}} {
        forge::cli::fail XCHECK LIBERTY "$file: $cell $clk->$q timing_sense \"$sense\"; an edge\
            arc whose output both rises and falls is non_unate"
    }
    set res {}
    foreach p $points {
        lassign $p sv cv
        foreach edge {rise fall} {
            set d [dict create edge $edge slew $sv load $cv]
            foreach {quantity tn} [list delay cell_$edge transition ${edge}_transition] {
                if {![dict exists $g tables $tn]} {
                    forge::cli::fail XCHECK LIBERTY "$file: $cell $clk->$q has no $tn table"
                }
                dict set d $quantity [forge::liberty::table_value [dict get $g tables $tn] $sv $cv]
            }
            lappend res $d
        }
    }
    return $res
}

# A figure row of one comparison.
proc forge::xcheck::Row {name w source} {
    set detail [format "worst err/bound at %s: %s %.4g ps, xcheck %.4g ps, bound %.3g ps;\
 %d values; failing: %d" [dict get $w worst] $source \
        [expr {[lindex [Item $w [dict get $w worst]] 1] * 1e12}] \
        [expr {[lindex [Item $w [dict get $w worst]] 2] * 1e12}] \
        [expr {[dict get $w bound] * 1e12}] [dict get $w n] [llength [dict get $w fails]]]
    if {[llength [dict get $w fails]]} {
        append detail " ([join [dict get $w fails] {; }])"
    }
    return [forge::checks::row $name [format %.6g [dict get $w ratio]] 1 [dict get $w pass] $detail]
}

proc forge::xcheck::Item {w label} {
    foreach it [dict get $w items] {
        if {[lindex $it 0] eq $label} { return $it }
    }
    forge::cli::fail XCHECK COMPARE "no item $label"
}

# Write this bench's results of a cell as TSV (s and F).
proc forge::xcheck::Write_results {path res} {
    set keys {cell arc netlist models edge slew load delay transition clock_slew dir}
    set text [join $keys \t]\n
    foreach r $res { append text [join [lmap k $keys {dict get $r $k}] \t] \n }
    file mkdir [file dirname $path]
    return [forge::cli::write_file $path $text]
}

# figures CELL OURS REPLAY WRITTEN -> {rows lines items}: the figure rows of
# one cell from this bench's results OURS (both netlists, at the sampled
# points), the replay results REPLAY (forge::flow::Read_results of
# OUT/replay/<cell>.tsv: every netlist and models) and the written Liberty
# file WRITTEN (against OURS on the extracted netlist, at OURS' points):
#   xcheck:<cell>:<clock>-><output>:<netlist>:<models>  (plain, extracted x bsim4, tables)
#   xcheck-liberty:<cell>:<clock>-><output>
# items: {figure label measured reference} of every compared value.
proc forge::xcheck::figures {cell ours replay written} {
    set cell [forge::kit::cell_name $cell]
    set roles [roles $cell]
    set arc "[dict get $roles clock]->[dict get $roles output]"
    set mine [dict create]
    foreach r $ours {
        if {[dict get $r cell] ne $cell} continue
        dict lappend mine [dict get $r netlist] $r
    }
    set rows {}
    set lines {}
    set items {}
    set cmp {}
    foreach kind {plain extracted} {
        if {![dict exists $mine $kind]} {
            forge::cli::fail XCHECK EMPTY "$cell: no xcheck results on the $kind netlist"
        }
        foreach models {bsim4 tables} {
            set theirs {}
            foreach r $replay {
                if {[dict get $r cell] eq $cell && [dict get $r netlist] eq $kind
                        && [dict get $r models] eq $models} { lappend theirs $r }
            }
            lappend cmp "xcheck:$cell:$arc:$kind:$models" "replay $models" \
                [compare [dict get $mine $kind] $theirs "$cell replay $kind $models"]
        }
    }
    if {![file isfile $written]} {
        forge::cli::fail XCHECK LIBERTY "written Liberty \"$written\" is missing (run the\
            liberty step)"
    }
    set pts [lmap r [dict get $mine extracted] {
        expr {[dict get $r edge] eq "rise" ? [list [dict get $r slew] [dict get $r load]] : [continue]}
    }]
    lappend cmp "xcheck-liberty:$cell:$arc" "Liberty" \
        [compare [dict get $mine extracted] [liberty_results $written $cell $pts] "Liberty $written"]
    foreach {name source w} $cmp {
        lappend rows [Row $name $w $source]
        lappend lines [format "%s worst err/bound %.3g %s" $name [dict get $w ratio] \
                           [expr {[dict get $w pass] ? "PASS" : "FAIL"}]]
        foreach it [dict get $w items] { lappend items [list $name {*}$it] }
    }
    return [dict create rows $rows lines $lines items $items]
}

# check -cell C -out DIR -liberty KITLIB -points P -replay R -written LIB
#       ?-corner S? ?-temp T? ?-jobs N?
# This bench on the plain and the extracted netlist at the points P (run),
# then figures. Writes OUT/xcheck/<cell>.tsv (this bench's results) and
# OUT/reports/xcheck-<cell>.tsv (every compared value, in ps). Returns
# {rows lines results}.
proc forge::xcheck::check {args} {
    set o [forge::cli::parse xcheck::check $args [list {-cell required} {-out required_path} \
        {-liberty required_path} {-points required} {-replay required} {-written required} \
        {-corner value tt} {-temp value 25} [list -jobs value [forge::ngspice::default_jobs]]]]
    set cell [forge::kit::cell_name [dict get $o cell]]
    roles $cell
    set out [dict get $o out]
    set all {}
    foreach kind {plain extracted} {
        lappend all {*}[run -cell $cell -netlist $kind -points [dict get $o points] -out $out \
            -liberty [dict get $o liberty] -corner [dict get $o corner] -temp [dict get $o temp] \
            -jobs [dict get $o jobs]]
    }
    set short [string map {sky130_fd_sc_hd__ {}} $cell]
    Write_results [file join $out xcheck $short.tsv] $all
    set f [figures $cell $all [dict get $o replay] [dict get $o written]]
    set text "figure\tvalue\tmeasured_ps\txcheck_ps\terror_ps\tbound_ps\n"
    foreach it [dict get $f items] {
        lassign $it name label m r
        set b [forge::checks::bound $r [forge::spec::limit unseen_rel] [forge::spec::limit unseen_abs_s]]
        append text [join [list $name $label [format %.4f [expr {$m * 1e12}]] \
            [format %.4f [expr {$r * 1e12}]] [format %.4f [expr {abs($m - $r) * 1e12}]] \
            [format %.4f [expr {$b * 1e12}]]] \t] \n
    }
    file mkdir [file join $out reports]
    forge::cli::write_file [file join $out reports xcheck-$short.tsv] $text
    return [dict create rows [dict get $f rows] lines [dict get $f lines] results $all]
}

# expected IN -> dict figure -> {form number count N}: the rows the xcheck
# step writes for the run inputs IN (forge::flow::read_inputs' dict; its
# cells are used): per cell, one row a netlist (plain, extracted) and models
# (bsim4, tables) of the replay, and one of the written Liberty; N is the
# count of values each compares, 4 (delay and transition, rise and fall) a
# sampled point.
proc forge::xcheck::expected {in} {
    variable sample_count
    set n [expr {4 * $sample_count}]
    set rows [dict create]
    foreach cell [dict get $in cells] {
        set cell [forge::kit::cell_name $cell]
        set r [roles $cell]
        set arc "[dict get $r clock]->[dict get $r output]"
        foreach kind {plain extracted} {
            foreach models {bsim4 tables} {
                dict set rows "xcheck:$cell:$arc:$kind:$models" [dict create form number count $n]
            }
        }
        dict set rows "xcheck-liberty:$cell:$arc" [dict create form number count $n]
    }
    return $rows
}

package provide forge::xcheck 0.1

# forge::flow Liberty step: one Liberty file per cell from the replay on table
# models of the extracted netlist, with the kit header's units and thresholds
# and the cell's functional groups (pg_pin, ff, pins, timing type and sense) as
# the kit's file defines them. Every number in it comes from this project's
# ngspice runs: the timing tables from the replay, the input capacitances
# from pincap runs on the table models, the area from the cell's layout (LEF
# SIZE).
# An arc whose replay or kit gate failed is left out of the file.
# The written file is then read by OpenSTA and mapped by Yosys, its header is
# compared with the kit's, and its tables are compared with transistor-level
# (BSIM4) runs of the extracted netlist: at the grid points and, through the
# Liberty interpolation, at the off-grid points.
#
# Input pin capacitance. Each input pin's rise_capacitance and
# fall_capacitance are the charge the pin draws while it is ramped 0 -> VDD
# (rise) or VDD -> 0 (fall) and settles, over VDD, with the other inputs at
# 0 V; capacitance is their mean, as the kit's file has it (dfxtp_1 in
# sky130_fd_sc_hd__tt_025C_1v80: CLK rise 1.877, fall 1.712, capacitance
# 1.794 fF; D 1.674, 1.681, 1.678 fF). The kit's header says no more about
# how it measured them. The written values come from pincap (pincap.sp on
# the table models). They are read back from the written file and judged
# twice (forge::flow::Capacitance_rows): against the values the step handed
# to the writer, and against an independent transistor-level measurement,
# pincap_charge (its own deck, pincap_charge.sp: the kit's model library
# loaded by section, a series ammeter, the charge integrated from the
# written waveform by forge::flow::Charge). Their difference from the kit's
# values is reported per pin, not gated: the specification gates the kit's
# timing tables (section 5.4), not capacitances. Beside it stands the charge
# drawn during the input ramp alone, for comparison: the kit's CLK rise and
# fall differ (1.877 and 1.712 fF), which a charge taken until the cell
# settles cannot (the pin's node returns to the same charge with the same
# state), so the kit measured CLK some other way; its file does not say how.

namespace eval forge::flow {
    # pincap ramp and settling times (s); pincap_charge uses the same ramp,
    # so that both measure the same quantity
    variable pincap_ramp 100e-12
    variable pincap_settle 2e-9
    # pincap_charge: largest time step = ramp / charge_steps_per_ramp; the
    # ramp starts charge_start_s after the operating point
    variable charge_steps_per_ramp 50
    variable charge_start_s 0.1e-9
    # pincap_charge: a window has settled when the charge drawn over its last
    # charge_tail_frac of its length is at most charge_settled_frac of the
    # window's charge (a charge, not the current at one time point: the
    # trapezoidal integration of ngspice makes the current of a source on a
    # capacitive node alternate in sign from one point to the next); the pin
    # has toggled when its voltage at a window's end is within
    # charge_level_frac of the supply of the level it ramped to
    variable charge_tail_frac 0.2
    variable charge_settled_frac 1e-3
    variable charge_level_frac 1e-3
    # the read-back of a written capacitance against the value handed to
    # the writer: relative, as forge::liberty::ReadBack reads back tables
    variable readback_rel 1e-9
    # the capacitance attributes of a pin, and the measured value each is
    # made from (capacitance: the mean of rise and fall)
    variable cap_attrs {rise_capacitance rise fall_capacitance fall capacitance mean}
}

proc forge::flow::area {cell} {
    set lef [forge::kit::path libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set f [open $lef]
    set text [read $f]
    close $f
    set i [string first "MACRO $cell\n" $text]
    if {$i < 0} {
        forge::cli::fail KIT PARSE "$lef has no MACRO $cell"
    }
    if {![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> w h]} {
        forge::cli::fail KIT PARSE "$lef: MACRO $cell has no SIZE"
    }
    return [expr {$w * $h}]
}

# pincap OUT CELL PIN MODELS NETLIST CORNER TEMP -> {rise_F fall_F}
proc forge::flow::pincap {out cell pin models netlist corner temp} {
    variable pincap_ramp
    variable pincap_settle
    set roles [forge::replay::roles $cell]
    lassign [forge::replay::Netlist $cell $netlist $out] kind c
    set m [forge::replay::Models $models $cell $corner $temp $out]
    set subckt [dict get $c text]
    if {[dict get $m rewrite] ne ""} { set subckt [{*}[dict get $m rewrite] $subckt] }
    set vdd [forge::spec::vdd $corner]
    set holds {}
    foreach r {clock data} {
        set p [dict get $roles $r]
        if {$p ne $pin} { lappend holds "vhold_[string tolower $p] [string tolower $p] 0 dc 0" }
    }
    set t0 0.2e-9
    set t1 [expr {$t0 + $pincap_ramp}]
    set t2 [expr {$t1 + $pincap_settle}]
    set t3 [expr {$t2 + $pincap_ramp}]
    set t4 [expr {$t3 + $pincap_settle}]
    set deck [forge::deck::render flow/pincap.sp [dict create CELL $cell PIN $pin \
        MODELS_NAME [dict get $m name] NETLIST $kind VDD $vdd RAMP $pincap_ramp TEMP $temp \
        MODELS_BLOCK [dict get $m block] SUBCKT $subckt \
        DUT [forge::replay::Dut $cell [dict get $c ports] $roles] HOLDS [join $holds \n] \
        NODE [string tolower $pin] T0 $t0 T1 $t1 T2 $t2 T3 $t3 T4 $t4 \
        STEP [expr {$pincap_ramp / 20.0}]]]
    set dir [forge::ngspice::prepare [file join $out runs] $deck -init [dict get $m init] \
        -label "pin capacitance [string map {sky130_fd_sc_hd__ {}} $cell] $pin [dict get $m name] $kind"]
    forge::ngspice::run $dir
    set path [file join $dir pincap.txt]
    if {![file exists $path]} {
        forge::cli::fail NGSPICE OUTPUT "pincap run $dir wrote no pincap.txt"
    }
    set f [open $path]; set text [read $f]; close $f
    set q {}
    foreach name {q_rise q_fall} {
        if {![regexp -line "^$name (\\S+)\$" $text -> v] || ![string is double -strict $v]} {
            forge::cli::fail NGSPICE OUTPUT "pincap run $dir: measurement $name is missing or not a number"
        }
        lappend q $v
    }
    # i(vin) is the current into the source's + terminal: the charge into the
    # pin is its negative integral; the fall ramp returns charge
    lassign $q qr qf
    set cr [expr {-$qr / $vdd}]
    set cf [expr {$qf / $vdd}]
    if {$cr <= 0 || $cf <= 0} {
        forge::cli::fail FLOW PINCAP "$cell pin $pin: capacitance rise $cr F, fall $cf F; expected > 0"
    }
    return [list $cr $cf]
}

# Charge_deck CELL PIN CORNER TEMP KIND NETDICT -> {deck {t0 t1 t2 t3 t4}}:
# the deck of pincap_charge (templates/flow/pincap_charge.sp) and its times:
# the rise ramp t0..t1, its window t0..t2, the fall ramp t2..t3, its window
# t2..t4.
proc forge::flow::Charge_deck {cell pin corner temp kind c} {
    variable pincap_ramp
    variable pincap_settle
    variable charge_steps_per_ramp
    variable charge_start_s
    set roles [forge::replay::roles $cell]
    set holds {}
    foreach r {clock data} {
        set p [dict get $roles $r]
        if {$p ne $pin} { lappend holds "vhold_[string tolower $p] [string tolower $p] 0 dc 0" }
    }
    # the times as the deck gives them to ngspice (6 digits, no float tail)
    set t0 [format %.6g $charge_start_s]
    set t1 [format %.6g [expr {$t0 + $pincap_ramp}]]
    set t2 [format %.6g [expr {$t1 + $pincap_settle}]]
    set t3 [format %.6g [expr {$t2 + $pincap_ramp}]]
    set t4 [format %.6g [expr {$t3 + $pincap_settle}]]
    set deck [forge::deck::render flow/pincap_charge.sp [dict create CELL $cell PIN $pin \
        NETLIST $kind SECTION $corner MODEL_LIB [forge::kit::model_lib] VDD [forge::spec::vdd $corner] \
        RAMP $pincap_ramp TEMP $temp \
        SUBCKT [dict get $c text] DUT [forge::replay::Dut $cell [dict get $c ports] $roles] \
        HOLDS [join $holds \n] NODE [string tolower $pin] T0 $t0 T1 $t1 T2 $t2 T3 $t3 T4 $t4 \
        STEP [expr {$pincap_ramp / $charge_steps_per_ramp}]]]
    return [list $deck [list $t0 $t1 $t2 $t3 $t4]]
}

# pincap_charge OUT CELL PIN CORNER TEMP ?NETLIST? -> {rise_F fall_F
# ramp_rise_F ramp_fall_F}: the input capacitance of PIN measured
# independently of pincap: the netlist (extracted, or a SPICE file holding
# the cell's subckt) on the kit's model library (.lib FILE SECTION), the pin
# driven through a 0 V ammeter, the waveform written by ngspice and the
# charge of each ramp and its settling integrated by forge::flow::Charge,
# over VDD. ramp_rise and ramp_fall are the charge drawn during the ramp
# alone, over VDD: reported beside the kit's values (the kit's rise and fall
# differ, which a charge taken until the cell settles cannot: the charge on
# the pin's node returns with the state).
proc forge::flow::pincap_charge {out cell pin corner temp {netlist extracted}} {
    variable charge_tail_frac
    variable charge_settled_frac
    variable charge_level_frac
    set roles [forge::replay::roles $cell]
    set inputs [lmap r {clock data} {dict get $roles $r}]
    if {$pin ni $inputs} {
        forge::cli::fail FLOW PINCAP "$cell pin \"$pin\" is not an input of its testbench;\
            expected one of [join $inputs {, }]"
    }
    forge::kit::check_section $corner
    set vdd [forge::spec::vdd $corner]
    lassign [forge::replay::Netlist $cell $netlist $out] kind c
    lassign [Charge_deck $cell $pin $corner $temp $kind $c] deck times
    lassign $times t0 t1 t2 t3 t4
    set node [string tolower $pin]
    set lib [forge::kit::model_lib]
    set dir [forge::ngspice::prepare [file join $out runs] $deck -inputs [list $lib] \
        -label "pin charge [string map {sky130_fd_sc_hd__ {}} $cell] $pin $kind"]
    forge::ngspice::run $dir
    set w [Read_waveform [file join $dir pincap_charge.txt] [list time v($node) i(vsense)]]
    set t [dict get $w time]
    set v [dict get $w v($node)]
    set i [dict get $w i(vsense)]
    # i(vsense) flows from the source into the pin: the charge into the pin
    set q {}
    set qramp {}
    foreach {edge ta tr tb level} [list rise $t0 $t1 $t2 $vdd fall $t2 $t3 $t4 0.0] {
        set qe [Charge $t $i $ta $tb]
        set tt [expr {$tb - $charge_tail_frac * ($tb - $ta)}]
        set qt [Charge $t $i $tt $tb]
        if {abs($qt) > $charge_settled_frac * abs($qe)} {
            forge::cli::fail FLOW PINCAP "$cell pin $pin ($dir): the $edge window has not settled:\
                charge [format %.3g $qt] C from [format %.4g $tt] to [format %.4g $tb] s against\
                [format %.3g $qe] C over the window"
        }
        set vend [Interp $t $v $tb]
        if {abs($vend - $level) > $charge_level_frac * $vdd} {
            forge::cli::fail FLOW PINCAP "$cell pin $pin ($dir): the pin is at [format %.4g $vend] V\
                at the end of the $edge window; expected $level V"
        }
        lappend q $qe
        lappend qramp [Charge $t $i $ta $tr]
    }
    lassign $q qr qf
    set cr [expr {$qr / $vdd}]
    set cf [expr {-$qf / $vdd}]
    if {$cr <= 0 || $cf <= 0} {
        forge::cli::fail FLOW PINCAP "$cell pin $pin ($dir): capacitance rise $cr F, fall $cf F; expected > 0"
    }
    lassign $qramp rr rf
    return [list $cr $cf [expr {$rr / $vdd}] [expr {-$rf / $vdd}]]
}

# Read_waveform PATH COLUMNS -> dict column -> list of values of a wrdata
# file whose header names COLUMNS in order (forge::ngspice::read_wrdata).
proc forge::flow::Read_waveform {path columns} {
    set w [forge::ngspice::read_wrdata $path $columns]
    set out [dict create]
    foreach c $columns v [dict get $w columns] { dict set out $c $v }
    return $out
}

# Interp TIMES VALUES T -> the value at T, linear between time points (T
# inside the times; at a repeated time, the first point's value).
proc forge::flow::Interp {ts vs t} {
    set n [llength $ts]
    if {$n == 0 || $n != [llength $vs]} {
        forge::cli::fail FLOW WAVEFORM "interpolation over $n times and [llength $vs] values"
    }
    # ngspice's last time point may fall short of the stop time by a
    # rounding: within 1e-9 of the span, an end counts as inside
    set lo [lindex $ts 0]
    set hi [lindex $ts end]
    set eps [expr {1e-9 * ($hi - $lo)}]
    if {$t < $lo - $eps || $t > $hi + $eps} {
        forge::cli::fail FLOW WAVEFORM "time $t s is outside the waveform ($lo..$hi s)"
    }
    if {$t > $hi} { set t $hi }
    if {$t < $lo} { set t $lo }
    for {set k [expr {$n - 1}]} {$k > 0 && [lindex $ts $k-1] >= $t} {incr k -1} {}
    # ts(k-1) < t <= ts(k), or k = 0 at the first time
    if {$k == 0 || [lindex $ts $k] == $t} { return [lindex $vs $k] }
    set ta [lindex $ts $k-1]
    set tb [lindex $ts $k]
    set a [lindex $vs $k-1]
    set b [lindex $vs $k]
    return [expr {$a + ($b - $a) * ($t - $ta) / ($tb - $ta)}]
}

# Charge TIMES CURRENTS TA TB -> the integral of the current from TA to TB
# (trapezoids over the time points, the ends interpolated linearly).
proc forge::flow::Charge {ts is ta tb} {
    if {$tb <= $ta} {
        forge::cli::fail FLOW WAVEFORM "charge window $ta..$tb s is empty"
    }
    set pts [list [list $ta [Interp $ts $is $ta]]]
    foreach t $ts x $is {
        if {$t > $ta && $t < $tb} { lappend pts [list $t $x] }
    }
    lappend pts [list $tb [Interp $ts $is $tb]]
    set q 0.0
    foreach p [lrange $pts 0 end-1] p2 [lrange $pts 1 end] {
        lassign $p t1 x1
        lassign $p2 t2 x2
        set q [expr {$q + 0.5 * ($x1 + $x2) * ($t2 - $t1)}]
    }
    return $q
}

# Caps_of PATH CELL PINS -> dict pin -> {rise_capacitance F fall_capacitance F
# capacitance F}, read from a Liberty file (the written one or the kit's).
# A missing file, cell, pin or attribute, or a garbled file, is an error
# naming it.
proc forge::flow::Caps_of {path cell pins} {
    variable cap_attrs
    if {![file exists $path]} {
        forge::cli::fail FLOW CAPACITANCE "Liberty file \"$path\" is missing"
    }
    forge::liberty::forget $path
    set h [forge::liberty::header $path]
    set c [forge::liberty::to_si $h [forge::liberty::cell $path $cell]]
    set out [dict create]
    foreach pin $pins {
        if {![dict exists $c pins $pin]} {
            forge::cli::fail FLOW CAPACITANCE "[file tail $path]: cell $cell has no pin $pin"
        }
        foreach {attr -} $cap_attrs {
            if {![dict exists $c pins $pin $attr]} {
                forge::cli::fail FLOW CAPACITANCE "[file tail $path]: cell $cell pin $pin has no $attr"
            }
            dict set out $pin $attr [dict get $c pins $pin $attr]
        }
    }
    return $out
}

# Capacitance_rows PATH CELL MEASURED INDEPENDENT KITLIB -> figure rows.
# MEASURED and INDEPENDENT map each input pin to {rise_F fall_F}: the values
# handed to the writer (pincap) and the independent transistor-level ones
# (pincap_charge). The written file PATH is read back:
#   liberty-capacitance-readback:CELL  (gate) each pin's rise_capacitance,
#       fall_capacitance and capacitance as read back against the value
#       handed to the writer, within readback_rel;
#   liberty-capacitance-vs-transistor:CELL  (gate) the same values read back
#       against the independent measurement, within unseen_rel (the
#       specification, 5.2: the Liberty against direct transistor level); its
#       absolute term unseen_abs_s is a time and has no capacitance
#       counterpart, so none applies;
#   liberty-capacitance-vs-kit:CELL:PIN  (reported, not a gate) the written
#       capacitance against the kit's (KITLIB), the difference in percent;
#       RAMP, when given, maps pins to {rise_F fall_F} drawn during the input
#       ramp alone, shown beside it.
# A file, pin or attribute that cannot be read fails every row with the
# reason.
proc forge::flow::Capacitance_rows {path cell measured independent kitlib {ramp {}}} {
    variable cap_attrs
    variable readback_rel
    set rel [forge::spec::limit unseen_rel]
    set pins [dict keys $measured]
    set rows {}
    set nogate "a reported figure, not a gate: the specification gates the kit's timing tables\
 (section 5.4, kit_median_extracted, kit_median_plain) and sets no limit on pin capacitance against the kit"
    foreach pin [dict keys $independent] {
        if {$pin ni $pins} { lappend pins $pin }
    }
    if {[catch {Caps_of $path $cell $pins} w]} {
        set why "cannot read the written capacitances: $w"
        lappend rows [forge::checks::row "liberty-capacitance-readback:$cell" - $readback_rel 0 $why]
        lappend rows [forge::checks::row "liberty-capacitance-vs-transistor:$cell" - 1 0 $why]
        foreach pin $pins {
            lappend rows [forge::checks::row "liberty-capacitance-vs-kit:$cell:$pin" - none 0 "$why; $nogate"]
        }
        return $rows
    }
    # the values the written ones are judged against
    set ref [dict create measured {} independent {}]
    foreach {which d} [list measured $measured independent $independent] {
        foreach pin $pins {
            if {![dict exists $d $pin] || [llength [dict get $d $pin]] != 2} {
                forge::cli::fail FLOW CAPACITANCE "$cell pin $pin has no $which {rise fall} capacitance"
            }
            lassign [dict get $d $pin] r f
            dict set ref $which $pin [dict create rise $r fall $f mean [expr {($r + $f) / 2.0}]]
        }
    }
    set rb {}
    set tr {}
    foreach pin $pins {
        foreach {attr from} $cap_attrs {
            set x [dict get $w $pin $attr]
            lappend rb [list "$pin $attr" $x [dict get $ref measured $pin $from]]
            lappend tr [list "$pin $attr" $x [dict get $ref independent $pin $from]]
        }
    }
    set fF {x {format %.4g [expr {$x * 1e15}]}}
    set k [forge::checks::worst $rb $readback_rel 0]
    set failing [expr {[llength [dict get $k fails]] ? "failing: [join [dict get $k fails] {, }]" : "none failing"}]
    lappend rows [forge::checks::row "liberty-capacitance-readback:$cell" [format %.3g [dict get $k rel_err]] \
        $readback_rel [dict get $k pass] \
        "worst relative difference at [dict get $k worst] of [llength $rb] values read back from\
 [file tail $path] against the values the step measured (pincap, table models) and handed to the writer;\
 $failing; [join [lmap it $rb {lassign $it l a b; format {%s %s/%s fF} $l [apply $fF $a] [apply $fF $b]}] {, }]"]
    set k [forge::checks::worst $tr $rel 0]
    set failing [expr {[llength [dict get $k fails]] ? "failing: [join [dict get $k fails] {, }]" : "none failing"}]
    lappend rows [forge::checks::row "liberty-capacitance-vs-transistor:$cell" [format %.6g [dict get $k ratio]] 1 \
        [dict get $k pass] \
        "worst err/bound at [dict get $k worst]: err [apply $fF [dict get $k err]] fF, bound [apply $fF [dict get $k bound]] fF\
 (unseen_rel $rel x the independent value; no absolute term); [llength $tr] values written (read back from\
 [file tail $path]) against pincap_charge (kit model library, extracted netlist, charge integrated from the\
 waveform); $failing;\
 [join [lmap it $tr {lassign $it l a b; format {%s %s/%s fF} $l [apply $fF $a] [apply $fF $b]}] {, }]"]
    # against the kit: reported
    if {[catch {Caps_of $kitlib $cell $pins} kc]} {
        foreach pin $pins {
            lappend rows [forge::checks::row "liberty-capacitance-vs-kit:$cell:$pin" - none 0 \
                "cannot read the kit's capacitances: $kc; $nogate"]
        }
        return $rows
    }
    foreach pin $pins {
        set parts {}
        set d [dict create]
        set bad {}
        foreach {attr from} $cap_attrs {
            set kv [dict get $kc $pin $attr]
            if {$kv <= 0} {
                lappend bad "$attr [apply $fF $kv] fF"
                continue
            }
            set wv [dict get $w $pin $attr]
            set iv [dict get $ref independent $pin $from]
            dict set d $attr [expr {($wv - $kv) / $kv}]
            lappend parts "$attr written [apply $fF $wv] fF, independent [apply $fF $iv] fF, kit [apply $fF $kv] fF:\
 [format %+.2f [expr {100.0 * ($wv - $kv) / $kv}]]% (independent [format %+.2f [expr {100.0 * ($iv - $kv) / $kv}]]%)"
        }
        if {[llength $bad]} {
            lappend rows [forge::checks::row "liberty-capacitance-vs-kit:$cell:$pin" - none 0 \
                "the kit's [join $bad {, }] in [file tail $kitlib] is not a positive capacitance; $nogate"]
            continue
        }
        if {[dict exists $ramp $pin]} {
            lassign [dict get $ramp $pin] rr rf
            set rm [expr {($rr + $rf) / 2.0}]
            set kv [dict get $kc $pin capacitance]
            lappend parts "charge drawn during the input ramp alone (pincap_charge): rise [apply $fF $rr] fF,\
 fall [apply $fF $rf] fF, mean [apply $fF $rm] fF: [format %+.2f [expr {100.0 * ($rm - $kv) / $kv}]]% from the kit's capacitance"
        }
        lappend rows [forge::checks::row "liberty-capacitance-vs-kit:$cell:$pin" \
            [format %+.4f [dict get $d capacitance]] none 1 \
            "written capacitance against [file tail $kitlib], relative: [join $parts {; }]; $nogate"]
    }
    return $rows
}

# The timing dict of one arc from replay results (seconds, farads).
proc forge::flow::Arc_tables {res models netlist slews loads} {
    set tables [dict create]
    foreach {tn edge q} {cell_rise rise delay cell_fall fall delay rise_transition rise transition fall_transition fall transition} {
        set rows {}
        foreach sv $slews {
            set row {}
            foreach cv $loads {
                set v ""
                foreach r $res {
                    if {[dict get $r models] eq $models && [dict get $r netlist] eq $netlist && [dict get $r edge] eq $edge
                        && abs([dict get $r slew] - $sv) <= 1e-9 * $sv && abs([dict get $r load] - $cv) <= 1e-9 * $cv} {
                        set v [dict get $r $q]
                    }
                }
                if {$v eq ""} {
                    forge::cli::fail FLOW INPUT "no $models $netlist result for $tn at slew $sv s, load $cv F"
                }
                lappend row $v
            }
            lappend rows $row
        }
        dict set tables $tn [dict create template "" variable_1 input_net_transition \
            variable_2 total_output_net_capacitance index_1 $slews index_2 $loads values $rows]
    }
    return $tables
}

proc forge::flow::Gate_passed {out step name} {
    foreach r [forge::checks::load $out] {
        if {[lindex $r 0] eq $step && [lindex $r 1] eq $name} { return [expr {[lindex $r 4] eq "PASS"}] }
    }
    forge::cli::fail FLOW INPUT "figure $name of step $step is missing (run that step first)"
}

proc forge::flow::liberty {out cells corner temp} {
    set kitlib [Kit_liberty $corner $temp]
    set header [forge::liberty::header $kitlib]
    set dir [file join $out liberty]
    file mkdir $dir
    set rows {}
    set lines {}
    foreach cell $cells {
        set cell [forge::kit::cell_name $cell]
        set short [string map {sky130_fd_sc_hd__ {}} $cell]
        set roles [forge::replay::roles $cell]
        set res [Read_results [file join $out replay $short.tsv]]
        set p [points $kitlib $cell]
        set kc [forge::liberty::cell $kitlib $cell]
        # pins: function and roles as the kit defines them, capacitance measured
        # (pincap on the table models) and, independently, at transistor level
        set pins [dict create]
        set measured [dict create]
        set independent [dict create]
        set ramp [dict create]
        dict for {pn pd} [dict get $kc pins] {
            set np [dict create]
            foreach k {direction clock function related_power_pin related_ground_pin} {
                if {[dict exists $pd $k]} { dict set np $k [dict get $pd $k] }
            }
            if {[dict get $pd direction] eq "input"} {
                lassign [pincap $out $cell $pn tables extracted $corner $temp] cr cf
                dict set np capacitance [expr {($cr + $cf) / 2.0}]
                dict set np rise_capacitance $cr
                dict set np fall_capacitance $cf
                dict set measured $pn [list $cr $cf]
                set ic [pincap_charge $out $cell $pn $corner $temp]
                dict set independent $pn [lrange $ic 0 1]
                dict set ramp $pn [lrange $ic 2 3]
            }
            dict set np timing {}
            dict set pins $pn $np
        }
        set c [dict create name $cell units si area [area $cell] pg_pins [dict get $kc pg_pins] pins $pins]
        foreach g {ff latch} { if {[dict exists $kc $g]} { dict set c $g [dict get $kc $g] } }
        # the arc, where its gates passed
        set clk [dict get $roles clock]
        set q [dict get $roles output]
        set arcname "$clk->$q"
        set kt [lindex [forge::liberty::arc $kitlib $cell $clk $q] 0]
        set ok [expr {[Gate_passed $out replay-vs-transistor "replay-vs-transistor:$cell:$arcname:extracted"]
                  && [Gate_passed $out kit-median "kit-median:$cell:extracted:tables"]}]
        set arcs {}
        if {$ok} {
            lappend arcs [dict create pin $q related_pin $clk timing_type [dict get $kt timing_type] \
                timing_sense [dict get $kt timing_sense] units si \
                tables [Arc_tables $res tables extracted [dict get $p index_1] [dict get $p index_2]]]
        }
        set path [file join $dir $short.lib]
        # the file as the figure rows name it: relative to the run folder
        set shown [file join liberty $short.lib]
        forge::liberty::write_cell -out $path -header $header -cell $c -arcs $arcs
        lappend lines "$cell [expr {$ok ? "arc $arcname written" : "arc $arcname left out (a gate failed)"}] $path"
        # OpenSTA and Yosys
        set sta [forge::liberty::sta_read $path [file join $dir sta_$short]]
        lappend rows [forge::checks::row "liberty-sta-read:$cell" \
            "[llength [dict get $sta errors]] errors, [llength [dict get $sta warnings]] warnings" \
            "0 errors, 0 warnings" [dict get $sta ok] "OpenSTA read_liberty of $shown"]
        set ys [forge::liberty::yosys_map $path [file join $dir yosys_$short]]
        lappend rows [forge::checks::row "liberty-yosys-map:$cell" "[dict get $ys count] cells" \
            "4 cells" [dict get $ys ok] "Yosys dfflibmap of a 4-bit register onto $cell"]
        set diff [forge::liberty::compare_headers [forge::liberty::header $path] $header]
        lappend rows [forge::checks::row "liberty-header:$cell" "[llength $diff] differences" \
            "0 differences" [expr {[llength $diff] == 0}] "units and thresholds of $shown against [file tail $kitlib]: $diff"]
        # input capacitances read back from the written file: against the
        # values measured, the independent measurement and the kit's
        lappend rows {*}[Capacitance_rows $path $cell $measured $independent $kitlib $ramp]
        # functional groups and arc kinds as the kit defines them
        set diffs [Functions_diff [forge::liberty::cell $path $cell] $kc [expr {$ok ? [list [list $clk $q]] : {}}]]
        lappend rows [forge::checks::row "liberty-functions:$cell" "[llength $diffs] differences" \
            "0 differences" [expr {[llength $diffs] == 0}] \
            "ff/latch, pg_pin, pin direction/clock/function, related_pin, timing_type and timing_sense of $shown against [file tail $kitlib]: [join $diffs {; }]"]
        # the written tables against transistor level, on and off the grid
        if {$ok} {
            lappend rows {*}[Liberty_vs_transistor $path $cell $clk $q $res $p]
        }
    }
    forge::checks::write $out liberty $rows
    foreach r $rows {
        lassign $r figure measured limit verdict
        lappend lines "$figure $measured (limit $limit) $verdict"
    }
    return [join $lines \n]
}

proc forge::flow::Liberty_vs_transistor {path cell clk q res p} {
    set h [forge::liberty::header $path]
    set groups [forge::liberty::to_si $h [lindex [forge::liberty::arc $path $cell $clk $q] 0]]
    set rel [forge::spec::limit unseen_rel]
    set abs [forge::spec::limit unseen_abs_s]
    set rows {}
    foreach {set pts} [list grid [dict get $p grid] off [dict get $p off]] {
        set items {}
        foreach pt $pts {
            lassign $pt sv cv
            foreach {tn edge qn} {cell_rise rise delay cell_fall fall delay rise_transition rise transition fall_transition fall transition} {
                set lv [forge::liberty::table_value [dict get $groups tables $tn] $sv $cv]
                set refs {}
                foreach r $res {
                    if {[dict get $r models] eq "bsim4" && [dict get $r netlist] eq "extracted" && [dict get $r edge] eq $edge
                        && abs([dict get $r slew] - $sv) <= 1e-9 * $sv && abs([dict get $r load] - $cv) <= 1e-9 * $cv} {
                        lappend refs [dict get $r $qn]
                    }
                }
                if {[llength $refs] != 1} {
                    forge::cli::fail FLOW INPUT "[llength $refs] transistor-level (bsim4, extracted)\
                        $edge results at $sv s, $cv F for $tn; expected one"
                }
                set ref [lindex $refs 0]
                lappend items [list "$tn at [format %.4g $sv] s, [format %.4g $cv] F" $lv $ref]
            }
        }
        set w [forge::checks::worst $items $rel $abs]
        lappend rows [forge::checks::row "liberty-vs-transistor:$cell:$clk->$q:$set" [format %.6g [dict get $w ratio]] 1 \
            [dict get $w pass] "worst err/bound at [dict get $w worst]: err [format %.3g [dict get $w err]] s, bound [format %.3g [dict get $w bound]] s; [dict get $w n] values ([expr {$set eq "grid" ? "on the table's grid" : "off the grid, read through the Liberty's interpolation"}])"]
    }
    return $rows
}

# Functions_diff WRITTEN KIT ARCS -> list of differences between the written
# cell and the kit's in what the Liberty must carry as the kit defines it.
# ARCS lists the {related pin} pairs written.
proc forge::flow::Functions_diff {w k arcs} {
    set d {}
    foreach g {ff latch} {
        set a [expr {[dict exists $w $g] ? [dict get $w $g] : "none"}]
        set b [expr {[dict exists $k $g] ? [dict get $k $g] : "none"}]
        if {$a ne $b} { lappend d "$g: $a, kit $b" }
    }
    if {[dict get $w pg_pins] ne [dict get $k pg_pins]} {
        lappend d "pg_pins: [dict get $w pg_pins], kit [dict get $k pg_pins]"
    }
    dict for {pn kp} [dict get $k pins] {
        if {![dict exists $w pins $pn]} { lappend d "pin $pn missing"; continue }
        set wp [dict get $w pins $pn]
        foreach a {direction clock function} {
            set x [expr {[dict exists $wp $a] ? [dict get $wp $a] : ""}]
            set y [expr {[dict exists $kp $a] ? [dict get $kp $a] : ""}]
            if {$x ne $y} { lappend d "pin $pn $a: \"$x\", kit \"$y\"" }
        }
    }
    foreach arc $arcs {
        lassign $arc rp pn
        set kt [lindex [lmap t [dict get $k pins $pn timing] {expr {[dict get $t related_pin] eq $rp ? $t : [continue]}}] 0]
        set wt [lindex [lmap t [dict get $w pins $pn timing] {expr {[dict get $t related_pin] eq $rp ? $t : [continue]}}] 0]
        if {$wt eq ""} { lappend d "arc $rp->$pn missing"; continue }
        foreach a {timing_type timing_sense} {
            if {[dict get $wt $a] ne [dict get $kt $a]} {
                lappend d "arc $rp->$pn $a: [dict get $wt $a], kit [dict get $kt $a]"
            }
        }
    }
    return $d
}

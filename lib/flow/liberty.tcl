# forge::flow Liberty step: one Liberty file per cell from the replay on table
# models of the extracted netlist, with the kit header's units and thresholds
# and the cell's functional groups (pg_pin, ff, pins, timing type and sense) as
# the kit's file defines them. Every number in it comes from this project's
# ngspice runs: the timing tables from the replay, the input capacitances
# from pincap runs, the area from the cell's layout (LEF SIZE).
# An arc whose replay or kit gate failed is left out of the file.
# The written file is then read by OpenSTA and mapped by Yosys, its header is
# compared with the kit's, and its tables and capacitances are compared with
# transistor-level (BSIM4) runs of the extracted netlist: at the grid points
# and, through the Liberty interpolation, at the off-grid points.

namespace eval forge::flow {
    # pincap ramp and settling times (s)
    variable pincap_ramp 100e-12
    variable pincap_settle 2e-9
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
    set dir [forge::ngspice::prepare [file join $out runs] $deck -init [dict get $m init]]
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
        set pins [dict create]
        set caps {}
        dict for {pn pd} [dict get $kc pins] {
            set np [dict create]
            foreach k {direction clock function related_power_pin related_ground_pin} {
                if {[dict exists $pd $k]} { dict set np $k [dict get $pd $k] }
            }
            if {[dict get $pd direction] eq "input"} {
                lassign [pincap $out $cell $pn tables extracted $corner $temp] cr cf
                lassign [pincap $out $cell $pn bsim4 extracted $corner $temp] br bf
                dict set np capacitance [expr {($cr + $cf) / 2.0}]
                lappend caps [list $pn [expr {($cr + $cf) / 2.0}] [expr {($br + $bf) / 2.0}]]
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
        forge::liberty::write_cell -out $path -header $header -cell $c -arcs $arcs
        lappend lines "$cell [expr {$ok ? "arc $arcname written" : "arc $arcname left out (a gate failed)"}] $path"
        # OpenSTA and Yosys
        set sta [forge::liberty::sta_read $path [file join $dir sta_$short]]
        lappend rows [forge::checks::row "liberty-sta-read:$cell" \
            "[llength [dict get $sta errors]] errors, [llength [dict get $sta warnings]] warnings" \
            "0 errors, 0 warnings" [dict get $sta ok] "OpenSTA read_liberty of $path"]
        set ys [forge::liberty::yosys_map $path [file join $dir yosys_$short]]
        lappend rows [forge::checks::row "liberty-yosys-map:$cell" "[dict get $ys count] cells" \
            "4 cells" [dict get $ys ok] "Yosys dfflibmap of a 4-bit register onto $cell"]
        set diff [forge::liberty::compare_headers [forge::liberty::header $path] $header]
        lappend rows [forge::checks::row "liberty-header:$cell" "[llength $diff] differences" \
            "0 differences" [expr {[llength $diff] == 0}] "units and thresholds of $path against [file tail $kitlib]: $diff"]
        # capacitance against BSIM4 (relative part of the unseen bound)
        set citems [lmap x $caps {lassign $x pn ct cb; list "$cell pin $pn capacitance" $ct $cb}]
        set w [forge::checks::worst $citems [forge::spec::limit unseen_rel] 0]
        lappend rows [forge::checks::row "liberty-capacitance-vs-transistor:$cell" \
            [format %.4g [dict get $w ratio]] 1 [dict get $w pass] \
            "worst err/bound at [dict get $w worst]: [format %.3g [dict get $w err]] F, bound [forge::spec::limit unseen_rel] x transistor level; [join [lmap x $caps {format "%s %.4g/%.4g F" {*}$x}] {, }]"]
        # functional groups and arc kinds as the kit defines them
        set diffs [Functions_diff [forge::liberty::cell $path $cell] $kc [expr {$ok ? [list [list $clk $q]] : {}}]]
        lappend rows [forge::checks::row "liberty-functions:$cell" "[llength $diffs] differences" \
            "0 differences" [expr {[llength $diffs] == 0}] \
            "ff/latch, pg_pin, pin direction/clock/function, related_pin, timing_type and timing_sense of $path against [file tail $kitlib]: [join $diffs {; }]"]
        # the written tables against transistor level, on and off the grid
        if {$ok} {
            lappend rows {*}[Liberty_vs_transistor $path $cell $clk $q $res $p]
        }
    }
    forge::checks::write $out liberty $rows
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
                set ref ""
                foreach r $res {
                    if {[dict get $r models] eq "bsim4" && [dict get $r netlist] eq "extracted" && [dict get $r edge] eq $edge
                        && abs([dict get $r slew] - $sv) <= 1e-9 * $sv && abs([dict get $r load] - $cv) <= 1e-9 * $cv} {
                        set ref [dict get $r $qn]
                    }
                }
                if {$ref eq ""} { forge::cli::fail FLOW INPUT "no transistor-level result at $sv s, $cv F" }
                lappend items [list "$tn at [format %.4g $sv] s, [format %.4g $cv] F" $lv $ref]
            }
        }
        set w [forge::checks::worst $items $rel $abs]
        lappend rows [forge::checks::row "liberty-vs-transistor:$cell:$clk->$q:$set" [format %.4g [dict get $w ratio]] 1 \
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

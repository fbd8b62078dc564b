# forge::flow steps after the tables: replay, the kit comparison and the
# Liberty of each cell.

package require forge::replay
package require forge::liberty

namespace eval forge::flow {
    # the replay grid: these entries (0-based) of the kit Liberty's index_1
    # (clock transition) and index_2 (load) of the cell's clock-to-output
    # tables, plus the two off-grid points of forge::replay::default_points
    variable grid_slews {2 3 4}
    variable grid_loads {2 3 4}
}

# points LIBERTY CELL -> {grid {{slew load}..} off {{slew load}..} index_1 {..} index_2 {..}}
proc forge::flow::points {liberty cell} {
    variable grid_slews
    variable grid_loads
    set cell [forge::kit::cell_name $cell]
    set roles [forge::replay::roles $cell]
    set header [forge::liberty::header $liberty]
    set groups [forge::liberty::arc $liberty $cell [dict get $roles clock] [dict get $roles output]]
    lassign [forge::replay::Axes [forge::replay::Kit_table $header $groups cell_rise "$liberty $cell"]] i1 i2
    set s [lmap i $grid_slews {lindex $i1 $i}]
    set l [lmap j $grid_loads {lindex $i2 $j}]
    set grid {}
    foreach sv $s { foreach cv $l { lappend grid [list $sv $cv] } }
    set off [lrange [forge::replay::default_points $liberty $cell] 4 end]
    foreach p $off {
        if {$p in $grid} {
            forge::cli::fail FLOW POINT "off-grid point $p lies on the replay grid"
        }
    }
    return [dict create grid $grid off $off index_1 $s index_2 $l]
}

proc forge::flow::Kit_liberty {corner temp} {
    return [forge::replay::Kit_liberty $corner $temp]
}

# replay: each cell on BSIM4 and on table models, plain and extracted.
# Results go to OUT/replay/<cell>.tsv; the table models against BSIM4 become
# the figures replay-vs-transistor.
proc forge::flow::replay {out cells corner temp} {
    set liberty [Kit_liberty $corner $temp]
    set rows {}
    set lines {}
    set dir [file join $out replay]
    file mkdir $dir
    foreach cell $cells {
        set cell [forge::kit::cell_name $cell]
        set p [points $liberty $cell]
        set pts [concat [dict get $p grid] [dict get $p off]]
        set res {}
        foreach models {bsim4 tables} {
            foreach netlist {plain extracted} {
                lappend res {*}[forge::replay::measure -cell $cell -netlist $netlist \
                    -corner $corner -temp $temp -points $pts -out $out -models $models \
                    -liberty $liberty -jobs [forge::ngspice::default_jobs]]
            }
        }
        Write_results [file join $dir [string map {sky130_fd_sc_hd__ {}} $cell].tsv] $res
        foreach netlist {plain extracted} {
            set a [lmap r $res {expr {[dict get $r models] eq "tables" && [dict get $r netlist] eq $netlist ? $r : [continue]}}]
            set b [lmap r $res {expr {[dict get $r models] eq "bsim4" && [dict get $r netlist] eq $netlist ? $r : [continue]}}]
            set c [forge::replay::compare $a $b]
            set base [file join $out reports replay-vs-transistor-[string map {sky130_fd_sc_hd__ {}} $cell]-$netlist]
            file mkdir [file dirname $base]
            forge::replay::write_compare_tsv $base.tsv $c
            forge::replay::plot replay_compare.py $base.tsv $base.png --cell $cell --netlist $netlist \
                --corner $corner --temp=$temp --limit unseen_rel=[forge::spec::limit unseen_rel] \
                --limit unseen_abs_s=[forge::spec::limit unseen_abs_s]
            set w [dict get $c worst]
            set name "replay-vs-transistor:$cell:[dict get [lindex $a 0] arc]:$netlist"
            lappend rows [forge::checks::row $name [format %.6g [expr {[dict get $w error] / [dict get $w bound]}]] 1 \
                [dict get $c pass] "worst err/bound at [dict get $w name]: table model [format %.4g [dict get $w a]] s,\
 transistor level [format %.4g [dict get $w b]] s, bound [format %.3g [dict get $w bound]] s; [dict get $c n] values;\
 failing: [llength [dict get $c failing]]"]
            lappend lines "$name worst err/bound [format %.3g [expr {[dict get $w error] / [dict get $w bound]}]] [expr {[dict get $c pass] ? "PASS" : "FAIL"}]"
        }
    }
    forge::checks::write $out replay-vs-transistor $rows
    return [join $lines \n]
}

proc forge::flow::Write_results {path res} {
    set keys {cell arc netlist models edge slew load delay transition}
    set f [open $path w]
    puts $f [join $keys \t]
    foreach r $res { puts $f [join [lmap k $keys {dict get $r $k}] \t] }
    close $f
}

proc forge::flow::Read_results {path} {
    if {![file exists $path]} {
        forge::cli::fail FLOW INPUT "replay results \"$path\" are missing (run the replay step)"
    }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set keys [split [lindex $lines 0] \t]
    set res {}
    set ln 1
    foreach l [lrange $lines 1 end] {
        incr ln
        set v [split $l \t]
        if {[llength $v] != [llength $keys]} {
            forge::cli::fail FLOW INPUT "$path line $ln: [llength $v] fields, expected [llength $keys]"
        }
        set d [dict create]
        foreach k $keys x $v { dict set d $k $x }
        dict set d related [lindex [split [dict get $d arc] ->] 0]
        dict set d pin [lindex [split [dict get $d arc] >] end]
        lappend res $d
    }
    return $res
}

# kit: replayed and transistor-level timing against the kit's tables, median
# of |relative error| over delay and transition, per netlist kind and models.
proc forge::flow::kit {out cells corner temp} {
    set liberty [Kit_liberty $corner $temp]
    set rows {}
    set lines {}
    foreach cell $cells {
        set cell [forge::kit::cell_name $cell]
        set res [Read_results [file join $out replay [string map {sky130_fd_sc_hd__ {}} $cell].tsv]]
        set k [forge::replay::kit_compare -cell $cell -results $res -liberty $liberty]
        set base [file join $out reports kit-compare-[string map {sky130_fd_sc_hd__ {}} $cell]]
        file mkdir [file dirname $base]
        forge::replay::write_kit_tsv $base.tsv $k
        forge::replay::plot replay_kit_errors.py $base.tsv $base.png --cell $cell --corner $corner \
            --temp=$temp --liberty [file tail $liberty] --limit kit_median_plain=[forge::spec::limit kit_median_plain] \
            --limit kit_median_extracted=[forge::spec::limit kit_median_extracted] \
            {*}[lmap g [dict get $k gates] {format --median=%s:%s=%.4f [dict get $g netlist] [dict get $g models] [dict get $g median]}]
        foreach g [dict get $k gates] {
            set name "kit-median:$cell:[dict get $g netlist]:[dict get $g models]"
            set meds [Medians [dict get $k items] [dict get $g netlist] [dict get $g models]]
            lappend rows [forge::checks::row $name [format %.4f [dict get $g median]] \
                [dict get $g limit] [dict get $g pass] \
                "median |rel| over [dict get $g n] values (delay and transition, rise and fall) against\
 [file tail $liberty]; medians: $meds; worst [dict get $g worst] ([format %.3f [dict get $g worst_rel]])"]
            lappend lines "$name median [format %.3f [dict get $g median]] limit [dict get $g limit] [expr {[dict get $g pass] ? "PASS" : "FAIL"}]"
        }
    }
    forge::checks::write $out kit-median $rows
    return [join $lines \n]
}

# "delay X, transition Y": medians of |rel| per quantity, for the report
proc forge::flow::Medians {items netlist models} {
    set out {}
    foreach q {delay transition} {
        set e {}
        foreach it $items {
            if {[dict get $it netlist] eq $netlist && [dict get $it models] eq $models && [dict get $it quantity] eq $q} {
                lappend e [expr {abs([dict get $it rel])}]
            }
        }
        lappend out "$q [format %.3f [forge::checks::median $e]]"
    }
    return [join $out {, }]
}

# forge::table commands: tables, eval, check-tables.

package require forge::cli
package require forge::progress

namespace eval forge::table {
    variable plotdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] plot]
}

proc forge::table::cmd_tables {argv} {
    set o [forge::cli::parse tables $argv {
        {-cells required} {-corner value tt} {-temp value 25} {-out required_path}}]
    set cells [forge::netlist::cells tables [dict get $o cells]]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    forge::spec::vdd $corner
    forge::cli::check_out tables -out [dict get $o out]
    set devs {}
    foreach cell $cells {
        foreach d [forge::netlist::devices $cell] {
            if {$d ni $devs} { lappend devs $d }
        }
    }
    set devs [lsort $devs]
    set paths [sweep $devs $corner $temp [dict get $o out]]
    set lines {}
    foreach d $devs p $paths {
        lassign $d model w l
        lappend lines "$model [forge::netlist::um $w] [forge::netlist::um $l] $corner $temp $p"
    }
    return [join $lines \n]
}

proc forge::table::cmd_eval {argv} {
    set o [forge::cli::parse eval $argv {
        {-table required_path} {-vgs required} {-vds required} {-vsb required}}]
    foreach k {vgs vds vsb} { forge::cli::check_float eval -$k [dict get $o $k] }
    set t [read [dict get $o table]]
    set v [lookup $t [dict get $o vgs] [dict get $o vds] [dict get $o vsb] {id gm gds qg}]
    return [format "id %.6e gm %.6e gds %.6e qg %.6e" \
        [dict get $v id] [dict get $v gm] [dict get $v gds] [dict get $v qg]]
}

# check-tables: every table of a run against direct BSIM4 at unseen points.
proc forge::table::cmd_check_tables {argv} {
    set o [forge::cli::parse check-tables $argv {{-out required_path}}]
    return [check_tables [dict get $o out]]
}

# check_tables OUT ?FILES? -> result lines: every table of OUT/tables, or
# the table files FILES (those a run made), against direct BSIM4
proc forge::table::check_tables {out {files {}}} {
    if {[llength $files] == 0} {
        set files [lsort [glob -nocomplain [file join $out tables *.tbl]]]
    } else {
        set files [lsort -unique $files]
    }
    if {[llength $files] == 0} {
        forge::cli::fail CHECK INPUT "no device tables in [file join $out tables]"
    }
    forge::cli::check_out check-tables -out $out
    set rows {}
    set lines {}
    set report [list "device\tvgs\tvds\tvsb\tid_bsim4\tid_table\tgm_bsim4\tgm_table\tid_err_over_bound\tgm_err_over_bound"]
    set rel [forge::spec::limit table_rel]
    set absid [forge::spec::limit table_abs_id]
    set absgm [forge::spec::limit table_abs_gm]
    # every table's direct runs first, all at once through the job list
    set items {}
    foreach path $files {
        set t [read $path]
        lappend items [list $t [unseen_points $t]]
    }
    forge::progress::note "check-tables: [llength $files] tables, [llength $files] direct BSIM4 runs\
        ([forge::ngspice::default_jobs] at once)"
    set t0 [clock milliseconds]
    set direct [direct_all $items $out]
    forge::progress::note "check-tables: direct runs done in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    foreach path $files it $items d $direct {
        set t [lindex $it 0]
        set m [dict get $t meta]
        set dev "[dict get $m model]:w[dict get $m w_um]:l[dict get $m l_um]:[dict get $m corner]:[dict get $m temp_c]"
        set j [judge_unseen $t $d]
        foreach q {id gm} {
            set w [dict get $j $q]
            lappend rows [forge::checks::row "table-vs-bsim4:$q:$dev" \
                [format %.6g [dict get $w ratio]] 1 [dict get $w pass] \
                "worst err/bound at [dict get $w worst]: err [format %.3g [dict get $w err]] bound [format %.3g [dict get $w bound]] rel [format %.3g [dict get $w rel_err]]; [dict get $w n] points; fails: [llength [dict get $w fails]]"]
        }
        foreach p [dict get $j points] {
            lassign $p vgs vds vsb idr idt gmr gmt
            lappend p [expr {abs($idt - $idr) / [forge::checks::bound $idr $rel $absid]}] \
                [expr {abs($gmt - $gmr) / [forge::checks::bound $gmr $rel $absgm]}]
            lappend report [join [linsert $p 0 $dev] \t]
        }
        lappend lines "$dev id [format %.3g [dict get $j id ratio]] gm [format %.3g [dict get $j gm ratio]] [expr {[dict get $j pass] ? "PASS" : "FAIL"}]"
        forget $path
    }
    forge::checks::write $out table-vs-bsim4 $rows
    file mkdir [file join $out reports]
    set f [open [file join $out reports table-vs-bsim4.tsv] w]
    puts $f [join $report \n]
    close $f
    forge::table::Histogram [file join $out reports table-vs-bsim4.tsv] \
        [file join $out reports table-vs-bsim4.png] \
        --what "Device tables vs direct BSIM4 at bias points not stored" --ours table --reference BSIM4 \
        --corner [join [lsort -unique [lmap l $lines {lindex [split [lindex $l 0] :] 3}]] ,] \
        --temp=[join [lsort -unique [lmap l $lines {lindex [split [lindex $l 0] :] 4}]] ,] \
        --devices device --column id_err_over_bound=Id:table_rel:table_abs_id:A \
        --column gm_err_over_bound=gm:table_rel:table_abs_gm:A/V \
        --limit table_rel=$rel --limit table_abs_id=$absid --limit table_abs_gm=$absgm
    variable unseen_count
    variable unseen_seed
    set md [list "# Tables against direct BSIM4 at unseen bias points" "" \
        "Made by `forge-inversion check-tables -out [file tail $out]` (the specification, section 5.1)." \
        "Each table: $unseen_count bias points drawn with seed $unseen_seed, none within 2 mV of a stored" \
        "value; the kit subcircuit run directly in ngspice (gm as a central difference of the" \
        "operating-point current, +-1 mV), the table read by its C2 spline. Bound: the larger of" \
        "[forge::spec::limit table_rel] x |reference| and [forge::spec::limit table_abs_id] A" \
        "([forge::spec::limit table_abs_gm] A/V for gm). The figure is the worst error / bound." "" \
        "| device | id worst err/bound | gm worst err/bound | verdict |" "|---|---|---|---|"]
    foreach l $lines {
        lassign $l dev - ri - rg v
        lappend md "| $dev | $ri | $rg | $v |"
    }
    lappend md "" {![histogram](table-vs-bsim4.png)} "" "Points: table-vs-bsim4.tsv."
    set f [open [file join $out reports table-vs-bsim4.md] w]
    puts $f [join $md \n]
    close $f
    return [join $lines \n]
}

forge::cli::register tables \
    "tables -cells CELLS ?-corner SECTION? ?-temp C? -out DIR" \
    "Device tables (Id, terminal gm, gds, gmb, terminal charges) for every\
(model, W, L) the cells' kit netlists use; one ngspice session a device.\
CELLS: sky130_fd_sc_hd cells, with or without the prefix, separated by commas\
or spaces. SECTION: a section of the kit's model library with a corner pair in\
the specification (default tt); C: -40..125 (default 25).\
Prints one line a table: <model> <W um> <L um> <corner> <temp C> <file>." \
    forge::table::cmd_tables
forge::cli::register eval \
    "eval -table FILE -vgs V -vds V -vsb V" \
    "Interpolates one table (C2 cubic spline). Voltages are real terminal\
differences V(g)-V(s), V(d)-V(s), V(s)-V(b) (negative for a pfet in use).\
Prints: id <A> gm <S> gds <S> qg <C>; id is the current into the drain." \
    forge::table::cmd_eval
forge::cli::register check-tables \
    "check-tables -out DIR" \
    "Tables of DIR/tables against direct BSIM4 runs at unseen bias points\
(the specification, section 5.1); writes DIR/checks/table-vs-bsim4.tsv." \
    forge::table::cmd_check_tables

# Draw a histogram PNG of report columns (python3 + matplotlib only draws;
# ARGS: the options of plot/histogram.py).
proc forge::table::Histogram {tsv png args} {
    variable plotdir
    set script [file join $plotdir histogram.py]
    if {[catch {exec [forge::kit::python] $script $tsv $png {*}$args 2>@1} msg]} {
        forge::cli::fail PLOT FAILED "histogram of $tsv failed: $msg"
    }
    return $png
}

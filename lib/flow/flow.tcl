# forge::flow -- the main job: every step on one cell list, corner and
# temperature, each step leaving figure rows in OUT/checks/, and the check
# command that judges them.
#
# Steps (the specification's sections in brackets):
#   tables   device tables of every (model, W, L) of the first cells [3.1]
#   tablechk tables against direct BSIM4 at unseen points [5.1]
#   fit      charge-based fits, Ispec scaling, weak-inversion 1/n [3.2, 4.2, 4.3, 5.3]
#   gmid     gm/ID against IC [3.3]
#   replay   the cells on BSIM4 and on table models, plain and extracted [3.4, 5.2]
#   kit      replayed and transistor-level timing against the kit's tables [5.4]
#   liberty  a one-cell Liberty per cell from the extracted replay; OpenSTA and
#            Yosys read it; its tables against transistor level [3.5, 9]

package require forge::cli
package require forge::spec
package require forge::kit
package require forge::checks
package require forge::table
package require forge::netlist
package require forge::fit

namespace eval forge::flow {
    # the embedded default of the main job
    variable default_cells dfxtp_1
    variable default_corner tt
    variable default_temp 25
    # device tables are made for every device of the first cells
    # (the specification, section 2)
    variable first_cells {dfxtp_1 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtp_1 dlclkp_2 sdlclkp_4}
    # the figure files a full run writes
    variable steps {table-vs-bsim4 fit replay-vs-transistor kit-median liberty}
    # figure files whose misses stand on the list of unmet figures without
    # failing the check (the specification, section 5.3: fits that miss are
    # listed by device with their measured error); all others are gates
    variable listed_steps {fit}
}

proc forge::flow::Say {msg} {
    puts stderr "forge-inversion: $msg"
}

proc forge::flow::Time {script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    return [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

proc forge::flow::devices {cells} {
    set devs {}
    foreach cell $cells {
        foreach d [forge::netlist::devices $cell] {
            if {$d ni $devs} { lappend devs $d }
        }
    }
    return [lsort $devs]
}

proc forge::flow::run {args} {
    variable default_cells
    variable default_corner
    variable default_temp
    variable first_cells
    set o [forge::cli::parse run $args [list {-out value out} \
        [list -cells value $default_cells] [list -corner value $default_corner] \
        [list -temp value $default_temp] {-steps value all}]]
    set out [file normalize [dict get $o out]]
    set cells [split [dict get $o cells] ,]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    forge::spec::vdd $corner
    foreach c $cells { forge::netlist::read_cell $c }
    set steps [dict get $o steps]
    if {$steps eq "all"} { set steps {tables tablechk fit gmid replay kit liberty} }
    file mkdir $out
    set log {}
    foreach step $steps {
        set secs [Time {set msg [Step_$step $out $cells $corner $temp]}]
        Say "$step: ${secs} s"
        lappend log "== $step (${secs} s)" $msg
    }
    lappend log "ngspice runs started: $forge::ngspice::started"
    return [join $log \n]
}

# every (model, W, L) of the first cells and of the fits' other lengths
proc forge::flow::Table_devices {cells} {
    variable first_cells
    set devs [devices [lsort -unique [concat $first_cells $cells]]]
    foreach d [forge::fit::default_devices [lindex $cells 0]] {
        if {$d ni $devs} { lappend devs $d }
    }
    return $devs
}

proc forge::flow::Step_tables {out cells corner temp} {
    set devs [Table_devices $cells]
    set paths [forge::table::sweep $devs $corner $temp $out]
    set lines {}
    foreach d $devs p $paths {
        lassign $d model w l
        lappend lines "$model [forge::netlist::um $w] [forge::netlist::um $l] $corner $temp $p"
    }
    return [join $lines \n]
}

proc forge::flow::Step_tablechk {out cells corner temp} {
    return [forge::table::check_tables $out]
}

# fits on the tables of the first cells' devices and of the other lengths;
# their figures are listed (the unmet list) when they miss, not gates
proc forge::flow::Step_fit {out cells corner temp} {
    set tables [forge::table::sweep [Table_devices $cells] $corner $temp $out]
    set r [forge::fit::run $tables [file join $out fit]]
    set rows {}
    foreach c [dict get $r checks] {
        lassign $c name measured limit verdict detail
        lappend rows [forge::checks::row $name $measured $limit [expr {$verdict eq "PASS"}] $detail]
    }
    foreach u [forge::fit::unmet $r] {
        lassign $u name measured reason
        if {[string match lambda_c:* $name]} {
            lappend rows [forge::checks::row $name $measured "a value" 0 $reason]
        }
    }
    forge::checks::write $out fit $rows
    file mkdir [file join $out reports]
    set f [open [file join $out reports paper.txt] w]
    puts $f [forge::fit::cmd_paper {}]
    close $f
    return [join [dict get $r lines] \n]
}

proc forge::flow::Step_gmid {out cells corner temp} {
    return [forge::cli::dispatch [list gmid -out $out -tables [file join $out tables]]]
}

proc forge::flow::Step_replay {out cells corner temp} {
    return [replay $out $cells $corner $temp]
}

proc forge::flow::Step_kit {out cells corner temp} {
    return [forge::flow::kit $out $cells $corner $temp]
}

proc forge::flow::Step_liberty {out cells corner temp} {
    return [forge::flow::liberty $out $cells $corner $temp]
}

proc forge::flow::cmd_check {argv} {
    variable steps
    set o [forge::cli::parse check $argv {{-out required} {-steps value ""}}]
    set expected [dict get $o steps]
    if {$expected eq ""} { set expected $steps }
    variable listed_steps
    set v [forge::checks::verdict [dict get $o out] $expected]
    set lines {}
    foreach r [dict get $v rows] {
        lassign $r step figure measured limit verdict detail
        if {$verdict eq "FAIL" && $step in $listed_steps} { set verdict "MISS (listed)" }
        lappend lines [format "%-60s %-12s %-10s %s" $figure $measured $limit $verdict]
    }
    dict set v failed [lmap r [dict get $v failed] {expr {[lindex $r 0] in $listed_steps ? [continue] : $r}}]
    dict set v pass [expr {[llength [dict get $v failed]] == 0 && [llength [dict get $v missing]] == 0}]
    foreach m [dict get $v missing] {
        lappend lines [format "%-60s %-12s %-10s %s" "$m (no figures: the step did not run)" - - FAIL]
    }
    set text [join $lines \n]
    if {![dict get $v pass]} {
        return -code error -errorcode {FORGE CHECK FAIL} \
            "$text\ncheck: [llength [dict get $v failed]] figure(s) failed, [llength [dict get $v missing]] step(s) missing"
    }
    return $text
}

proc forge::flow::cmd_run {argv} {
    return [run {*}$argv]
}

forge::cli::register run \
    "run ?-out DIR? ?-cells LIST? ?-corner SECTION? ?-temp C? ?-steps LIST?" \
    "The main job on the embedded default (dfxtp_1, tt, 25 C): device tables,\
the table check, fits, gm/ID, replay, the kit comparison and the Liberty,\
each step writing its figures to DIR/checks/." \
    forge::flow::cmd_run
proc forge::flow::Step_args {cmd argv} {
    variable default_cells
    variable default_corner
    variable default_temp
    set o [forge::cli::parse $cmd $argv [list {-out required} \
        [list -cells value $default_cells] [list -corner value $default_corner] \
        [list -temp value $default_temp]]]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    set cells [split [dict get $o cells] ,]
    foreach c $cells { forge::netlist::read_cell $c }
    return [list [file normalize [dict get $o out]] $cells $corner $temp]
}

proc forge::flow::cmd_replay {argv} {
    lassign [Step_args replay $argv] out cells corner temp
    return "[replay $out $cells $corner $temp]\n[kit $out $cells $corner $temp]"
}

proc forge::flow::cmd_liberty {argv} {
    lassign [Step_args liberty $argv] out cells corner temp
    return [liberty $out $cells $corner $temp]
}

forge::cli::register replay \
    "replay -cells LIST -corner SECTION -temp C -out DIR" \
    "Replays each cell on the kit's BSIM4 models and on the table models, plain\
and extracted netlists, at a grid of clock slews and loads from the kit\
Liberty's indices and two points off it; writes DIR/replay/<cell>.tsv, the\
table models against transistor level (DIR/checks/replay-vs-transistor.tsv)\
and both against the kit's tables (DIR/checks/kit-median.tsv)." \
    forge::flow::cmd_replay
forge::cli::register liberty \
    "liberty -out DIR ?-cells LIST? ?-corner SECTION? ?-temp C?" \
    "Writes DIR/liberty/<cell>.lib from the extracted replay on table models\
(arcs whose gates passed), reads it with OpenSTA, maps a register with Yosys,\
and compares it with transistor level; figures in DIR/checks/liberty.tsv." \
    forge::flow::cmd_liberty
forge::cli::register check \
    "check -out DIR ?-steps LIST?" \
    "Prints one row a figure (name, measured, limit, verdict) of a run and\
exits non-zero when a gate misses or a step's figures are missing." \
    forge::flow::cmd_check

package provide forge::flow 0.1

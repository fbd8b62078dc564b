# forge::flow::preflight -- the checks a command makes of its cells, corner,
# temperature and -out folder before any ngspice run and before any folder
# is made: a cell list that names no cell, a cell without a testbench or a
# corner pair without a kit Liberty is refused at once, not after the tables
# and fits. Called by replay, measure, liberty and run.

package require forge::cli
package require forge::kit
package require forge::netlist
package require forge::replay

namespace eval forge::flow {
    # the steps that replay a cell on its testbench at the kit Liberty's points
    variable liberty_steps {replay kit liberty xcheck}
}

# preflight CMD CELLS CORNER TEMP STEPS ?OUT? -> the cells (without the
# sky130_fd_sc_hd__ prefix, each once). CELLS: a list of -cells texts (each
# read by forge::netlist::cells: commas and/or spaces); STEPS: the steps CMD
# runs ("all" for every step of run). When a step replays cells (replay, kit,
# liberty, xcheck) the corner must be a pair with a kit Liberty and every
# cell must have a testbench; otherwise any usable section and -40..125 C.
# OUT, when given, must be a folder this user can write or make. Writes
# nothing.
proc forge::flow::preflight {cmd cells corner temp steps {out ""}} {
    set cells [forge::netlist::cells $cmd [join $cells ,]]
    if {[Replays $steps]} {
        # the pair first: its errors list the pairs with a kit Liberty
        forge::kit::check_liberty_pair $corner $temp $cmd
        forge::kit::check_section $corner
        forge::kit::check_temp $temp
        set have [lmap c [dict keys $forge::replay::cells] {Short $c}]
        set lack [lmap c $cells {expr {$c in $have ? [continue] : $c}}]
        if {[llength $lack] > 0} {
            forge::cli::fail INPUT CELL "$cmd: no testbench for [join $lack {, }] (the replay\
                knows its clock, data and output pins only for some cells); expected cells\
                with a testbench: [join $have {, }][expr {$cmd eq "run" ? "; or -steps of tables,\
                tablechk, fit and gmid only, which need none" : ""}]"
        }
    } else {
        forge::kit::check_section $corner
        forge::kit::check_temp $temp
    }
    if {$out ne ""} { forge::cli::check_out $cmd -out $out }
    return $cells
}

# 1 when STEPS (a list, or "all") hold a step that replays cells
proc forge::flow::Replays {steps} {
    variable liberty_steps
    if {$steps eq "all"} { return 1 }
    foreach s $steps {
        if {$s in $liberty_steps} { return 1 }
    }
    return 0
}

proc forge::flow::Short {cell} {
    return [string range [forge::kit::cell_name $cell] [string length $forge::kit::prefix] end]
}


# forge::table unseen-point check (the specification, section 5.1): the
# tables against direct BSIM4 runs of the same kit subcircuit at bias points
# the tables never stored. The points come from a fixed seed; gm of the
# direct runs is a central difference of the operating-point current, a
# method independent of the small-signal runs behind the table.

package require forge::checks

namespace eval forge::table {
    variable unseen_count 40
    variable unseen_seed 130
    variable fd_step 1e-3
}

# unseen_points T ?N? ?SEED? -> list of {vgs vds vsb}, none within 2 mV of a
# stored value on any axis, uniform over the table's range.
proc forge::table::unseen_points {t {n ""} {seed ""}} {
    variable unseen_count
    variable unseen_seed
    if {$n eq ""} { set n $unseen_count }
    if {$seed eq ""} { set seed $unseen_seed }
    expr {srand($seed)}
    set pts {}
    while {[llength $pts] < $n} {
        set p {}
        foreach name {vgs vds vsb} {
            set ax [dict get $t axes $name]
            set lo [lindex $ax 0]
            set hi [lindex $ax end]
            while 1 {
                set v [format %.4f [expr {$lo + rand() * ($hi - $lo)}]]
                set near 0
                foreach a $ax { if {abs($a - $v) < 0.002} { set near 1; break } }
                if {!$near} break
            }
            lappend p $v
        }
        lappend pts $p
    }
    return $pts
}

# direct_deck T POINTS -> deck text. The deck loads the kit's combined model
# library with the table's corner section (forge::kit::model_lib), as a user
# would, not the flat copy the sweeps load (forge::kit::flat_lib).
proc forge::table::direct_deck {t pts} {
    variable fd_step
    set m [dict get $t meta]
    set blocks {}
    foreach p $pts {
        lassign $p vgs vds vsb
        append blocks [forge::deck::render sweep/point_block.sp [dict create \
            VB [Fmt [expr {-$vsb}]] VDS $vds VGS $vgs VSB $vsb \
            VGS_P [Fmt [expr {$vgs + $fd_step}]] VGS_M [Fmt [expr {$vgs - $fd_step}]]]]
    }
    return [forge::deck::render sweep/points.sp [dict create \
        MODEL [dict get $m model] W_UM [dict get $m w_um] L_UM [dict get $m l_um] \
        CORNER [dict get $m corner] TEMP [dict get $m temp_c] \
        LIB [forge::kit::model_lib] H $fd_step \
        NPOINTS [llength $pts] POINT_BLOCKS $blocks]]
}

# direct_all ITEMS OUT -> for each item {T POINTS}, the list of
# {vgs vds vsb id gm} of the kit's models at those points. Every deck is
# prepared first and the runs go through forge::ngspice::run_many, so the
# tables of a check share the cores (loading the kit's library takes seconds
# a run).
proc forge::table::direct_all {items out} {
    set dirs {}
    foreach it $items {
        lassign $it t pts
        forge::kit::check_section [dict get $t meta corner]
        set m [dict get $t meta]
        lappend dirs [forge::ngspice::prepare [file join $out runs] [direct_deck $t $pts] \
            -inputs [list [forge::kit::model_lib]] -values direct.txt \
            -label "direct BSIM4 [dict get $m model] w[dict get $m w_um] l[dict get $m l_um]\
                [dict get $m corner] [dict get $m temp_c] C, [llength $pts] points"]
    }
    forge::ngspice::run_many $dirs
    return [lmap it $items dir $dirs {Direct_read $dir [llength [lindex $it 1]]}]
}

# direct T POINTS OUT -> list of {vgs vds vsb id gm} from the kit's models
proc forge::table::direct {t pts out} {
    return [lindex [direct_all [list [list $t $pts]] $out] 0]
}

# Direct_read DIR N -> the N rows {vgs vds vsb id gm} of a finished direct run
proc forge::table::Direct_read {dir n} {
    variable fd_step
    set r [ReadColumns [file join $dir direct.txt]]
    set rows {}
    foreach a [dict get $r vgs_v] b [dict get $r vds_v] c [dict get $r vsb_v] \
            i [dict get $r id_v] ip [dict get $r idp_v] im [dict get $r idm_v] {
        lappend rows [list $a $b $c $i [expr {($ip - $im) / (2.0 * $fd_step)}]]
    }
    if {[llength $rows] != $n} {
        forge::cli::fail NGSPICE OUTPUT "$dir/direct.txt holds [llength $rows] points, expected $n"
    }
    return $rows
}

# judge_unseen T ROWS -> dict {id {worst...} gm {worst...} pass points}
# ROWS: {vgs vds vsb id gm} of the direct runs.
proc forge::table::judge_unseen {t rows} {
    set rel [forge::spec::limit table_rel]
    set ida {}
    set gma {}
    set points {}
    foreach r $rows {
        lassign $r vgs vds vsb id gm
        set v [lookup $t $vgs $vds $vsb {id gm}]
        set label "vgs=$vgs vds=$vds vsb=$vsb"
        lappend ida [list $label [dict get $v id] $id]
        lappend gma [list $label [dict get $v gm] $gm]
        lappend points [list $vgs $vds $vsb $id [dict get $v id] $gm [dict get $v gm]]
    }
    set wi [forge::checks::worst $ida $rel [forge::spec::limit table_abs_id]]
    set wg [forge::checks::worst $gma $rel [forge::spec::limit table_abs_gm]]
    return [dict create id $wi gm $wg points $points \
        pass [expr {[dict get $wi pass] && [dict get $wg pass]}]]
}

# forge::replay -- the cell testbench and the clock-to-output arc measurement
# (the specification, sections 3.4, 5.2, 5.4 and 5.5).
#
# One ngspice run a (clock slew, load) point: three rising clock edges, the
# first stores 0, the second stores 1 (the output rises), the third stores 0
# (the output falls). The deck is templates/replay/flop_clk_to_q.sp with two
# variant blocks: MODELS (the kit's BSIM4 section, or table models) and
# CELL_SUBCKT (the plain kit netlist, the extracted one or any file's subckt,
# rewritten by the models' rewrite command when it has one).
# Both variants run on the plain and extracted dfxtp_1 at tt, 25 C in the
# main job's replay step (forge::flow::replay, judged by tests/flow.test):
# the kit's BSIM4 section and the table models (Table_models, through
# forge::veriloga). replay.test runs the BSIM4 variant.
#
# Units: every result is in seconds and farads. Thresholds, trip points and
# units come from one place, the kit Liberty header as read by
# forge::liberty::header. A Liberty transition value T stands for the time
# between the slew thresholds divided by slew_derate_from_library (the time
# measured between the thresholds is T * derate); the input ramp is linear
# from rail to rail, so its 0-100% time is T * derate * 100 / (upper - lower).
#
# Public commands:
#   thresholds HEADER                  -> checked threshold dict
#   ramp_time TH EDGE SLEW             -> 0-100% time of a linear ramp
#   lib_transition TH EDGE MEASURED    -> Liberty transition from a measured time
#   bench ...                          -> deck values (used by deck)
#   deck ...                           -> deck text and its meta data
#   parse_measures TEXT NAMES SOURCE   -> dict name -> value
#   measure -cell C -netlist N -corner S -temp T -points P -out DIR ?-models M?
#   default_points LIBERTY CELL        -> {{slew_s load_F} ...}
#   kit_compare -cell C -results R -liberty FILE ?-class_bounds B?
#   kit_gate ITEMS ?CLASS_BOUNDS?      -> gate rows of median relative errors
#   check_class_bound CB               -> a wider class bound checked (5.5)
#   compare A B                        -> replayed vs transistor level, worst error
#   median VALUES, worst ROWS KEY
#   write_kit_tsv FILE CMP, write_compare_tsv FILE CMP, plot SCRIPT TSV PNG
#   cmd ARGV                           -> the replay command of the CLI

package require forge::cli
package require forge::spec
package require forge::kit
package require forge::deck
package require forge::ngspice
package require forge::liberty
package require forge::netlist

namespace eval forge::replay {
    # Pin roles of the rising-edge flops the testbench knows: clock, data and
    # output pin; ties lists other inputs as {PIN vdd|0}.
    variable cells {
        sky130_fd_sc_hd__dfxtp_1 {clock CLK data D output Q ties {}}
    }
    # Supply pins and the net each is tied to.
    variable supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
    # The output must sit within this fraction of the supply of its rail
    # before each measured edge and at the end.
    variable settle_frac 0.03
    # The deck's maximum time step is a tenth of the fastest transition: the
    # clock ramp between the slew thresholds or this floor (a bound on the
    # output transition, checked after the run: every measured output
    # transition must be at least ten maximum steps).
    variable fast_floor_s 20e-12
    # The clock ramp as measured must match the asked transition within the
    # larger of these (time-step interpolation of the crossings).
    variable ramp_rel 0.005
    variable ramp_abs_s 0.1e-12
    # Extra load-dependent time given to each clock phase (s/F), on top of
    # 2 ns and two ramps, so that the output settles before the next event.
    variable settle_s_per_f 3e4
    # Content hashes of model files: path -> {size mtime hash}.
    variable hashes [dict create]
    namespace export thresholds ramp_time lib_transition deck parse_measures \
        measure default_points kit_compare kit_gate compare median worst
}

# --- thresholds and ramps ----------------------------------------------------

# Check the header dict of forge::liberty::header and return the part the
# testbench uses: units (s, F), trip points and slew thresholds in percent,
# slew_derate_from_library. Raises {FORGE REPLAY HEADER} naming the key.
proc forge::replay::thresholds {header} {
    set out [dict create]
    foreach key {time_unit capacitive_load_unit} {
        if {![dict exists $header $key]} {
            forge::cli::fail REPLAY HEADER "Liberty header has no $key; expected a unit in SI"
        }
        set v [dict get $header $key]
        if {![string is double -strict $v] || $v <= 0} {
            forge::cli::fail REPLAY HEADER "Liberty header $key \"$v\" is not a positive number"
        }
        dict set out $key $v
    }
    foreach key {input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                 slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        if {![dict exists $header $key]} {
            forge::cli::fail REPLAY HEADER "Liberty header has no $key; expected a percentage"
        }
        set v [dict get $header $key]
        if {![string is double -strict $v] || $v <= 0 || $v >= 100} {
            forge::cli::fail REPLAY HEADER "Liberty header $key \"$v\" is not a percentage\
                between 0 and 100"
        }
        dict set out $key $v
    }
    foreach edge {rise fall} {
        set lo [dict get $out slew_lower_threshold_pct_$edge]
        set hi [dict get $out slew_upper_threshold_pct_$edge]
        if {$lo >= $hi} {
            forge::cli::fail REPLAY HEADER "Liberty header slew thresholds ($edge) $lo..$hi:\
                expected lower < upper"
        }
    }
    # Liberty's default for a missing slew_derate_from_library is 1.0.
    set d 1.0
    if {[dict exists $header slew_derate_from_library]} {
        set d [dict get $header slew_derate_from_library]
    }
    if {![string is double -strict $d] || $d <= 0 || $d > 1} {
        forge::cli::fail REPLAY HEADER "Liberty header slew_derate_from_library \"$d\":\
            expected a number in (0, 1]"
    }
    dict set out slew_derate_from_library $d
    return $out
}

proc forge::replay::Edge {edge} {
    if {$edge ni {rise fall}} {
        forge::cli::fail REPLAY USAGE "edge \"$edge\": expected rise or fall"
    }
    return $edge
}

# 0-100% time of a linear ramp whose Liberty transition is SLEW (s).
proc forge::replay::ramp_time {th edge slew} {
    Edge $edge
    set lo [dict get $th slew_lower_threshold_pct_$edge]
    set hi [dict get $th slew_upper_threshold_pct_$edge]
    set d [dict get $th slew_derate_from_library]
    return [expr {$slew * $d * 100.0 / ($hi - $lo)}]
}

# Liberty transition value of a time MEASURED between the slew thresholds.
proc forge::replay::lib_transition {th edge measured} {
    Edge $edge
    return [expr {$measured / [dict get $th slew_derate_from_library]}]
}

# --- the deck ----------------------------------------------------------------

proc forge::replay::Num {x} {
    return [format %.9g $x]
}

# Pin roles of a cell (full name).
proc forge::replay::roles {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        forge::cli::fail REPLAY CELL "cell \"$cell\" has no testbench pin roles; expected one\
            of [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $cell]
}

# The instance line of the cell: each port on its net.
proc forge::replay::Dut {cell ports roles} {
    variable supplies
    set map [dict create]
    foreach role {clock data output} {
        dict set map [dict get $roles $role] [string tolower [dict get $roles $role]]
    }
    dict for {pin level} [dict get $roles ties] {
        if {$level ni {vdd 0}} {
            forge::cli::fail REPLAY CELL "$cell: tie of $pin is \"$level\"; expected vdd or 0"
        }
        dict set map $pin $level
    }
    dict for {pin net} $supplies { dict set map $pin $net }
    foreach pin [dict keys $map] {
        if {$pin ni $ports && ![dict exists $supplies $pin]} {
            forge::cli::fail REPLAY CELL "$cell: pin $pin of its testbench roles is not a port;\
                ports are [join $ports { }]"
        }
    }
    set nets {}
    foreach port $ports {
        if {![dict exists $map $port]} {
            forge::cli::fail REPLAY CELL "$cell: port $port has no role in the testbench;\
                expected a clock, data, output, supply or tied pin"
        }
        lappend nets [dict get $map $port]
    }
    return "XDUT [join $nets { }] $cell"
}

# Values of the template for one point, and the times the checks use.
# opts: cell ports roles th vdd temp corner slew load netlist models_name
#       models_block subckt
proc forge::replay::bench {opts} {
    variable fast_floor_s
    variable settle_s_per_f
    set th [dict get $opts th]
    set vdd [dict get $opts vdd]
    set slew [dict get $opts slew]
    set load [dict get $opts load]
    set roles [dict get $opts roles]
    set cell [dict get $opts cell]
    foreach {k v} [list slew $slew load $load vdd $vdd] {
        if {![string is double -strict $v] || $v <= 0} {
            forge::cli::fail REPLAY POINT "$cell: $k \"$v\" is not a positive number"
        }
    }
    set tr [ramp_time $th rise $slew]
    set tf [ramp_time $th fall $slew]
    set between [expr {$slew * [dict get $th slew_derate_from_library]}]
    set fast [expr {min($between, $fast_floor_s)}]
    set maxstep [expr {$fast / 10.0}]
    set h [expr {2e-9 + 2.0 * max($tr, $tf) + $load * $settle_s_per_f}]
    # clock: low until e1, three rising edges e1 e2 e3, each held high h
    set e1 $h
    set e2 [expr {$e1 + $tr + $h + $tf + $h}]
    set e3 [expr {$e2 + $tr + $h + $tf + $h}]
    set tend [expr {$e3 + $tr + $h}]
    set tstop [expr {$tend + 0.5e-9}]
    set clk [list 0 0]
    foreach e [list $e1 $e2] {
        lappend clk $e 0 [expr {$e + $tr}] $vdd [expr {$e + $tr + $h}] $vdd \
            [expr {$e + $tr + $h + $tf}] 0
    }
    lappend clk $e3 0 [expr {$e3 + $tr}] $vdd $tstop $vdd
    # data (ramped like the clock): rises in the middle of the low phase
    # before e2, falls in the middle of the low phase before e3
    set d1 [expr {$e2 - $h / 2.0 - $tr / 2.0}]
    set d2 [expr {$e3 - $h / 2.0 - $tf / 2.0}]
    set setup [expr {$e2 - ($d1 + $tr)}]
    set data [list 0 0 $d1 0 [expr {$d1 + $tr}] $vdd $d2 $vdd [expr {$d2 + $tf}] 0 $tstop 0]
    set pwl {}
    foreach {list} [list $clk $data] {
        set s {}
        foreach {t v} $list { lappend s "[Num $t] [Num $v]" }
        lappend pwl [join $s " "]
    }
    set clock [string tolower [dict get $roles clock]]
    set output [string tolower [dict get $roles output]]
    set values [dict create \
        CELL $cell \
        ARC_LABEL "[dict get $roles clock]->[dict get $roles output]" \
        ARC ${clock}_to_$output \
        NETLIST [dict get $opts netlist] \
        MODELS_NAME [dict get $opts models_name] \
        CORNER [dict get $opts corner] \
        TEMP [dict get $opts temp] \
        VDD [Num $vdd] \
        SLEW [Num $slew] \
        LOAD [Num $load] \
        SETUP [Num $setup] \
        MODELS [dict get $opts models_block] \
        CELL_SUBCKT [string trim [dict get $opts subckt]] \
        CLOCK $clock \
        DATA [string tolower [dict get $roles data]] \
        OUTPUT $output \
        CLOCK_PWL [lindex $pwl 0] \
        DATA_PWL [lindex $pwl 1] \
        DUT [Dut $cell [dict get $opts ports] $roles] \
        TSTEP [Num $maxstep] \
        TSTOP [Num $tstop] \
        MAXSTEP [Num $maxstep] \
        T_RISE_EDGE [Num $e2] \
        T_FALL_EDGE [Num $e3] \
        T_END [Num $tend]]
    foreach {ph key} {
        V_IN_RISE input_threshold_pct_rise
        V_OUT_RISE output_threshold_pct_rise
        V_OUT_FALL output_threshold_pct_fall
        V_SLEW_LO_RISE slew_lower_threshold_pct_rise
        V_SLEW_HI_RISE slew_upper_threshold_pct_rise
        V_SLEW_LO_FALL slew_lower_threshold_pct_fall
        V_SLEW_HI_FALL slew_upper_threshold_pct_fall
    } {
        dict set values $ph [Num [expr {$vdd * [dict get $th $key] / 100.0}]]
    }
    set meta [dict create arc ${clock}_to_$output maxstep $maxstep ramp_between $between \
                  setup $setup e2 $e2 e3 $e3 tend $tend]
    return [list $values $meta]
}

# Deck text of one point: {text meta}.
proc forge::replay::deck {opts} {
    lassign [bench $opts] values meta
    return [list [forge::deck::render replay/flop_clk_to_q.sp $values] $meta]
}

# --- reading ngspice's output ---------------------------------------------------

# Values of the measurements NAMES in ngspice's batch output TEXT. A
# measurement that failed, is missing or is not a number is an error naming
# it and SOURCE: {FORGE REPLAY MEASURE}.
proc forge::replay::parse_measures {text names {source "ngspice output"}} {
    set out [dict create]
    foreach name $names {
        set re [string map {. \\.} $name]
        if {[regexp -nocase -line "^\[ \t\]*\\.meas\\S*\[ \t\]+\\S+\[ \t\]+${re}\[ \t\].*failed" $text]} {
            set why ""
            regexp -nocase -line "^\[ \t\]*Error: measure\[ \t\]+${re}\[ \t\]+(.*)$" $text -> why
            forge::cli::fail REPLAY MEASURE "measurement $name failed in $source[expr {$why eq {} ? {} : ": [string trim $why]"}]"
        }
        set hits [regexp -all -inline -nocase -line "^\[ \t\]*${re}\[ \t\]*=\[ \t\]*(\\S*)" $text]
        if {[llength $hits] == 0} {
            forge::cli::fail REPLAY MEASURE "measurement $name is missing from $source"
        }
        if {[llength $hits] > 2} {
            forge::cli::fail REPLAY MEASURE "measurement $name appears [expr {[llength $hits] / 2}]\
                times in $source; expected once"
        }
        set v [lindex $hits 1]
        if {![string is double -strict $v]} {
            forge::cli::fail REPLAY MEASURE "measurement $name in $source is \"$v\"; expected a number"
        }
        if {[string tolower $v] in {nan inf -inf +inf}} {
            forge::cli::fail REPLAY MEASURE "measurement $name in $source is \"$v\"; expected a finite number"
        }
        dict set out $name [expr {double($v)}]
    }
    return $out
}

# ngspice's own elapsed time of a run (s).
proc forge::replay::Elapsed {text source} {
    if {![regexp -line {Total elapsed time \(seconds\)\s*=\s*(\S+)} $text -> t] \
            || ![string is double -strict $t]} {
        forge::cli::fail REPLAY MEASURE "ngspice's elapsed time is missing from $source"
    }
    return $t
}

proc forge::replay::Read {file} {
    return [forge::cli::read_text $file REPLAY MISSING "file \"$file\" is missing"]
}

# The measurements of one run folder with its checks: settled and toggled
# output, the clock ramp as asked, the time step fine enough. Returns
# {delay_rise trans_rise delay_fall trans_fall sim_s}.
proc forge::replay::Results {dir meta th vdd slew} {
    variable settle_frac
    variable ramp_rel
    variable ramp_abs_s
    set log [file join $dir ngspice.out]
    set text [Read $log]
    set arc [dict get $meta arc]
    set names [list cell_rise__$arc rise_transition__$arc cell_fall__$arc \
                   fall_transition__$arc check__clock_slew_for_rise check__clock_slew_for_fall \
                   check__output_before_rise check__output_before_fall check__output_end]
    set m [parse_measures $text $names $log]
    set lo [expr {$settle_frac * $vdd}]
    set hi [expr {(1.0 - $settle_frac) * $vdd}]
    foreach {name want} {check__output_before_rise low check__output_before_fall high
                         check__output_end low} {
        set v [dict get $m $name]
        if {($want eq "low" && $v > $lo) || ($want eq "high" && $v < $hi)} {
            forge::cli::fail REPLAY SETTLE "$name = [format %.4g $v] V in $log: the output did\
                not settle $want (within [expr {$settle_frac * 100}]% of the $vdd V supply)"
        }
    }
    set want [dict get $meta ramp_between]
    foreach name {check__clock_slew_for_rise check__clock_slew_for_fall} {
        set v [dict get $m $name]
        set tol [expr {max($ramp_rel * $want, $ramp_abs_s)}]
        if {abs($v - $want) > $tol} {
            forge::cli::fail REPLAY RAMP "$name = [format %.6g $v] s in $log; the clock ramp\
                should take [format %.6g $want] s between the slew thresholds"
        }
    }
    set step [dict get $meta maxstep]
    foreach name [list rise_transition__$arc fall_transition__$arc] {
        set v [dict get $m $name]
        if {$v < 10.0 * $step} {
            forge::cli::fail REPLAY STEP "$name = [format %.4g $v] s in $log is less than ten\
                maximum time steps ([format %.4g $step] s)"
        }
    }
    foreach name [list cell_rise__$arc cell_fall__$arc] {
        if {[dict get $m $name] <= 0} {
            forge::cli::fail REPLAY MEASURE "$name = [dict get $m $name] s in $log; expected\
                the output to cross after the clock"
        }
    }
    return [list [dict get $m cell_rise__$arc] \
                [lib_transition $th rise [dict get $m rise_transition__$arc]] \
                [dict get $m cell_fall__$arc] \
                [lib_transition $th fall [dict get $m fall_transition__$arc]] \
                [Elapsed $text $log]]
}

# --- inputs: netlists, models, points -------------------------------------------

# SHA-256 of a file (sha256sum; remembered by size and mtime).
proc forge::replay::Hash {file} {
    variable hashes
    set key [list [file size $file] [file mtime $file]]
    if {[dict exists $hashes $file] && [lrange [dict get $hashes $file] 0 1] eq $key} {
        return [lindex [dict get $hashes $file] 2]
    }
    if {[auto_execok sha256sum] eq ""} {
        forge::cli::fail TOOL MISSING "sha256sum is not on PATH; expected coreutils"
    }
    set h [lindex [exec sha256sum $file] 0]
    dict set hashes $file [list {*}$key $h]
    return $h
}

# The models variant: bsim4, tables, or a dict {name block inputs rewrite
# init} where block is the deck text that loads the models, inputs the files
# it or init names (their hashes go into the deck, so a changed file is a
# new run), rewrite an optional command prefix called with the subckt text
# that returns it with every transistor replaced (and its .model cards), and
# init optional .spiceinit lines (e.g. the osdi commands of OSDI files).
proc forge::replay::Models {spec cell corner temp out} {
    if {$spec eq "bsim4"} {
        set lib [forge::kit::flat_lib $corner [file join $out kit]]
        set spec [dict create name bsim4 block ".include \"$lib\"" inputs [list $lib] rewrite {}]
    } elseif {$spec eq "tables"} {
        set spec [Table_models $cell $corner $temp $out]
    }
    if {[catch {dict size $spec}] || ![dict exists $spec name] || ![dict exists $spec block]} {
        forge::cli::fail REPLAY MODELS "models \"[string range $spec 0 60]\": expected bsim4,\
            tables or a dict with name, block, inputs, rewrite and init"
    }
    foreach key [dict keys $spec] {
        if {$key ni {name block inputs rewrite init}} {
            forge::cli::fail REPLAY MODELS "models dict key \"$key\": expected name, block,\
                inputs, rewrite or init"
        }
    }
    set block "* models: [dict get $spec name]\n"
    set inputs {}
    if {[dict exists $spec inputs]} { set inputs [dict get $spec inputs] }
    foreach f $inputs {
        if {![file exists $f]} {
            forge::cli::fail REPLAY MISSING "model file \"$f\" is missing"
        }
        append block "* input [file tail $f] sha256 [Hash $f]\n"
    }
    append block [string trim [dict get $spec block]]
    set out [dict create name [dict get $spec name] block $block rewrite {} init {}]
    foreach key {rewrite init} {
        if {[dict exists $spec $key]} { dict set out $key [dict get $spec $key] }
    }
    return $out
}

# The table-model variant of a cell: the device tables of its (model, W, L)
# (forge::table::sweep), their Verilog-A models compiled with OpenVAF
# (forge::veriloga::build), loaded through .spiceinit
# (forge::veriloga::spiceinit); the subckt is rewritten by
# forge::veriloga::rewrite.
proc forge::replay::Table_models {cell corner temp out} {
    foreach cmd {forge::table::sweep forge::veriloga::build forge::veriloga::spiceinit
                 forge::veriloga::rewrite} {
        if {[info commands ::$cmd] eq ""} {
            forge::cli::fail REPLAY MISSING "table models are not available: $cmd is not defined"
        }
    }
    set devs [forge::netlist::devices $cell]
    set paths [forge::table::sweep $devs $corner $temp $out]
    set models [forge::veriloga::build -tables $paths -out [file join $out veriloga]]
    set osdi {}
    dict for {key m} $models { lappend osdi [dict get $m osdi] }
    return [dict create name tables \
        block "* table models: OSDI files loaded through .spiceinit" \
        inputs $osdi init [forge::veriloga::spiceinit $models] \
        rewrite [list forge::replay::Rewrite_tables $models]]
}

proc forge::replay::Rewrite_tables {models text} {
    return [forge::veriloga::rewrite $text $models]
}

# Cell dict of the netlist variant: plain, extracted or a file.
proc forge::replay::Netlist {cell netlist out} {
    switch -- $netlist {
        plain {
            set c [forge::netlist::read_cell $cell]
            set kind plain
        }
        extracted {
            set path [forge::netlist::extract $cell -out [file join $out extracted]]
            set c [forge::netlist::read_spice $path $cell]
            set kind extracted
        }
        default {
            if {![file exists $netlist]} {
                forge::cli::fail REPLAY NETLIST "netlist \"$netlist\": expected plain, extracted\
                    or an existing SPICE file"
            }
            set c [forge::netlist::read_spice [file normalize $netlist] $cell]
            set kind file
        }
    }
    if {[llength [dict get $c instances]] > 0} {
        forge::cli::fail REPLAY NETLIST "$cell ($kind netlist) calls other subcircuits\
            ([join [lmap i [dict get $c instances] {dict get $i subckt}] {, }]); expected a\
            flat subckt"
    }
    return [list $kind $c]
}

# The kit Liberty of a corner (section, temperature); a pair without one is
# an error listing the pairs that have one.
proc forge::replay::Kit_liberty {corner temp} {
    set name [forge::spec::liberty $corner $temp]
    if {$name eq "-"} {
        forge::cli::fail REPLAY LIBERTY "section $corner at $temp C has no kit Liberty in the\
            corner pairs; expected one of the pairs with one (section:temperature C):\
            [forge::kit::Pair_names]"
    }
    return [forge::kit::liberty_file $name]
}

# One Liberty table (cell_rise, ...) of an arc in seconds and farads, from
# the timing groups forge::liberty::arc returns (the rising_edge group is
# taken when several carry the table). HEADER is forge::liberty::header's.
proc forge::replay::Kit_table {header groups table what} {
    set found {}
    foreach g $groups {
        if {[catch {dict exists $g tables $table} has] || !$has} continue
        lappend found $g
    }
    if {[llength $found] > 1} {
        set keep {}
        foreach g $found {
            if {[dict exists $g timing_type] && [dict get $g timing_type] eq "rising_edge"} {
                lappend keep $g
            }
        }
        set found $keep
    }
    if {[llength $found] != 1} {
        forge::cli::fail REPLAY LIBERTY "$what: expected one timing group with a $table table,\
            found [llength $found]"
    }
    set g [forge::liberty::to_si $header [lindex $found 0]]
    return [dict get $g tables $table]
}

# The slew and the load axis of a table: {slews loads}. The template's
# variable names give the roles (a *capacitance* variable is the load);
# without them index_1 is the slew, as forge::liberty::table_value reads it.
proc forge::replay::Axes {table} {
    set v1 [expr {[dict exists $table variable_1] ? [dict get $table variable_1] : ""}]
    set v2 [expr {[dict exists $table variable_2] ? [dict get $table variable_2] : ""}]
    if {[string match *capacitance* $v1] && ![string match *capacitance* $v2]} {
        return [list [dict get $table index_2] [dict get $table index_1]]
    }
    return [list [dict get $table index_1] [dict get $table index_2]]
}

# Default points of a cell: 2 clock slews x 2 loads from the indices of its
# clock-to-output cell_rise table in LIBERTY (the 3rd and 5th entries of
# each), and 2 points off that grid at the geometric means of neighbouring
# entries (between the 3rd and 4th slew with between the 4th and 5th load,
# and between the 4th and 5th slew with between the 3rd and 4th load). In
# seconds and farads.
proc forge::replay::default_points {liberty cell} {
    set cell [forge::kit::cell_name $cell]
    set roles [roles $cell]
    set header [forge::liberty::header $liberty]
    set groups [forge::liberty::arc $liberty $cell [dict get $roles clock] [dict get $roles output]]
    lassign [Axes [Kit_table $header $groups cell_rise "$liberty $cell"]] i1 i2
    if {[llength $i1] < 5 || [llength $i2] < 5} {
        forge::cli::fail REPLAY LIBERTY "$liberty $cell: cell_rise indices have\
            [llength $i1] x [llength $i2] entries; expected at least 5 x 5"
    }
    set points {}
    foreach i {2 4} { foreach j {2 4} { lappend points [list [lindex $i1 $i] [lindex $i2 $j]] } }
    lappend points [list [expr {sqrt([lindex $i1 2] * [lindex $i1 3])}] \
                        [expr {sqrt([lindex $i2 3] * [lindex $i2 4])}]]
    lappend points [list [expr {sqrt([lindex $i1 3] * [lindex $i1 4])}] \
                        [expr {sqrt([lindex $i2 2] * [lindex $i2 3])}]]
    foreach p $points {
        lassign $p sv cv
        if {$sv < 1e-13 || $sv > 1e-7 || $cv < 1e-17 || $cv > 1e-10} {
            forge::cli::fail REPLAY LIBERTY "$liberty $cell: default point slew $sv s, load\
                $cv F is outside 0.1 ps..100 ns, 0.01 fF..100 pF"
        }
    }
    return $points
}

# --- the measurement ---------------------------------------------------------------

# measure -cell C -netlist plain|extracted|FILE -corner S -temp T -points P
#         -out DIR ?-models bsim4|tables|DICT? ?-liberty FILE? ?-jobs N?
# One ngspice run folder a point below DIR/runs (run in parallel); returns a
# list of dicts {cell arc related pin edge slew load delay transition netlist
# models corner temp vdd dir sim_s}, two (rise, fall) a point, in s and F.
# -jobs: simultaneous ngspice runs (default forge::ngspice::default_jobs).
proc forge::replay::measure {args} {
    set o [forge::cli::parse replay::measure $args [list {-cell required} \
        {-netlist value plain} {-corner value tt} {-temp value 25} {-points value {}} \
        {-out required_path} {-models value bsim4} {-liberty path {}} \
        [list -jobs value [forge::ngspice::default_jobs]]]]
    set cell [forge::kit::cell_name [dict get $o cell]]
    set roles [roles $cell]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    set vdd [forge::spec::vdd $corner]
    set liberty [dict get $o liberty]
    if {$liberty eq ""} { set liberty [Kit_liberty $corner $temp] }
    set th [thresholds [forge::liberty::header $liberty]]
    set points [dict get $o points]
    if {[llength $points] == 0} { set points [default_points $liberty $cell] }
    foreach p $points {
        if {[llength $p] != 2} {
            forge::cli::fail REPLAY POINT "point \"$p\": expected {slew_s load_F}"
        }
        lassign $p sv cv
        forge::cli::check_positive replay::measure "point slew" $sv
        forge::cli::check_positive replay::measure "point load" $cv
    }
    set out [dict get $o out]
    lassign [Netlist $cell [dict get $o netlist] $out] kind c
    set models [Models [dict get $o models] $cell $corner $temp $out]
    set subckt [dict get $c text]
    if {[dict get $models rewrite] ne ""} {
        set subckt [{*}[dict get $models rewrite] $subckt]
    }
    set netlabel $kind
    if {$kind eq "file"} { append netlabel " [file normalize [dict get $o netlist]]" }
    set dirs {}
    set metas {}
    foreach p $points {
        lassign $p sv cv
        lassign [deck [dict create cell $cell ports [dict get $c ports] roles $roles th $th \
            vdd $vdd temp $temp corner $corner slew $sv load $cv netlist $netlabel \
            models_name [dict get $models name] models_block [dict get $models block] \
            subckt $subckt]] text meta
        lappend dirs [forge::ngspice::prepare [file join $out runs] $text -init [dict get $models init] \
            -label "replay [string map {sky130_fd_sc_hd__ {}} $cell] [dict get $models name]\
                $netlabel slew [format %.4g [expr {$sv * 1e12}]] ps load [format %.4g [expr {$cv * 1e15}]] fF"]
        lappend metas $meta
    }
    if {[catch {forge::ngspice::run_many $dirs [dict get $o jobs]} msg opts]} {
        # a run stopped by its bounds (time points, iterations) or by the
        # outer guard is named as such, not by the measurements it cut short
        if {[lindex [dict get $opts -errorcode] 2] in {BOUND NOCONVERGE GUARD}} {
            return -options $opts $msg
        }
        # a failed measurement is named by its own parse; any other failure
        # keeps ngspice's message
        foreach dir $dirs meta $metas p $points {
            if {[file exists [file join $dir ngspice.out]]} {
                Results $dir $meta $th $vdd [lindex $p 0]
            }
        }
        return -options $opts $msg
    }
    set res {}
    foreach dir $dirs meta $metas p $points {
        lassign $p sv cv
        lassign [Results $dir $meta $th $vdd $sv] dr tr df tf secs
        foreach edge {rise fall} delay [list $dr $df] trans [list $tr $tf] {
            lappend res [dict create cell $cell \
                arc "[dict get $roles clock]->[dict get $roles output]" \
                related [dict get $roles clock] pin [dict get $roles output] edge $edge \
                slew $sv load $cv delay $delay transition $trans netlist $kind \
                models [dict get $models name] corner $corner temp $temp vdd $vdd \
                dir $dir sim_s $secs]
        }
    }
    return $res
}

# --- statistics --------------------------------------------------------------

proc forge::replay::median {values} {
    set n [llength $values]
    if {$n == 0} {
        forge::cli::fail REPLAY EMPTY "median of no values"
    }
    set s [lsort -real $values]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# The row of ROWS (dicts) with the greatest value of KEY (the first on ties).
proc forge::replay::worst {rows key} {
    if {[llength $rows] == 0} {
        forge::cli::fail REPLAY EMPTY "worst of no rows"
    }
    set best [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        if {[dict get $r $key] > [dict get $best $key]} { set best $r }
    }
    return $best
}

# Name of one measured quantity of a result item.
proc forge::replay::item_name {r quantity} {
    return [format "%s %s %s %s %s slew=%.2fps load=%.3ffF" [dict get $r cell] \
        [dict get $r arc] [dict get $r netlist] [dict get $r edge] $quantity \
        [expr {[dict get $r slew] * 1e12}] [expr {[dict get $r load] * 1e15}]]
}

proc forge::replay::Key {r} {
    return [list [dict get $r cell] [dict get $r arc] [dict get $r netlist] [dict get $r edge] \
                [format %.6g [dict get $r slew]] [format %.6g [dict get $r load]]]
}

# --- replayed against transistor level (5.2) --------------------------------------

# One result dict of compare checked: the keys compare reads are there and
# slew, load, delay and transition are finite numbers. SIDE names the list
# (replayed, transistor-level). Raises {FORGE REPLAY COMPARE} naming the
# result and the bad value.
proc forge::replay::Checked {r side} {
    if {[catch {dict size $r}]} {
        forge::cli::fail REPLAY COMPARE "$side result \"[string range $r 0 80]\" is not a dict"
    }
    foreach key {cell arc netlist edge slew load delay transition} {
        if {![dict exists $r $key]} {
            forge::cli::fail REPLAY COMPARE "$side result \"[string range $r 0 80]\" has no $key"
        }
    }
    foreach key {slew load delay transition} {
        set v [dict get $r $key]
        if {![forge::cli::finite $v]} {
            forge::cli::fail REPLAY COMPARE "$side result [dict get $r cell] [dict get $r arc]\
                [dict get $r netlist] [dict get $r edge]: $key \"$v\" is not a finite number"
        }
    }
    return $r
}

# compare A B: A replayed, B transistor level (lists of measure's dicts, the
# same points). Each delay and transition: |a-b| <= max(unseen_rel*|b|,
# unseen_abs_s). Returns a dict: pass (0/1), n, worst (the item with the
# greatest error/bound: name a b error bound pass), failing (names), groups
# (the worst per cell/arc/netlist/edge/quantity), items.
proc forge::replay::compare {a b} {
    set rel [forge::spec::limit unseen_rel]
    set abs [forge::spec::limit unseen_abs_s]
    set index [dict create]
    foreach r $b {
        set k [Key [Checked $r transistor-level]]
        if {[dict exists $index $k]} {
            forge::cli::fail REPLAY COMPARE "transistor-level results hold [item_name $r delay]\
                twice"
        }
        dict set index $k $r
    }
    set seen [dict create]
    set items {}
    foreach r $a {
        set k [Key [Checked $r replayed]]
        if {![dict exists $index $k]} {
            forge::cli::fail REPLAY COMPARE "[item_name $r delay] has no transistor-level result"
        }
        if {[dict exists $seen $k]} {
            forge::cli::fail REPLAY COMPARE "replayed results hold [item_name $r delay] twice"
        }
        dict set seen $k 1
        set s [dict get $index $k]
        foreach q {delay transition} {
            set va [dict get $r $q]
            set vb [dict get $s $q]
            set err [expr {abs($va - $vb)}]
            set bound [expr {max($rel * abs($vb), $abs)}]
            lappend items [dict create name [item_name $r $q] quantity $q \
                group [list [dict get $r cell] [dict get $r arc] [dict get $r netlist] \
                           [dict get $r edge] $q] \
                a $va b $vb error $err bound $bound ratio [expr {$err / $bound}] \
                pass [expr {$err <= $bound}]]
        }
    }
    dict for {k s} $index {
        if {![dict exists $seen $k]} {
            forge::cli::fail REPLAY COMPARE "[item_name $s delay] has no replayed result"
        }
    }
    if {[llength $items] == 0} {
        forge::cli::fail REPLAY EMPTY "compare: no results to compare"
    }
    set failing {}
    foreach it $items {
        if {![dict get $it pass]} { lappend failing [dict get $it name] }
    }
    set groups [dict create]
    foreach it $items {
        dict lappend groups [dict get $it group] $it
    }
    set worst_by {}
    dict for {g rows} $groups {
        lappend worst_by [worst $rows ratio]
    }
    set w [worst $items ratio]
    return [dict create pass [expr {[llength $failing] == 0}] n [llength $items] \
        worst [dict filter $w key name a b error bound pass] failing $failing \
        groups $worst_by items $items rel $rel abs $abs]
}

# --- against the kit's tables (5.4, 5.5) ----------------------------------------------

# The kit's limit for a netlist kind.
proc forge::replay::Kit_limit {kind} {
    if {$kind ni {plain extracted}} {
        forge::cli::fail REPLAY LIMIT "netlist kind \"$kind\" has no kit limit; expected plain\
            or extracted"
    }
    return [forge::spec::limit kit_median_$kind]
}

# Check one class bound (5.5): keys class arcs netlist bound reason measured;
# one figure for a class of arcs (never a point's), with a measured reason,
# wider than the limit and at most wider_bound_max_factor times it.
proc forge::replay::check_class_bound {cb} {
    if {[catch {dict size $cb}]} {
        forge::cli::fail REPLAY BOUND "class bound \"$cb\" is not a dict"
    }
    foreach key [dict keys $cb] {
        if {$key ni {class arcs netlist bound reason measured}} {
            forge::cli::fail REPLAY BOUND "class bound key \"$key\": a wider bound is one figure\
                for a class of arcs, never a point's; expected class, arcs, netlist, bound,\
                reason, measured"
        }
    }
    foreach key {class arcs netlist bound reason measured} {
        if {![dict exists $cb $key] || [string trim [dict get $cb $key]] eq ""} {
            forge::cli::fail REPLAY BOUND "class bound has no $key"
        }
    }
    set name [dict get $cb class]
    set limit [Kit_limit [dict get $cb netlist]]
    set bound [dict get $cb bound]
    set factor [forge::spec::limit wider_bound_max_factor]
    if {![string is double -strict $bound]} {
        forge::cli::fail REPLAY BOUND "class bound $name: bound \"$bound\" is not a number"
    }
    if {![string is double -strict [dict get $cb measured]]} {
        forge::cli::fail REPLAY BOUND "class bound $name: measured \"[dict get $cb measured]\"\
            is not a number; expected the measured figure behind the reason"
    }
    if {$bound <= $limit} {
        forge::cli::fail REPLAY BOUND "class bound $name: $bound is not wider than the limit $limit"
    }
    if {$bound > $factor * $limit} {
        forge::cli::fail REPLAY BOUND "class bound $name: $bound exceeds $factor times the limit\
            $limit (wider_bound_max_factor)"
    }
    return $cb
}

# kit_gate ITEMS ?CLASS_BOUNDS? -- ITEMS from kit_compare (netlist models
# cell arc rel). One gate row per netlist kind and models, over the arcs in
# no class, and one per class bound over its arcs: median |rel|, the limit
# (kit_median_<kind> or the class bound), verdict. Returns the rows.
proc forge::replay::kit_gate {items {class_bounds {}}} {
    foreach cb $class_bounds { check_class_bound $cb }
    set groups [dict create]
    set bounds [dict create]
    foreach it $items {
        set kind [dict get $it netlist]
        set arc "[dict get $it cell]:[dict get $it arc]"
        set class ""
        foreach cb $class_bounds {
            if {[dict get $cb netlist] eq $kind && $arc in [dict get $cb arcs]} {
                if {$class ne ""} {
                    forge::cli::fail REPLAY BOUND "arc $arc ($kind) is in two classes: $class\
                        and [dict get $cb class]"
                }
                set class [dict get $cb class]
                set bound $cb
            }
        }
        set g [list $kind [dict get $it models] $class]
        dict lappend groups $g $it
        if {$class ne ""} { dict set bounds $g $bound }
    }
    set rows {}
    dict for {g list} $groups {
        lassign $g kind models class
        set limit [Kit_limit $kind]
        set limit_name kit_median_$kind
        set reason ""
        if {$class ne ""} {
            set cb [dict get $bounds $g]
            set limit [dict get $cb bound]
            set limit_name "class $class"
            set reason [dict get $cb reason]
        }
        foreach it $list {
            set v [dict get $it rel]
            if {![forge::cli::finite $v]} {
                set name [expr {[dict exists $it name] ? [dict get $it name] : $it}]
                forge::cli::fail REPLAY ITEM "kit item \"$name\": relative error \"$v\" is not\
                    a finite number"
            }
        }
        set errs [lmap it $list {expr {abs([dict get $it rel])}}]
        set med [median $errs]
        set arcs [lsort -unique [lmap it $list {expr {"[dict get $it cell]:[dict get $it arc]"}}]]
        set w [worst [lmap it $list {dict set it absrel [expr {abs([dict get $it rel])}]}] absrel]
        lappend rows [dict create netlist $kind models $models class $class arcs $arcs \
            n [llength $list] median $med limit $limit limit_name $limit_name reason $reason \
            pass [expr {$med <= $limit}] worst [dict get $w name] worst_rel [dict get $w rel]]
    }
    return $rows
}

# The kit value of TABLE (in s and F) at (slew s, load F), bilinear in the
# table as static timing tools read it (forge::liberty::table_value). A
# point outside the table's indices is an error: nothing is extrapolated.
proc forge::replay::Kit_value {table slew load what} {
    lassign [Axes $table] xs ys
    set eps 1e-9
    if {$slew < [lindex $xs 0] * (1 - $eps) || $slew > [lindex $xs end] * (1 + $eps) \
            || $load < [lindex $ys 0] * (1 - $eps) || $load > [lindex $ys end] * (1 + $eps)} {
        forge::cli::fail REPLAY POINT "$what: slew $slew s, load $load F is outside the table\
            ([lindex $xs 0]..[lindex $xs end] s x [lindex $ys 0]..[lindex $ys end] F)"
    }
    return [forge::liberty::table_value $table $slew $load]
}

# kit_compare -cell C -results R -liberty FILE ?-class_bounds B?
# Each result of cell C against the Liberty tables (cell_rise, cell_fall,
# rise_transition, fall_transition) at the same point: relative error
# (ours - kit) / kit. Returns a dict: items (netlist models cell arc edge
# quantity table slew load ours kit rel name), gates (kit_gate rows), pass.
proc forge::replay::kit_compare {args} {
    set o [forge::cli::parse replay::kit_compare $args {{-cell required} {-results required}
        {-liberty required} {-class_bounds value {}}}]
    set cell [forge::kit::cell_name [dict get $o cell]]
    set liberty [dict get $o liberty]
    set header [forge::liberty::header $liberty]
    thresholds $header
    set arcs [dict create]
    set items {}
    foreach r [dict get $o results] {
        if {[dict get $r cell] ne $cell} continue
        set key [list [dict get $r related] [dict get $r pin]]
        if {![dict exists $arcs $key]} {
            dict set arcs $key [forge::liberty::arc $liberty $cell {*}$key]
        }
        set groups [dict get $arcs $key]
        set edge [Edge [dict get $r edge]]
        foreach q {delay transition} table [list cell_$edge ${edge}_transition] {
            set what "$liberty $cell [dict get $r arc] $table"
            set kit [Kit_value [Kit_table $header $groups $table $what] [dict get $r slew] \
                         [dict get $r load] $what]
            if {$kit <= 0} {
                forge::cli::fail REPLAY LIBERTY "$what: kit value $kit s at the point; expected > 0"
            }
            set ours [dict get $r $q]
            if {![forge::cli::finite $ours]} {
                forge::cli::fail REPLAY ITEM "[item_name $r $q] [dict get $r models]: \"$ours\" is\
                    not a finite number"
            }
            lappend items [dict create netlist [dict get $r netlist] models [dict get $r models] \
                cell $cell arc [dict get $r arc] edge $edge quantity $q table $table \
                slew [dict get $r slew] load [dict get $r load] ours $ours kit $kit \
                rel [expr {($ours - $kit) / $kit}] name "[item_name $r $q] [dict get $r models]"]
        }
    }
    if {[llength $items] == 0} {
        forge::cli::fail REPLAY EMPTY "kit_compare: no results of $cell"
    }
    set gates [kit_gate $items [dict get $o class_bounds]]
    set pass 1
    foreach g $gates { if {![dict get $g pass]} { set pass 0 } }
    return [dict create items $items gates $gates pass $pass]
}

# Write the items of a kit comparison as TSV (times in ps, loads in fF) for
# plot/replay_kit_errors.py.
proc forge::replay::write_kit_tsv {file cmp} {
    set f [open $file.[pid] w]
    puts $f "netlist\tmodels\tcell\tarc\tedge\tquantity\tslew_ps\tload_fF\tours_ps\tkit_ps\trel"
    foreach it [dict get $cmp items] {
        puts $f [join [list [dict get $it netlist] [dict get $it models] [dict get $it cell] \
            [dict get $it arc] [dict get $it edge] [dict get $it quantity] \
            [format %.4f [expr {[dict get $it slew] * 1e12}]] \
            [format %.4f [expr {[dict get $it load] * 1e15}]] \
            [format %.4f [expr {[dict get $it ours] * 1e12}]] \
            [format %.4f [expr {[dict get $it kit] * 1e12}]] \
            [format %.6f [dict get $it rel]]] \t]
    }
    close $f
    file rename -force $file.[pid] $file
    return $file
}

# Write the items of compare as TSV (ps) for plot/replay_compare.py.
proc forge::replay::write_compare_tsv {file cmp} {
    set f [open $file.[pid] w]
    puts $f "name\tquantity\ta_ps\tb_ps\terror_ps\tbound_ps\tratio\tpass"
    foreach it [dict get $cmp items] {
        puts $f [join [list [dict get $it name] [dict get $it quantity] \
            [format %.4f [expr {[dict get $it a] * 1e12}]] \
            [format %.4f [expr {[dict get $it b] * 1e12}]] \
            [format %.4f [expr {[dict get $it error] * 1e12}]] \
            [format %.4f [expr {[dict get $it bound] * 1e12}]] \
            [format %.6f [dict get $it ratio]] [dict get $it pass]] \t]
    }
    close $f
    file rename -force $file.[pid] $file
    return $file
}

# The Python that draws: forge::kit::python (FORGE_PYTHON, else Debian's
# python3, else python3 on PATH; it must import matplotlib).
proc forge::replay::Python {} {
    return [forge::kit::python]
}

# plot SCRIPT TSV PNG ?ARGS?: run plot/SCRIPT (a replay_*.py) on TSV; the PNG
# must exist afterwards.
proc forge::replay::plot {script tsv png args} {
    set path [file join [file dirname [forge::deck::template_dir]] plot $script]
    if {![file exists $path]} {
        forge::cli::fail REPLAY MISSING "plot script \"$path\" is missing"
    }
    file delete $png
    if {[catch {exec [Python] $path $tsv $png {*}$args 2>@1} msg]} {
        forge::cli::fail REPLAY PLOT "$script failed on $tsv: [string trim $msg]"
    }
    if {![file exists $png]} {
        forge::cli::fail REPLAY PLOT "$script wrote no $png"
    }
    return $png
}

# --- command line ------------------------------------------------------------

proc forge::replay::row {r} {
    return [format "%s %s %s %s %s %.2f %.3f %.2f %.2f" [dict get $r cell] [dict get $r arc] \
        [dict get $r netlist] [dict get $r models] [dict get $r edge] \
        [expr {[dict get $r slew] * 1e12}] [expr {[dict get $r load] * 1e15}] \
        [expr {[dict get $r delay] * 1e12}] [expr {[dict get $r transition] * 1e12}]]
}

proc forge::replay::cmd {argv} {
    set o [forge::cli::parse measure $argv [list {-cells required} {-corner value tt} \
        {-temp value 25} {-out required_path} {-models value bsim4} {-netlist value all} \
        [list -jobs value [forge::ngspice::default_jobs]]]]
    set models [dict get $o models]
    if {$models ni {bsim4 tables}} {
        forge::cli::fail INPUT MODELS "measure: -models \"$models\"; expected bsim4 or tables"
    }
    set netlists [dict get $o netlist]
    if {$netlists eq "all"} { set netlists {plain extracted} }
    foreach n $netlists {
        if {$n ni {plain extracted}} {
            forge::cli::fail INPUT NETLIST "measure: -netlist \"$n\"; expected plain, extracted\
                or all"
        }
    }
    set jobs [dict get $o jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        forge::cli::fail INPUT NUMBER "measure: -jobs \"$jobs\"; expected a whole number of 1 or more"
    }
    # cells, corner pair, testbenches and -out, before anything is written
    package require forge::flow
    set short [forge::flow::preflight measure [split [dict get $o cells] ,] \
        [dict get $o corner] [dict get $o temp] replay [dict get $o out]]
    set corner [dict get $o corner]
    set temp [dict get $o temp]
    set cells [lmap c $short {forge::kit::cell_name $c}]
    set out [dict get $o out]
    set rows {}
    set all {}
    foreach cell $cells {
        foreach n $netlists {
            set res [measure -cell $cell -netlist $n -corner $corner -temp $temp -out $out \
                         -models $models -jobs $jobs]
            lappend all {*}$res
            foreach r $res { lappend rows [row $r] }
        }
    }
    set tsv "cell\tarc\tnetlist\tmodels\tedge\tslew_ps\tload_fF\tdelay_ps\ttrans_ps\tsim_s\n"
    foreach r $all {
        append tsv [join [concat [split [row $r] " "] [dict get $r sim_s]] \t] \n
    }
    set file [file join $out replay_$models.tsv]
    set f [open $file.[pid] w]
    puts -nonewline $f $tsv
    close $f
    file rename -force $file.[pid] $file
    return [join $rows \n]
}

forge::cli::register measure \
    "measure -cells LIST ?-corner SECTION? ?-temp C? -out DIR ?-models bsim4|tables? ?-netlist plain|extracted|all? ?-jobs N?" \
    "Measure the clock-to-output arc of each cell (CLK->Q rise and fall: delay and\
transition at the Liberty's thresholds) at the default points (2 clock slews x 2 loads\
from the kit Liberty's indices and 2 points off that grid), on the plain and the\
extracted netlist, with the kit's BSIM4 models or the table models. One ngspice\
run folder a point below DIR/runs. Prints one row a point and edge:\
<cell> <arc> <netlist> <models> <edge> <slew ps> <load fF> <delay ps> <trans ps>;\
writes DIR/replay_<models>.tsv. LIST: cells with a testbench, with or without the\
sky130_fd_sc_hd__ prefix, separated by commas or spaces; SECTION and C: a corner\
pair with a kit Liberty (default tt, 25); N: simultaneous ngspice runs (default\
FORGE_JOBS, else the number of processors)." \
    forge::replay::cmd

package provide forge::replay 0.1

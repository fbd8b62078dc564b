# forge::flow::characterise -- release 1 on the user's inputs: the device
# tables, the table check, the charge-based fits, gm/ID and the corner checks
# of every (model, W, L) a list of cells uses (and the fits' other lengths),
# at every corner row asked (the specification, sections 1, 3.1-3.3, 4, 5.1,
# 5.3, 10).
#
#   characterise -cells FILE|LIST -corners all|SECTION:TEMP,... -out DIR
#                ?-devices MODEL:W:L,...? ?-steps LIST? ?-listed FILE?
#
# Steps (each leaves its figure rows in DIR/checks/, as the steps of run do):
#   tables    one table a device and corner row (DIR/tables), all rows'
#             sweeps through one job list
#   tablechk  the tables against direct BSIM4 at unseen points [5.1]
#   fit       fits per corner row (DIR/fit/SECTION_TEMP/) [3.2, 4.2, 4.3, 5.3]
#   gmid      gm/ID against IC per corner row (DIR/gmid/SECTION_TEMP/) [3.3]
#   corners   the corner checks (forge::corners): VT0 and UT against
#             temperature at each section, |Id| ss < tt < ff, and what sf and
#             fs do to each polarity against the library's header words
# DIR/inputs.tsv records cells, corners, devices and steps; `check -out DIR`
# judges the run from it as it judges a run of `run`.

package require forge::cli
package require forge::kit
package require forge::spec
package require forge::netlist
package require forge::table
package require forge::fit
package require forge::checks
package require forge::progress

namespace eval forge::flow {
    # the steps of characterise, in order
    variable char_steps {tables tablechk fit gmid corners}
    # the bias of the corner ordering checks: |Vgs| = |Vds| (V), Vsb 0; on
    # every sky130 corner row's grid (supplies 1.60..1.95 V)
    variable order_bias 0.9
}

# cell_list CMD TEXT -> the cells of a -cells value that is a file (one name
# a line, "#" starts a comment) or a list (names separated by commas and/or
# spaces), each with or without the sky130_fd_sc_hd__ prefix, checked
# against the kit's netlist (forge::netlist::cells).
proc forge::flow::cell_list {cmd text} {
    set path [file normalize $text]
    if {[string trim $text] ne "" && [file exists $path]} {
        if {[file isdirectory $path]} {
            forge::cli::fail INPUT CELL "$cmd: -cells \"$text\" is a folder; expected a cell list\
                file (one cell a line) or cell names separated by commas"
        }
        if {[catch {open $path r} f]} {
            forge::cli::fail INPUT CELL "$cmd: the cell list file \"$path\" cannot be read: $f"
        }
        set lines [split [read $f] \n]
        close $f
        set names {}
        foreach line $lines {
            set line [string trim [regsub {#.*$} $line {}]]
            if {$line ne ""} { lappend names $line }
        }
        if {[llength $names] == 0} {
            forge::cli::fail INPUT CELL "$cmd: the cell list file \"$path\" names no cell; expected\
                one sky130_fd_sc_hd cell a line (# starts a comment)"
        }
        return [forge::netlist::cells $cmd [join $names ,]]
    }
    if {[regexp {/} $text]} {
        forge::cli::fail INPUT CELL "$cmd: the cell list file \"$path\" is missing; expected a\
            readable file (one cell a line) or cell names separated by commas"
    }
    return [forge::netlist::cells $cmd $text]
}

# corner_rows CMD TEXT -> {{section temp} ...}: "all" is every sky130A row of
# the specification's corners.tsv, in its order; otherwise a comma list of
# SECTION:TEMP, each section one of the model library's with a supply in
# corners.tsv, each temperature within -40..125 C. A row given twice is
# kept once.
proc forge::flow::corner_rows {cmd text} {
    set rows {}
    if {[string trim $text] eq "all"} {
        foreach r [forge::spec::corners] {
            lassign $r kit section vdd temp
            if {$kit eq "sky130A"} { lappend rows [list $section $temp] }
        }
        return $rows
    }
    set items [regexp -all -inline {[^\s,]+} $text]
    if {[llength $items] == 0} {
        forge::cli::fail INPUT CORNER "$cmd: -corners \"$text\" names no corner row; expected all or\
            SECTION:TEMP rows separated by commas (e.g. tt:25,ss:100)"
    }
    foreach item $items {
        if {![regexp {^([^:]+):([^:]+)$} $item -> section temp]} {
            forge::cli::fail INPUT CORNER "$cmd: -corners: \"$item\" is not SECTION:TEMP; expected\
                all or rows such as tt:25,ss:100"
        }
        forge::kit::check_section $section
        forge::kit::check_temp $temp
        set temp [forge::flow::Temp $temp]
        if {[lsearch -exact $rows [list $section $temp]] < 0} { lappend rows [list $section $temp] }
    }
    return $rows
}

# Temp T -> T as the tables and figure names write it (25, -40, 27.5)
proc forge::flow::Temp {t} {
    if {$t == round($t)} { return [expr {int(round($t))}] }
    return [format %g $t]
}

# device_key MODEL W L -> MODEL:W:L with W and L to 2 decimals (the names
# of -devices and of inputs.tsv)
proc forge::flow::device_key {model w l} {
    return [format "%s:%.2f:%.2f" $model $w $l]
}

# device_subset CMD TEXT DEVS -> the devices of DEVS ({model w l} each) that
# TEXT names (MODEL:W:L, the model with or without sky130_fd_pr__, separated
# by commas and/or spaces), in the order of DEVS; "" or "all" keeps DEVS. A
# name that is not in DEVS is an error listing what is.
proc forge::flow::device_subset {cmd text devs} {
    if {[string trim $text] in {"" all}} { return $devs }
    set want {}
    foreach item [regexp -all -inline {[^\s,]+} $text] {
        if {![regexp {^([^:]+):([^:]+):([^:]+)$} $item -> model w l]
            || ![forge::cli::finite $w] || ![forge::cli::finite $l]} {
            forge::cli::fail INPUT DEVICE "$cmd: -devices: \"$item\" is not MODEL:W:L; expected\
                e.g. nfet_01v8:0.42:0.15"
        }
        if {![string match sky130_fd_pr__* $model]} { set model sky130_fd_pr__$model }
        set hit ""
        foreach d $devs {
            lassign $d dm dw dl
            if {$dm eq $model && abs($dw - $w) < 1e-6 && abs($dl - $l) < 1e-6} { set hit $d }
        }
        if {$hit eq ""} {
            forge::cli::fail INPUT DEVICE "$cmd: -devices: $item is not a device of the cells asked;\
                expected some of [join [lmap d $devs {device_key {*}$d}] {, }]"
        }
        lappend want $hit
    }
    return [lmap d $devs {expr {$d in $want ? $d : [continue]}}]
}

# characterise ?flags? -> "" (its results are printed as each step ends, and
# a closing summary); an error when a step failed, a gate row failed or the
# figures are not those of the inputs
proc forge::flow::characterise {args} {
    variable char_steps
    variable top
    set o [forge::cli::parse characterise $args [list {-cells required} {-corners value all} \
        {-devices value ""} {-out required_path} {-steps value all} \
        [list -listed path [file join $top etc listed-misses-release1.tsv]]]]
    set cells [cell_list characterise [dict get $o cells]]
    set rows [corner_rows characterise [dict get $o corners]]
    set devs [device_subset characterise [dict get $o devices] [forge::fit::cells_devices $cells]]
    set steps [dict get $o steps]
    if {$steps eq "all"} { set steps $char_steps }
    foreach step $steps {
        if {$step ni $char_steps} {
            forge::cli::fail INPUT STEP "characterise: step \"$step\" is not a step; expected some of $char_steps"
        }
    }
    set steps [lmap s $char_steps {expr {$s in $steps ? $s : [continue]}}]
    set out [dict get $o out]
    forge::cli::check_out characterise -out $out
    if {![file exists [dict get $o listed]]} {
        forge::cli::fail INPUT MISSING "characterise: the list of misses \"[dict get $o listed]\" is missing"
    }
    file mkdir $out
    Write_char_inputs $out $cells $rows $devs $steps
    set head "characterise -out $out: [join $cells {, }]; [llength $devs] device(s) at\
        [join [lmap r $rows {join $r :}] {, }]"
    Steps characterise $out $head $steps [list Char_ $out $rows $devs] [dict get $o listed] \
        [list forge::flow::Char_after $out $rows $devs "forge-inversion characterise [join $args { }]"]
    return ""
}

# Char_after OUT ROWS DEVS HEAD V EXPECTED: the report of a characterise run
# once its figures are judged (none when its steps write no figures)
proc forge::flow::Char_after {out rows devs head v expected} {
    if {[dict size $expected] > 0} {
        puts "report: [Char_report $out $rows $devs $head $v]"
    }
}

# OUT/inputs.tsv of characterise: cells, corners (SECTION:TEMP), devices
# (MODEL:W:L) and steps. A run into a folder whose inputs are the same adds
# its steps to those recorded.
proc forge::flow::Write_char_inputs {out cells rows devs steps} {
    variable char_steps
    set path [file join $out inputs.tsv]
    set corners [join [lmap r $rows {join $r :}] { }]
    set dnames [join [lmap d $devs {device_key {*}$d}] { }]
    if {[file exists $path] && ![catch {read_inputs $out} old]
        && [dict get $old cells] eq $cells && [dict exists $old corners]
        && [dict get $old corners] eq $corners && [dict get $old devices] eq $dnames} {
        set steps [lmap s $char_steps {expr {$s in $steps || $s in [dict get $old steps] ? $s : [continue]}}]
    }
    forge::cli::write_file $path [join [list "key\tvalue" "cells\t[join $cells { }]" \
        "corners\t$corners" "devices\t$dnames" "steps\t[join $steps { }]"] \n]\n
    return $path
}

# Row_dir ROW -> the folder name of one corner row (tt_25, ss_-40)
proc forge::flow::Row_dir {row} {
    return [join $row _]
}

# the tables of every device at every row; one line a table as `tables`
# prints it
proc forge::flow::Char_tables {out rows devs} {
    set paths [Row_tables $out $rows $devs]
    set lines {}
    foreach r $rows ps $paths {
        lassign $r corner temp
        foreach d $devs p $ps {
            lassign $d model w l
            lappend lines "$model [forge::netlist::um $w] [forge::netlist::um $l] $corner $temp $p"
        }
    }
    return [join $lines \n]
}

# Row_tables OUT ROWS DEVS -> one list of table paths a row (swept when
# missing or older than the deck; cached by deck hash)
proc forge::flow::Row_tables {out rows devs} {
    return [forge::table::sweep_rows [lmap r $rows {list {*}$r $devs}] $out]
}

proc forge::flow::Char_tablechk {out rows devs} {
    return [forge::table::check_tables $out [concat {*}[Row_tables $out $rows $devs]]]
}

# the fits of every row (OUT/fit/SECTION_TEMP/), their rows in one figure
# file; the seed paper's example once (OUT/reports/paper.txt)
proc forge::flow::Char_fit {out rows devs} {
    package require forge::devparam
    set all {}
    set lines {}
    foreach r $rows paths [Row_tables $out $rows $devs] {
        lassign $r corner temp
        set dp [forge::devparam::measure $devs $corner $temp $out]
        set res [forge::fit::run $paths [file join $out fit [Row_dir $r]] $dp]
        foreach c [dict get $res checks] {
            lassign $c name measured limit verdict detail
            lappend all [forge::checks::row $name $measured $limit [expr {$verdict eq "PASS"}] $detail]
        }
        lappend lines "-- $corner $temp C" {*}[dict get $res lines]
    }
    forge::checks::write $out fit $all
    file mkdir [file join $out reports]
    forge::cli::write_file [file join $out reports paper.txt] "[forge::fit::cmd_paper {}]\n"
    return [join $lines \n]
}

proc forge::flow::Char_gmid {out rows devs} {
    package require forge::gmid
    set lines {}
    foreach r $rows paths [Row_tables $out $rows $devs] {
        lassign $r corner temp
        set res [forge::gmid::run $paths [file join $out gmid [Row_dir $r]]]
        lappend lines "-- $corner $temp C" {*}[dict get $res lines]
    }
    return [join $lines \n]
}

# Char_corners: the corner checks (corner_figures) into OUT/checks/corners.tsv
# and OUT/reports/corners.tsv (every value the checks used)
proc forge::flow::Char_corners {out rows devs} {
    set c [corner_figures $out $rows $devs]
    forge::checks::write $out corners [dict get $c rows]
    file mkdir [file join $out reports]
    forge::cli::write_file [file join $out reports corners.tsv] [join [dict get $c report] \n]\n
    return [join [dict get $c lines] \n]
}

# corner_figures OUT ROWS DEVS -> dict rows (figure rows), report (TSV
# lines), lines (result lines): the corner checks on the fit step's
# parameter files and the tables of a run: forge::corners::temp_rows (VT0 of
# every width, UT), order_rows (|Id| at |Vgs| = |Vds| = order_bias, Vsb 0)
# and skew_rows (sf, fs against the model library's header words). Writes
# nothing.
proc forge::flow::corner_figures {out rows devs} {
    package require forge::corners
    package require forge::devparam
    variable order_bias
    set titems {}
    set iitems {}
    set report [list "model\tw_um\tl_um\tsection\ttemp_c\tvt0_v\tut_v\tfailed\tid_a"]
    foreach r $rows paths [Row_tables $out $rows $devs] {
        lassign $r corner temp
        set fits [Row_fits $out $r $devs]
        foreach d $devs p $paths {
            lassign $d model w l
            lassign [dict get $fits [device_key $model $w $l]] vt0 ut failed
            lappend titems [list $model $w $l $corner $temp $vt0 $ut $failed]
            set t [forge::table::read $p]
            set s [expr {[forge::table::polarity $model] eq "p" ? -1.0 : 1.0}]
            set id [dict get [forge::table::lookup $t [expr {$s * $order_bias}] \
                [expr {$s * $order_bias}] 0 id] id]
            forge::table::forget $p
            lappend iitems [list $model $w $l $corner $temp $id]
            lappend report [join [list $model $w $l $corner $temp $vt0 $ut $failed $id] \t]
        }
    }
    set frows [forge::corners::temp_rows $titems]
    set o [forge::corners::order_rows $iitems]
    lappend frows {*}[dict get $o rows]
    set sk [forge::corners::skew_rows $iitems [forge::corners::header_words [forge::kit::model_lib]]]
    lappend frows {*}[dict get $sk rows]
    set lines [lmap fr $frows {format "%s %s %s" [lindex $fr 0] [lindex $fr 1] [lindex $fr 3]}]
    foreach s [dict get $o skipped] {
        lappend lines "id_order not judged for [lrange $s 0 3]: no table at [lindex $s 4]"
    }
    return [dict create rows $frows report $report lines $lines]
}

# Row_fits OUT ROW DEVS -> dict MODEL:W:L -> {vt0 ut failed} of every device
# at one corner row, read from the fit step's parameter files; a group with
# no file (it could not be fitted at all) or a failed width gives vt0
# "none" and the reason
proc forge::flow::Row_fits {out row devs} {
    lassign $row corner temp
    set res [dict create]
    foreach d $devs {
        lassign $d model w l
        set path [file join $out fit [Row_dir $row] \
            [format "%s_l%s_%s_%s.fit" $model [forge::fit::Um $l] $corner $temp]]
        set key [device_key $model $w $l]
        set ut [forge::devparam::ut $temp]
        if {![file exists $path]} {
            dict set res $key [list none $ut "no fit of $model L [forge::fit::Um $l] at $corner $temp C\
                (the group could not be fitted; its fit rows say why)"]
            continue
        }
        set p [forge::fit::read_params $path]
        set wk ""
        foreach pw [dict keys [dict get $p width]] {
            if {abs($pw - $w) < 1e-6} { set wk $pw }
        }
        if {$wk eq ""} {
            forge::cli::fail FIT INPUT "characterise: $path has no width $w of $model"
        }
        set failed [dict get $p width $wk failed]
        if {$failed eq "no" && [dict get $p failed] ne "no" && $wk == [dict get $p reference_w]} {
            set failed [dict get $p failed]
        }
        if {$failed eq "no"} {
            dict set res $key [list [dict get $p width $wk vt0_v] [dict get $p ut_v] ""]
        } else {
            dict set res $key [list none [dict get $p ut_v] $failed]
        }
    }
    return $res
}

proc forge::flow::cmd_characterise {argv} {
    return [characterise {*}$argv]
}

forge::cli::register characterise \
    "characterise -cells FILE|LIST -out DIR ?-corners all|SECTION:TEMP,...? ?-devices MODEL:W:L,...? ?-steps LIST? ?-listed FILE?" \
    "Release 1 on the cells asked: device tables of every (model, W, L) their\
kit netlists use and the fits' other lengths, at every corner row; the\
tables against direct BSIM4 at unseen points; the charge-based fits with\
their checks (Ispec scaling, weak-inversion 1/n, lambda_c); gm/ID against IC;\
and the corner checks (|VT0| falls and UT rises with temperature at each\
section, |Id| orders ss < tt < ff, what sf and fs make of each polarity\
against the model library's header words). -cells: a file (one cell a\
line, # comments) or names separated by commas, with or without the\
sky130_fd_sc_hd__ prefix. -corners: all (every sky130A row of the\
specification's corners.tsv, the default) or SECTION:TEMP rows separated by\
commas (a section of the model library with a supply in corners.tsv, a\
temperature in -40..125 C). -devices: a sample of the device set\
(MODEL:W:L, e.g. nfet_01v8:0.42:0.15). -steps: some of tables tablechk fit\
gmid corners. Prints one line a table as tables does, each step's results\
as it ends, and a closing summary (DIR/summary.txt); the figures are judged\
as check judges them, against the list of misses (-listed, default\
etc/listed-misses-release1.tsv: the full release-1 set's; entries of corner\
rows the run lacks are left out), and OUT/reports/release1.md reports them. Bad input stops with an error before any ngspice\
run; tables already in DIR are kept (cached by deck hash)." \
    forge::flow::cmd_characterise

# the rows of the corners step: vt0_temp a device and section with two
# temperatures or more; ut_temp a section; id_order a device and temperature
# with ss, tt and ff; skew a device, sf or fs row and temperature with tt
proc forge::flow::Expected_corners {in} {
    set rows [dict create]
    set temps [dict create]
    foreach r [Rows $in] {
        lassign $r section temp
        dict lappend temps $section $temp
    }
    set devs [Devices $in fit]
    dict for {section ts} $temps {
        dict set rows ut_temp:$section [Spec {number none}]
        if {[llength $ts] < 2} continue
        foreach d $devs {
            lassign $d model w l
            dict set rows [format "vt0_temp:%s:w%.2f:l%.2f:%s" $model $w $l $section] [Spec {number none}]
        }
    }
    set all [lsort -unique [concat {*}[dict values $temps]]]
    foreach t $all {
        set at [lmap s [dict keys $temps] {expr {$t in [dict get $temps $s] ? $s : [continue]}}]
        foreach d $devs {
            lassign $d model w l
            if {"ss" in $at && "tt" in $at && "ff" in $at} {
                dict set rows [format "id_order:%s:w%.2f:l%.2f:%s" $model $w $l $t] [Spec number]
            }
            foreach s {sf fs} {
                if {$s in $at && "tt" in $at} {
                    dict set rows [format "skew:%s:w%.2f:l%.2f:%s:%s" $model $w $l $s $t] [Spec number]
                }
            }
        }
    }
    return $rows
}

forge::flow::expect corners corners forge::flow::Expected_corners

# --- the report of a characterise run ----------------------------------------

# Char_report OUT ROWS DEVS HEAD V -> the path of OUT/reports/release1.md: a
# matrix device x corner row of the table check (worst error over bound, Id
# and gm), per class and corner row the fits' figures (worst Id error of the
# class, fitted n and plateau n over its lengths, worst Ispec_sq spread), the
# corner-check rows, the listed misses and the gate rows that failed, and a
# histogram of the table check per corner row (OUT/reports/
# table-vs-bsim4-SECTION_TEMP.png; the fits' own histograms are in
# OUT/fit/SECTION_TEMP/). V: the judged dict (forge::flow::Judge). Every
# value is read from the run's figure rows and files; the report names the
# run (its inputs, the commit of the code) that made them.
proc forge::flow::Char_report {out rows devs head v} {
    variable top
    set byfig [dict create]
    foreach r [dict get $v rows] { dict set byfig [lindex $r 1] [lrange $r 2 end] }
    set commit "unknown (not a git checkout)"
    catch {set commit [exec git -C $top rev-parse --short HEAD]}
    set dirty ""
    catch {if {[exec git -C $top status --porcelain -uno] ne ""} { set dirty " (with uncommitted changes)" }}
    # the run folder as OUT: the report names no path of the machine it ran on
    set head [string map [list $out OUT] $head]
    set L [list "# Release 1 at the corner rows asked" "" \
        "Made by \`$head\` at commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]," \
        "OUT being the run folder. Inputs: \`OUT/inputs.tsv\`; every value below is a figure row of \`OUT/checks/\` or a file of the run." ""]
    # the table check: device x corner row
    set ids [lmap r $rows {join $r :}]
    lappend L "## Tables against direct BSIM4 (section 5.1, a gate): worst error over bound, Id / gm" "" \
        "| device | [join $ids { | }] |" "|---[string repeat |--- [llength $ids]]|"
    set tsv [list "device\tcorner\tid_ratio\tgm_ratio"]
    foreach d $devs {
        lassign $d model w l
        set dk [format "%s:w%.2f:l%.2f" $model $w $l]
        set cells {}
        foreach r $rows {
            set ct [join $r :]
            set pair {}
            foreach q {id gm} {
                set f "table-vs-bsim4:$q:$model:w[forge::netlist::um $w]:l[forge::netlist::um $l]:$ct"
                lappend pair [expr {[dict exists $byfig $f] ? [format %.3g [lindex [dict get $byfig $f] 0]] : "-"}]
            }
            lappend cells [join $pair " / "]
            lappend tsv [join [list $dk $ct {*}$pair] \t]
        }
        lappend L "| [string map {sky130_fd_pr__ {}} $dk] | [join $cells { | }] |"
    }
    lappend L "" "Bound: the larger of table_rel x |reference| and table_abs_id (table_abs_gm for gm); 1 is the limit." ""
    # the fits per class and corner row
    lappend L "## Fits per class and corner row (sections 3.2, 4.2, 4.3, 5.3; listed when missed)" "" \
        "| model | corner | worst Id error, IC 0.1..100 (fit_class) | n fitted (over lengths) | n at the plateau (over widths) | worst Ispec_sq spread | failed fits |" \
        "|---|---|---|---|---|---|---|"
    set ftsv [list "model\tl_um\tcorner\tn\tn_plateau\tvt0_v\tlambda_ck\tworst_id_err\tfailed"]
    foreach model [lsort -unique [lmap d $devs {lindex $d 0}]] {
        foreach r $rows {
            lassign $r section temp
            set ct [join $r :]
            set cls "fit_class:$model:$ct"
            set cw [expr {[dict exists $byfig $cls] ? [lindex [dict get $byfig $cls] 0] : "-"}]
            set ns {}; set nps {}; set spread {}; set failed {}
            foreach p [glob -nocomplain -directory [file join $out fit [Row_dir $r]] [string map {* \\*} $model]_l*.fit] {
                set fp [forge::fit::read_params $p]
                if {[dict get $fp failed] ne "no"} { lappend failed "L [dict get $fp l_um]" }
                if {[string is double -strict [dict get $fp n]]} { lappend ns [dict get $fp n] }
                lappend ftsv [join [list $model [dict get $fp l_um] $ct [dict get $fp n] [dict get $fp n_plateau] \
                    [dict get $fp vt0_v] [dict get $fp lambda_ck] [dict get $fp worst_id_err] [dict get $fp failed]] \t]
                dict for {w wd} [dict get $fp width] {
                    if {[string is double -strict [dict get $wd n_plateau]]} { lappend nps [dict get $wd n_plateau] }
                }
            }
            foreach f [dict keys $byfig ispec_sq:$model:*:$ct] {
                set m [lindex [dict get $byfig $f] 0]
                if {[string is double -strict $m]} { lappend spread $m }
            }
            lappend L "| [string map {sky130_fd_pr__ {}} $model] | $ct | [Fmt3 $cw] | [Range $ns] | [Range $nps] |\
                [expr {[llength $spread] ? [Fmt3 [Absmax $spread]] : "-"}] | [expr {[llength $failed] ? [join $failed {, }] : "none"}] |"
        }
    }
    lappend L "" "Every length: \`reports/release1-fits.tsv\`; each corner row's histograms:\
        \`fit/SECTION_TEMP/fit_hist.png\` (Ispec_sq spread, weak-inversion check) and \`fit_errors.png\` (Id error)." ""
    # the corner checks
    lappend L "## Corner checks" "" "| figure | measured | limit | verdict |" "|---|---|---|---|"
    foreach r [dict get $v rows] {
        lassign $r file figure measured limit verdict
        if {$file ne "corners"} continue
        if {$verdict eq "FAIL" && [lsearch -exact -index 1 [dict get $v misses] $figure] >= 0} { set verdict "MISS (listed)" }
        lappend L "| [string map {sky130_fd_pr__ {}} $figure] | $measured | $limit | $verdict |"
    }
    lappend L "" "Each row's detail (the values behind it) is in \`checks/corners.tsv\`; the Id, VT0 and UT of\
        every device and row in \`reports/corners.tsv\`." ""
    # misses and failures
    lappend L "## What missed" "" "Gate rows that failed: [expr {[llength [dict get $v failed]] ? [join [lmap r [dict get $v failed] {lindex $r 1}] {, }] : "none"}]." \
        "Problems with the figures: [expr {[llength [dict get $v problems]] ? [join [dict get $v problems] {; }] : "none"}]." "" \
        "Listed misses ([llength [dict get $v misses]]), each by device and corner with its measured value:" ""
    foreach r [dict get $v misses] {
        lassign $r file figure measured limit
        lappend L "- \`$figure\`: $measured (limit $limit)"
    }
    # histograms of the table check per corner row
    set pts [file join $out reports table-vs-bsim4.tsv]
    if {[file exists $pts]} {
        lappend L "" "## Histograms of the table check, per corner row" ""
        set f [open $pts]
        set lines [split [string trim [read $f]] \n]
        close $f
        foreach r $rows {
            set ct [join $r :]
            set sub [list [lindex $lines 0]]
            foreach line [lrange $lines 1 end] {
                if {[string match "*:$ct\t*" $line]} { lappend sub $line }
            }
            if {[llength $sub] < 2} continue
            set stem table-vs-bsim4-[Row_dir $r]
            forge::cli::write_file [file join $out reports $stem.tsv] [join $sub \n]\n
            forge::table::Histogram [file join $out reports $stem.tsv] [file join $out reports $stem.png] \
                --what "Device tables vs direct BSIM4 at bias points not stored, $ct" --ours table --reference BSIM4 \
                --corner [lindex $r 0] --temp=[lindex $r 1] \
                --devices device --column id_err_over_bound=Id:table_rel:table_abs_id:A \
                --column gm_err_over_bound=gm:table_rel:table_abs_gm:A/V \
                --limit table_rel=[forge::spec::limit table_rel] --limit table_abs_id=[forge::spec::limit table_abs_id] \
                --limit table_abs_gm=[forge::spec::limit table_abs_gm]
            lappend L "- $ct: !\[$ct\]($stem.png)"
        }
    }
    file mkdir [file join $out reports]
    forge::cli::write_file [file join $out reports release1-tables.tsv] [join $tsv \n]\n
    forge::cli::write_file [file join $out reports release1-fits.tsv] [join $ftsv \n]\n
    return [forge::cli::write_file [file join $out reports release1.md] [join $L \n]\n]
}

proc forge::flow::Fmt3 {v} {
    return [expr {[string is double -strict $v] ? [format %.3g $v] : $v}]
}

# Range VALUES -> "lo..hi" to 3 digits, or "-" for none
proc forge::flow::Range {vs} {
    if {[llength $vs] == 0} { return - }
    set s [lsort -real $vs]
    return "[format %.3g [lindex $s 0]]..[format %.3g [lindex $s end]]"
}

# Absmax VALUES -> the value of largest magnitude, with its sign
proc forge::flow::Absmax {vs} {
    set best [lindex $vs 0]
    foreach x $vs { if {abs($x) > abs($best)} { set best $x } }
    return $best
}

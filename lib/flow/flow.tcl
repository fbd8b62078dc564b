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
#   xcheck   a second transistor-level testbench at a sample of the points;
#            the replay and the Liberty against it [5.2]

package require forge::cli
package require forge::spec
package require forge::kit
package require forge::checks
package require forge::table
package require forge::netlist
package require forge::fit
package require forge::progress

namespace eval forge::flow {
    # the project's top folder (etc/listed-misses.tsv is under it)
    variable top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # the embedded default of the main job
    variable default_cells dfxtp_1
    variable default_corner tt
    variable default_temp 25
    # device tables are made for every device of the first cells
    # (the specification, section 2)
    variable first_cells {dfxtp_1 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtp_1 dlclkp_2 sdlclkp_4}
    # the steps of a full run, in order
    variable steps {tables tablechk fit gmid replay kit liberty xcheck}
    # step -> {file proc}: the figure file OUT/checks/FILE.tsv the step
    # writes ("" for none) and the proc that gives the rows it must hold
    # (forge::flow::expect registers a step; forge::flow::expected_rows
    # calls the procs)
    variable figures [dict create]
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

# run ?flags? -- every step in turn. A step's result lines go to stdout as
# the step ends, its progress to stderr while it works; a failed step stops
# the run and leaves what the earlier steps wrote. After the last step the
# run's figures are judged (forge::flow::check) and a closing summary is
# printed and written to OUT/summary.txt. The run fails (non-zero exit) when a
# step failed, a gate's row failed or the figures are not those of the inputs.
proc forge::flow::run {args} {
    variable default_cells
    variable default_corner
    variable default_temp
    variable first_cells
    variable top
    set o [forge::cli::parse run $args [list {-out path out} \
        [list -cells value $default_cells] [list -corner value $default_corner] \
        [list -temp value $default_temp] {-steps value all}]]
    set out [dict get $o out]
    set cells [preflight run [split [dict get $o cells] ,] [dict get $o corner] \
        [dict get $o temp] [dict get $o steps] $out]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    forge::spec::vdd $corner
    set steps [dict get $o steps]
    if {$steps eq "all"} { set steps $forge::flow::steps }
    foreach step $steps {
        if {[info commands ::forge::flow::Step_$step] eq ""} {
            forge::cli::fail INPUT STEP "run: step \"$step\" is not a step; expected some of $forge::flow::steps"
        }
    }
    file mkdir $out
    Write_inputs $out $cells $corner $temp $steps
    set head "run -out $out: [join $cells {, }], $corner, $temp C"
    Steps run $out $head $steps [list Step_ $out $cells $corner $temp] \
        [file join $top etc listed-misses.tsv] {}
    return ""
}

# Steps CMD OUT HEAD STEPS CALL LISTED AFTER -> the judged dict: the steps of
# run or characterise in turn, then their figures judged and the closing
# summary. Each step is the proc [lindex CALL 0]STEP (in forge::flow) called
# with the rest of CALL; its result lines go to stdout as it ends, its
# progress to stderr while it works; a failed step stops the run, leaves what
# the earlier steps wrote, and is an error "CMD: step STEP failed: ...".
# After the last step the figures are judged against the list of misses
# LISTED (forge::flow::Judge), AFTER (a command prefix, or {}) is called
# with the judged dict and the rows expected, the summary is printed and
# written to OUT/summary.txt, and a gate row that failed, a figure not on
# the list that failed, or figures unlike the inputs' are an error.
proc forge::flow::Steps {cmd out head steps call listed after} {
    set done {}
    set k 0
    foreach step $steps {
        incr k
        forge::progress::note "step $k of [llength $steps]: $step"
        set t0 [clock milliseconds]
        set rc [catch {[lindex $call 0]$step {*}[lrange $call 1 end]} msg opts]
        set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {$rc} {
            forge::progress::note "step $k of [llength $steps]: $step failed after $secs s"
            Summary $out $head $steps $done [list $step $secs $msg] {} [Rel $listed]
            if {[lindex [dict get $opts -errorcode] 0] eq "FORGE"} {
                return -code error -errorcode [dict get $opts -errorcode] "$cmd: step $step failed: $msg"
            }
            return -options $opts $msg
        }
        puts "== $step ($secs s)"
        if {$msg ne ""} { puts $msg }
        flush stdout
        forge::progress::note "step $k of [llength $steps]: $step done in $secs s"
        lappend done $step $secs
    }
    set expected [expected_rows $out]
    if {[dict size $expected] == 0} {
        # steps that write no figure rows (tables, gmid): nothing to judge;
        # figure files another command left in the folder are not the run's
        set v [dict create lines {} problems {} failed {} misses {} pass 1 rows {}]
    } else {
        set v [Judge $out $expected $listed]
    }
    Summary $out $head $steps $done {} $v [Rel $listed]
    if {[llength $after] > 0} { {*}$after $v $expected }
    if {![dict get $v pass]} {
        set names [lmap r [dict get $v failed] {lindex $r 1}]
        return -code error -errorcode {FORGE RUN GATES} \
            "$cmd: [llength $names] row(s) failed, not listed[expr {[llength $names] ? ": [join $names {, }]" : ""}];\
            [llength [dict get $v problems]] problem(s) with the figures (summary above, OUT/summary.txt)"
    }
    return $v
}

# Rel PATH -> PATH below the project's folder as etc/..., else as given
proc forge::flow::Rel {path} {
    variable top
    set n [string length $top/]
    if {[string range $path 0 [expr {$n - 1}]] eq "$top/"} { return [string range $path $n end] }
    return $path
}

# Summary OUT HEAD STEPS DONE FAILED JUDGED ?LISTED?: prints the closing
# summary of a run on stdout and writes it to OUT/summary.txt. DONE: step
# seconds ...; FAILED: {} or {step seconds message}; JUDGED: {} or
# forge::flow::check's dict; LISTED: the list of misses it was judged with.
# "rows failed, not listed": a gate's rows that failed, and the fit or corner
# figures that failed and are not on the list.
proc forge::flow::Summary {out head steps done failed judged {listed etc/listed-misses.tsv}} {
    set L [list "== summary of $head"]
    set ran [lmap {s t} $done {format "%s %s s" $s $t}]
    lappend L "steps done: [llength [dict keys $done]] of [llength $steps][expr {[llength $ran] ? ": [join $ran {, }]" : ""}]"
    if {[llength $failed] > 0} {
        lassign $failed step secs msg
        lappend L "step failed: $step after $secs s: $msg"
        set rest [lrange $steps [expr {[lsearch $steps $step] + 1}] end]
        if {[llength $rest] > 0} { lappend L "steps not run: [join $rest {, }]" }
        lappend L "what the steps done wrote is kept in $out"
    } else {
        # per figure file: rows, rows passed
        set per [dict create]
        foreach r [dict get $judged rows] {
            lassign $r file figure measured limit verdict
            dict incr per $file:rows
            dict incr per $file:pass [expr {$verdict eq "PASS"}]
        }
        set misses [lmap r [dict get $judged misses] {lindex $r 1}]
        set failed_rows [lmap r [dict get $judged failed] {lindex $r 1}]
        if {[dict size $per] == 0} {
            lappend L "figures: none (the steps run write no figure rows)"
        } else {
            lappend L "figures (OUT/checks/FILE.tsv: rows passed of rows):"
        }
        foreach file [lsort -unique [lmap r [dict get $judged rows] {lindex $r 0}]] {
            set n [dict get $per $file:rows]
            set p [dict get $per $file:pass]
            set kind [expr {[dict exists $forge::checks::listable $file] ? "fit figures, listable" : "gate"}]
            lappend L [format "  %-22s %3d of %3d passed (%s)" $file $p $n $kind]
        }
        lappend L "rows failed, not listed: [expr {[llength $failed_rows] ? [join $failed_rows {, }] : "none"}]"
        lappend L "listed misses: [llength $misses] ($listed; they stand on the list of unmet figures)"
        set probs [dict get $judged problems]
        lappend L "problems with the figures: [expr {[llength $probs] ? [join $probs {; }] : "none"}]"
        lappend L "verdict: [expr {[dict get $judged pass] ? "PASS (exit 0)" : "FAIL (exit 1)"}]"
    }
    set dirs [lmap d {tables fit gmid replay liberty xcheck checks reports} {
        expr {[file isdirectory [file join $out $d]] ? "$d/" : [continue]}}]
    lappend L "outputs in $out: [join $dirs {, }]; the figures in checks/*.tsv, the reports in reports/ (*.md, *.tsv, *.png)"
    lappend L "ngspice runs started: $forge::ngspice::started"
    set text [join $L \n]
    catch {forge::cli::write_file [file join $out summary.txt] $text\n}
    puts $text
    flush stdout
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

# fits on the tables of the cells' devices and the fits' other lengths
# (forge::fit::cells_devices, as `fit -cells` fits them); their figures are
# listed (the unmet list) when they miss, not gates
proc forge::flow::Step_fit {out cells corner temp} {
    package require forge::devparam
    set devs [forge::fit::cells_devices $cells]
    set tables [forge::table::sweep $devs $corner $temp $out]
    set dp [forge::devparam::measure $devs $corner $temp $out]
    set r [forge::fit::run $tables [file join $out fit] $dp]
    set rows {}
    foreach c [dict get $r checks] {
        lassign $c name measured limit verdict detail
        lappend rows [forge::checks::row $name $measured $limit [expr {$verdict eq "PASS"}] $detail]
    }
    forge::checks::write $out fit $rows
    file mkdir [file join $out reports]
    set f [open [file join $out reports paper.txt] w]
    puts $f [forge::fit::cmd_paper {}]
    close $f
    return [join [dict get $r lines] \n]
}

# gm/ID of the fit's device set, its tables in OUT/tables (swept when missing)
proc forge::flow::Step_gmid {out cells corner temp} {
    return [forge::cli::dispatch [list gmid -out $out -cells [join $cells ,] -corner $corner -temp $temp]]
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

# xcheck: a second, independently written transistor-level testbench
# (forge::xcheck) at a fixed sample of each cell's points; the replay results
# and the written Liberty against it (OUT/checks/xcheck.tsv)
proc forge::flow::Step_xcheck {out cells corner temp} {
    package require forge::xcheck
    set kitlib [Kit_liberty $corner $temp]
    set rows {}
    set lines {}
    foreach cell $cells {
        set cell [forge::kit::cell_name $cell]
        set short [string map {sky130_fd_sc_hd__ {}} $cell]
        set r [forge::xcheck::check -cell $cell -out $out -liberty $kitlib -corner $corner \
            -temp $temp -points [forge::xcheck::sample [points $kitlib $cell]] \
            -replay [Read_results [file join $out replay $short.tsv]] \
            -written [file join $out liberty $short.lib]]
        lappend rows {*}[dict get $r rows]
        lappend lines {*}[dict get $r lines]
    }
    forge::checks::write $out xcheck $rows
    return [join $lines \n]
}

# the rows of the xcheck step: forge::xcheck::expected
proc forge::flow::Expected_xcheck {in} {
    package require forge::xcheck
    return [forge::xcheck::expected $in]
}

# --- the run's inputs and the figures they give ------------------------------

# OUT/inputs.tsv: key, value lines (cells, corner, temp, steps), written by
# run before its first step. A run with the same cells, corner and
# temperature into a folder that has one adds its steps to those recorded;
# other inputs replace the record (figures of the earlier run left in the
# folder are then extra rows or files, and check fails on them).
proc forge::flow::Write_inputs {out cells corner temp steps} {
    set path [file join $out inputs.tsv]
    if {[file exists $path] && ![catch {read_inputs $out} old]
        && [dict get $old cells] eq $cells && [dict get $old corner] eq $corner
        && [dict get $old temp] eq $temp} {
        set steps [lmap s $forge::flow::steps {expr {$s in $steps || $s in [dict get $old steps] ? $s : [continue]}}]
    }
    forge::cli::write_file $path [join [list "key\tvalue" "cells\t[join $cells { }]" \
        "corner\t$corner" "temp\t$temp" "steps\t[join $steps { }]"] \n]\n
    return $path
}

# read_inputs OUT -> dict cells corner temp steps (a run of `run`), or dict
# cells corners devices steps (a run of `characterise`: corners as
# SECTION:TEMP, devices as MODEL:W:L). A missing file, a line that cannot be
# read, a key missing, unknown or given twice, or keys of both forms is an
# error.
proc forge::flow::read_inputs {out} {
    set path [file join $out inputs.tsv]
    if {![file exists $path]} {
        forge::cli::fail CHECK INPUTS "$path is missing: the run records its inputs there (run it again)"
    }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne "key\tvalue"} {
        forge::cli::fail CHECK INPUTS "$path: line 1 is not the header key, value"
    }
    set d [dict create]
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        set r [split $line \t]
        if {[llength $r] != 2 || [lindex $r 0] ni {cells corner temp corners devices steps} || [dict exists $d [lindex $r 0]]} {
            forge::cli::fail CHECK INPUTS "$path line $ln: cannot read \"$line\"; expected one of cells, corner, temp, corners, devices, steps and its value, each once"
        }
        dict set d {*}$r
    }
    set keys {cells corner temp steps}
    if {[dict exists $d corners] || [dict exists $d devices]} {
        set keys {cells corners devices steps}
        foreach k {corner temp} {
            if {[dict exists $d $k]} {
                forge::cli::fail CHECK INPUTS "$path: $k with corners and devices; expected the\
                    inputs of run (cells, corner, temp, steps) or of characterise (cells, corners, devices, steps)"
            }
        }
    }
    foreach k $keys {
        if {![dict exists $d $k] || [dict get $d $k] eq ""} {
            forge::cli::fail CHECK INPUTS "$path: no $k"
        }
    }
    return $d
}

# Rows IN -> the corner rows {{section temp} ...} of a run's inputs
proc forge::flow::Rows {in} {
    if {[dict exists $in corners]} {
        return [lmap c [dict get $in corners] {split $c :}]
    }
    return [list [list [dict get $in corner] [dict get $in temp]]]
}

# Devices IN KIND -> the {model w l} of a run's inputs: characterise's
# devices; for run, the tables' (KIND table: Table_devices) or the fits'
# (KIND fit: forge::fit::cells_devices) device set of its cells
proc forge::flow::Devices {in kind} {
    if {[dict exists $in devices]} {
        return [lmap k [dict get $in devices] {split $k :}]
    }
    if {$kind eq "table"} { return [Table_devices [dict get $in cells]] }
    return [forge::fit::cells_devices [dict get $in cells]]
}

# expect STEP FILE PROC: step STEP of the run writes OUT/checks/FILE.tsv
# ("" and "" for a step that writes no figures); PROC INPUTS -> dict figure ->
# {form FORM count N} gives every row that file must hold, INPUTS being the
# dict of read_inputs with out added. FORM and N: see forge::checks::judge.
# A step that is not registered here fails the check of any run it is in.
proc forge::flow::expect {step file proc} {
    variable figures
    dict set figures $step [list $file $proc]
}

# expected_rows OUT -> dict figure file -> dict figure -> {form count}: the
# rows each step of the run (OUT/inputs.tsv) must write.
proc forge::flow::expected_rows {out} {
    variable figures
    set in [read_inputs $out]
    dict set in out $out
    foreach r [Rows $in] {
        forge::kit::check_section [lindex $r 0]
        forge::kit::check_temp [lindex $r 1]
    }
    set res [dict create]
    foreach step [dict get $in steps] {
        if {![dict exists $figures $step]} {
            forge::cli::fail CHECK STEP "step \"$step\" of the run has no expected figures (register it with forge::flow::expect)"
        }
        lassign [dict get $figures $step] file proc
        if {$file eq ""} continue
        dict set res $file [$proc $in]
    }
    return $res
}

proc forge::flow::Spec {form {count ""}} {
    return [dict create form $form count $count]
}

proc forge::flow::Expected_tablechk {in} {
    set n [set forge::table::unseen_count]
    set rows [dict create]
    foreach r [Rows $in] {
        lassign $r corner temp
        foreach d [Devices $in table] {
            lassign $d model w l
            foreach q {id gm} {
                dict set rows "table-vs-bsim4:$q:$model:w[forge::netlist::um $w]:l[forge::netlist::um $l]:$corner:$temp" \
                    [Spec number $n]
            }
        }
    }
    return $rows
}

# one fit a model and length of the fit device set (forge::fit::cells_devices
# of the cells, or characterise's devices) at each corner row: fit_id,
# weak_gmid, lambda_c; ispec_sq when the length has two widths or more; one
# fit_class a model. "none" where a failed fit or a sweep without a plateau
# leaves nothing to measure.
proc forge::flow::Expected_fit {in} {
    set widths [dict create]
    foreach d [Devices $in fit] {
        lassign $d model w l
        set k [list $model [format %.2f $l]]
        if {![dict exists $widths $k] || [format %.3f $w] ni [dict get $widths $k]} {
            dict lappend widths $k [format %.3f $w]
        }
    }
    set rows [dict create]
    foreach r [Rows $in] {
        set ct [join $r :]
        set models {}
        dict for {k ws} $widths {
            lassign $k model l
            foreach f {fit_id weak_gmid lambda_c} { dict set rows $f:$model:l$l:$ct [Spec {number none}] }
            if {[llength $ws] >= 2} { dict set rows ispec_sq:$model:l$l:$ct [Spec {number none}] }
            if {$model ni $models} { lappend models $model }
        }
        foreach model $models { dict set rows fit_class:$model:$ct [Spec {number none}] }
    }
    return $rows
}

# the number of replayed points of a cell: the grid and the points off it
proc forge::flow::Point_count {in cell} {
    set p [points [Kit_liberty [dict get $in corner] [dict get $in temp]] $cell]
    return [dict create grid [llength [dict get $p grid]] off [llength [dict get $p off]]]
}

# per cell and netlist (plain, extracted): tables against BSIM4, delay and
# transition of rise and fall at every point
proc forge::flow::Expected_replay {in} {
    set rows [dict create]
    foreach cell [dict get $in cells] {
        set cell [forge::kit::cell_name $cell]
        set r [forge::replay::roles $cell]
        set pc [Point_count $in $cell]
        set n [expr {4 * ([dict get $pc grid] + [dict get $pc off])}]
        foreach netlist {plain extracted} {
            dict set rows "replay-vs-transistor:$cell:[dict get $r clock]->[dict get $r output]:$netlist" [Spec number $n]
        }
    }
    return $rows
}

# per cell, netlist (plain, extracted) and models (bsim4, tables)
proc forge::flow::Expected_kit {in} {
    set rows [dict create]
    foreach cell [dict get $in cells] {
        set cell [forge::kit::cell_name $cell]
        set pc [Point_count $in $cell]
        set n [expr {4 * ([dict get $pc grid] + [dict get $pc off])}]
        foreach netlist {plain extracted} {
            foreach models {bsim4 tables} {
                dict set rows "kit-median:$cell:$netlist:$models" [Spec number $n]
            }
        }
    }
    return $rows
}

# per cell: OpenSTA, Yosys, header, capacitance, functions, and the written
# tables against transistor level on and off the grid
proc forge::flow::Expected_liberty {in} {
    set rows [dict create]
    foreach cell [dict get $in cells] {
        set cell [forge::kit::cell_name $cell]
        set r [forge::replay::roles $cell]
        set pc [Point_count $in $cell]
        dict set rows liberty-sta-read:$cell [Spec {{\d+ errors, \d+ warnings}}]
        dict set rows liberty-yosys-map:$cell [Spec {{\d+ cells}}]
        dict set rows liberty-header:$cell [Spec {{\d+ differences}}]
        # three values (rise, fall, mean) a kit input pin; one kit row a pin
        set inputs {}
        dict for {pn pd} [dict get [forge::liberty::cell [Kit_liberty [dict get $in corner] [dict get $in temp]] $cell] pins] {
            if {[dict get $pd direction] eq "input"} { lappend inputs $pn }
        }
        dict set rows liberty-capacitance-readback:$cell [Spec number [expr {3 * [llength $inputs]}]]
        dict set rows liberty-capacitance-vs-transistor:$cell [Spec number [expr {3 * [llength $inputs]}]]
        foreach pn $inputs { dict set rows liberty-capacitance-vs-kit:$cell:$pn [Spec number] }
        dict set rows liberty-functions:$cell [Spec {{\d+ differences}}]
        foreach set {grid off} {
            dict set rows "liberty-vs-transistor:$cell:[dict get $r clock]->[dict get $r output]:$set" \
                [Spec number [expr {4 * [dict get $pc $set]}]]
        }
    }
    return $rows
}

forge::flow::expect tables "" ""
forge::flow::expect tablechk table-vs-bsim4 forge::flow::Expected_tablechk
forge::flow::expect fit fit forge::flow::Expected_fit
forge::flow::expect gmid "" ""
forge::flow::expect replay replay-vs-transistor forge::flow::Expected_replay
forge::flow::expect kit kit-median forge::flow::Expected_kit
forge::flow::expect liberty liberty forge::flow::Expected_liberty
forge::flow::expect xcheck xcheck forge::flow::Expected_xcheck

# check OUT LISTED -> dict of forge::checks::judge, with the run's figure
# rows added (rows: {file figure measured limit verdict detail}): the run's figures against
# the rows its inputs give and against the list of misses (a file; see
# forge::checks::read_listed)
proc forge::flow::check {out listed} {
    return [Judge $out [expected_rows $out] $listed]
}

# Judge OUT EXPECTED LISTED: check's verdict on the rows EXPECTED (of
# expected_rows). Expecting no file, a folder without checks/ passes: there
# is nothing to judge.
proc forge::flow::Judge {out expected listed} {
    if {[dict size $expected] == 0 && ![file isdirectory [file join $out checks]]} {
        return [dict create lines {} problems {} failed {} misses {} pass 1 rows {}]
    }
    set loaded [forge::checks::load_all $out]
    set rows [expr {[dict size $expected] ? [Rows [read_inputs $out]] : {}}]
    set v [forge::checks::judge $loaded $expected \
        [Listed_for [forge::checks::read_listed $listed] $expected $rows]]
    dict set v rows [dict get $loaded rows]
    return $v
}

# Listed_for LISTED EXPECTED ?ROWS? -> the entries of the list of misses that
# the run can hold: an entry of a listable kind whose figure file no step of
# the run writes (a run of some steps only) is left out, and so is one that
# names a corner row (its figure ends in SECTION:TEMP; a vt0_temp figure in
# SECTION, of which the run needs two temperatures; an id_order figure in
# TEMP, at which the run needs ss, tt and ff) that is not among the run's ROWS ({section temp} each: the list of
# a release serves runs of some of its corner rows). Every other entry stays,
# to be judged (a gate's kind listed stays and is refused by the judge; an
# entry at the run's corner rows that the run lacks is a problem).
proc forge::flow::Listed_for {listed expected {rows {}}} {
    set out [dict create]
    dict for {figure l} $listed {
        set file ""
        dict for {f kinds} $forge::checks::listable {
            if {[forge::checks::kind $figure] in $kinds} { set file $f }
        }
        if {$file ne "" && ![dict exists $expected $file]} continue
        if {$file ne "" && [llength $rows] > 0 && ![Of_rows $figure $rows]} continue
        dict set out $figure $l
    }
    return $out
}

# Of_rows FIGURE ROWS -> 0 when FIGURE names a corner row that is not among
# ROWS, else 1
proc forge::flow::Of_rows {figure rows} {
    set parts [split $figure :]
    lassign [lrange $parts end-1 end] section temp
    if {[llength $parts] >= 3 && [regexp {^[a-z][a-z0-9_]*$} $section] && [string is double -strict $temp]} {
        foreach r $rows {
            if {[lindex $r 0] eq $section && [lindex $r 1] == $temp} { return 1 }
        }
        return 0
    }
    if {[forge::checks::kind $figure] eq "vt0_temp"} {
        set n 0
        foreach r $rows { if {[lindex $r 0] eq $temp} { incr n } }
        return [expr {$n >= 2}]
    }
    if {[forge::checks::kind $figure] eq "id_order" && [string is double -strict $temp]} {
        set have {}
        foreach r $rows { if {[lindex $r 1] == $temp} { lappend have [lindex $r 0] } }
        return [expr {"ss" in $have && "tt" in $have && "ff" in $have}]
    }
    return 1
}

proc forge::flow::cmd_check {argv} {
    set o [forge::cli::parse check $argv [list {-out required_path} {-listed path ""}]]
    if {[dict get $o listed] eq ""} {
        # the main job's list, or for a run of characterise the release-1 set's
        set name listed-misses.tsv
        if {![catch {read_inputs [dict get $o out]} in] && [dict exists $in corners]} {
            set name listed-misses-release1.tsv
        }
        dict set o listed [file join $forge::flow::top etc $name]
    }
    set v [check [dict get $o out] [dict get $o listed]]
    set lines [dict get $v lines]
    foreach p [dict get $v problems] { lappend lines "FAIL: $p" }
    set sum "check: [llength [dict get $v failed]] figure(s) failed, [llength [dict get $v problems]] problem(s), [llength [dict get $v misses]] listed miss(es)"
    set text [join [concat $lines [list $sum]] \n]
    if {![dict get $v pass]} {
        return -code error -errorcode {FORGE CHECK FAIL} $text
    }
    return $text
}

proc forge::flow::cmd_run {argv} {
    return [run {*}$argv]
}

forge::cli::register run \
    "run ?-out DIR? ?-cells LIST? ?-corner SECTION? ?-temp C? ?-steps LIST?" \
    "The main job on the embedded default (dfxtp_1, tt, 25 C): device tables,\
the table check, fits, gm/ID, replay, the kit comparison, the Liberty and\
the independent clock-edge testbench (xcheck), each step writing its figures\
to DIR/checks/ and the run's inputs to DIR/inputs.tsv. Progress goes to\
stderr as the work goes (one line a finished ngspice run, fit and step);\
each step's results go to stdout when the step ends. A closing summary\
(also DIR/summary.txt) gives the steps done, the figure rows passed per\
file, the gate rows that failed by name, the listed misses and where the\
outputs are. Exit status 1 when a step failed (what the earlier steps\
wrote is kept), a gate's row failed, or the figures are not those of the\
inputs; 0 otherwise." \
    forge::flow::cmd_run
# Step_args CMD STEPS ARGV -> {out cells corner temp} of the replay and
# liberty commands, after the preflight (forge::flow::preflight) of the
# steps they run: bad input is refused before anything is written
proc forge::flow::Step_args {cmd steps argv} {
    variable default_cells
    variable default_corner
    variable default_temp
    set o [forge::cli::parse $cmd $argv [list {-out required_path} \
        [list -cells value $default_cells] [list -corner value $default_corner] \
        [list -temp value $default_temp]]]
    set cells [preflight $cmd [split [dict get $o cells] ,] [dict get $o corner] \
        [dict get $o temp] $steps [dict get $o out]]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    return [list [dict get $o out] $cells $corner $temp]
}

proc forge::flow::cmd_replay {argv} {
    lassign [Step_args replay {replay kit} $argv] out cells corner temp
    return "[replay $out $cells $corner $temp]\n[kit $out $cells $corner $temp]"
}

proc forge::flow::cmd_liberty {argv} {
    lassign [Step_args liberty liberty $argv] out cells corner temp
    return [liberty $out $cells $corner $temp]
}

forge::cli::register replay \
    "replay -cells LIST ?-corner SECTION? ?-temp C? -out DIR" \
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
    "check -out DIR ?-listed FILE?" \
    "Prints one row a figure (name, measured, limit, verdict, detail) of a run and\
exits non-zero when a figure fails that is not on the list of misses\
(etc/listed-misses.tsv for a run of run, etc/listed-misses-release1.tsv for\
a run of characterise, or FILE), when the list disagrees with the run (a\
listed figure passes, has another value, is absent or is a gate's), or when\
the figure rows are not those the run's inputs (DIR/inputs.tsv) give: a\
missing or extra file or row, a row that cannot be read." \
    forge::flow::cmd_check

package provide forge::flow 0.1

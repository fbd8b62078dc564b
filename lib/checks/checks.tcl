# forge::checks -- the verdicts of the accuracy gates, and the figure rows
# they leave in a run's checks folder.
#
# A figure row: figure measured limit verdict detail, tab-separated, one file
# a step in OUT/checks/<file>.tsv. Verdicts are PASS or FAIL. `forge-inversion
# check` (forge::flow::check) derives the rows a run must hold from its inputs
# and judges them here (forge::checks::judge): every expected row there, no
# other, each well formed, and every FAIL row either a listed miss or a
# failure.
#
# Listed misses (etc/listed-misses.tsv: figure, measured, reason): one figure
# row each, with the value the run measured. Only the figure kinds on the
# whitelist `listable` can be listed (the specification, section 5.3: fits
# that miss are listed by device with their measured error; of the corner
# checks, those that judge the kit's own data rather than the project's
# work: VT0 against temperature, which a failed fit leaves unjudged; what
# sf and fs make of each polarity against the header words, a finding; and
# the ss < tt < ff order of a device's current, which a kit bin that BSIM4's
# parameter check refuses can break); every other row is an accuracy gate
# and is never listed, whatever name it is given.

package require forge::cli

namespace eval forge::checks {
    # figure file -> the figure kinds (the figure name up to its first colon)
    # of that file that may stand on the list of misses. A file or kind not
    # named here is a gate.
    variable listable {
        fit {fit_id fit_class ispec_sq weak_gmid lambda_c}
        corners {vt0_temp skew id_order}
    }
    variable header "figure\tmeasured\tlimit\tverdict\tdetail"
    variable listed_header "figure\tmeasured\treason"
}

# The bound of one point: the larger of the relative and the absolute term.
proc forge::checks::bound {reference rel abs} {
    return [expr {max($rel * abs($reference), $abs)}]
}

# worst ITEMS REL ABS: items are {label measured reference}. Every item must
# satisfy |measured - reference| <= bound. Returns a dict: pass, n, worst
# (the label of the item with the greatest error-to-bound ratio), err, bound,
# ratio, rel_err (of that item) and fails (labels of the items past their
# bound, in input order).
proc forge::checks::worst {items rel abs} {
    if {[llength $items] == 0} {
        forge::cli::fail CHECK EMPTY "a worst-error check got no points"
    }
    set best -1.0
    set out [dict create pass 1 n [llength $items] fails {}]
    foreach it $items {
        if {[llength $it] != 3} {
            forge::cli::fail CHECK ITEM "check item \"$it\" is not {label measured reference}"
        }
        lassign $it label m r
        foreach v [list $m $r] { Finite $label $v }
        set err [expr {abs($m - $r)}]
        set b [bound $r $rel $abs]
        set ratio [expr {$err / $b}]
        if {$err > $b} {
            dict set out pass 0
            dict lappend out fails $label
        }
        if {$ratio > $best} {
            set best $ratio
            dict set out worst $label
            dict set out err $err
            dict set out bound $b
            dict set out ratio $ratio
            dict set out rel_err [expr {$r == 0 ? Inf : $err / abs($r)}]
        }
    }
    return $out
}

# Finite LABEL V: V is a finite number, or {FORGE CHECK ITEM} naming it
# (Tcl reads "NaN" and "Inf" as doubles; neither may reach a verdict)
proc forge::checks::Finite {label v} {
    if {![forge::cli::finite $v]} {
        forge::cli::fail CHECK ITEM "check item \"$label\": \"$v\" is not a finite number"
    }
}

# median of a list of numbers (mean of the two middle ones for an even count)
proc forge::checks::median {values} {
    if {[llength $values] == 0} {
        forge::cli::fail CHECK EMPTY "a median check got no values"
    }
    set s [lsort -real $values]
    set n [llength $s]
    set m [expr {$n / 2}]
    if {$n % 2} { return [lindex $s $m] }
    return [expr {([lindex $s $m-1] + [lindex $s $m]) / 2.0}]
}

# median relative error of items {label measured reference}
proc forge::checks::median_rel {items} {
    set errs {}
    foreach it $items {
        lassign $it label m r
        Finite $label $m
        Finite $label $r
        if {$r == 0} {
            forge::cli::fail CHECK ITEM "check item \"$label\": reference is 0; a relative error needs a non-zero reference"
        }
        lappend errs [expr {abs($m - $r) / abs($r)}]
    }
    return [median $errs]
}

# Figure rows -------------------------------------------------------------

proc forge::checks::row {figure measured limit pass detail} {
    return [list $figure $measured $limit [expr {$pass ? "PASS" : "FAIL"}] $detail]
}

proc forge::checks::write {out step rows} {
    set dir [file join $out checks]
    file mkdir $dir
    set f [open [file join $dir $step.tsv] w]
    puts $f "figure\tmeasured\tlimit\tverdict\tdetail"
    foreach r $rows {
        if {[llength $r] != 5} {
            forge::cli::fail CHECK ROW "figure row \"$r\" is not {figure measured limit verdict detail}"
        }
        puts $f [join [lmap x $r {string map {\t " " \n " "} $x}] \t]
    }
    close $f
    return [file join $dir $step.tsv]
}

# read_file PATH -> dict rows {{file figure measured limit verdict detail}..}
# problems {..}: every line that cannot be read is a problem naming it.
proc forge::checks::read_file {path} {
    variable header
    set name [file rootname [file tail $path]]
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne $header} {
        return [dict create rows {} problems [list "$path: line 1 is not the figure header"]]
    }
    set rows {}
    set problems {}
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        set r [split $line \t]
        if {[llength $r] != 5} {
            lappend problems "$path line $ln: cannot read \"$line\": [llength $r] fields, expected 5"
        } elseif {[lindex $r 3] ni {PASS FAIL}} {
            lappend problems "$path line $ln: cannot read \"$line\": verdict \"[lindex $r 3]\" is not PASS or FAIL"
        } else {
            lappend rows [linsert $r 0 $name]
        }
    }
    return [dict create rows $rows problems $problems]
}

# load_all OUT -> dict files (the figure files present, by name), rows,
# problems (lines that cannot be read). No checks folder is a problem.
proc forge::checks::load_all {out} {
    set dir [file join $out checks]
    set res [dict create files {} rows {} problems {}]
    if {![file isdirectory $dir]} {
        dict lappend res problems "$dir is missing: the run wrote no figures"
        return $res
    }
    foreach path [lsort [glob -nocomplain -directory $dir *.tsv]] {
        set r [read_file $path]
        dict lappend res files [file rootname [file tail $path]]
        dict lappend res rows {*}[dict get $r rows]
        dict lappend res problems {*}[dict get $r problems]
    }
    return $res
}

# read every figure file of a run; an unparsed line is an error
proc forge::checks::load {out} {
    set rows {}
    foreach path [lsort [glob -nocomplain [file join $out checks *.tsv]]] {
        set r [read_file $path]
        if {[llength [dict get $r problems]] > 0} {
            forge::cli::fail CHECK FORMAT [lindex [dict get $r problems] 0]
        }
        lappend rows {*}[dict get $r rows]
    }
    return $rows
}

# the kind of a figure: its name up to the first colon
proc forge::checks::kind {figure} {
    return [lindex [split $figure :] 0]
}

# listable FILE FIGURE -> 1 when a row FIGURE of figure file FILE may stand
# on the list of misses (the whitelist `listable`), else 0
proc forge::checks::listable {file figure} {
    variable listable
    return [expr {[dict exists $listable $file] && [kind $figure] in [dict get $listable $file]}]
}

# read_listed PATH -> dict figure -> {measured M reason R}. A missing file, a
# wrong header, a line without three fields, an empty field or a figure
# listed twice is an error naming it.
proc forge::checks::read_listed {path} {
    variable listed_header
    if {![file exists $path]} {
        forge::cli::fail CHECK LISTED "the list of misses \"$path\" is missing"
    }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne $listed_header} {
        forge::cli::fail CHECK LISTED "$path: line 1 is not the header figure, measured, reason"
    }
    set out [dict create]
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        set r [split $line \t]
        if {[llength $r] != 3 || "" in $r} {
            forge::cli::fail CHECK LISTED "$path line $ln: cannot read \"$line\"; expected figure, measured, reason, none empty"
        }
        lassign $r figure measured reason
        if {[dict exists $out $figure]} {
            forge::cli::fail CHECK LISTED "$path line $ln: $figure is listed twice"
        }
        dict set out $figure [dict create measured $measured reason $reason]
    }
    return $out
}

# same_measured A B -> 1 when two measured values agree: equal numbers when
# both are numbers (0.50 and 0.5 agree), else equal strings
proc forge::checks::same_measured {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b}]
    }
    return [expr {$a eq $b}]
}

# form_ok FORM VALUE: FORM is a list of alternatives, each `number` (a
# number) or a regular expression the whole value must match
proc forge::checks::form_ok {form value} {
    foreach alt $form {
        if {$alt eq "number"} {
            if {[string is double -strict $value]} { return 1 }
        } elseif {[regexp "^(?:$alt)\$" $value]} {
            return 1
        }
    }
    return 0
}

# judge LOADED EXPECTED LISTED -> dict lines, problems, failed, misses, pass.
#  LOADED: load_all's dict (files, rows, problems).
#  EXPECTED: figure file -> figure -> {form FORM count N}: every row the run
#   must hold; FORM (see form_ok) is what its measured value must be; N, when
#   not "", the count of values or points its detail must state.
#  LISTED: read_listed's dict.
# A problem is anything that makes the run's figures unreadable or unlike
# its inputs: a missing or extra file or row, a row written twice, a measured
# value of the wrong form, a count unlike the inputs', a listed figure that
# is a gate's, is not in the run, passes or has another value. failed: the
# FAIL rows that are not (validly) listed; misses: the listed FAIL rows.
proc forge::checks::judge {loaded expected listed} {
    set problems [dict get $loaded problems]
    set rows [dict get $loaded rows]
    # figure -> row, per file; duplicates are problems
    set byfile [dict create]
    set where [dict create]
    foreach r $rows {
        lassign $r file figure
        if {[dict exists $byfile $file $figure]} {
            lappend problems "row $figure appears more than once in $file.tsv"
            continue
        }
        dict set byfile $file $figure $r
        dict lappend where $figure $file
    }
    # files and rows against the inputs
    foreach file [dict get $loaded files] {
        if {![dict exists $expected $file]} {
            lappend problems "extra figure file $file.tsv: no step of the run writes it"
        }
    }
    dict for {file names} $expected {
        if {$file ni [dict get $loaded files]} {
            lappend problems "figure file $file.tsv is missing: its step did not run ([dict size $names] rows expected)"
            continue
        }
        dict for {figure spec} $names {
            if {![dict exists $byfile $file $figure]} {
                lappend problems "missing row $figure in $file.tsv"
                continue
            }
            lassign [dict get $byfile $file $figure] - - measured limit verdict detail
            if {![form_ok [dict get $spec form] $measured]} {
                lappend problems "row $figure in $file.tsv: measured \"$measured\" is not [Form_text [dict get $spec form]]"
            }
            set n [dict get $spec count]
            if {$n ne ""} {
                set said [lmap {- c} [regexp -all -inline {\m(\d+) (?:values|points)\M} $detail] {set c}]
                if {$said ne [list $n]} {
                    lappend problems "row $figure in $file.tsv: its detail states [expr {[llength $said] ? [join $said {, }] : {no count of}}] values or points, the inputs give $n"
                }
            }
        }
        if {[dict exists $byfile $file]} {
            foreach figure [dict keys [dict get $byfile $file]] {
                if {![dict exists $names $figure]} {
                    lappend problems "extra row $figure in $file.tsv: not a figure of the run's inputs"
                }
            }
        }
    }
    # the list of misses against the run
    set valid {}
    dict for {figure l} $listed {
        set lm [dict get $l measured]
        set files [expr {[dict exists $where $figure] ? [dict get $where $figure] : {}}]
        set kindok 0
        foreach {file kinds} $forge::checks::listable {
            if {[kind $figure] in $kinds} { set kindok 1 }
        }
        if {!$kindok} {
            lappend problems "listed $figure: its kind \"[kind $figure]\" is not a listable figure kind ([Listable_text]); a gate's figure is never listed"
            continue
        }
        if {[llength $files] == 0} {
            lappend problems "listed $figure is not a row of the run"
            continue
        }
        set bad 0
        foreach file $files {
            if {![listable $file $figure]} {
                lappend problems "listed $figure is a row of the gate file $file.tsv; a gate's row is never listed"
                set bad 1
            }
        }
        if {$bad} continue
        lassign [dict get $byfile [lindex $files 0] $figure] - - measured - verdict
        if {$verdict eq "PASS"} {
            lappend problems "listed $figure passes (measured $measured): take it off the list"
            continue
        }
        if {![same_measured $measured $lm]} {
            lappend problems "listed $figure: the run measured $measured, the list says $lm"
            continue
        }
        lappend valid $figure
    }
    set lines {}
    set failed {}
    set misses {}
    foreach r $rows {
        lassign $r file figure measured limit verdict detail
        if {$verdict eq "FAIL"} {
            if {$figure in $valid} {
                set verdict "MISS (listed)"
                lappend misses $r
            } else {
                lappend failed $r
            }
        }
        lappend lines [format "%-60s %-12s %-10s %-14s %s" $figure $measured $limit $verdict $detail]
    }
    return [dict create lines $lines problems $problems failed $failed misses $misses \
        pass [expr {[llength $problems] == 0 && [llength $failed] == 0}]]
}

proc forge::checks::Form_text {form} {
    return [join [lmap a $form {expr {$a eq "number" ? "a number" : "of the form $a"}}] " or "]
}

proc forge::checks::Listable_text {} {
    variable listable
    set out {}
    dict for {file kinds} $listable { lappend out "$file.tsv: [join $kinds {, }]" }
    return [join $out "; "]
}

package provide forge::checks 0.1

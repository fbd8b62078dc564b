# forge::checks -- the verdicts of the accuracy gates, and the figure rows
# they leave in a run's checks folder.
#
# A figure row: figure measured limit verdict detail, tab-separated, one file
# a step in OUT/checks/<step>.tsv. Verdicts are PASS or FAIL. `forge-inversion
# check` prints every row and fails when a row fails or a figure that the run
# should have produced is missing.

package require forge::cli

namespace eval forge::checks {
    # the figures a full run must produce: figure -> step that writes it
    variable expected [dict create]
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
        foreach v [list $m $r] {
            if {![string is double -strict $v]} {
                forge::cli::fail CHECK ITEM "check item \"$label\": \"$v\" is not a number"
            }
        }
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

# read every step file of a run; an unparsed line is an error
proc forge::checks::load {out} {
    set rows {}
    foreach path [lsort [glob -nocomplain [file join $out checks *.tsv]]] {
        set f [open $path]
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        if {[lindex $lines 0] ne "figure\tmeasured\tlimit\tverdict\tdetail"} {
            forge::cli::fail CHECK FORMAT "$path: line 1 is not the figure header"
        }
        set ln 1
        foreach line [lrange $lines 1 end] {
            incr ln
            set r [split $line \t]
            if {[llength $r] != 5 || [lindex $r 3] ni {PASS FAIL}} {
                forge::cli::fail CHECK FORMAT "$path line $ln: cannot read \"$line\""
            }
            lappend rows [linsert $r 0 [file rootname [file tail $path]]]
        }
    }
    return $rows
}

# verdict OUT EXPECTED -> dict {rows missing failed pass}; EXPECTED lists the
# steps whose files must be there.
proc forge::checks::verdict {out expected} {
    set rows [load $out]
    set have {}
    foreach r $rows { lappend have [lindex $r 0] }
    set missing {}
    foreach step $expected {
        if {$step ni $have} { lappend missing $step }
    }
    set failed {}
    foreach r $rows {
        if {[lindex $r 4] ne "PASS"} { lappend failed $r }
    }
    return [dict create rows $rows missing $missing failed $failed \
        pass [expr {[llength $missing] == 0 && [llength $failed] == 0}]]
}

package provide forge::checks 0.1

# forge::unmet -- the one list of unmet figures.
#
# It holds, each with its measured value and reason:
#  - every row of the specification's scope.tsv that is not built: a row is
#    built when etc/scope-tests.tsv names the tests that show it and every one
#    of them passed in the last test run (build/test-results.tsv);
#  - every figure row of a run that failed (OUT/checks/*.tsv);
#  - every find recorded in etc/finds.tsv (what a helper found in a file it
#    could not change).
# The list is empty only when all of these are clear.

package require forge::cli
package require forge::checks

namespace eval forge::unmet {
    variable top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc forge::unmet::spec_dir {} {
    global env
    variable top
    if {[info exists env(FORGE_SPEC)] && $env(FORGE_SPEC) ne ""} {
        set d $env(FORGE_SPEC)
    } else {
        set d [file join [file dirname $top] shared spec]
    }
    if {![file exists [file join $d scope.tsv]]} {
        forge::cli::fail UNMET INPUT "the specification's scope.tsv is not in \"$d\" (set FORGE_SPEC)"
    }
    return $d
}

# Read a tab-separated file with a header into a list of dicts.
proc forge::unmet::ReadTsv {path {need {}}} {
    if {![file exists $path]} {
        forge::cli::fail UNMET INPUT "\"$path\" is missing"
    }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set head [split [lindex $lines 0] \t]
    foreach n $need {
        if {$n ni $head} {
            forge::cli::fail UNMET INPUT "\"$path\" has no column \"$n\""
        }
    }
    set rows {}
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        if {$line eq ""} continue
        set f [split $line \t]
        if {[llength $f] != [llength $head]} {
            forge::cli::fail UNMET INPUT "\"$path\" line $ln: [llength $f] fields, expected [llength $head]"
        }
        set d [dict create]
        foreach h $head v $f { dict set d $h $v }
        lappend rows $d
    }
    return $rows
}

# list SCOPE MAP RESULTS FINDS ?RUN? ?LISTED? -> rows {id kind measured reason}
# LISTED is etc/listed-misses.tsv: its failed tests are on the list too.
proc forge::unmet::list_rows {scope map results finds {run ""} {listed ""}} {
    set verdict [dict create]
    foreach r [ReadTsv $results {file test verdict}] {
        dict set verdict [dict get $r file]:[dict get $r test] [dict get $r verdict]
    }
    set tests [dict create]
    foreach r [ReadTsv $map {id tests}] {
        dict set tests [dict get $r id] [dict get $r tests]
    }
    set out {}
    foreach r [ReadTsv $scope {id kind item release section}] {
        set id [dict get $r id]
        if {![dict exists $tests $id]} {
            lappend out [list $id [dict get $r kind] "not built" \
                "release [dict get $r release], section [dict get $r section]: [dict get $r item]"]
            continue
        }
        set bad {}
        foreach t [split [dict get $tests $id] ,] {
            set t [string trim $t]
            if {![dict exists $verdict $t]} {
                lappend bad "$t did not run"
            } elseif {[dict get $verdict $t] ne "PASSED"} {
                lappend bad "$t [string tolower [dict get $verdict $t]]"
            }
        }
        if {[llength $bad] > 0} {
            lappend out [list $id [dict get $r kind] "not shown" [join $bad {; }]]
        }
    }
    if {$run ne ""} {
        if {![file isdirectory [file join $run checks]]} {
            forge::cli::fail UNMET INPUT "run folder \"$run\" has no checks"
        }
        foreach r [forge::checks::load $run] {
            lassign $r step figure measured limit v detail
            if {$v ne "PASS"} {
                lappend out [list $figure figure "$measured (limit $limit)" $detail]
            }
        }
    }
    if {$listed ne ""} {
        foreach r [ReadTsv $listed {file test id reason}] {
            set t [dict get $r file]:[dict get $r test]
            if {[dict exists $verdict $t] && [dict get $verdict $t] eq "FAILED"} {
                lappend out [list [dict get $r id] "listed miss" $t [dict get $r reason]]
            }
        }
    }
    foreach r [ReadTsv $finds {id measured reason}] {
        lappend out [list [dict get $r id] find [dict get $r measured] [dict get $r reason]]
    }
    return $out
}

proc forge::unmet::cmd_unmet {argv} {
    variable top
    set o [forge::cli::parse unmet $argv {
        {-out value ""} {-results value ""} {-spec value ""}}]
    set spec [expr {[dict get $o spec] ne "" ? [dict get $o spec] : [spec_dir]}]
    set results [dict get $o results]
    if {$results eq ""} { set results [file join $top build test-results.tsv] }
    set rows [list_rows [file join $spec scope.tsv] [file join $top etc scope-tests.tsv] \
        $results [file join $top etc finds.tsv] [dict get $o out] [file join $top etc listed-misses.tsv]]
    set lines [list "unmet figures: [llength $rows]"]
    foreach r $rows { lappend lines [join $r \t] }
    return [join $lines \n]
}

forge::cli::register unmet \
    "unmet ?-out RUN? ?-results FILE? ?-spec DIR?" \
    "Prints the one list of unmet figures: scope rows not built (or whose\
tests did not pass), figures a run missed, and recorded finds; each with\
its measured value and reason." \
    forge::unmet::cmd_unmet

package provide forge::unmet 0.1

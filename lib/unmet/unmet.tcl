# forge::unmet -- the one list of unmet figures.
#
# One row a fact, in five groups, in this order:
#  not built  every row of the specification's scope.tsv that nothing shows
#             yet: etc/scope-tests.tsv names no test and no figure row for it;
#  missed     every figure row of the runs read (OUT/checks/*.tsv: the main
#             job and the CI sample of characterise, as make test leaves
#             them) that failed and is not a listed miss of its run's list,
#             with its measured value and limit; then
#             every scope row that is mapped but not shown: one of its tests
#             did not pass in the last test run (build/test-results.tsv), or
#             one of the figure rows its figures column names failed (named
#             there, never repeated: each is a row of its own), or there was
#             no run to read its figure rows from;
#  listed     every figure row that failed and stands on its run's list of
#             misses (etc/listed-misses.tsv for the main job,
#             etc/listed-misses-release1-ci.tsv for the CI sample) with the
#             value the run measured, with its limit and reason; then every
#             entry of etc/listed-misses-release1.tsv, the full release-1
#             set that make test does not run, as measured there;
#  find       every find recorded in etc/finds.tsv;
#  error of the map
#             every scope row whose map names a test that has no verdict
#             although its file's verdicts were all read, or a figure pattern
#             that matches no row of the run: the command fails.
# Nothing is ever dropped: the list is empty only when all of these are
# clear. `forge-inversion unmet` prints it as a table (a count per group at
# the top) and writes the same rows as TSV with -tsv FILE.

package require forge::cli
package require forge::checks

namespace eval forge::unmet {
    variable top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # the groups in the order of the list: name, plural label, title
    variable groups {
        {{not built} {not built} {scope rows that no test shows yet}}
        {missed missed {figure rows that missed their limit, then scope rows whose tests or figure rows did not pass}}
        {listed listed {figure rows that miss and stand on their run's list of misses (etc/listed-misses*.tsv) with the run's measured value; then the full release-1 set's, as it measured them}}
        {find finds {finds recorded in etc/finds.tsv: what was measured and why it stands}}
        {{error of the map} {errors of the map} {scope rows whose map (etc/scope-tests.tsv) names a test or figure rows that do not exist}}
    }
    variable tsv_header "group\tid\tkind\tmeasured\tlimit\tlacking"
    # the run folders make test leaves in $FORGE_BUILD, and what each is
    # the run folders make test leaves in $FORGE_BUILD, what each is, and
    # its list of misses (below the project's folder)
    variable runs_of_make_test {
        run {the main job of make test (flow.test)} etc/listed-misses.tsv
        release1 {the CI sample of characterise (release1.test)} etc/listed-misses-release1-ci.tsv
    }
    # lists of misses of runs make test does not make, and what each run is:
    # their entries stand on the list as measured there
    variable standing_lists {
        etc/listed-misses-release1.tsv {the full release-1 set, run outside CI (README)}
    }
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

# the build folder: $FORGE_BUILD, else build/ of the project (as
# tools/test.sh and tests/all.tcl have it)
proc forge::unmet::build_dir {} {
    global env
    variable top
    if {[info exists env(FORGE_BUILD)] && $env(FORGE_BUILD) ne ""} {
        return [file normalize $env(FORGE_BUILD)]
    }
    return [file join $top build]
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

# the results of a test run: a missing file says which command makes it
proc forge::unmet::ReadResults {path need} {
    if {![file exists $path]} {
        forge::cli::fail UNMET RESULTS "no test results: \"$path\" is missing; `make test`\
            (tools/test.sh) writes them (test-results.tsv and test-files.tsv in\
            \$FORGE_BUILD, else build/), then `forge-inversion unmet` lists what is unmet"
    }
    return [ReadTsv $path $need]
}

# Not_listed LISTED FILE FIGURE MEASURED -> "" when the failed row FIGURE of
# figure file FILE is a valid listed miss (listable, listed with the value
# the run measured), else why it is not (empty LISTED entry: "-")
proc forge::unmet::Not_listed {lst file figure measured} {
    if {![dict exists $lst $figure]} { return - }
    if {![forge::checks::listable $file $figure]} {
        return "it stands on the list of misses, but a row of $file.tsv is a gate's and is never listed"
    }
    set lm [dict get $lst $figure measured]
    if {![forge::checks::same_measured $measured $lm]} {
        return "the list of misses says $lm, the run measured $measured: not a listed miss"
    }
    return ""
}

# list_rows SCOPE MAP RESULTS FILES FINDS ?RUNS? ?LISTED? -> rows {group id
# kind measured limit lacking}, in the order of the list (the groups of
# forge::unmet::groups). RESULTS: per-test verdicts (file, test, verdict);
# FILES: the test files run (file, total, read, status: READ when every
# per-test verdict was read); RUNS: run folders whose figure rows are judged
# (a row that two runs hold with the same value and verdict counts once);
# LISTED: etc/listed-misses.tsv. STANDING: {FILE WHAT} pairs: lists of
# misses of runs that make test does not make (the full release-1 set); each
# entry stands under listed, its reason naming WHAT, unless a run read here
# holds the same row with the same value.
proc forge::unmet::list_rows {scope map results files finds {run ""} {listed ""} {standing {}}} {
    set verdict [dict create]
    foreach r [ReadResults $results {file test verdict}] {
        dict set verdict [dict get $r file]:[dict get $r test] [dict get $r verdict]
    }
    set status [dict create]
    foreach r [ReadResults $files {file total read status}] {
        dict set status [dict get $r file] [dict get $r status]
    }
    set tests [dict create]
    foreach r [ReadTsv $map {id tests figures}] {
        dict set tests [dict get $r id] [list [dict get $r tests] [dict get $r figures]]
    }
    # every run's rows, each judged against its own list of misses (LISTED:
    # one file for every run, or one a run); a row two runs hold alike once
    set figrows {}
    set figlst {}
    set ri 0
    foreach rd $run {
        set lf [expr {[llength $listed] > 1 ? [lindex $listed $ri] : [lindex $listed 0]}]
        incr ri
        if {![file isdirectory [file join $rd checks]]} {
            forge::cli::fail UNMET INPUT "run folder \"$rd\" has no checks"
        }
        set lst [expr {$lf eq "" ? [dict create] : [forge::checks::read_listed $lf]}]
        foreach x [forge::checks::load $rd] {
            if {[lsearch -exact $figrows $x] < 0} {
                lappend figrows $x
                lappend figlst $lst
            }
        }
    }
    # the failed figure rows: {figure measured} -> group
    set figgroup [dict create]
    set g_missed {}
    set g_listed {}
    foreach r $figrows lst $figlst {
        lassign $r step figure measured limit v detail
        if {$v eq "PASS"} continue
        set why [Not_listed $lst $step $figure $measured]
        if {$why eq ""} {
            dict set figgroup [list $figure $measured] listed
            lappend g_listed [list listed $figure "figure row" $measured $limit \
                [dict get $lst $figure reason]]
        } else {
            dict set figgroup [list $figure $measured] missed
            set text "missed its limit: $detail"
            if {$why ne "-"} { append text " ($why)" }
            lappend g_missed [list missed $figure "figure row" $measured $limit $text]
        }
    }
    set g_notbuilt {}
    set g_scope {}
    set g_maperr {}
    foreach r [ReadTsv $scope {id kind item release section}] {
        set id [dict get $r id]
        set kind [dict get $r kind]
        set what "[dict get $r item] (release [dict get $r release], section [dict get $r section])"
        if {![dict exists $tests $id]} {
            lappend g_notbuilt [list {not built} $id $kind - - "no test shows it: $what"]
            continue
        }
        lassign [dict get $tests $id] tlist patterns
        if {[string trim $tlist] eq "" && [string trim $patterns] eq ""} {
            lappend g_notbuilt [list {not built} $id $kind - - \
                "the map names no test and no figure row for it: $what"]
            continue
        }
        set bad {}
        set maperr {}
        # tests that did not pass, grouped by what happened and their file
        set said [dict create]
        foreach t [split $tlist ,] {
            set t [string trim $t]
            if {$t eq ""} continue
            lassign [split $t :] file name
            if {[dict exists $verdict $t]} {
                set v [dict get $verdict $t]
                if {$v eq "FAILED"} {
                    dict lappend said [list $file failed] $name
                } elseif {$v eq "SKIPPED"} {
                    dict lappend said [list $file "were skipped"] $name
                } elseif {$v ne "PASSED"} {
                    dict lappend said [list $file "did not pass ([string tolower $v])"] $name
                }
            } elseif {![dict exists $status $file]} {
                dict lappend said [list $file "did not run: $file was not among the test files run"] $name
            } elseif {[dict get $status $file] eq "READ"} {
                lappend maperr "$t has no verdict: $file ran and all its verdicts were read, so it has no such test"
            } else {
                dict lappend said [list $file "have no verdict: the per-test verdicts of $file could not be read ([string tolower [dict get $status $file]])"] $name
            }
        }
        dict for {k names} $said {
            lassign $k file what
            set n [llength $names]
            if {$n == 1} {
                set what [string map {"were skipped" "was skipped" "have no verdict" "has no verdict"} $what]
            }
            lappend bad "its [expr {$n == 1 ? "test" : "tests"}] [join $names {, }] ($file) $what"
        }
        set missed {}
        set lmissed {}
        set unread {}
        foreach pat [split $patterns ,] {
            set pat [string trim $pat]
            if {$pat eq ""} continue
            if {$run eq ""} {
                lappend unread $pat
                continue
            }
            set m [lmap x $figrows {expr {[string match $pat [lindex $x 1]] ? $x : [continue]}}]
            if {[llength $m] == 0} {
                lappend maperr "figure pattern $pat matches no figure row of the run"
                continue
            }
            foreach x $m {
                set fig [lindex $x 1]
                if {[lindex $x 4] eq "PASS" || $fig in $missed || $fig in $lmissed} continue
                if {[dict get $figgroup [list $fig [lindex $x 2]]] eq "listed"} {
                    lappend lmissed $fig
                } else {
                    lappend missed $fig
                }
            }
        }
        if {[llength $unread] > 0} {
            lappend bad "its figure rows [join $unread {, }] were not read: no run\
                (`make test` makes one in \$FORGE_BUILD/run; or give -out RUN)"
        }
        if {[llength $missed] > 0} {
            lappend bad "its figure rows missed (each a row above): [join $missed {, }]"
        }
        if {[llength $lmissed] > 0} {
            lappend bad "its figure rows are listed misses (each a row below): [join $lmissed {, }]"
        }
        if {[llength $maperr] > 0} {
            lappend g_maperr [list {error of the map} $id $kind - - [join $maperr {; }]]
        } elseif {[llength $bad] > 0} {
            lappend g_scope [list missed $id $kind - - [join $bad {; }]]
        }
    }
    foreach {sf what} $standing {
        dict for {figure l} [forge::checks::read_listed $sf] {
            set m [dict get $l measured]
            if {[lsearch -exact [lmap x $g_listed {list [lindex $x 1] [lindex $x 3]}] [list $figure $m]] >= 0} continue
            lappend g_listed [list listed $figure "figure row" $m - \
                "of $what ([file tail $sf]), not a run of make test: [dict get $l reason]"]
        }
    }
    set g_finds {}
    foreach r [ReadTsv $finds {id measured reason}] {
        lappend g_finds [list find [dict get $r id] find [dict get $r measured] - [dict get $r reason]]
    }
    return [concat $g_notbuilt $g_missed $g_scope $g_listed $g_finds $g_maperr]
}

# counts ROWS -> dict group -> number of rows, every group named
proc forge::unmet::counts {rows} {
    variable groups
    set n [dict create]
    foreach g $groups { dict set n [lindex $g 0] 0 }
    foreach r $rows {
        set g [lindex $r 0]
        if {![dict exists $n $g]} {
            forge::cli::fail UNMET GROUP "row \"[lindex $r 1]\" has group \"$g\"; expected one of [join [dict keys $n] {, }]"
        }
        dict incr n $g
    }
    return $n
}

# the count line: "unmet figures: T (not built: N, missed: N, listed: N,
# finds: N)", errors of the map added when there are any
proc forge::unmet::Count_line {rows} {
    variable groups
    set n [counts $rows]
    set parts {}
    foreach g $groups {
        lassign $g name label
        if {$name eq "error of the map" && [dict get $n $name] == 0} continue
        lappend parts "$label: [dict get $n $name]"
    }
    return "unmet figures: [llength $rows] ([join $parts {, }])"
}

# table ROWS SOURCES -> the list as a table: the count line, the sources
# read (lines of SOURCES), then each group with its title and its rows in
# fixed-width columns ID, KIND, MEASURED, LIMIT and the text of what is
# lacking on one line after them. A measured value or limit too long for its
# column stands at the head of the text.
proc forge::unmet::table {rows {sources {}}} {
    variable groups
    set cap [dict create id 72 kind 16 measured 14 limit 12]
    set w [dict create id 2 kind 4 measured 8 limit 5]
    foreach r $rows {
        foreach {col i} {id 1 kind 2 measured 3 limit 4} {
            set l [string length [lindex $r $i]]
            if {$l <= [dict get $cap $col] && $l > [dict get $w $col]} { dict set w $col $l }
        }
    }
    set fmt "  %-[dict get $w id]s  %-[dict get $w kind]s  %-[dict get $w measured]s  %-[dict get $w limit]s  %s"
    set out [list [Count_line $rows]]
    lappend out {*}$sources
    set n [counts $rows]
    foreach g $groups {
        lassign $g name label title
        if {$name eq "error of the map" && [dict get $n $name] == 0} continue
        lappend out "" "$label: [dict get $n $name] -- $title"
        if {[dict get $n $name] == 0} {
            lappend out "  (none)"
            continue
        }
        lappend out [string trimright [format $fmt ID KIND MEASURED LIMIT "WHAT IS LACKING, OR WHY IT STANDS"]]
        foreach r $rows {
            lassign $r group id kind measured limit text
            if {$group ne $name} continue
            set head {}
            if {[string length $measured] > [dict get $cap measured]} {
                lappend head "measured: $measured"
                set measured "(see text)"
            }
            if {[string length $limit] > [dict get $cap limit]} {
                lappend head "limit: $limit"
                set limit "(see text)"
            }
            if {[llength $head] > 0} { set text "[join $head {; }]; $text" }
            lappend out [string trimright [format $fmt $id $kind $measured $limit $text]]
        }
    }
    return [join $out \n]
}

# tsv ROWS -> the rows as TSV with the header group, id, kind, measured,
# limit, lacking (tabs and newlines in a field become spaces)
proc forge::unmet::tsv {rows} {
    variable tsv_header
    set out [list $tsv_header]
    foreach r $rows {
        lappend out [join [lmap x $r {string map {\t " " \n " "} $x}] \t]
    }
    return [join $out \n]\n
}

proc forge::unmet::cmd_unmet {argv} {
    variable top
    variable runs_of_make_test
    variable standing_lists
    set o [forge::cli::parse unmet $argv {
        {-out path ""} {-results path ""} {-spec path ""} {-map path ""}
        {-listed path ""} {-finds path ""} {-tsv path ""} {-standing path ""}}]
    set spec [expr {[dict get $o spec] ne "" ? [dict get $o spec] : [spec_dir]}]
    set build [build_dir]
    set results [dict get $o results]
    if {$results eq ""} { set results [file join $build test-results.tsv] }
    set map [dict get $o map]
    if {$map eq ""} { set map [file join $top etc scope-tests.tsv] }
    set listed [dict get $o listed]
    if {$listed eq ""} { set listed [file join $top etc listed-misses.tsv] }
    set finds [dict get $o finds]
    if {$finds eq ""} { set finds [file join $top etc finds.tsv] }
    set files [file join [file dirname $results] test-files.tsv]
    # the runs: -out (with -listed, else etc/listed-misses.tsv), else those
    # of make test in $FORGE_BUILD that have checks, each with its list of
    # misses: run (the main job) and release1 (the CI sample of characterise)
    set run {}
    set runsaid {}
    if {[dict get $o out] ne ""} {
        set run [list [dict get $o out]]
        set runsaid [list "given by -out"]
    } else {
        set lists {}
        foreach {name said lf} $runs_of_make_test {
            if {[file isdirectory [file join $build $name checks]]} {
                lappend run [file join $build $name]
                lappend runsaid "$said, in \$FORGE_BUILD"
                lappend lists [expr {[dict get $o listed] ne "" ? [dict get $o listed] : [file join $top $lf]}]
            }
        }
        if {[llength $lists] > 0} { set listed $lists }
    }
    set standing {}
    if {[dict get $o standing] ne ""} {
        set standing [list [dict get $o standing] "the run whose list -standing names"]
    } else {
        foreach {lf what} $standing_lists { lappend standing [file join $top $lf] $what }
    }
    set rows [list_rows [file join $spec scope.tsv] $map $results $files $finds $run $listed $standing]
    set nv [llength [ReadTsv $results]]
    set nf [llength [ReadTsv $files]]
    set sources [list "test results: $results ($nv [expr {$nv == 1 ? "verdict" : "verdicts"}]\
        of $nf test [expr {$nf == 1 ? "file" : "files"}], written\
        [clock format [file mtime $results] -format {%Y-%m-%d %H:%M:%S}])"]
    set ri 0
    foreach rd $run said $runsaid {
        set nfig [llength [forge::checks::load $rd]]
        set lf [expr {[llength $listed] > 1 ? [lindex $listed $ri] : [lindex $listed 0]}]
        incr ri
        lappend sources "run: $rd ($said: $nfig figure rows in its checks/; misses listed in [file tail $lf])"
    }
    foreach {sf what} $standing {
        lappend sources "listed misses of $what: [file tail $sf] ([dict size [forge::checks::read_listed $sf]] rows)"
    }
    if {[llength $run] == 0} {
        lappend sources "run: none ([file join $build run checks] is missing; `make test` makes it, or give -out RUN)"
    }
    set text [table $rows $sources]
    if {[dict get $o tsv] ne ""} {
        forge::cli::write_file [dict get $o tsv] [tsv $rows]
    }
    set maperr [dict get [counts $rows] {error of the map}]
    if {$maperr > 0} {
        # the list on stdout as always; the error is one line of its own
        puts $text
        flush stdout
        return -code error -errorcode {FORGE UNMET MAP} "unmet: $maperr error(s) of the map (etc/scope-tests.tsv)"
    }
    return $text
}

forge::cli::register unmet \
    "unmet ?-out RUN? ?-results FILE? ?-spec DIR? ?-map FILE? ?-listed FILE? ?-finds FILE? ?-standing FILE? ?-tsv FILE?" \
    "Prints the one list of unmet figures, one row a fact, a count per group\
at the top: scope rows not built (no test shows them), figure rows missed\
with their measured value and limit and the scope rows whose tests or\
figure rows did not pass (naming those rows), listed misses with the run's\
measured value and reason, and recorded finds. It reads the test run in\
\$FORGE_BUILD (else build/): FILE of -results (default test-results.tsv\
there) is the per-test verdicts, test-files.tsv beside it names the files\
run; and the run RUN of -out (judged with -listed), else the runs of make\
test in \$FORGE_BUILD that have checks: run (the main job, with\
etc/listed-misses.tsv) and release1 (the CI sample of characterise, with\
etc/listed-misses-release1-ci.tsv); it says which it read. The entries of\
etc/listed-misses-release1.tsv (the full release-1 set, run outside CI;\
-standing FILE names another list) stand under listed as measured there. No test results is an error that\
names `make test`. -tsv FILE writes the same rows as TSV (group, id, kind,\
measured, limit, lacking). Fails, after the list, when the map\
(etc/scope-tests.tsv, or -map FILE) names a test that has no verdict in a\
file whose verdicts were all read, or a figure pattern that matches no row\
of the run: an error of the map." \
    forge::unmet::cmd_unmet

package provide forge::unmet 0.1

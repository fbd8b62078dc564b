package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::unmet
package require forge::checks

set tmp [::tcltest::temporaryDirectory]
proc tsvfile {name lines} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts $f [join $lines \n]; close $f
    return $p
}
set scope [tsvfile scope.tsv [list "id\tkind\titem\trelease\tsection" \
    "a:1\tfigure\tfigure a\t1\t5.1" "b:2\tfigure\tfigure b\t1\t5.2" \
    "c:3\tformat\tformat c\t2\t3.1" "d:4\tfault\tfault d\t1\t8"]]
set map [tsvfile map.tsv [list "id\ttests\tfigures" "a:1\tx.test:x-1\t" "b:2\tx.test:x-2, y.test:y-1\t" "d:4\tz.test:z-1\t"]]
set results [tsvfile results.tsv [list "file\ttest\tverdict" "x.test\tx-1\tPASSED" \
    "x.test\tx-2\tPASSED" "y.test\ty-1\tFAILED"]]
set files [tsvfile files.tsv [list "file\ttotal\tread\tstatus" "x.test\t2\t2\tREAD" "y.test\t1\t1\tREAD"]]
set finds [tsvfile finds.tsv [list "id\tmeasured\treason" "find:lib/x.tcl\t3 ps\tfound in a file that could not be changed"]]
set empty [tsvfile nofinds.tsv [list "id\tmeasured\treason"]]
set nolist [tsvfile nolist.tsv [list "figure\tmeasured\treason"]]

# a row as {group id kind} / its text
proc gik {rows} { lmap r $rows {lrange $r 0 2} }
proc row_of {rows id} { lsearch -inline -index 1 $rows $id }

test unmet-1.1 {a row shown by passing tests is off the list; others are on it, not built first} -body {
    gik [forge::unmet::list_rows $scope $map $results $files $empty]
} -result {{{not built} c:3 format} {missed b:2 figure} {missed d:4 fault}}
test unmet-1.2 {a failed test is named; a test of a file that was not run did not run} -body {
    set rows [forge::unmet::list_rows $scope $map $results $files $empty]
    list [lindex [row_of $rows b:2] 5] [lindex [row_of $rows d:4] 5] [lindex [row_of $rows c:3] 5]
} -result {{its test y-1 (y.test) failed} {its test z-1 (z.test) did not run: z.test was not among the test files run} {no test shows it: format c (release 2, section 3.1)}}
test unmet-1.3 {finds are on the list with their measured value} -body {
    lindex [forge::unmet::list_rows $scope $map $results $files $finds] end
} -result {find find:lib/x.tcl find {3 ps} - {found in a file that could not be changed}}
test unmet-1.4 {a failed figure of a run is on the list with its measured value and limit} -body {
    set run [file join $tmp run14]
    forge::checks::write $run step [list [forge::checks::row fig:x 0.31 0.25 0 "median of 4"] \
        [forge::checks::row fig:y 0.01 0.25 1 ok]]
    set rows [forge::unmet::list_rows $scope $map $results $files $empty $run]
    list [row_of $rows fig:x] [row_of $rows fig:y]
} -result {{missed fig:x {figure row} 0.31 0.25 {missed its limit: median of 4}} {}}
test unmet-1.5 {the list is empty only when everything is shown and passed} -body {
    set all [tsvfile all.tsv [list "file\ttest\tverdict" "x.test\tx-1\tPASSED" "x.test\tx-2\tPASSED" \
        "y.test\ty-1\tPASSED" "z.test\tz-1\tPASSED"]]
    set m2 [tsvfile map2.tsv [list "id\ttests\tfigures" "a:1\tx.test:x-1\t" "b:2\tx.test:x-2, y.test:y-1\t" \
        "c:3\tx.test:x-1\t" "d:4\tz.test:z-1\t"]]
    llength [forge::unmet::list_rows $scope $m2 $all $files $empty]
} -result 0
test unmet-1.6 {a missing results file fails, never an empty list, and names the command that makes it} -body {
    list [catch {forge::unmet::list_rows $scope $map [file join $tmp none.tsv] $files $empty} msg o] \
        [dict get $o -errorcode] $msg
} -match glob -result {1 {FORGE UNMET RESULTS} {no test results: "*none.tsv" is missing; `make test` (tools/test.sh) writes them*}}
test unmet-1.6b {a missing list of test files fails, never an empty list} -body {
    forge::unmet::list_rows $scope $map $results [file join $tmp nofiles.tsv] $empty
} -returnCodes error -match glob -result {no test results: "*nofiles.tsv" is missing; `make test`*}
test unmet-1.7 {a garbled map line fails naming the line} -body {
    set bad [tsvfile bad.tsv [list "id\ttests\tfigures" "a:1"]]
    forge::unmet::list_rows $scope $bad $results $files $empty
} -returnCodes error -match glob -result {"*bad.tsv" line 2: 1 fields, expected 3}
test unmet-1.7b {a map without the figures column fails} -body {
    set bad [tsvfile bad2.tsv [list "id\ttests" "a:1\tx.test:x-1"]]
    forge::unmet::list_rows $scope $bad $results $files $empty
} -returnCodes error -match glob -result {"*bad2.tsv" has no column "figures"}
test unmet-1.8 {a run folder without checks fails} -body {
    forge::unmet::list_rows $scope $map $results $files $empty [file join $tmp norun]
} -returnCodes error -match glob -result {run folder "*norun" has no checks}

# the run of 1.9-1.13: a gate row g:a and fit rows, two failing
set run19 [file join $tmp run19]
forge::checks::write $run19 g [list [forge::checks::row g:a 0.5 1 1 ok]]
forge::checks::write $run19 fit [list [forge::checks::row fit_id:m:l1 0.12 0.1 0 "worst at IC 3"] \
    [forge::checks::row lambda_c:m:l1 none "a value" 0 "needs k2"] \
    [forge::checks::row weak_gmid:m:l1 0.01 0.05 1 ok]]
set lst19 [tsvfile listed19.tsv [list "figure\tmeasured\treason" "fit_id:m:l1\t0.12\tone n and VT0 a length" \
    "lambda_c:m:l1\tnone\tk2 unknown"]]
set map19 [tsvfile map19.tsv [list "id\ttests\tfigures" "a:1\tx.test:x-1\tg:*" "b:2\tx.test:x-2\t*:m:l1" \
    "c:3\tx.test:x-1\tfit_id:*" "d:4\tx.test:x-1\tweak_gmid:*"]]
test unmet-1.9 {a listed figure row is on the list as a listed miss with its measured value, limit and reason} -body {
    lrange [forge::unmet::list_rows $scope $map19 $results $files $empty $run19 $lst19] end-1 end
} -result {{listed fit_id:m:l1 {figure row} 0.12 0.1 {one n and VT0 a length}} {listed lambda_c:m:l1 {figure row} none {a value} {k2 unknown}}}
test unmet-1.10 {a scope row shown by passing tests stays on the list while one of its figure rows is listed, naming them without their values} -body {
    lrange [forge::unmet::list_rows $scope $map19 $results $files $empty $run19 $lst19] 0 1
} -result {{missed b:2 figure - - {its figure rows are listed misses (each a row below): fit_id:m:l1, lambda_c:m:l1}} {missed c:3 format - - {its figure rows are listed misses (each a row below): fit_id:m:l1}}}
test unmet-1.11 {a figure row that fails unlisted, or listed with another value, is a figure miss, not a listed one; the list's value is said} -body {
    set l [tsvfile listed111.tsv [list "figure\tmeasured\treason" "fit_id:m:l1\t0.13\tstale"]]
    set rows [forge::unmet::list_rows $scope $map19 $results $files $empty $run19 $l]
    list [gik [lrange $rows 0 1]] [lindex $rows 0 5] [lindex [row_of $rows b:2] 5]
} -result {{{missed fit_id:m:l1 {figure row}} {missed lambda_c:m:l1 {figure row}}} {missed its limit: worst at IC 3 (the list of misses says 0.13, the run measured 0.12: not a listed miss)} {its figure rows missed (each a row above): fit_id:m:l1, lambda_c:m:l1}}
test unmet-1.12 {a scope row whose figure rows all pass and whose tests pass is off the list} -body {
    lmap r [forge::unmet::list_rows $scope $map19 $results $files $empty $run19 $lst19] {lindex $r 1}
} -result {b:2 c:3 fit_id:m:l1 lambda_c:m:l1}
test unmet-1.13 {a scope row with figure rows and no run given stays on the list} -body {
    lindex [forge::unmet::list_rows $scope $map19 $results $files $empty "" $lst19] 0
} -result {missed a:1 figure - - {its figure rows g:* were not read: no run (`make test` makes one in $FORGE_BUILD/run; or give -out RUN)}}

# FORGE_BUILD and FORGE_SPEC as they were before a test set them
set saved_env [dict create]
foreach v {FORGE_BUILD FORGE_SPEC} {
    if {[info exists env($v)]} { dict set saved_env $v $env($v) }
}
proc restore_env {} {
    foreach v {FORGE_BUILD FORGE_SPEC} {
        if {[dict exists $::saved_env $v]} {
            set ::env($v) [dict get $::saved_env $v]
        } else {
            unset -nocomplain ::env($v)
        }
    }
}
# errors of the map (finding 9)
test unmet-3.1 {a map naming a test its file does not have, the file's verdicts all read, is an error of the map} -body {
    set m [tsvfile map31.tsv [list "id\ttests\tfigures" "a:1\tx.test:x-1, x.test:x-9\t"]]
    row_of [forge::unmet::list_rows $scope $m $results $files $empty] a:1
} -result {{error of the map} a:1 figure - - {x.test:x-9 has no verdict: x.test ran and all its verdicts were read, so it has no such test}}
test unmet-3.2 {a test with no verdict in a file whose verdicts could not be read is said so, not an error of the map} -body {
    set m [tsvfile map32.tsv [list "id\ttests\tfigures" "a:1\tw.test:w-1\t"]]
    set fl [tsvfile files32.tsv [list "file\ttotal\tread\tstatus" "x.test\t2\t2\tREAD" "w.test\t68\t0\tUNREAD"]]
    row_of [forge::unmet::list_rows $scope $m $results $fl $empty] a:1
} -result {missed a:1 figure - - {its test w-1 (w.test) has no verdict: the per-test verdicts of w.test could not be read (unread)}}
test unmet-3.3 {a figure pattern that matches no row of the run is an error of the map} -body {
    set m [tsvfile map33.tsv [list "id\ttests\tfigures" "a:1\tx.test:x-1\tfit_id:m:l1, nofig:*"]]
    row_of [forge::unmet::list_rows $scope $m $results $files $empty $run19 $lst19] a:1
} -result {{error of the map} a:1 figure - - {figure pattern nofig:* matches no figure row of the run}}
test unmet-3.4 {the command prints the list on stdout and fails with FORGE UNMET MAP and a one-line message on an error of the map; the TSV holds the row} -body {
    set m [tsvfile map34.tsv [list "id\ttests\tfigures" "figure:paper-cs-example\tfit.test:fit-99.1\t"]]
    set r [tsvfile results34.tsv [list "file\ttest\tverdict" "fit.test\tfit-9.1\tPASSED"]]
    tsvfile test-files.tsv [list "file\ttotal\tread\tstatus" "fit.test\t1\t1\tREAD"]
    set t [file join $tmp unmet34.tsv]
    # a build folder without a run: the list reads no run
    file mkdir [file join $tmp build34]
    set env(FORGE_BUILD) [file join $tmp build34]
    set rc [catch {forge::unmet::cmd_unmet [list -map $m -results $r -tsv $t]} msg o]
    restore_env
    set f [open $t]; set rows [split [string trim [read $f]] \n]; close $f
    list $rc [dict get $o -errorcode] [lsearch -inline $rows "error of the map\t*"] $msg
} -cleanup restore_env -match glob -output "unmet figures: *, errors of the map: 1)\n*" -result {1 {FORGE UNMET MAP} {error of the map	figure:paper-cs-example	figure	-	-	fit.test:fit-99.1 has no verdict: fit.test ran and all its verdicts were read, so it has no such test} {unmet: 1 error(s) of the map (etc/scope-tests.tsv)}}

# The list as a table (issue 6, finding 7), on the case tests/cases/unmet
# (its README says what it holds): not built 3, missed 4, listed 2, finds 1.
set case [file join $top tests cases unmet]
# unmet_case ?ARGS? -> {status text} of cmd_unmet on the case: its scope,
# map, listed misses and finds; FORGE_BUILD its forge_build folder
proc unmet_case {args} {
    set ::env(FORGE_BUILD) [file join $::case forge_build]
    set ::env(FORGE_SPEC) $::case
    set rc [catch {forge::unmet::cmd_unmet [concat [list \
        -map [file join $::case scope-tests.tsv] -listed [file join $::case listed-misses.tsv] \
        -finds [file join $::case finds.tsv] -standing [file join $::case listed-misses-release1.tsv]] $args]} text]
    restore_env
    list $rc $text
}
proc readfile {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}
# the rows of a list's TSV, each split at its tabs, header first
proc tsvrows {path} {
    lmap l [split [string trimright [readfile $path] \n] \n] {split $l \t}
}
# the printed lines that are rows of a group (not the counts, sources,
# titles or column headings)
proc printed_rows {text} {
    lmap l [split $text \n] {
        expr {[string match "  *" $l] && ![string match "  ID *" $l] && $l ne "  (none)" ? $l : [continue]}
    }
}

test unmet-4.1 {a count per group at the top, and the total, on unequal groups} -body {
    lassign [unmet_case] rc text
    list $rc [lindex [split $text \n] 0]
} -result {0 {unmet figures: 10 (not built: 3, missed: 4, listed: 2, finds: 1)}}
test unmet-4.2 {one row a fact, grouped in order: not built, missed (figure rows, then scope rows), listed, finds} -body {
    set t [file join $tmp unmet42.tsv]
    unmet_case -tsv $t
    lmap r [lrange [tsvrows $t] 1 end] {lrange $r 0 1}
} -result {{{not built} corner:tt:100} {{not built} corner:ss:-40} {{not built} arc:cell_b:CLK->Q} {missed table-vs-bsim4:id:dev_a:w1:tt:25} {missed table:dev_a:w1} {missed fit:dev_a:l1} {missed corner:tt:25} {listed fit_id:dev_a:l1:tt:25} {listed lambda_c:dev_a:l1:tt:25} {find find:deck:stops}}
test unmet-4.3 {a figure row that misses, named by two scope rows, stands once with its value; the scope rows name it without the value} -body {
    set t [file join $tmp unmet43.tsv]
    lassign [unmet_case -tsv $t] rc text
    set fig table-vs-bsim4:id:dev_a:w1:tt:25
    set rows [lrange [tsvrows $t] 1 end]
    list [llength [lsearch -all -index 1 $rows $fig]] \
        [llength [lsearch -all [printed_rows $text] "  $fig *"]] \
        [lrange [lsearch -inline -index 1 $rows $fig] 3 4] \
        [llength [lsearch -all -regexp [printed_rows $text] {\m1\.7\M}]] \
        [lindex [lsearch -inline -index 1 $rows table:dev_a:w1] 5] \
        [lindex [lsearch -inline -index 1 $rows corner:tt:25] 5]
} -result {1 1 {1.7 1} 1 {its figure rows missed (each a row above): table-vs-bsim4:id:dev_a:w1:tt:25} {its figure rows missed (each a row above): table-vs-bsim4:id:dev_a:w1:tt:25; its figure rows are listed misses (each a row below): fit_id:dev_a:l1:tt:25, lambda_c:dev_a:l1:tt:25}}
test unmet-4.4 {plain words: what is lacking, never "not shown"} -body {
    set t [file join $tmp unmet44.tsv]
    lassign [unmet_case -tsv $t] rc text
    set rows [lrange [tsvrows $t] 1 end]
    list [string first "not shown" $text] \
        [lindex [lsearch -inline -index 1 $rows corner:tt:100] 5] \
        [lindex [lsearch -inline -index 1 $rows fit:dev_a:l1] 5] \
        [lindex [lsearch -inline -index 1 $rows table-vs-bsim4:id:dev_a:w1:tt:25] 5]
} -result {-1 {no test shows it: device tables and fits at tt, 100 C (release 1, section 10)} {its test t-3 (t.test) failed; its figure rows are listed misses (each a row below): fit_id:dev_a:l1:tt:25, lambda_c:dev_a:l1:tt:25} {missed its limit: worst err/bound at Vgs 0.9 V, Vds 0.1 V; 40 points}}
test unmet-4.5 {columns aligned: every row's kind, measured value, limit and text start where the headings do} -body {
    set t [file join $tmp unmet45.tsv]
    lassign [unmet_case -tsv $t] rc text
    set head [lsearch -inline [split $text \n] "  ID *"]
    set at [lmap h {KIND MEASURED LIMIT WHAT} {string first $h $head}]
    set bad {}
    set n 0
    foreach line [printed_rows $text] r [lrange [tsvrows $t] 1 end] {
        incr n
        lassign $r - id kind measured limit lacking
        if {[string length $measured] > 14} {
            set lacking "measured: $measured; $lacking"
            set measured "(see text)"
        }
        foreach col $at v [list $kind $measured $limit $lacking] {
            if {[string range $line $col [expr {$col + [string length $v] - 1}]] ne $v
                || [string index $line $col-1] ne " "} {
                lappend bad "$id: \"$v\" not at $col"
            }
        }
    }
    list $n $at $bad
} -result {10 {36 50 64 73} {}}
test unmet-4.6 {-tsv writes the same rows as printed, with a header} -body {
    set t [file join $tmp unmet46.tsv]
    lassign [unmet_case -tsv $t] rc text
    set rows [tsvrows $t]
    set printed [lmap l [printed_rows $text] {lindex [regexp -inline {^  (\S+)} $l] 1}]
    list [lindex $rows 0] [expr {[lmap r [lrange $rows 1 end] {lindex $r 1}] eq $printed}] [llength $printed]
} -result {{group id kind measured limit lacking} 1 10}
# unmet_map ?ARGS? -> {status text} of cmd_unmet with the case's scope and
# map only (the project's listed misses and finds), FORGE_BUILD the case's
proc unmet_map {args} {
    set ::env(FORGE_BUILD) [file join $::case forge_build]
    set ::env(FORGE_SPEC) $::case
    set rc [catch {forge::unmet::cmd_unmet [concat [list -map [file join $::case scope-tests.tsv]] $args]} text]
    restore_env
    list $rc $text
}
test unmet-4.7 {without -out, the run in $FORGE_BUILD/run (as make test has it) is read and named: the same list as with -out} -body {
    lassign [unmet_map] rc1 text1
    lassign [unmet_map -out [file join $case forge_build run]] rc2 text2
    list $rc1 $rc2 [lindex [split $text1 \n] 2] \
        [expr {[lreplace [split $text1 \n] 2 2] eq [lreplace [split $text2 \n] 2 2]}] \
        [llength [lsearch -all [split $text1 \n] "  table-vs-bsim4:id:dev_a:w1:tt:25 *"]]
} -result [list 0 0 "run: [file join $case forge_build run] (the main job of make test (flow.test), in \$FORGE_BUILD: 5 figure rows in its checks/; misses listed in listed-misses.tsv)" 1 1]
test unmet-4.8 {without -results, the test results in $FORGE_BUILD are read and named} -body {
    lassign [unmet_map] rc text
    list $rc [string match "test results: [file join $case forge_build test-results.tsv] (3 verdicts of 1 test file, written *)" \
        [lindex [split $text \n] 1]]
} -result {0 1}
test unmet-4.9 {with no test results, the command exits non-zero and names the command that makes them} -body {
    set empty_build [file join $tmp nobuild]
    file mkdir $empty_build
    set env(FORGE_BUILD) $empty_build
    set rc [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] unmet} out]
    list $rc $out
} -cleanup restore_env -result [list 1 "forge-inversion: no test results: \"[file join $tmp nobuild test-results.tsv]\" is missing; `make test` (tools/test.sh) writes them (test-results.tsv and test-files.tsv in \$FORGE_BUILD, else build/), then `forge-inversion unmet` lists what is unmet"]

# tools/test.sh in a tree of its own: the project's bin, lib code, tools
# and tests/all.tcl, the case's map, listed misses and finds in its etc/,
# a test file t.test (t-1, t-2 pass, t-3 fails) and the case's run in its
# build folder
proc shtree {name} {
    set t [file join $::tmp $name]
    file delete -force $t
    file mkdir [file join $t lib] [file join $t tools] [file join $t tests] [file join $t etc] [file join $t build]
    foreach d [glob -directory [file join $::top lib] -type d *] {
        if {[file tail $d] eq "forgenum"} {
            file link -symbolic [file join $t lib forgenum] $d
        } else {
            file mkdir [file join $t lib [file tail $d]]
            foreach f [glob -nocomplain -directory $d *.tcl] {
                file copy $f [file join $t lib [file tail $d] [file tail $f]]
            }
        }
    }
    file copy [file join $::top bin] [file join $t bin]
    file copy [file join $::top tools test.sh] [file join $t tools test.sh]
    file copy [file join $::top tests all.tcl] [file join $t tests all.tcl]
    foreach f {scope-tests.tsv listed-misses.tsv finds.tsv} {
        file copy [file join $::case $f] [file join $t etc $f]
    }
    # the full release-1 set's list, empty here
    set f [open [file join $t etc listed-misses-release1.tsv] w]; puts $f "figure\tmeasured\treason"; close $f
    file copy [file join $::case forge_build run] [file join $t build run]
    set f [open [file join $t tests t.test] w]
    puts $f "package require tcltest 2.5\nnamespace import ::tcltest::*"
    puts $f "test t-1 {a} -body {expr {1 + 1}} -result 2"
    puts $f "test t-2 {b} -body {string length ab} -result 2"
    puts $f "test t-3 {c} -body {string length abc} -result 2"
    puts $f "cleanupTests"
    close $f
    return $t
}
# runsh TREE -> {exit-status output-lines} of tools/test.sh there
proc runsh {t} {
    set ::env(FORGE_BUILD) [file join $t build]
    set ::env(FORGE_SPEC) $::case
    set rc [catch {exec bash [file join $t tools test.sh] 2>@1} out]
    restore_env
    list $rc [split [string trim [regsub {\nchild process exited abnormally$} [string trim $out] {}]] \n]
}
test unmet-4.10 {tools/test.sh prints the same list as `forge-inversion unmet` alone, then "N passed, N failed" last} -body {
    set t [shtree sh410]
    lassign [runsh $t] rc lines
    set i [lsearch $lines "==== list of unmet figures"]
    set env(FORGE_BUILD) [file join $t build]
    set env(FORGE_SPEC) $case
    set urc [catch {exec [info nameofexecutable] [file join $t bin forge-inversion] unmet} alone]
    list $rc [lindex $lines end] $urc [expr {[join [lrange $lines $i+1 end-1] \n] eq $alone}] [lindex $lines $i+1] \
        [llength [lsearch -all [lrange $lines $i+1 end-1] "  table-vs-bsim4:id:dev_a:w1:tt:25 *"]]
} -cleanup restore_env -result {1 {2 passed, 1 failed} 0 1 {unmet figures: 10 (not built: 3, missed: 4, listed: 2, finds: 1)} 1}
test unmet-4.11 {tools/test.sh counts each error of the map as one more failure, from the list's TSV} -body {
    set t [shtree sh411]
    set f [open [file join $t etc scope-tests.tsv] a]; puts $f "corner:tt:100\tt.test:t-9\t"; close $f
    lassign [runsh $t] rc lines
    set rows [tsvrows [file join $t build unmet.tsv]]
    list $rc [lindex $lines end] [lindex $lines end-1] [lsearch -all -inline -index 0 $rows "error of the map"]
} -result {1 {2 passed, 2 failed} {the list of unmet figures has 1 error(s) of the map} {{{error of the map} corner:tt:100 corner - - {t.test:t-9 has no verdict: t.test ran and all its verdicts were read, so it has no such test}}}}
test unmet-4.12 {tools/test.sh counts a list that cannot be made (an unreadable figure row) as one more failure} -body {
    set t [shtree sh412]
    set f [open [file join $t build run checks fit.tsv] a]; puts $f "fit_id:dev_b:l1:tt:25\t0.2"; close $f
    lassign [runsh $t] rc lines
    list $rc [lindex $lines end] [lindex $lines end-1] [file exists [file join $t build unmet.tsv]]
} -result {1 {2 passed, 2 failed} {the list of unmet figures could not be made} 0}

# the project's own map
set specscope [file join [forge::unmet::spec_dir] scope.tsv]
test unmet-2.1 {every id the project's map names is a row of the specification's scope} -body {
    set ids [lmap r [forge::unmet::ReadTsv $specscope {id}] {dict get $r id}]
    set bad {}
    foreach r [forge::unmet::ReadTsv [file join $top etc scope-tests.tsv] {id tests figures}] {
        if {[dict get $r id] ni $ids} { lappend bad [dict get $r id] }
    }
    set bad
} -result {}
test unmet-2.2 {every test the map names exists in its file} -body {
    set bad {}
    foreach r [forge::unmet::ReadTsv [file join $top etc scope-tests.tsv] {id tests figures}] {
        foreach t [split [dict get $r tests] ,] {
            lassign [split [string trim $t] :] file name
            set paths [concat [glob -nocomplain [file join $top lib * $file]] [glob -nocomplain [file join $top tests $file]]]
            if {[llength $paths] != 1} { lappend bad "$t: no file"; continue }
            set f [open [lindex $paths 0]]; set text [read $f]; close $f
            if {![regexp "\ntest [string map {. \\.} $name] " $text]} { lappend bad "$t: no test" }
        }
    }
    set bad
} -result {}
# --- two runs (the main job and the CI sample of characterise), each with its list
test unmet-5.1 {two runs with a figure of one name: each judged against its own list of misses; a row both hold alike counts once} -body {
    set ra [file join $tmp run51a]
    set rb [file join $tmp run51b]
    forge::checks::write $ra fit [list [forge::checks::row weak_gmid:m:l0.15:tt:25 0.22 0.05 0 "run a"] \
        [forge::checks::row fit_id:m:l0.15:tt:25 0.3 0.10 0 same]]
    forge::checks::write $rb fit [list [forge::checks::row weak_gmid:m:l0.15:tt:25 0.75 0.05 0 "run b"] \
        [forge::checks::row fit_id:m:l0.15:tt:25 0.3 0.10 0 same]]
    set la [tsvfile l51a.tsv [list "figure\tmeasured\treason" "weak_gmid:m:l0.15:tt:25\t0.22\tin a"]]
    set lb [tsvfile l51b.tsv [list "figure\tmeasured\treason" "weak_gmid:m:l0.15:tt:25\t0.75\tin b"]]
    set rows [forge::unmet::list_rows $scope $map $results $files $empty [list $ra $rb] [list $la $lb]]
    lmap r $rows {expr {[string match *:tt:25 [lindex $r 1]] ? [lrange $r 0 3] : [continue]}}
} -result {{missed fit_id:m:l0.15:tt:25 {figure row} 0.3} {listed weak_gmid:m:l0.15:tt:25 {figure row} 0.22} {listed weak_gmid:m:l0.15:tt:25 {figure row} 0.75}}
test unmet-5.2 {two runs: a value listed for one run is not a listed miss of the other; that run's row is missed} -body {
    set rows [forge::unmet::list_rows $scope $map $results $files $empty \
        [list [file join $tmp run51a] [file join $tmp run51b]] [list [file join $tmp l51a.tsv] [file join $tmp l51a.tsv]]]
    set m [lsearch -inline -all -index 0 $rows missed]
    lmap r $m {expr {[string match weak_gmid* [lindex $r 1]] ? [lrange $r 0 3] : [continue]}}
} -result {{missed weak_gmid:m:l0.15:tt:25 {figure row} 0.75}}
test unmet-5.3 {two runs: a scope row's figure pattern is matched in either run; a pattern matching no row of any run is an error of the map} -body {
    set m [tsvfile map53.tsv [list "id\ttests\tfigures" "a:1\tx.test:x-1\tweak_gmid:*:tt:25" "b:2\tx.test:x-2\tnomatch:*" "d:4\tx.test:x-1\t"]]
    set rows [forge::unmet::list_rows $scope $m $results $files $empty \
        [list [file join $tmp run51a] [file join $tmp run51b]] [list [file join $tmp l51a.tsv] [file join $tmp l51b.tsv]]]
    list [lrange [row_of $rows a:1] 0 1] [lrange [row_of $rows b:2] 0 1] [lindex [row_of $rows a:1] 5]
} -result {{missed a:1} {{error of the map} b:2} {its figure rows are listed misses (each a row below): weak_gmid:m:l0.15:tt:25}}
test unmet-5.4 {a standing list (a run make test does not make) stands under listed with what made it, unless a run read holds the same row and value} -body {
    set sl [tsvfile l54.tsv [list "figure\tmeasured\treason" "weak_gmid:m:l0.15:tt:25\t0.22\tin a" "lambda_c:m:l0.5:ss:100\t0.01\tk2 small"]]
    set rows [forge::unmet::list_rows $scope $map $results $files $empty [list [file join $tmp run51a]] \
        [list [file join $tmp l51a.tsv]] [list $sl {the full set}]]
    lmap r [lsearch -all -inline -index 0 $rows listed] {lreplace $r 2 2}
} -result {{listed weak_gmid:m:l0.15:tt:25 0.22 0.05 {in a}} {listed lambda_c:m:l0.5:ss:100 0.01 - {of the full set (l54.tsv), not a run of make test: k2 small}}}
test unmet-5.5 {two runs and one list of misses: each run's rows are judged against that one list} -body {
    set l [tsvfile l55.tsv [list "figure\tmeasured\treason" "weak_gmid:m:l0.15:tt:25\t0.22\tin a" "fit_id:m:l0.15:tt:25\t0.3\tboth"]]
    set rows [forge::unmet::list_rows $scope $map $results $files $empty \
        [list [file join $tmp run51a] [file join $tmp run51b]] [list $l]]
    lmap r $rows {expr {[string match *:tt:25 [lindex $r 1]] ? [lrange $r 0 3] : [continue]}}
} -result {{missed weak_gmid:m:l0.15:tt:25 {figure row} 0.75} {listed weak_gmid:m:l0.15:tt:25 {figure row} 0.22} {listed fit_id:m:l0.15:tt:25 {figure row} 0.3}}

cleanupTests

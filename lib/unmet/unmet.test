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
set map [tsvfile map.tsv [list "id\ttests" "a:1\tx.test:x-1" "b:2\tx.test:x-2, y.test:y-1" "d:4\tz.test:z-1"]]
set results [tsvfile results.tsv [list "file\ttest\tverdict" "x.test\tx-1\tPASSED" \
    "x.test\tx-2\tPASSED" "y.test\ty-1\tFAILED"]]
set finds [tsvfile finds.tsv [list "id\tmeasured\treason" "find:lib/x.tcl\t3 ps\ta helper's find"]]
set empty [tsvfile nofinds.tsv [list "id\tmeasured\treason"]]

test unmet-1.1 {a row shown by passing tests is off the list; others are on it with reasons} -body {
    lmap r [forge::unmet::list_rows $scope $map $results $empty] {lrange $r 0 2}
} -result {{b:2 figure {not shown}} {c:3 format {not built}} {d:4 fault {not shown}}}
test unmet-1.2 {a failed test and a test that did not run are named} -body {
    set rows [forge::unmet::list_rows $scope $map $results $empty]
    list [lindex $rows 0 3] [lindex $rows 2 3]
} -result {{y.test:y-1 failed} {z.test:z-1 did not run}}
test unmet-1.3 {finds are on the list with their measured value} -body {
    lindex [forge::unmet::list_rows $scope $map $results $finds] end
} -result {find:lib/x.tcl find {3 ps} {a helper's find}}
test unmet-1.4 {a failed figure of a run is on the list with its measured value and limit} -body {
    set run [file join $tmp run14]
    forge::checks::write $run step [list [forge::checks::row fig:x 0.31 0.25 0 "median of 4"] \
        [forge::checks::row fig:y 0.01 0.25 1 ok]]
    lindex [forge::unmet::list_rows $scope $map $results $empty $run] end
} -result {fig:x figure {0.31 (limit 0.25)} {median of 4}}
test unmet-1.5 {the list is empty only when everything is shown and passed} -body {
    set all [tsvfile all.tsv [list "file\ttest\tverdict" "x.test\tx-1\tPASSED" "x.test\tx-2\tPASSED" \
        "y.test\ty-1\tPASSED" "z.test\tz-1\tPASSED"]]
    set m2 [tsvfile map2.tsv [list "id\ttests" "a:1\tx.test:x-1" "b:2\tx.test:x-2, y.test:y-1" \
        "c:3\tx.test:x-1" "d:4\tz.test:z-1"]]
    llength [forge::unmet::list_rows $scope $m2 $all $empty]
} -result 0
test unmet-1.6 {a missing results file fails, never an empty list} -body {
    forge::unmet::list_rows $scope $map [file join $tmp none.tsv] $empty
} -returnCodes error -match glob -result {"*none.tsv" is missing}
test unmet-1.7 {a garbled map line fails naming the line} -body {
    set bad [tsvfile bad.tsv [list "id\ttests" "a:1"]]
    forge::unmet::list_rows $scope $bad $results $empty
} -returnCodes error -match glob -result {"*bad.tsv" line 2: 1 fields, expected 2}
test unmet-1.8 {a run folder without checks fails} -body {
    forge::unmet::list_rows $scope $map $results $empty [file join $tmp norun]
} -returnCodes error -match glob -result {run folder "*norun" has no checks}

test unmet-1.9 {a listed miss whose test failed is on the list with its reason} -body {
    set lst [tsvfile listed.tsv [list "file\ttest\tid\treason" "y.test\ty-1\tfigure:b\tmeasured 12%" \
        "x.test\tx-1\tfigure:a\tpasses now"]]
    lrange [forge::unmet::list_rows $scope $map $results $empty "" $lst] 3 end
} -result {{figure:b {listed miss} y.test:y-1 {measured 12%}}}

# the project's own map
set specscope [file join [forge::unmet::spec_dir] scope.tsv]
test unmet-2.1 {every id the project's map names is a row of the specification's scope} -body {
    set ids [lmap r [forge::unmet::ReadTsv $specscope {id}] {dict get $r id}]
    set bad {}
    foreach r [forge::unmet::ReadTsv [file join $top etc scope-tests.tsv] {id tests}] {
        if {[dict get $r id] ni $ids} { lappend bad [dict get $r id] }
    }
    set bad
} -result {}
test unmet-2.2 {every test the map names exists in its file} -body {
    set bad {}
    foreach r [forge::unmet::ReadTsv [file join $top etc scope-tests.tsv] {id tests}] {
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
cleanupTests

# Runs every .test file of the project (tests/ and each package folder under
# lib/), each in its own tclsh, and ends with the line "N passed, N failed".
# A file that crashes, prints no tcltest summary or skips a test counts as
# failed. Per-test verdicts go to $FORGE_BUILD/test-results.tsv.
set top [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(FORGE_BUILD)]} {
    set build $env(FORGE_BUILD)
} else {
    set build [file join $top build]
}
file mkdir $build
set files [lsort [concat [glob -nocomplain [file join $top lib * *.test]] \
                         [glob -nocomplain [file join $top tests *.test]]]]
# test files are known by their base name (test-results.tsv, etc/scope-tests.tsv)
set seen {}
foreach f $files {
    if {[file tail $f] in $seen} {
        puts "two test files are named [file tail $f]; rename one"
        puts "0 passed, 1 failed"
        exit 1
    }
    lappend seen [file tail $f]
}
if {[llength $argv] > 0} {
    set keep {}
    foreach f $files { if {[file tail $f] in $argv} { lappend keep $f } }
    set files $keep
}
# Listed misses (etc/listed-misses.tsv: file, test, id, reason): failing
# tests that stay in and stand on the list of unmet figures instead of
# failing the run. An accuracy gate can never be listed; a listed test that
# passes is an error until it is taken off the list.
set listed [dict create]
set gates {table-vs-bsim4 replay-vs-transistor kit-median liberty-vs-transistor timed-path}
set lf [open [file join $top etc listed-misses.tsv]]
set ll [split [string trimright [read $lf] \n] \n]
close $lf
if {[lindex $ll 0] ne "file\ttest\tid\treason"} {
    puts "etc/listed-misses.tsv: line 1 is not the header file, test, id, reason"
    puts "0 passed, 1 failed"
    exit 1
}
foreach l [lrange $ll 1 end] {
    lassign [split $l \t] lfile ltest lid lreason
    foreach g $gates {
        if {[string match $g* $lid]} {
            puts "etc/listed-misses.tsv: $lfile:$ltest ($lid) is an accuracy gate; a gate is never listed"
            puts "0 passed, 1 failed"
            exit 1
        }
    }
    dict set listed $lfile:$ltest [list $lid $lreason]
}
set passed 0
set failed 0
set missed 0
set results {}
foreach f $files {
    set name [file tail $f]
    puts "==== $name"
    flush stdout
    # each file gets its own empty temporary folder (tcltest's default is
    # the working folder, which must stay clean)
    set tmp [file join $build tmp [file rootname $name]]
    file delete -force $tmp
    file mkdir $tmp
    set rc [catch {exec [info nameofexecutable] $f -verbose pbe -tmpdir $tmp 2>@1} out]
    set summary [regexp -line -inline \
        {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out]
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> t]} {
            lappend results [list $name $t PASSED]
        } elseif {[regexp {^==== (\S+) FAILED} $line -> t]} {
            lappend results [list $name $t FAILED]
            puts $line
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> t]} {
            lappend results [list $name $t SKIPPED]
            puts "==== $t SKIPPED (a skip is a failure here)"
        }
    }
    if {[llength $summary] == 0} {
        puts "$name: no tcltest summary (crash or error); counted as one failure"
        puts [string range $out end-3000 end]
        incr failed
        lappend results [list $name $name CRASHED]
        continue
    }
    lassign $summary - total p s fl
    # failures on the list of misses are counted apart; listed tests that pass are errors
    foreach r $results {
        lassign $r rf rt rv
        if {$rf ne $name || ![dict exists $listed $rf:$rt]} continue
        if {$rv eq "FAILED"} {
            incr fl -1
            incr missed
            puts "$rf:$rt: listed miss ([lindex [dict get $listed $rf:$rt] 0])"
        } elseif {$rv eq "PASSED"} {
            incr p -1
            incr fl
            puts "$rf:$rt passes but stands on etc/listed-misses.tsv: take it off the list"
        }
    }
    incr passed $p
    incr failed [expr {$fl + $s}]
    if {$fl + $s > 0} {
        puts [string range $out 0 20000]
    }
    puts "$name: $p passed, [expr {$fl + $s}] failed"
}
set fh [open [file join $build test-results.tsv] w]
puts $fh "file\ttest\tverdict"
foreach r $results { puts $fh [join $r \t] }
close $fh
puts "listed misses (on the list of unmet figures): $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

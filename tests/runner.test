# The test runner (tests/all.tcl) and tools/test.sh on planted cases, each in
# a tree of its own under the temporary folder: a test file whose per-test
# verdicts cannot be read (for example, a `tcltest::configure
# -tmpdir` call before the command line is read drops the runner's
# -verbose pbe) fails the run; a map of the scope (etc/scope-tests.tsv)
# naming a test that does not exist is an error of the map and fails the
# run; the same trees without the planted fault pass.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
set tmp [::tcltest::temporaryDirectory]

proc writefile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
# a test file of two passing tests; PRE goes before them
proc onetest {pre} {
    return "package require tcltest 2.5\nnamespace import ::tcltest::*\n$pre\n\
test one-1 {a} -body {expr {1 + 1}} -result 2\n\
test one-2 {b} -body {string length ab} -result 2\ncleanupTests\n"
}
# tree NAME PRE -> a tree with tests/all.tcl and tests/one.test
proc tree {name pre} {
    set t [file join $::tmp $name]
    file delete -force $t
    file mkdir [file join $t tests] [file join $t lib]
    file copy [file join $::top tests all.tcl] [file join $t tests all.tcl]
    writefile [file join $t tests one.test] [onetest $pre]
    return $t
}
# runall TREE -> {exit-status last-line test-files.tsv}
proc runall {t} {
    set ::env(FORGE_BUILD) [file join $t build]
    set rc [catch {exec [info nameofexecutable] [file join $t tests all.tcl] 2>@1} out]
    set f [open [file join $t build test-files.tsv]]
    set files [string trim [read $f]]
    close $f
    list $rc [lindex [split [output $out] \n] end] $files
}
set saved_build [expr {[info exists env(FORGE_BUILD)] ? $env(FORGE_BUILD) : ""}]
# the output of a command run by exec, without Tcl's note of a non-zero exit
proc output {out} {
    string trim [regsub {\nchild process exited abnormally$} [string trim $out] {}]
}
proc restore_build {} {
    if {$::saved_build eq ""} { unset -nocomplain ::env(FORGE_BUILD) } else { set ::env(FORGE_BUILD) $::saved_build }
}

test runner-1.1 {a test file that sets -tmpdir before tcltest reads the command line prints no per-test verdicts: it fails the run} -body {
    set t [tree r11 "::tcltest::configure -tmpdir \[file join \[file dirname \[info script\]\] tmp\]"]
    runall $t
} -cleanup restore_build -result [list 1 {2 passed, 1 failed} "file\ttotal\tread\tstatus\none.test\t2\t0\tUNREAD"]
test runner-1.2 {the same file reading the command line first: every verdict read, the run passes} -body {
    set t [tree r12 "::tcltest::configure {*}\$argv"]
    runall $t
} -cleanup restore_build -result [list 0 {2 passed, 0 failed} "file\ttotal\tread\tstatus\none.test\t2\t2\tREAD"]
test runner-1.3 {a test file that prints one verdict line too many (a test that prints a verdict line) fails the run} -body {
    set t [tree r13 "puts {++++ one-9 PASSED}"]
    runall $t
} -cleanup restore_build -result [list 1 {2 passed, 1 failed} "file\ttotal\tread\tstatus\none.test\t2\t3\tUNREAD"]
test runner-1.4 {a file named on the command line that does not exist fails the run} -body {
    set t [tree r14 ""]
    set ::env(FORGE_BUILD) [file join $t build]
    catch {exec [info nameofexecutable] [file join $t tests all.tcl] nosuch.test 2>@1} out
    lrange [split [output $out] \n] end-1 end
} -cleanup restore_build -result {{no test file is named nosuch.test} {0 passed, 1 failed}}

# tools/test.sh in a tree with the project's bin and lib (the extension
# linked, the rest copied so that the tree's own etc/ is read), a scope of one
# row and a map that names MAPTESTS for it
proc shtree {name maptests} {
    set t [tree $name ""]
    file delete -force [file join $t lib]
    file mkdir [file join $t lib] [file join $t tools] [file join $t etc] [file join $t spec]
    foreach d [glob -directory [file join $::top lib] -type d *] {
        if {[file tail $d] eq "forgenum"} {
            file link -symbolic [file join $t lib forgenum] $d
        } else {
            # the code only: the tree runs its own test file alone
            file mkdir [file join $t lib [file tail $d]]
            foreach f [glob -nocomplain -directory $d *.tcl] {
                file copy $f [file join $t lib [file tail $d] [file tail $f]]
            }
        }
    }
    file copy [file join $::top bin] [file join $t bin]
    file copy [file join $::top tools test.sh] [file join $t tools test.sh]
    writefile [file join $t spec scope.tsv] "id\tkind\titem\trelease\tsection\nfigure:one\tfigure\tthe figure one\t1\t5.1\n"
    writefile [file join $t etc scope-tests.tsv] "id\ttests\tfigures\nfigure:one\t$maptests\t\n"
    writefile [file join $t etc finds.tsv] "id\tmeasured\treason\n"
    writefile [file join $t etc listed-misses.tsv] "figure\tmeasured\treason\n"
    writefile [file join $t etc listed-misses-release1.tsv] "figure\tmeasured\treason\n"
    return $t
}
# runsh TREE -> {exit-status last-line lines-that-say-"of the map"}
proc runsh {t} {
    set ::env(FORGE_BUILD) [file join $t build]
    set ::env(FORGE_SPEC) [file join $t spec]
    set rc [catch {exec bash [file join $t tools test.sh] 2>@1} out]
    unset ::env(FORGE_SPEC)
    set lines [split [output $out] \n]
    list $rc [lindex $lines end] [lsearch -all -inline $lines "*of the map*"]
}
test runner-2.1 {tools/test.sh: a map naming a test that does not exist is an error of the map; the run fails with one more failure} -body {
    runsh [shtree r21 "one.test:one-1, one.test:one-9"]
} -cleanup restore_build -result [list 1 {2 passed, 1 failed} [list \
    "unmet figures: 1 (not built: 0, missed: 0, listed: 0, finds: 0, errors of the map: 1)" \
    "errors of the map: 1 -- scope rows whose map (etc/scope-tests.tsv) names a test or figure rows that do not exist" \
    "forge-inversion: unmet: 1 error(s) of the map (etc/scope-tests.tsv)" \
    "the list of unmet figures has 1 error(s) of the map"]]
test runner-2.2 {tools/test.sh: the map naming tests that exist and pass: the run passes, the list is empty} -body {
    runsh [shtree r22 "one.test:one-1, one.test:one-2"]
} -cleanup restore_build -result {0 {2 passed, 0 failed} {}}
cleanupTests

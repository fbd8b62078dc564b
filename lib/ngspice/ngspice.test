package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::ngspice

set root [file join [::tcltest::temporaryDirectory] ngs]
set good "* rc\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b) > vb.txt\n.endc\n.end\n"
test ngspice-1.1 {prepare: the folder is named by the deck hash; same deck same folder} -body {
    set d1 [forge::ngspice::prepare $root $good]
    set d2 [forge::ngspice::prepare $root $good]
    set d3 [forge::ngspice::prepare $root "$good* other\n"]
    list [expr {$d1 eq $d2}] [expr {$d1 ne $d3}] [file exists [file join $d1 .spiceinit]]
} -result {1 1 1}
test ngspice-1.2 {prepare: .spiceinit holds num_threads=1} -body {
    set d [forge::ngspice::prepare $root $good]
    set f [open [file join $d .spiceinit]]; set t [read $f]; close $f
    regexp {set num_threads=1} $t
} -result 1
test ngspice-1.3 {run: a good deck runs once, then is done; a second run starts nothing} -body {
    set d [forge::ngspice::prepare $root $good]
    set n0 $forge::ngspice::started
    forge::ngspice::run $d
    set n1 $forge::ngspice::started
    forge::ngspice::run $d
    set f [open [file join $d vb.txt]]; set t [read $f]; close $f
    list [expr {$n1 - $n0}] [expr {$forge::ngspice::started - $n1}] [regexp {v\(b\) = 5\.0+e-01} $t]
} -result {1 0 1}
test ngspice-1.4 {run: a deck with an error fails and keeps its folder} -body {
    set d [forge::ngspice::prepare $root "* bad\nv1 a 0 dc 1\nr1 a 0 nokit_value\n.control\nop\n.endc\n.end\n"]
    catch {forge::ngspice::run $d} m o
    list [dict get $o -errorcode] [file exists [file join $d deck.sp]] [forge::ngspice::is_done $d]
} -result {{FORGE NGSPICE FAILED} 1 0}
test ngspice-1.5 {run: no ngspice on PATH fails, never a pass} -body {
    set d [forge::ngspice::prepare $root "$good* nopath\n"]
    set save $env(PATH)
    set env(PATH) /nonexistent
    catch {forge::ngspice::run $d} m o
    set env(PATH) $save
    list [dict get $o -errorcode] $m
} -result {{FORGE TOOL MISSING} {ngspice is not on PATH}}
test ngspice-1.6 {check: a folder that never ran is an error} -body {
    set d [forge::ngspice::prepare $root "$good* neverran\n"]
    catch {forge::ngspice::check $d} m o
    dict get $o -errorcode
} -result {FORGE NGSPICE NORUN}
test ngspice-1.7 {run_many: runs folders in parallel and checks each} -body {
    set ds {}
    foreach i {1 2 3} { lappend ds [forge::ngspice::prepare $root "$good* job $i\n"] }
    forge::ngspice::run_many $ds 2
    lmap d $ds {forge::ngspice::is_done $d}
} -result {1 1 1}
file delete -force $root
cleanupTests

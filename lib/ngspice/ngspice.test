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

test ngspice-1.8 {run_many DONE: called with each folder as its run passes, once; not for a folder done before} -body {
    set ds {}
    foreach i {1 2 3} { lappend ds [forge::ngspice::prepare $root "$good* done $i\n"] }
    forge::ngspice::run [lindex $ds 0]
    set ::called {}
    forge::ngspice::run_many $ds 2 [list apply {{tag d} {
        lappend ::called [list $tag $d [forge::ngspice::is_done $d] [file exists [file join $d vb.txt]]]
    }} seen]
    list [expr {[lsort $::called] eq [lsort [list [list seen [lindex $ds 1] 1 1] [list seen [lindex $ds 2] 1 1]]]}] \
        [lmap d $ds {forge::ngspice::is_done $d}]
} -result {1 {1 1 1}}
test ngspice-1.9 {run_many DONE: a run that fails is not passed to it and a DONE call that fails stops no other run; the first failure is raised after all ended} -body {
    set ds [list [forge::ngspice::prepare $root "$good* done fail 1\n"] \
        [forge::ngspice::prepare $root "* bad\nv1 a 0 dc 1\nr1 a 0 nokit_value\n.control\nop\n.endc\n.end\n* done fail\n"] \
        [forge::ngspice::prepare $root "$good* done fail 3\n"]]
    set ::called {}
    # one at a time: the runs end in the order given
    set code [catch {forge::ngspice::run_many $ds 1 [list apply {{first d} {
        lappend ::called $d
        if {$d eq $first} { error "DONE refused" }
    }} [lindex $ds 0]]} m]
    list $code $m [expr {$::called eq [list [lindex $ds 0] [lindex $ds 2]]}] \
        [lmap d $ds {forge::ngspice::is_done $d}]
} -result {1 {DONE refused} 1 {1 0 1}}
test ngspice-1.10 {prepare -post: the caller's step runs in the worker, in the run folder, after a run that exited 0, its output in post.out; not part of the key} -body {
    set deck "$good* post 1\n"
    set d [forge::ngspice::prepare $root $deck -post [list "a copy of vb.txt" sh -c {cp vb.txt vb-copy.txt && echo "it's copied"}]]
    forge::ngspice::run $d
    set f [open [file join $d post.out]]; set t [read $f]; close $f
    list [file exists [file join $d vb-copy.txt]] [string trim $t] \
        [expr {[forge::ngspice::prepare $root $deck] eq $d}] [forge::ngspice::is_done $d]
} -result {1 {it's copied} 1 1}
test ngspice-1.11 {prepare -post: a step that fails leaves the run as it is (exit status 0, done), its output in post.out; a run that fails does not start it} -body {
    set d1 [forge::ngspice::prepare $root "$good* post 2\n" -post [list "a failing step" sh -c {echo no; exit 3}]]
    forge::ngspice::run $d1
    set f [open [file join $d1 post.out]]; set t [read $f]; close $f
    set f [open [file join $d1 rc]]; set rc [string trim [read $f]]; close $f
    set d2 [forge::ngspice::prepare $root "* bad\nv1 a 0 dc 1\nr1 a 0 nokit_value\n.control\nop\n.endc\n.end\n* post 3\n" \
        -post [list "a mark" sh -c {touch marked}]]
    catch {forge::ngspice::run $d2}
    list [string trim $t] $rc [forge::ngspice::is_done $d1] [file exists [file join $d2 marked]] [file exists [file join $d2 post.out]]
} -result {no 0 1 0 0}

# --- bounds: every run is bounded by counts, never by seconds -------------------

proc Slurp {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}
# the bounds as the product sets them, restored after each test that changes them
set saved_bounds $forge::ngspice::bounds
proc RestoreBounds {} { set forge::ngspice::bounds $::saved_bounds }
set saved_guard $forge::ngspice::guard_s
# a node whose current v/R = 1 + v^2 has no real root: no operating point exists
set noroot "* no dc solution\nr1 a 0 1\nb1 0 a i = 1 + v(a)*v(a)\n.control\nop\nrusage totiter\nprint v(a) > va.txt\n.endc\n.end\n"
# an RC step whose transient ngspice takes in 108 accepted time points (measured)
set rc108 "* rc transient\nv1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1p\n.tran 10n 1u 0 10n\n.meas tran vb find v(b) at=0.5u\n.end\n"

test ngspice-2.1 {prepare: .spiceinit sets the iteration bounds and the stepping, optran off; the deck stops every analysis at the time-point bound} -body {
    set d [forge::ngspice::prepare $root "$good* bounds\n"]
    set init [split [Slurp [file join $d .spiceinit]] \n]
    set deck [split [Slurp [file join $d deck.sp]] \n]
    set i [lsearch -exact $deck .control]
    list [lsearch -inline $init option*] [lsearch -inline $init optran*] [lindex $deck [expr {$i + 2}]] \
        [lindex $deck [expr {$i + 3}]]
} -result {{option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1} {optran 1 1 1 0 10u 0} {stop after 200000} op}
test ngspice-2.2 {prepare: a deck without a control section gets one before .end; its other lines stay in order} -body {
    set d [forge::ngspice::prepare $root $rc108]
    set deck [Slurp [file join $d deck.sp]]
    list [string equal [lrange [split $deck \n] 0 5] [lrange [split $rc108 \n] 0 5]] \
        [lrange [split $deck \n] 6 end]
} -result {1 {.control {* time-point bound of every analysis (forge::ngspice::bounds)} {stop after 200000} .endc .end {}}}
test ngspice-2.3 {prepare: a deck without .end gets the control section at its end} -body {
    set deck [forge::ngspice::bound "* no end\nv1 a 0 1\nr1 a 0 1k\n.op"]
    lrange [split $deck \n] 3 end
} -result {.op .control {* time-point bound of every analysis (forge::ngspice::bounds)} {stop after 200000} .endc}
test ngspice-2.4 {prepare: a deck that sets an iteration limit itself is refused, naming the line} -body {
    forge::ngspice::prepare $root "* own limit\nv1 a 0 1\nr1 a 0 1k\n.option itl1=1000\n.op\n.end\n"
} -returnCodes error -errorCode {FORGE NGSPICE DECK} \
  -result {ngspice deck line 4 sets "itl1" itself: ".option itl1=1000"; the run bounds come from forge::ngspice::bounds}
test ngspice-2.5 {prepare: a limit on a continuation line of .options is refused too} -body {
    forge::ngspice::prepare $root "* own limit\nv1 a 0 1\nr1 a 0 1k\n.options reltol=1e-6\n+ itl4=500\n.op\n.end\n"
} -returnCodes error -errorCode {FORGE NGSPICE DECK} \
  -result {ngspice deck line 4 sets "itl4" itself: ".options reltol=1e-6  itl4=500"; the run bounds come from forge::ngspice::bounds}
test ngspice-2.6 {prepare: a stop, gminsteps or optran of the deck or its .spiceinit text is refused; options that set no bound pass} -body {
    set out {}
    foreach {deck init} [list \
        "* s\nv1 a 0 1\nr1 a 0 1k\n.control\nstop after 5\nop\n.endc\n.end\n" "" \
        "* s\nv1 a 0 1\nr1 a 0 1k\n.control\noption gminsteps=1\nop\n.endc\n.end\n" "" \
        $good "optran 0 0 0 1n 1u 0\n" \
        "* s\nv1 a 0 1\nr1 a 0 1k\n.options reltol=1e-6 gmin=1e-15\n.control\nop\n.endc\n.end\n" ""] {
        set code [catch {forge::ngspice::prepare $root $deck -init $init} m o]
        lappend out $code [expr {$code ? [dict get $o -errorcode] : {}}]
    }
    set out
} -result {1 {FORGE NGSPICE DECK} 1 {FORGE NGSPICE DECK} 1 {FORGE NGSPICE DECK} 0 {}}
test ngspice-2.7 {prepare: other bounds make another run folder} -body {
    set d1 [forge::ngspice::prepare $root "$good* key\n"]
    dict set forge::ngspice::bounds timepoints 1000
    set d2 [forge::ngspice::prepare $root "$good* key\n"]
    expr {$d1 ne $d2}
} -cleanup RestoreBounds -result 1
test ngspice-2.8 {run: a deck that cannot converge fails as NOCONVERGE naming its folder; deck and log kept, no done mark} -body {
    set d [forge::ngspice::prepare $root $noroot]
    set code [catch {forge::ngspice::run $d} m o]
    list $code [dict get $o -errorcode] [string match "ngspice failed in $d: no convergence within the iteration bounds*" $m] \
        [file exists [file join $d deck.sp]] [file exists [file join $d ngspice.out]] [forge::ngspice::is_done $d]
} -result {1 {FORGE NGSPICE NOCONVERGE} 1 1 1 0}
test ngspice-2.9 {run: the failed operating point went through Newton, gmin stepping, true gmin stepping and source stepping, and no transient op: 2323 iterations in all (measured with ngspice 45)} -body {
    set d [forge::ngspice::prepare $root $noroot]
    catch {forge::ngspice::run $d}
    set log [Slurp [file join $d ngspice.out]]
    list [regexp -inline {Total iterations = \d+} $log] [regexp {Dynamic gmin stepping failed} $log] \
        [regexp {True gmin stepping failed} $log] [regexp {source stepping failed} $log] [regexp {Transient op} $log]
} -result {{{Total iterations = 2323}} 1 1 1 0}
test ngspice-2.10 {run: with no ladder the operating point stops after itl1 + 1 iterations, for itl1 100 and 150} -body {
    set out {}
    foreach n {100 150} {
        set forge::ngspice::bounds [dict merge $saved_bounds [dict create itl1 $n gminsteps 0 srcsteps 0]]
        set d [forge::ngspice::prepare $root $noroot]
        lappend out [catch {forge::ngspice::run $d} m o] [dict get $o -errorcode] \
            [regexp -inline {Total iterations = \d+} [Slurp [file join $d ngspice.out]]]
    }
    set out
} -cleanup RestoreBounds -result {1 {FORGE NGSPICE NOCONVERGE} {{Total iterations = 101}} 1 {FORGE NGSPICE NOCONVERGE} {{Total iterations = 151}}}
test ngspice-2.11 {run: a transient that would take too many time points stops at the bound and fails as BOUND; deck kept, no done mark} -body {
    set d [forge::ngspice::prepare $root "* long transient\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 1\n.meas tran vb find v(b) at=0.9\n.end\n"]
    set code [catch {forge::ngspice::run $d} m o]
    list $code [dict get $o -errorcode] [string match "ngspice failed in $d: an analysis met the bound of 200000 time points*" $m] \
        [file exists [file join $d deck.sp]] [forge::ngspice::is_done $d]
} -result {1 {FORGE NGSPICE BOUND} 1 1 0}
test ngspice-2.12 {run: a transient of a control script is bounded the same way} -body {
    set d [forge::ngspice::prepare $root "* long transient\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 1\nwrdata vb.txt v(b)\n.endc\n.end\n"]
    catch {forge::ngspice::run $d} m o
    list [dict get $o -errorcode] [forge::ngspice::is_done $d]
} -result {{FORGE NGSPICE BOUND} 0}
test ngspice-2.13 {run: the time-point bound at its edge: 108 points pass under a bound of 109, fail at 108 and 107} -body {
    set out {}
    foreach n {109 108 107} {
        dict set forge::ngspice::bounds timepoints $n
        set d [forge::ngspice::prepare $root $rc108]
        set code [catch {forge::ngspice::run $d} m o]
        lappend out $n $code [expr {$code ? [dict get $o -errorcode] : [regexp -inline {No. of Data Rows : \d+} [Slurp [file join $d ngspice.out]]]}]
    }
    set out
} -cleanup RestoreBounds -result {109 0 {{No. of Data Rows : 108}} 108 1 {FORGE NGSPICE BOUND} 107 1 {FORGE NGSPICE BOUND}}
test ngspice-2.14 {run_many: one folder of three meets the bound: the error names it, the other two are done} -body {
    dict set forge::ngspice::bounds timepoints 109
    set ds [list [forge::ngspice::prepare $root "$good* many 1\n"] \
        [forge::ngspice::prepare $root [string map {"10n 1u 0 10n" "1n 2u 0 1n"} $rc108]] \
        [forge::ngspice::prepare $root "$good* many 3\n"]]
    set code [catch {forge::ngspice::run_many $ds 2} m o]
    list $code [dict get $o -errorcode] [string match "ngspice failed in [lindex $ds 1]:*" $m] \
        [lmap d $ds {forge::ngspice::is_done $d}]
} -cleanup RestoreBounds -result {1 {FORGE NGSPICE BOUND} 1 {1 0 1}}
test ngspice-2.15 {run: the bounds change no result: a transient's measurement and its time points equal an unbounded run of the same deck} -body {
    set d [forge::ngspice::prepare $root $rc108]
    forge::ngspice::run $d
    set bare [file join $root bare]
    file mkdir $bare
    set f [open [file join $bare deck.sp] w]; puts -nonewline $f $rc108; close $f
    set f [open [file join $bare .spiceinit] w]; puts -nonewline $f $forge::ngspice::spiceinit; close $f
    catch {exec sh -c "cd '$bare' && ngspice -b deck.sp > ngspice.out 2>&1"}
    set pat {(vb\s+=\s+\S+|No. of Data Rows : \d+)}
    set a [regexp -all -inline $pat [Slurp [file join $d ngspice.out]]]
    set b [regexp -all -inline $pat [Slurp [file join $bare ngspice.out]]]
    list [expr {$a eq $b}] [llength $a]
} -result {1 4}
test ngspice-2.16 {run: a run the outer wall-clock guard kills is a failure (GUARD), never a pass; no done mark} -body {
    set forge::ngspice::guard_s 1
    dict set forge::ngspice::bounds timepoints 1000000000
    set d [forge::ngspice::prepare $root "* guard\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 1\n.meas tran vb find v(b) at=0.9\n.end\n"]
    set code [catch {forge::ngspice::run $d} m o]
    list $code [dict get $o -errorcode] [string match "ngspice failed in $d: killed by the outer wall-clock guard*" $m] \
        [forge::ngspice::is_done $d]
} -cleanup {
    RestoreBounds
    set forge::ngspice::guard_s $saved_guard
} -result {1 {FORGE NGSPICE GUARD} 1 0}
file delete -force $root

# --- progress lines and slim run folders (what a passed run keeps) ----------

# Capture SCRIPT -> the progress lines SCRIPT printed
proc Capture {script} {
    set path [file join [::tcltest::temporaryDirectory] progress-[clock clicks].txt]
    set ch [open $path w]
    set save $forge::progress::chan
    set forge::progress::chan $ch
    set rc [catch {uplevel 1 $script} m o]
    set forge::progress::chan $save
    close $ch
    set f [open $path]; set t [read $f]; close $f
    if {$rc} { return -options $o $m }
    return [split [string trimright $t \n] \n]
}
test ngspice-3.1 {run_many: one progress line a finished run, "k of N", its label and time; the runs done before are counted in one line} -body {
    set ds {}
    foreach i {1 2 3} { lappend ds [forge::ngspice::prepare $root "$good* progress $i\n" -label "rc divider $i"] }
    forge::ngspice::run [lindex $ds 0]
    set lines [Capture {forge::ngspice::run_many $ds 2}]
    list [lindex $lines 0] [llength $lines] \
        [lsort [lmap l [lrange $lines 1 end] {lindex [regexp -inline {rc divider \d} $l] 0}]] \
        [lsort [lmap l [lrange $lines 1 end] {lindex [regexp -inline {ngspice \d of \d} $l] 0}]] \
        [llength [lsearch -all -regexp $lines {^forge-inversion: ngspice [12] of 2: rc divider [23] \([0-9]+\.[0-9] s\)$}]]
} -result {{forge-inversion: ngspice: 1 of 3 runs done before (their folders hold a done mark), 2 to run} 3 {{rc divider 2} {rc divider 3}} {{ngspice 1 of 2} {ngspice 2 of 2}} 2}
test ngspice-3.2 {run: one progress line for a single run, named by its folder when it has no label} -body {
    set d [forge::ngspice::prepare $root "$good* progress single\n"]
    set lines [Capture {forge::ngspice::run $d}]
    list [llength $lines] [regexp "^forge-inversion: ngspice 1 of 1: [file tail $d] \\(\[0-9.\]+ s\\)\$" [lindex $lines 0]]
} -result {1 1}
# a deck whose log repeats one line 40 times and whose value goes to a file
set chatty "* chatty\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.control\nlet i = 0\nwhile i < 40\necho same line\nlet i = i + 1\nend\nop\nprint v(b) > vb.txt\n.endc\n.end\n"
test ngspice-3.3 {slim: a passed run that names its value files keeps each log line at most twice, counts what it dropped, keeps its values; the cache still holds} -body {
    set d [forge::ngspice::prepare $root "$chatty* slim\n" -values vb.txt]
    forge::ngspice::run $d
    set log [Slurp [file join $d ngspice.out]]
    set n0 $forge::ngspice::started
    set d2 [forge::ngspice::prepare $root "$chatty* slim\n" -values vb.txt]
    forge::ngspice::run $d2
    list [llength [regexp -all -inline -line {^same line$} $log]] \
        [expr {[regexp {\* forge-inversion: (\d+) repeated lines of this log dropped once the run passed \(each line kept at its first 2 occurrences\); measured values in vb.txt} $log -> n] && $n >= 38}] \
        [regexp {v\(b\) = 5\.0+e-01} [Slurp [file join $d vb.txt]]] \
        [expr {$d eq $d2}] [expr {$forge::ngspice::started - $n0}] \
        [lsort [glob -tails -directory $d *]]
} -result {2 1 1 1 0 {deck.sp done label ngspice.out rc run.sh values vb.txt}}
test ngspice-3.4 {slim: a run that does not name value files keeps its whole log (its values may be in it)} -body {
    set d [forge::ngspice::prepare $root "$chatty* whole\n"]
    forge::ngspice::run $d
    llength [regexp -all -inline -line {^same line$} [Slurp [file join $d ngspice.out]]]
} -result 40
test ngspice-3.5 {slim: a run that did not write a value file it names fails, no done mark, log kept whole} -body {
    set d [forge::ngspice::prepare $root "$chatty* novalue\n" -values nokit.txt]
    catch {forge::ngspice::run $d} m o
    list [dict get $o -errorcode] [string match "*wrote no nokit.txt, the file of its measured values" $m] \
        [forge::ngspice::is_done $d] [llength [regexp -all -inline -line {^same line$} [Slurp [file join $d ngspice.out]]]]
} -result {{FORGE NGSPICE OUTPUT} 1 0 40}

cleanupTests

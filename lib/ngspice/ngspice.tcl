# forge::ngspice -- runs ngspice decks, one run folder a deck, one thread a
# run. A run folder is named by the SHA-256 of its deck (and of any file the
# deck names through -inputs), so a deck run once is never run again: its
# folder holds a "done" mark and its outputs.
# Job lists run in parallel through xargs -P (an existing engine); on a
# cluster the same job list (runs.list: one folder a line, each with run.sh)
# can be handed to GNU parallel or a Slurm array.
#
# Every run is bounded by counts, never by seconds, set here for every deck:
# the iteration limits and stepping choices go into the run's .spiceinit, and
# a "stop after" of the time-point bound into the deck's control section (one
# is added when the deck has none). A deck may not set any of them itself. A
# run that meets a bound is an error naming its folder; the folder keeps
# deck.sp beside its log and gets no done mark. An outer wall-clock guard
# (timeout) kills a run only as a last resort against a hung process; that is
# a failure too, never a pass.

package require sha256
package require forge::cli
package require forge::progress

namespace eval forge::ngspice {
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    # The bounds (ngspice 45), all counts:
    #   itl1       Newton iterations of an operating point
    #   itl2       Newton iterations of each gmin or source step
    #   itl4       Newton iterations of one transient time point; a point
    #              that fails them is retried with the step cut by 8, down to
    #              1e-11 of the largest step, then the run stops with
    #              "timestep too small"
    #              (ngspice raises each of these three below 100 to 100 for
    #              the Newton loop itself; itl2 also steers the adaptive
    #              stepping below, so the values are ngspice's own defaults,
    #              which the project's results were made with)
    #   gminsteps, srcsteps
    #              1: ngspice's adaptive gmin stepping (then "true gmin"
    #              stepping) and adaptive source stepping when Newton fails.
    #              The table-model decks find their operating point only
    #              through dynamic gmin stepping (the dfxtp_1 replay and the
    #              inverter chain of veriloga.test; with the fixed SPICE3
    #              ladders, gminsteps=10 srcsteps=10, the chain fails). ngspice
    #              sets the number of adaptive steps by no count: gmin stepping
    #              ends at the target gmin or when its step factor falls below
    #              1.00005, source stepping at full supply or when its raise
    #              falls below 1e-7; each step takes at most 100 Newton
    #              iterations.
    #   timepoints an analysis that reaches this many accepted time points is
    #              stopped there ("stop after") and the run fails
    # The transient operating point (optran, ngspice's last fallback) is
    # switched off: no count sets its number of steps, and none of the
    # project's decks reached it when this was chosen (sweeps, direct runs,
    # replay and pin capacitance on BSIM4 and table models, plain netlist).
    # guard_s: the outer wall-clock guard of one run, in seconds, the last
    # resort against a hung process (or adaptive stepping that never ends):
    # the longest real run, a device sweep, takes about a minute.
    variable bounds [dict create itl1 100 itl2 50 itl4 10 gminsteps 1 srcsteps 1 \
        timepoints 200000]
    variable guard_s 1800
    # lines of a passed run's log kept at their first this many occurrences
    # (forge::ngspice::Slim)
    variable slim_keep 2
    # count of ngspice processes started by this interpreter (tests read it)
    variable started 0
    # run folder -> wall milliseconds of its run in this interpreter, as the
    # progress line states it (tools/bench-tables reads it)
    variable run_ms [dict create]
}

# The .spiceinit lines that set the iteration bounds.
proc forge::ngspice::bound_init {} {
    variable bounds
    set opts {}
    foreach k {itl1 itl2 itl4 gminsteps srcsteps} { lappend opts $k=[dict get $bounds $k] }
    return [join [list "* run bounds (forge::ngspice::bounds): counts, never seconds" \
        "option [join $opts]" \
        "optran 1 [dict get $bounds gminsteps] [dict get $bounds srcsteps] 0 10u 0" ""] \n]
}

# bound DECK -> the deck with the time-point bound in its control section.
# A deck (or .spiceinit text) that sets a bound itself is an error naming the line.
proc forge::ngspice::bound {deck} {
    variable bounds
    CheckNoBounds $deck deck
    set stop "stop after [dict get $bounds timepoints]"
    set lines [split $deck \n]
    set i [lsearch -regexp $lines {(?i)^\s*\.control\s*$}]
    if {$i >= 0} {
        return [join [linsert $lines [expr {$i + 1}] \
            "* time-point bound of every analysis (forge::ngspice::bounds)" $stop] \n]
    }
    set block [list ".control" "* time-point bound of every analysis (forge::ngspice::bounds)" \
        $stop ".endc"]
    set e [lindex [lsearch -all -regexp $lines {(?i)^\s*\.end\s*$}] end]
    if {$e eq ""} {
        return [join [concat $lines $block] \n]
    }
    return [join [linsert $lines $e {*}$block] \n]
}

# CheckNoBounds TEXT WHAT: fails naming the first line of TEXT that sets an
# iteration limit or a stepping count, or (in a control section) stops,
# resumes, deletes a stop or sets optran. TEXT is a deck (WHAT deck), or the
# run's .spiceinit text (WHAT init), all of it control lines. Continuation
# lines (+) count with the line they continue.
proc forge::ngspice::CheckNoBounds {text what} {
    set ctl [expr {$what eq "init"}]
    set logical {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $logical] > 0} {
            lset logical end 1 "[lindex $logical end 1] $rest"
        } else {
            lappend logical [list $n $line]
        }
    }
    foreach l $logical {
        lassign $l n line
        if {!$ctl && [regexp -nocase {^\s*\.control\s*$} $line]} { set ctl 1; continue }
        if {$ctl && $what ne "init" && [regexp -nocase {^\s*\.endc\s*$} $line]} { set ctl 0; continue }
        set opt [expr {$ctl ? {^\s*options?\s.*} : {^\s*\.options?\s.*}}]
        if {[regexp -nocase "$opt\\m(itl\[1-6\]|gminsteps|srcsteps|noopiter)\\M" $line -> key]
            || ($ctl && [regexp -nocase {^\s*(optran|stop|delete|resume)\M} $line -> key])} {
            return -code error -errorcode {FORGE NGSPICE DECK} \
                "ngspice $what line $n sets \"[string tolower $key]\" itself: \"[string trim $line]\";\
                the run bounds come from forge::ngspice::bounds"
        }
    }
}

proc forge::ngspice::hash {text} {
    return [sha2::sha256 -hex $text]
}

# Sh WORD -> WORD quoted for sh (single quotes)
proc forge::ngspice::Sh {w} {
    return "'[string map [list ' {'\''}] $w]'"
}

# prepare ROOT DECK ?-inputs FILES? ?-init TEXT? ?-label TEXT? ?-values FILES? ?-post LIST?
# -> run folder. The key is the bounded deck and .spiceinit text plus the
# content hashes of the input files. The folder's deck.sp is the deck as run,
# bound included. -label names the run in the progress lines (file "label");
# -values names the files of the folder that hold the run's measured values:
# the log of such a run is then not read for values, and once the run passes
# its repeated lines are dropped (forge::ngspice::Slim). -post {WHAT WORD...}
# adds a step of the caller to the job: the command WORD... runs in the
# worker, in the run folder, after a run that exited 0, its output in
# post.out (WHAT names it in run.sh); it is the caller's to check what it
# wrote. None of these is part of the key.
proc forge::ngspice::prepare {root deck args} {
    variable spiceinit
    variable guard_s
    set inputs {}
    set init ""
    set label ""
    set values {}
    set post {}
    foreach {k v} $args {
        switch -- $k {
            -inputs { set inputs $v }
            -init   { set init $v }
            -label  { set label $v }
            -values { set values $v }
            -post   { set post $v }
            default {
                return -code error -errorcode {FORGE NGSPICE USAGE} \
                    "ngspice::prepare: unknown option \"$k\"; expected -inputs, -init, -label, -values or -post"
            }
        }
    }
    CheckNoBounds $init init
    set deck [bound $deck]
    set init $spiceinit[bound_init]$init
    set key $deck$init
    foreach f $inputs {
        if {![file exists $f]} {
            return -code error -errorcode {FORGE NGSPICE INPUT} \
                "ngspice: input file \"$f\" of the deck is missing"
        }
        append key \n [file tail $f] [sha2::sha256 -hex -filename $f]
    }
    set h [hash $key]
    set dir [file join $root [string range $h 0 15]]
    if {[file exists [file join $dir done]]} {
        return $dir
    }
    file mkdir $dir
    foreach {name text} [list label $label values [join $values \n]] {
        set f [open [file join $dir $name] w]
        puts $f $text
        close $f
    }
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $deck
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f $init
    close $f
    set lines [list "#!/bin/sh" \
        "# one ngspice run in its own folder, single-threaded; its bounds are counts" \
        "# (.spiceinit, deck.sp); timeout is only the last resort against a hung process" \
        "cd \"\$(dirname \"\$0\")\" || exit 1" \
        "OMP_NUM_THREADS=1 timeout -k 10 $guard_s ngspice -b deck.sp > ngspice.out 2>&1" \
        "rc=\$?" "echo \$rc > rc"]
    if {[llength $post] > 0} {
        # the caller's own step on the run's files, in the worker, after a
        # run that exited 0; its failure leaves the run as it is (the caller
        # finds no output of it and does the step itself, naming any error)
        lappend lines "# after the run: [lindex $post 0]" \
            "if \[ \$rc -eq 0 \]; then [join [lmap w [lrange $post 1 end] {Sh $w}] { }] > post.out 2>&1; fi"
    }
    lappend lines "exit \$rc"
    set f [open [file join $dir run.sh] w]
    puts $f [join $lines \n]
    close $f
    file attributes [file join $dir run.sh] -permissions 0755
    return $dir
}

# have TOOL: is the program on PATH now (auto_execok's cache dropped first)
proc forge::ngspice::have {tool} {
    global auto_execs
    array unset auto_execs $tool
    return [expr {[auto_execok $tool] ne ""}]
}

# ngspice, and timeout (coreutils) for the outer guard, must be on PATH.
proc forge::ngspice::MustHave {} {
    foreach tool {ngspice timeout} {
        if {![have $tool]} {
            return -code error -errorcode {FORGE TOOL MISSING} "$tool is not on PATH"
        }
    }
}

# Label DIR -> the run's label (prepare -label), or its folder name
proc forge::ngspice::Label {dir} {
    set path [file join $dir label]
    if {[file exists $path]} {
        set f [open $path]; set l [string trim [read $f]]; close $f
        if {$l ne ""} { return $l }
    }
    return [file tail $dir]
}

proc forge::ngspice::is_done {dir} {
    return [file exists [file join $dir done]]
}

# Check one finished run: exit status 0, no fatal message. Marks it done.
# A run stopped at its time-point bound fails as {FORGE NGSPICE BOUND}, one
# whose operating point or time step did not converge within its iteration
# bounds as {FORGE NGSPICE NOCONVERGE}, whatever else it printed; any other
# fatal line or a non-zero exit status as {FORGE NGSPICE FAILED}. A failed
# folder keeps its deck and log and gets no done mark.
proc forge::ngspice::check {dir} {
    variable bounds
    if {[is_done $dir]} { return $dir }
    set rcfile [file join $dir rc]
    if {![file exists $rcfile]} {
        return -code error -errorcode {FORGE NGSPICE NORUN} \
            "ngspice did not run in $dir (no exit status)"
    }
    set f [open $rcfile]; set rc [string trim [read $f]]; close $f
    set logfile [file join $dir ngspice.out]
    if {![file exists $logfile]} {
        return -code error -errorcode {FORGE NGSPICE NORUN} \
            "ngspice left no log in $dir (no ngspice.out)"
    }
    set f [open $logfile]; set log [read $f]; close $f
    set kept "deck kept beside its log ngspice.out"
    if {$rc in {124 137}} {
        return -code error -errorcode {FORGE NGSPICE GUARD} \
            "ngspice failed in $dir: killed by the outer wall-clock guard of the run\
            (timeout exit status $rc), the last resort against a hung process; $kept"
    }
    if {[regexp -line -nocase {^.*condition met: stop\s+after.*$} $log line]} {
        return -code error -errorcode {FORGE NGSPICE BOUND} \
            "ngspice failed in $dir: an analysis met the bound of [dict get $bounds timepoints]\
            time points (\"[string trim $line]\"); $kept"
    }
    if {[regexp -line -nocase {^.*(could not be simulated|timestep too small|no convergence|without convergence|iteration limit reached|solution failed).*$} $log line]} {
        return -code error -errorcode {FORGE NGSPICE NOCONVERGE} \
            "ngspice failed in $dir: no convergence within the iteration bounds\
            ([Bounds_text]): \"[string trim $line]\"; $kept"
    }
    set bad [regexp -inline -line -nocase \
        {^.*(error|fatal|singular matrix|timestep too small|no convergence|aborted|cannot|unknown|not found).*$} $log]
    # ngspice prints a few harmless lines containing these words
    set fatal {}
    foreach line $bad {
        if {[regexp -nocase {warning|no error|errorcount|doAnalyses:|pdetail|Note:} $line]} continue
        lappend fatal $line
    }
    if {$rc ne "0" || [llength $fatal] > 0} {
        set why [expr {$rc ne "0" ? "exit status $rc" : "it printed \"[lindex $fatal 0]\""}]
        return -code error -errorcode {FORGE NGSPICE FAILED} \
            "ngspice failed in $dir: $why; $kept"
    }
    Slim $dir
    close [open [file join $dir done] w]
    return $dir
}

# Slim DIR: a passed run keeps its deck, .spiceinit, run.sh, exit status and
# the files of its measured values. When the run named those files
# (prepare -values), its log is not a source of values: each distinct line is
# kept at its first slim_keep occurrences and the rest dropped, with a last
# line that counts them (a device sweep's log is some 120000 lines of the
# same four analysis messages). A run without -values keeps its log whole.
proc forge::ngspice::Slim {dir} {
    variable slim_keep
    set vfile [file join $dir values]
    if {![file exists $vfile]} return
    set f [open $vfile]; set values [string trim [read $f]]; close $f
    if {$values eq ""} return
    foreach v [split $values \n] {
        if {![file exists [file join $dir $v]]} {
            return -code error -errorcode {FORGE NGSPICE OUTPUT} \
                "ngspice run in $dir wrote no $v, the file of its measured values"
        }
    }
    set log [file join $dir ngspice.out]
    set f [open $log]; set lines [split [read $f] \n]; close $f
    set seen [dict create]
    set kept {}
    set dropped 0
    foreach line $lines {
        if {[dict exists $seen $line] && [dict get $seen $line] >= $slim_keep} {
            incr dropped
            continue
        }
        dict incr seen $line
        lappend kept $line
    }
    if {$dropped == 0} return
    lappend kept "* forge-inversion: $dropped repeated lines of this log dropped once the run\
        passed (each line kept at its first $slim_keep occurrences); measured values in\
        [join [split $values \n] {, }]"
    forge::cli::write_file $log [join $kept \n]\n
}

proc forge::ngspice::Bounds_text {} {
    variable bounds
    set t {}
    foreach k {itl1 itl2 itl4 gminsteps srcsteps} { lappend t $k=[dict get $bounds $k] }
    return [join $t]
}

# run DIR: run one prepared folder (no-op when done).
proc forge::ngspice::run {dir} {
    variable started
    variable run_ms
    if {[is_done $dir]} { return $dir }
    MustHave
    incr started
    set t0 [clock milliseconds]
    catch {exec sh [file join $dir run.sh]}
    dict set run_ms $dir [expr {[clock milliseconds] - $t0}]
    forge::progress::item ngspice 1 1 [Label $dir] [expr {[dict get $run_ms $dir] / 1000.0}]
    return [check $dir]
}

# run_many DIRS ?JOBS? ?DONE?: runs the folders not yet done through xargs -P,
# printing one progress line a finished run on stderr (forge::progress).
# DONE, a command prefix, is called with each folder as soon as its run has
# passed its check, while the other runs go on (a folder done before this
# call is not passed to it). A failed check or DONE call does not stop the
# other runs: the first one is raised once they have all ended.
proc forge::ngspice::run_many {dirs {jobs 0} {done {}}} {
    variable started
    variable run_ms
    if {$jobs <= 0} { set jobs [default_jobs] }
    set todo {}
    foreach d $dirs { if {![is_done $d]} { lappend todo $d } }
    set cached [expr {[llength $dirs] - [llength $todo]}]
    if {$cached > 0} {
        forge::progress::note "ngspice: $cached of [llength $dirs] runs done before (their\
            folders hold a done mark), [llength $todo] to run"
    }
    if {[llength $todo] == 0} { return $dirs }
    MustHave
    incr started [llength $todo]
    set list [file join [file dirname [lindex $todo 0]] runs.list.[pid]]
    set f [open $list w]; puts $f [join [lmap d $todo {file join $d run.sh}] \n]; close $f
    # each job prints "finished RUN.SH MILLISECONDS" when its run ends
    set job {t=$(date +%s%N); sh "$1"; echo "finished $1 $(( ($(date +%s%N) - t) / 1000000 ))"}
    set chan [open |[list xargs -P $jobs -n 1 sh -c $job sh < $list 2>@1] r]
    set k 0
    set first {}
    set checked [dict create]
    while {[gets $chan line] >= 0} {
        if {![regexp {^finished (.*)/run\.sh (\d+)$} $line -> d ms]} continue
        incr k
        dict set run_ms $d $ms
        forge::progress::item ngspice $k [llength $todo] [Label $d] [expr {$ms / 1000.0}]
        if {[llength $done] == 0} continue
        dict set checked $d 1
        if {[catch {check $d} msg opts] || [catch {{*}$done $d} msg opts]} {
            if {$first eq ""} { set first [list $msg $opts] }
        }
    }
    catch {close $chan}
    file delete $list
    # every other folder is checked (each good one marked done), then the
    # first failure is raised
    foreach d $dirs {
        if {[dict exists $checked $d]} continue
        if {[catch {check $d} msg opts] && $first eq ""} { set first [list $msg $opts] }
    }
    if {$first ne ""} {
        lassign $first msg opts
        return -options $opts $msg
    }
    return $dirs
}

proc forge::ngspice::default_jobs {} {
    global env
    if {[info exists env(FORGE_JOBS)] && [string is integer -strict $env(FORGE_JOBS)]} {
        return $env(FORGE_JOBS)
    }
    if {[catch {exec nproc} n]} { return 2 }
    return $n
}

# read_wrdata PATH ?COLUMNS? -> {names {..} columns {{..} ..}}: a waveform
# written by ngspice's wrdata with wr_singlescale and wr_vecnames (a header
# line of vector names, the first "time", then one row of numbers a time
# point). With COLUMNS the header must name exactly those. A missing file,
# another header, a row of another width, a word that is not a finite number,
# a time that goes back, or fewer than two rows is an error
# {FORGE NGSPICE OUTPUT} naming the file and line.
proc forge::ngspice::read_wrdata {path {columns {}}} {
    if {![file isfile $path]} {
        return -code error -errorcode {FORGE NGSPICE OUTPUT} "waveform \"$path\" is missing"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $columns] > 0 && $names ne $columns} {
        return -code error -errorcode {FORGE NGSPICE OUTPUT} \
            "$path line 1: columns \"$names\"; expected \"$columns\""
    }
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        return -code error -errorcode {FORGE NGSPICE OUTPUT} \
            "$path line 1: \"[lindex $lines 0]\" is not a header of vector names starting with time"
    }
    set n [llength $names]
    set cols [lrepeat $n {}]
    set ln 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr ln
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != $n} {
            return -code error -errorcode {FORGE NGSPICE OUTPUT} \
                "$path line $ln: [llength $v] values, expected $n ([join $names {, }])"
        }
        foreach x $v {
            if {![forge::cli::finite $x]} {
                return -code error -errorcode {FORGE NGSPICE OUTPUT} \
                    "$path line $ln: \"$x\" is not a finite number"
            }
        }
        set t [lindex $v 0]
        if {$t < $last} {
            return -code error -errorcode {FORGE NGSPICE OUTPUT} \
                "$path line $ln: time $t s goes back from $last s"
        }
        set last $t
        for {set i 0} {$i < $n} {incr i} { lset cols $i end+1 [lindex $v $i] }
    }
    if {$ln < 3} {
        return -code error -errorcode {FORGE NGSPICE OUTPUT} \
            "$path holds [expr {$ln - 1}] time points; expected at least 2"
    }
    return [dict create names $names columns $cols]
}

package provide forge::ngspice 0.1

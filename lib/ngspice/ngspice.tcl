# forge::ngspice -- runs ngspice decks, one run folder a deck, one thread a
# run. A run folder is named by the SHA-256 of its deck (and of any file the
# deck names through -inputs), so a deck run once is never run again: its
# folder holds a "done" mark and its outputs.
# Job lists run in parallel through xargs -P (an existing engine); on a
# cluster the same job list (runs.list: one folder a line, each with run.sh)
# can be handed to GNU parallel or a Slurm array.

package require sha256

namespace eval forge::ngspice {
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    variable extra_init ""
    # count of ngspice processes started by this interpreter (tests read it)
    variable started 0
}

proc forge::ngspice::hash {text} {
    return [sha2::sha256 -hex $text]
}

# prepare ROOT DECK ?-inputs FILES? ?-init TEXT? -> run folder.
# The key is the deck text plus the content hashes of the input files.
proc forge::ngspice::prepare {root deck args} {
    variable spiceinit
    set inputs {}
    set init ""
    foreach {k v} $args {
        switch -- $k {
            -inputs { set inputs $v }
            -init   { set init $v }
            default {
                return -code error -errorcode {FORGE NGSPICE USAGE} \
                    "ngspice::prepare: unknown option \"$k\"; expected -inputs or -init"
            }
        }
    }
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
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $deck
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f $spiceinit$init
    close $f
    set f [open [file join $dir run.sh] w]
    puts $f "#!/bin/sh\n# one ngspice run in its own folder, single-threaded\ncd \"\$(dirname \"\$0\")\" || exit 1\nOMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.out 2>&1\nrc=\$?\necho \$rc > rc\nexit \$rc"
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

proc forge::ngspice::is_done {dir} {
    return [file exists [file join $dir done]]
}

# Check one finished run: exit status 0, no fatal message. Marks it done.
proc forge::ngspice::check {dir} {
    set rcfile [file join $dir rc]
    if {![file exists $rcfile]} {
        return -code error -errorcode {FORGE NGSPICE NORUN} \
            "ngspice did not run in $dir (no exit status)"
    }
    set f [open $rcfile]; set rc [string trim [read $f]]; close $f
    set f [open [file join $dir ngspice.out]]; set log [read $f]; close $f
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
            "ngspice failed in $dir: $why; deck kept beside its log ngspice.out"
    }
    close [open [file join $dir done] w]
    return $dir
}

# run DIR: run one prepared folder (no-op when done).
proc forge::ngspice::run {dir} {
    variable started
    if {[is_done $dir]} { return $dir }
    if {![have ngspice]} {
        return -code error -errorcode {FORGE TOOL MISSING} "ngspice is not on PATH"
    }
    incr started
    catch {exec sh [file join $dir run.sh]}
    return [check $dir]
}

# run_many DIRS ?JOBS?: runs the folders not yet done through xargs -P.
proc forge::ngspice::run_many {dirs {jobs 0}} {
    variable started
    if {$jobs <= 0} { set jobs [default_jobs] }
    set todo {}
    foreach d $dirs { if {![is_done $d]} { lappend todo [file join $d run.sh] } }
    if {[llength $todo] == 0} { return $dirs }
    if {![have ngspice]} {
        return -code error -errorcode {FORGE TOOL MISSING} "ngspice is not on PATH"
    }
    incr started [llength $todo]
    set list [file join [file dirname [lindex $todo 0]] .. runs.list.[pid]]
    set f [open $list w]; puts $f [join $todo \n]; close $f
    catch {exec xargs -P $jobs -n 1 sh < $list}
    file delete $list
    foreach d $dirs { check $d }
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

package provide forge::ngspice 0.1

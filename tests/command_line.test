# The command line: bad input gets a clear error naming the bad item, a
# non-zero exit status, and nothing written.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
set fi [file join $top bin forge-inversion]
set tmp [::tcltest::temporaryDirectory]

# run ARGS -> {exit-status stdout+stderr}
proc run {args} {
    set rc [catch {exec [info nameofexecutable] $::fi {*}$args 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        return [list $status $out]
    }
    return [list 0 $out]
}

test cli-1.1 {tables: an unknown cell is named; nothing written} -body {
    set out [file join $tmp c11]
    lassign [run tables -cells nokit_cell -corner tt -temp 25 -out $out] st msg
    list $st [string match {*cell "nokit_cell" is not in *} $msg] [file exists $out]
} -result {1 1 0}
test cli-1.2 {tables: a corner the library lacks is named with the choices; nothing written} -body {
    set out [file join $tmp c12]
    lassign [run tables -cells dfxtp_1 -corner nokit -temp 25 -out $out] st msg
    list $st [string match {*corner "nokit" is not a section of *; expected one of tt, sf, ff, ss, fs*} $msg] [file exists $out]
} -result {1 1 0}
test cli-1.3 {tables: a temperature just outside -40..125 C, each end} -body {
    set a [run tables -cells dfxtp_1 -corner tt -temp 125.5 -out [file join $tmp c13]]
    set b [run tables -cells dfxtp_1 -corner tt -temp -40.5 -out [file join $tmp c13]]
    list [lindex $a 0] [string match {*temperature 125.5 C is outside -40..125 C*} [lindex $a 1]] \
         [lindex $b 0] [string match {*temperature -40.5 C is outside -40..125 C*} [lindex $b 1]] \
         [file exists [file join $tmp c13]]
} -result {1 1 1 1 0}
test cli-1.4 {tables: a missing kit (PDK_ROOT elsewhere) is named} -body {
    set save $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $tmp nokit]
    set r [run tables -cells dfxtp_1 -corner tt -temp 25 -out [file join $tmp c14]]
    set env(PDK_ROOT) $save
    list [lindex $r 0] [string match "*kit folder \"*nokit/sky130A\" is missing*" [lindex $r 1]] [file exists [file join $tmp c14]]
} -result {1 1 0}
test cli-1.5 {eval: a garbled table is named with its line} -body {
    set path [file join $tmp garbled.tbl]
    set f [open [file join $top tests cases table n_small.tbl]]; set t [read $f]; close $f
    set f [open $path w]; puts -nonewline $f [string map {"\ndata\n" "\ndata\nx y z\n"} $t]; close $f
    lassign [run eval -table $path -vgs 0.5 -vds 0.5 -vsb 0] st msg
    list $st [string match "*table \"$path\" line * 3 fields, expected 14*" $msg]
} -result {1 1}
test cli-1.6 {eval: one line id gm gds qg from a table} -body {
    lassign [run eval -table [file join $top tests cases table n_small.tbl] -vgs 0.45 -vds 0.37 -vsb 0.61] st msg
    list $st [regexp {^id \S+ gm \S+ gds \S+ qg \S+$} $msg]
} -result {0 1}
test cli-1.7 {eval: a voltage that is not a number} -body {
    run eval -table [file join $top tests cases table n_small.tbl] -vgs 0.4x -vds 0.37 -vsb 0.61
} -result {1 {forge-inversion: eval: -vgs "0.4x" is not a number}}
test cli-1.8 {an unknown flag names the flag and the choices} -body {
    run eval -tabel x
} -result {1 {forge-inversion: eval: unknown flag "-tabel"; expected one of -table, -vds, -vgs, -vsb}}
test cli-1.9 {an unknown command names the choices} -body {
    lassign [run nokit] st msg
    list $st [string match {*unknown command "nokit"; expected one of *} $msg]
} -result {1 1}
test cli-1.10 {help for a command prints its synopsis} -body {
    lassign [run help eval] st msg
    list $st [string match {eval -table FILE -vgs V -vds V -vsb V*} $msg]
} -result {0 1}
test cli-1.11 {make run OUT=DIR: the extension still builds into lib/forgenum, not into DIR} -body {
    # make passes a command-line OUT down to the extension's own make
    set dir [file join $tmp c111]
    set cmds [exec make -n -B -C [file join $top ext] OUT=$dir]
    list [string match "*-o ../lib/forgenum/libforgenum.so *" $cmds] [string match "*$dir*" $cmds]
} -result {1 0}

# --- relative paths: every command run from a working folder of its own --------
# tables and check-tables really run (sky130_fd_sc_hd__inv_1: two devices, two
# ngspice sweeps and two direct BSIM4 runs); fit, gmid, eval, run (its gmid
# step), extract and check then work on what they made, through relative
# paths. replay, measure, liberty and unmet are stopped by a deliberate bad
# input after their paths are made absolute; the error names the absolute path.

# runin DIR ARGS -> {exit-status output}, run with DIR as the working folder
proc runin {dir args} {
    set here [pwd]
    cd $dir
    try {
        return [run {*}$args]
    } finally {
        cd $here
    }
}
set work [file join $tmp rel]
file mkdir $work
proc stacked {msg} {
    expr {[string match "*while executing*" $msg] || [string match "*invoked from within*" $msg]}
}

test cli-2.1 {relative -out: tables writes below the working folder and prints absolute paths} -body {
    lassign [runin $work tables -cells inv_1 -out out] st msg
    # the result lines; the progress lines (stderr) begin "forge-inversion: "
    set lines [lsearch -all -inline -not -glob [split [string trim $msg] \n] "forge-inversion: *"]
    set ok 0
    foreach l $lines {
        set p [lindex $l end]
        if {[string match [file join $work out tables]/*.tbl $p] && [file isfile $p]} { incr ok }
    }
    list $st [llength $lines] $ok
} -result {0 2 2}
test cli-2.2 {relative -out: check-tables runs the direct BSIM4 runs and writes its report below the working folder} -body {
    lassign [runin $work check-tables -out out] st msg
    list $st [regexp -all -line {^\S+:w\S+:l0.15:tt:25 id \S+ gm \S+ (PASS|FAIL)$} $msg] \
        [file isfile [file join $work out reports table-vs-bsim4.tsv]] \
        [file isfile [file join $work out checks table-vs-bsim4.tsv]]
} -result {0 2 1 1}
test cli-2.3 {relative -out: fit sweeps the tables of inv_1's fit device set it lacks below the working folder (10 beside the 2 of cli-2.1) and fits its 12 lengths there} -body {
    lassign [runin $work fit -out out -cells inv_1] st msg
    list $st [llength [glob -nocomplain -directory [file join $work out fit] *.fit]] \
        [llength [glob -nocomplain -directory [file join $work out tables] *.tbl]] [stacked $msg] \
        [string match "*\nfit: 12 table(s) of inv_1 * from [file join $work out tables]\n*" $msg]
} -result {0 12 12 0 1}
test cli-2.4 {relative -out and -tables: gmid} -body {
    lassign [runin $work gmid -out gmidout -tables out/tables -cells inv_1] st msg
    list $st [file isfile [file join $work gmidout gmid gmid.tsv]] \
        [string match "*wrote [file join $work gmidout gmid gmid.tsv]*" $msg]
} -result {0 1 1}
test cli-2.4b {relative -out: devparam of inv_1's fit device set, its runs made by the fit above (no ngspice run), its TSV below the working folder} -body {
    lassign [runin $work devparam -out out -cells inv_1 -corner tt -temp 25] st msg
    set lines [lsearch -all -inline -glob [split $msg \n] sky130_fd_pr__*]
    list $st [llength $lines] [file isfile [file join $work out devparam devparam_tt_25.tsv]] [stacked $msg] \
        [string match "*ngspice: * runs done before*" $msg]
} -result {0 12 1 0 1}
test cli-2.5 {relative -table: eval} -body {
    set t [file tail [lindex [glob -directory [file join $work out tables] *nfet*.tbl] 0]]
    lassign [runin $work eval -table out/tables/$t -vgs 0.9 -vds 0.9 -vsb 0] st msg
    list $st [regexp {^id \S+ gm \S+ gds \S+ qg \S+$} $msg]
} -result {0 1}
test cli-2.6 {relative -out: run (its gmid step on the tables made above) records its inputs below the working folder} -body {
    lassign [runin $work run -out out -cells inv_1 -steps gmid] st msg
    list $st [file isfile [file join $work out inputs.tsv]] [file isfile [file join $work out gmid gmid.png]] \
        [string match "*ngspice runs started: 0*" $msg]
} -result {0 1 1 1}
test cli-2.7 {relative -out: check reads the run below the working folder (its extra table-check file is named)} -body {
    set listed [file join $work listed.tsv]
    set f [open $listed w]; puts $f "figure\tmeasured\treason"; close $f
    lassign [runin $work check -out out -listed listed.tsv] st msg
    list $st [string match "*extra figure file table-vs-bsim4.tsv*" $msg] [stacked $msg]
} -result {1 1 0}
test cli-2.11 {relative -out and -listed: characterise writes its tables, figures, inputs and report below the working folder, prints absolute table paths and its progress} -body {
    lassign [runin $work characterise -cells inv_1 -corners tt:25 -devices nfet_01v8:0.65:0.15 \
        -steps "tables tablechk" -listed listed.tsv -out char] st msg
    set lines [regexp -all -inline -line {^sky130_fd_pr__nfet_01v8 0.65 0.15 tt 25 \S+$} $msg]
    list $st [llength $lines] [string match [file join $work char tables]/*.tbl [lindex [lindex $lines 0] end]] \
        [file isfile [file join $work char inputs.tsv]] [file isfile [file join $work char checks table-vs-bsim4.tsv]] \
        [file isfile [file join $work char reports release1.md]] \
        [string match "*forge-inversion: step 1 of 2: tables*" $msg] [string match "*listed misses: 0 (*[file tail $work]/listed.tsv;*" $msg] \
        [stacked $msg]
} -result {0 1 1 1 1 1 1 1 0}
test cli-2.8 {relative -out: extract} -body {
    lassign [runin $work extract -cells inv_1 -out ext] st msg
    list $st [lindex $msg 0] [expr {[lindex $msg end] eq [file join $work ext sky130_fd_sc_hd__inv_1.ext.spice]}]
} -result {0 sky130_fd_sc_hd__inv_1 1}
test cli-2.9 {relative -out for replay, measure, liberty: a relative file given as -out is named by its absolute path} -body {
    close [open [file join $work afile] w]
    set out {}
    foreach cmd {replay measure liberty} {
        lassign [runin $work $cmd -cells dfxtp_1 -out afile] st msg
        lappend out $st [string match "*-out \"[file join $work afile]\" is a file; expected a folder" $msg]
    }
    set out
} -result {1 1 1 1 1 1}
test cli-2.10 {relative -results: unmet names the missing file by its absolute path} -body {
    lassign [runin $work unmet -results none.tsv] st msg
    list $st [string match "*[file join $work none.tsv]*missing*" $msg] [stacked $msg]
} -result {1 1 0}
file delete -force $work
cleanupTests

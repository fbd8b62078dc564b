# Ordinary errors of the command line: each exits with status 1, prints one
# message naming the bad item and what was expected, no Tcl stack trace, and
# (where the command would write) leaves nothing written and starts no
# ngspice. A fake ngspice first on PATH marks any start in a file.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
set fi [file join $top bin forge-inversion]
# every file of these tests goes below one folder, removed at the end. As
# the superuser some commands run as user nobody (see runro), who must reach
# that folder and the program: the folder is then made below /tmp, open to
# every user, and holds a copy of bin/ and lib/ that those commands run.
if {[exec id -u] == 0} {
    set tmp [file join /tmp forge-errors-[pid]-[clock clicks]]
    file delete -force $tmp
    file mkdir $tmp
    file attributes $tmp -permissions 0755
    file mkdir [file join $tmp code]
    file copy [file join $top bin] [file join $tmp code bin]
    file copy [file join $top lib] [file join $tmp code lib]
    set fi_ro [file join $tmp code bin forge-inversion]
} else {
    set tmp [file join [::tcltest::temporaryDirectory] errors-work]
    file delete -force $tmp
    file mkdir $tmp
    set fi_ro $fi
}
lappend auto_path [file join $top lib]
package require forge::main

# the fake ngspice: records that it was started, then fails
set fakebin [file join $tmp fakebin]
# (a folder every user may write: some commands below run as user nobody)
file mkdir [file join $tmp marks]
file attributes [file join $tmp marks] -permissions 0777
set marker [file join $tmp marks ngspice-started]
file mkdir $fakebin
set f [open [file join $fakebin ngspice] w]
puts $f "#!/bin/sh\necho started >> '$marker'\nexit 1"
close $f
file attributes [file join $fakebin ngspice] -permissions 0755

# run ARGS -> {exit-status output}: the command with the fake ngspice first
# on PATH; stdout and stderr together
proc run {args} {
    global env
    set path $env(PATH)
    set env(PATH) $::fakebin:$path
    try {
        set rc [catch {exec [info nameofexecutable] $::fi {*}$args 2>@1} out opts]
    } finally {
        set env(PATH) $path
    }
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        return [list $status $out]
    }
    return [list 0 $out]
}
# 1 when the output holds a Tcl stack trace
proc stacked {msg} {
    expr {[string match "*while executing*" $msg] || [string match "*invoked from within*" $msg]}
}
proc started {} { file exists $::marker }
proc Slurp {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}
proc Spill {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
set kitlib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set pairs {tt:25, tt:100, ss:100, ss:-40, ff:-40, ff:100}
set sections {tt, sf, ff, ss, fs}

# --- paths ------------------------------------------------------------------------

test err-1.1 {-out naming a file: every command that writes refuses it by name; the file is kept} -body {
    set file [Spill [file join $tmp afile] "kept\n"]
    set out {}
    foreach c {
        {tables -cells inv_1} check-tables fit gmid {run -cells dfxtp_1}
        {replay -cells dfxtp_1} {measure -cells dfxtp_1} {liberty -cells dfxtp_1}
        {extract -cells inv_1} devparam
    } {
        lassign [run {*}$c -out $file] st msg
        set cmd [lindex $c 0]
        if {$st == 1 && $msg eq "forge-inversion: $cmd: -out \"$file\" is a file; expected a folder"} {
            lappend out ok
        } else {
            lappend out [list $cmd $st $msg]
        }
    }
    list $out [Slurp $file] [started]
} -result {{ok ok ok ok ok ok ok ok ok ok} {kept
} 0}
test err-1.2 {-out below a file, -tables naming a file: refused by name} -body {
    set file [Spill [file join $tmp bfile] "kept\n"]
    lassign [run tables -cells inv_1 -out [file join $file sub]] s1 m1
    lassign [run fit -out [file join $tmp fit12] -tables $file] s2 m2
    list $s1 [expr {$m1 eq "forge-inversion: tables: -out \"[file join $file sub]\" lies below \"$file\", which is a file; expected a folder"}] \
        $s2 [expr {$m2 eq "forge-inversion: fit: -tables \"$file\" is a file; expected a folder"}] \
        [stacked $m1$m2] [file exists [file join $tmp fit12]] [started]
} -result {1 1 1 1 0 0 0}

# A folder this user cannot write: 0555 for a user; the superuser ignores
# permission bits, so as root the command runs as user nobody (setpriv).
set ro [file join $tmp ro]
file mkdir [file join $ro tables]
foreach t [glob [file join $top tests cases table *.tbl]] { file copy $t [file join $ro tables] }
file attributes $ro -permissions 0555
set asuser {}
if {[exec id -u] == 0} { set asuser {setpriv --reuid=65534 --regid=65534 --clear-groups --} }
proc runro {args} {
    if {$::asuser eq ""} { return [run {*}$args] }
    # the superuser's command line as user nobody
    global env
    set path $env(PATH)
    set env(PATH) $::fakebin:$path
    try {
        set rc [catch {exec {*}$::asuser [info nameofexecutable] $::fi_ro {*}$args 2>@1} out opts]
    } finally {
        set env(PATH) $path
    }
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set code [dict get $opts -errorcode]
        return [list [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}] $out]
    }
    return [list 0 $out]
}
test err-2.1 {a read-only -out folder: refused by name before anything runs, for every command that writes} -body {
    set out {}
    foreach c {
        {tables -cells inv_1} check-tables {run -cells dfxtp_1} {replay -cells dfxtp_1}
        {measure -cells dfxtp_1} {liberty -cells dfxtp_1} {extract -cells inv_1} {devparam -cells inv_1}
    } {
        lassign [runro {*}$c -out $ro] st msg
        set cmd [lindex $c 0]
        if {$st == 1 && $msg eq "forge-inversion: $cmd: -out \"$ro\" is a read-only folder; expected a folder this user can write to"} {
            lappend out ok
        } else {
            lappend out [list $cmd $st $msg]
        }
    }
    list $out [lsort [glob -tails -directory $ro *]] [started]
} -result {{ok ok ok ok ok ok ok ok} tables 0}
test err-2.2 {a -out to make inside a read-only folder: refused by name} -body {
    lassign [runro tables -cells inv_1 -out [file join $ro sub]] st msg
    list $st $msg [file exists [file join $ro sub]] [started]
} -result [list 1 "forge-inversion: tables: -out \"[file join $ro sub]\" cannot be made: \"$ro\" is a read-only folder; expected a folder this user can write to" 0 0]
test err-2.3 {fit and gmid into a read-only folder: refused by name before any fit, no stack trace} -body {
    set out {}
    foreach cmd {fit gmid} {
        lassign [runro $cmd -out $ro -tables [file join $ro tables]] st msg
        lappend out $st [expr {$msg eq "forge-inversion: $cmd: -out \"$ro\" is a read-only folder; expected a folder this user can write to"}] [stacked $msg]
    }
    list $out [lsort [glob -tails -directory $ro *]]
} -result {{1 1 0 1 1 0} tables}
file attributes $ro -permissions 0755

test err-3.1 {eval -table naming a folder} -body {
    run eval -table $tmp -vgs 0.5 -vds 0.5 -vsb 0
} -result [list 1 "forge-inversion: table \"$tmp\" is a folder; expected a table file"]

# --- table files: every header and axis value checked when read ------------------

set ntbl [file join $top tests cases table n_small.tbl]
# a copy of the small nfet table with one substitution; returns its path
proc garbled {name from to} {
    set t [Slurp $::ntbl]
    if {[string first $from $t] < 0} { error "garbled: \"$from\" is not in $::ntbl" }
    return [Spill [file join $::tmp $name] [string map [list $from $to] $t]]
}
# the line number of the first line of PATH that starts with PREFIX
proc lineof {path prefix} {
    set n 0
    foreach l [split [Slurp $path] \n] {
        incr n
        if {[string match $prefix* $l]} { return $n }
    }
    error "no line $prefix in $path"
}
test err-4.1 {a table axis value "nan": named with file and line} -body {
    set p [garbled nan.tbl "\naxis vgs 6 -0.2 0 " "\naxis vgs 6 -0.2 nan "]
    lassign [run eval -table $p -vgs 0.5 -vds 0.5 -vsb 0] st msg
    list $st [expr {$msg eq "forge-inversion: table \"$p\" line [lineof $p {axis vgs}]: axis vgs value \"nan\" is not a finite number; expected one within +-1.8e308"}] [stacked $msg]
} -result {1 1 0}
test err-4.2 {a table axis value "x": named with file and line} -body {
    set p [garbled x.tbl "\naxis vds 6 0 0.05 " "\naxis vds 6 0 x "]
    lassign [run eval -table $p -vgs 0.5 -vds 0.5 -vsb 0] st msg
    list $st [expr {$msg eq "forge-inversion: table \"$p\" line [lineof $p {axis vds}]: axis vds value \"x\" is not a number"}] [stacked $msg]
} -result {1 1 0}
test err-4.3 {a table axis out of order: named with file and line} -body {
    set p [garbled order.tbl "\naxis vgs 6 -0.2 0 " "\naxis vgs 6 0 -0.2 "]
    lassign [run eval -table $p -vgs 0.5 -vds 0.5 -vsb 0] st msg
    list $st [expr {$msg eq "forge-inversion: table \"$p\" line [lineof $p {axis vgs}]: axis vgs value \"-0.2\" does not exceed the one before it (0); expected ascending values"}] [stacked $msg]
} -result {1 1 0}
test err-4.4 {1e999 in a table's data: named with file and line (not a spline index)} -body {
    set t [Slurp $ntbl]
    set lines [split $t \n]
    set i [expr {[lsearch -exact $lines data] + 1}]
    set row [lindex $lines $i]
    lset lines $i [lreplace $row 3 3 1e999]
    set p [Spill [file join $tmp big.tbl] [join $lines \n]]
    lassign [run eval -table $p -vgs 0.5 -vds 0.5 -vsb 0] st msg
    list $st [expr {$msg eq "forge-inversion: table \"$p\" line [expr {$i + 1}]: \"1e999\" is not a finite number; expected one within +-1.8e308"}] [stacked $msg]
} -result {1 1 0}
test err-4.5 {"vdd x" in a table header: refused with file and line} -body {
    set p [garbled vdd.tbl "\nvdd 1.4\n" "\nvdd x\n"]
    lassign [run eval -table $p -vgs 0.5 -vds 0.5 -vsb 0] st msg
    list $st [expr {$msg eq "forge-inversion: table \"$p\" line [lineof $p vdd]: vdd \"x\"; expected a finite number greater than 0"}] [stacked $msg]
} -result {1 1 0}
test err-4.6 {every header value is checked: polarity, temp_c, w_um, sign, an unknown key, a key twice} -body {
    set out {}
    foreach {name from to} {
        pol.tbl "\npolarity n\n" "\npolarity q\n"
        temp.tbl "\ntemp_c 25\n" "\ntemp_c warm\n"
        w.tbl "\nw_um 1.00\n" "\nw_um -1\n"
        sign.tbl "\nsign real\n" "\nsign flipped\n"
        key.tbl "\nsign real\n" "\nsign real\ncolour blue\n"
        twice.tbl "\nsign real\n" "\nsign real\nvdd 1.4\n"
    } {
        set p [garbled $name $from $to]
        catch {forge::table::read $p} m o
        lappend out [lindex [dict get $o -errorcode] 2] [string map [list $p P] $m]
    }
    set out
} -result {FORMAT {table "P" line 3: polarity "q"; expected n or p} FORMAT {table "P" line 8: temp_c "warm"; expected a number in -40..125 (C)} FORMAT {table "P" line 4: w_um "-1"; expected a finite number greater than 0} FORMAT {table "P" line 12: sign "flipped"; expected real (real terminal differences)} FORMAT {table "P" line 13: unknown header key "colour"; expected one of model, polarity, w_um, l_um, kit, corner, temp_c, vdd, freq_hz, deck_hash, sign} FORMAT {table "P" line 13: header key vdd is given twice}}
test err-4.7 {the junction block: its count and order are checked} -body {
    set t [Slurp $ntbl]
    regexp {\njunction vj (\d+)\n} $t -> nj
    set p [garbled jcount.tbl "\njunction vj $nj\n" "\njunction vj [expr {$nj + 1}]\n"]
    catch {forge::table::read $p} m
    string map [list $p P] $m
} -match glob -result {table "P" holds * junction rows, expected * (line *)}

# --- corners, temperatures and cells ----------------------------------------------

test err-5.1 {replay and measure at sf, 25 C: no kit Liberty; the pairs that have one are listed, no -liberty hint} -body {
    set out {}
    foreach cmd {replay measure} {
        set d [file join $tmp r51$cmd]
        lassign [run $cmd -cells dfxtp_1 -corner sf -temp 25 -out $d] st msg
        lappend out $st $msg [file exists $d]
    }
    lappend out [started]
} -result [list 1 "forge-inversion: replay: corner sf at 25 C has no kit Liberty; expected a corner pair with one (section:temperature C): $pairs" 0 \
                1 "forge-inversion: measure: corner sf at 25 C has no kit Liberty; expected a corner pair with one (section:temperature C): $pairs" 0 0]
test err-5.2 {Kit_liberty: a pair without a kit Liberty lists the pairs with one, names no flag} -body {
    catch {forge::replay::Kit_liberty sf 25} m o
    list [dict get $o -errorcode] $m
} -result [list {FORGE REPLAY LIBERTY} "section sf at 25 C has no kit Liberty in the corner pairs; expected one of the pairs with one (section:temperature C): $pairs"]
test err-5.3 {-corner nokit: tables lists the sections it can use; replay, measure, liberty and run list the corner pairs with a kit Liberty} -body {
    set out {}
    foreach cmd {tables replay measure liberty run} {
        set d [file join $tmp c53$cmd]
        lassign [run $cmd -cells dfxtp_1 -corner nokit -out $d] st msg
        lappend out [list $cmd $st $msg [file exists $d]]
    }
    lappend out [started]
    join $out \n
} -result [join [list \
    [list tables 1 "forge-inversion: tables: corner \"nokit\" is not a section of $kitlib; expected one of $sections" 0] \
    [list replay 1 "forge-inversion: replay: corner \"nokit\" is not a section of $kitlib; expected the section of a corner pair with a kit Liberty (section:temperature C): $pairs" 0] \
    [list measure 1 "forge-inversion: measure: corner \"nokit\" is not a section of $kitlib; expected the section of a corner pair with a kit Liberty (section:temperature C): $pairs" 0] \
    [list liberty 1 "forge-inversion: liberty: corner \"nokit\" is not a section of $kitlib; expected the section of a corner pair with a kit Liberty (section:temperature C): $pairs" 0] \
    [list run 1 "forge-inversion: run: corner \"nokit\" is not a section of $kitlib; expected the section of a corner pair with a kit Liberty (section:temperature C): $pairs" 0] \
    0] \n]
test err-5.4 {-corner: run whose steps replay nothing takes any usable section; a section without a supply in the specification is named as such} -body {
    lassign [run run -steps {tables fit} -corner nokit -out [file join $tmp c54]] s1 m1
    lassign [run tables -cells inv_1 -corner ll -out [file join $tmp c54]] s2 m2
    list $s1 $m1 $s2 $m2 [file exists [file join $tmp c54]] [started]
} -result [list 1 "forge-inversion: run: corner \"nokit\" is not a section of $kitlib; expected one of $sections" \
                1 "forge-inversion: tables: corner \"ll\" is a section of $kitlib without a corner pair in the specification; expected one of $sections" 0 0]
test err-5.5 {-temp: a command that needs a kit Liberty lists the pairs; tables states the range} -body {
    lassign [run replay -cells dfxtp_1 -temp x -out [file join $tmp c55]] s1 m1
    lassign [run liberty -cells dfxtp_1 -temp 30 -out [file join $tmp c55]] s2 m2
    lassign [run tables -cells inv_1 -temp x -out [file join $tmp c55]] s3 m3
    list $s1 $m1 $s2 $m2 $s3 $m3 [file exists [file join $tmp c55]] [started]
} -result [list 1 "forge-inversion: replay: temperature \"x\" is not a number; expected the temperature of a corner pair with a kit Liberty (section:temperature C): $pairs" \
                1 "forge-inversion: liberty: corner tt at 30 C has no kit Liberty; expected a corner pair with one (section:temperature C): $pairs" \
                1 "forge-inversion: tables: temperature \"x\" is not a number; expected -40..125 C" 0 0]
test err-5.6 {-cells "": every command that takes -cells (fit, gmid and devparam among them) fails before anything is written} -body {
    set out {}
    foreach cmd {tables measure replay liberty run extract fit gmid devparam} {
        set d [file join $tmp c56$cmd]
        lassign [run $cmd -cells "" -out $d] st msg
        lappend out [list $cmd $st $msg [file exists $d]]
    }
    lappend out [started]
    join $out \n
} -result [join [concat [lmap cmd {tables measure replay liberty run extract fit gmid devparam} {
    list $cmd 1 "forge-inversion: $cmd: -cells \"\" names no cell; expected one or more cells of sky130_fd_sc_hd (with or without the prefix), separated by commas or spaces" 0
}] 0] \n]
test err-5.7 {-cells with spaces: each name is read (the bad one is named alone)} -body {
    set out {}
    foreach {cmd cells} {tables "inv_1 nokit_cell" extract "inv_1 nokit_cell" measure "dfxtp_1 nokit_cell" run "dfxtp_1, nokit_cell"} {
        set d [file join $tmp c57$cmd]
        lassign [run $cmd -cells $cells -out $d] st msg
        lappend out $st [string match "forge-inversion: $cmd: -cells: cell \"nokit_cell\" is not in *" $msg] [file exists $d]
    }
    lappend out [started]
} -result {1 1 0 1 1 0 1 1 0 1 1 0 0}
test err-5.8 {-cells with spaces and the prefix: extract reads both names as one cell, once} -body {
    lassign [run extract -cells "inv_1 sky130_fd_sc_hd__inv_1" -out [file join $tmp c58]] st msg
    list $st [llength [split [string trim $msg] \n]] [lindex $msg 0]
} -result {0 1 sky130_fd_sc_hd__inv_1}
test err-5.9 {synopses: tables and measure mark -corner and -temp optional (they default to tt, 25)} -body {
    list [lindex [split [forge::cli::help tables] \n] 0] [lindex [split [forge::cli::help measure] \n] 0]
} -result {{tables -cells CELLS ?-corner SECTION? ?-temp C? -out DIR} {measure -cells LIST ?-corner SECTION? ?-temp C? -out DIR ?-models bsim4|tables? ?-netlist plain|extracted|all? ?-jobs N?}}

# measure's default -jobs is forge::ngspice::default_jobs (FORGE_JOBS): the
# ngspice job list is replaced here by a stub that records the count and stops
test err-5.10 {measure runs FORGE_JOBS ngspice runs at once by default} -setup {
    set savejobs [expr {[info exists env(FORGE_JOBS)] ? $env(FORGE_JOBS) : ""}]
    set env(FORGE_JOBS) 3
    rename forge::ngspice::run_many forge::ngspice::run_many_saved
    proc forge::ngspice::run_many {dirs {jobs 0}} {
        set ::seen_jobs $jobs
        return -code error -errorcode {FORGE NGSPICE GUARD} "stub: $jobs at once"
    }
} -body {
    catch {forge::cli::dispatch [list measure -cells dfxtp_1 -netlist plain -out [file join $tmp m510]]} m
    list $m $::seen_jobs
} -cleanup {
    rename forge::ngspice::run_many {}
    rename forge::ngspice::run_many_saved forge::ngspice::run_many
    if {$savejobs eq ""} { unset env(FORGE_JOBS) } else { set env(FORGE_JOBS) $savejobs }
} -result {{stub: 3 at once} 3}
test err-5.11 {measure: -jobs must be a whole number of 1 or more} -body {
    run measure -cells dfxtp_1 -jobs 2.5 -out [file join $tmp m511]
} -result {1 {forge-inversion: measure: -jobs "2.5"; expected a whole number of 1 or more}}

# --- the preflight: no testbench, no kit Liberty, before any run or folder ----------

# run names the steps that need no testbench as well
proc Run_hint {cmd} {
    expr {$cmd eq "run" ? "; or -steps of tables, tablechk, fit and gmid only, which need none" : ""}
}
test err-6.1 {replay, measure, liberty and run on a cell without a testbench (dfrtp_4, dlxtp_1): named at once with the choices; nothing written, no ngspice} -body {
    set out {}
    foreach cell {dfrtp_4 dlxtp_1} {
        foreach cmd {replay measure liberty run} {
            set d [file join $tmp p61$cmd$cell]
            lassign [run $cmd -cells $cell -out $d] st msg
            lappend out [list $cmd $st $msg [file exists $d]]
        }
    }
    lappend out [started]
    join $out \n
} -result [join [concat [lmap cell {dfrtp_4 dlxtp_1} {
    join [lmap cmd {replay measure liberty run} {
        list $cmd 1 "forge-inversion: $cmd: no testbench for $cell (the replay knows its clock, data and output pins only for some cells); expected cells with a testbench: dfxtp_1[Run_hint $cmd]" 0
    }] \n
}] 0] \n]
test err-6.5 {several cells, commas and spaces mixed: every cell without a testbench is named} -body {
    set out {}
    foreach cmd {replay measure liberty run} {
        set d [file join $tmp p65$cmd]
        lassign [run $cmd -cells "dfrtp_4, sky130_fd_sc_hd__dlxtp_1 dfxtp_1" -out $d] st msg
        lappend out [list $cmd $st $msg [file exists $d]]
    }
    lappend out [started]
    join $out \n
} -result [join [concat [lmap cmd {replay measure liberty run} {
    list $cmd 1 "forge-inversion: $cmd: no testbench for dfrtp_4, dlxtp_1 (the replay knows its clock, data and output pins only for some cells); expected cells with a testbench: dfxtp_1[Run_hint $cmd]" 0
}] 0] \n]
test err-6.2 {replay, measure, liberty and run at a corner pair without a kit Liberty (tt, 125 C): named at once; nothing written, no ngspice} -body {
    set out {}
    foreach cmd {replay measure liberty run} {
        set d [file join $tmp p62$cmd]
        lassign [run $cmd -cells dfxtp_1 -corner tt -temp 125 -out $d] st msg
        lappend out [list $cmd $st $msg [file exists $d]]
    }
    lappend out [started]
    join $out \n
} -result [join [concat [lmap cmd {replay measure liberty run} {
    list $cmd 1 "forge-inversion: $cmd: corner tt at 125 C has no kit Liberty; expected a corner pair with one (section:temperature C): $pairs" 0
}] 0] \n]
test err-6.3 {preflight: cells read once without the prefix; a testbench and a kit Liberty are asked only of steps that replay} -body {
    set out {}
    lappend out [forge::flow::preflight run {dfxtp_1 sky130_fd_sc_hd__dfxtp_1} tt 25 all]
    lappend out [forge::flow::preflight run {{dfrtp_4 dlxtp_1}} sf 25 {tables tablechk fit gmid}]
    foreach steps {replay kit liberty xcheck} {
        lappend out [catch {forge::flow::preflight run dfrtp_4 tt 25 [list tables $steps]} m o] \
            [dict get $o -errorcode]
    }
    lappend out [catch {forge::flow::preflight run dfxtp_1 sf 25 {gmid replay}} m o] [dict get $o -errorcode]
} -result {dfxtp_1 {dfrtp_4 dlxtp_1} 1 {FORGE INPUT CELL} 1 {FORGE INPUT CELL} 1 {FORGE INPUT CELL} 1 {FORGE INPUT CELL} 1 {FORGE INPUT CORNER}}
test err-6.4 {run with steps that replay nothing takes a cell without a testbench past the preflight (stopped here by an unknown step, nothing written)} -body {
    set d [file join $tmp p64]
    lassign [run run -cells "dfrtp_4 dlxtp_1" -corner sf -steps {tables nostep} -out $d] st msg
    list $st $msg [file exists $d] [started]
} -result {1 {forge-inversion: run: step "nostep" is not a step; expected some of tables tablechk fit gmid replay kit liberty xcheck} 0 0}

test err-7.1 {characterise: a cell list file its user cannot read is named as such; nothing written, no ngspice} -body {
    set p [Spill [file join $tmp cells-noread.txt] "dfxtp_1\n"]
    file attributes $p -permissions 0200
    set d [file join $tmp p71]
    lassign [runro characterise -cells $p -out $d] st msg
    list $st [string match "forge-inversion: characterise: the cell list file \"$p\" cannot be read: *" $msg] \
        [file exists $d] [started]
} -result {1 1 0 0}

file delete -force $tmp
cleanupTests

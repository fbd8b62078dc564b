package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::netlist

set cases [file join $top tests cases netlist]
set parse [file join $cases parse.spice]
set extcases [file join $cases extracted.spice]
set kitnet [forge::kit::cell_netlist]
set work [file join [expr {[info exists env(FORGE_BUILD)] ? $env(FORGE_BUILD) : [file join $top build]}] \
              netlist-test-[pid]]
file delete -force $work
file mkdir $work

# Floats: relative tolerance 1e-9 (parsed numbers), given per match type.
proc rel1e-9 {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($a - $e) > 1e-9 * max(abs($e), 1e-30)} { return 0 }
    }
    return 1
}
customMatch rel1e-9 rel1e-9

proc errcode {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error: $msg" }
    return [list [dict get $opts -errorcode] $msg]
}

# --- numbers and formats --------------------------------------------------------

test netlist-1.1 {Number: kit and Magic forms} -body {
    lmap t {420000u 1e+06u 0.42 0.12813f 1meg 2.5k 45000u} {forge::netlist::Number $t}
} -match rel1e-9 -result {0.42 1.0 0.42 1.2813e-16 1e6 2500 0.045}
test netlist-1.2 {Number: an unknown suffix names the text and the suffixes} -body {
    errcode {forge::netlist::Number 1zu}
} -result {{FORGE NETLIST NUMBER} {"1zu" has an unknown scale suffix "zu"; expected one of t, g, meg, k, m, u, mil, n, p, f, a}}
test netlist-1.2a {Number: a letter inside the mantissa} -body {
    errcode {forge::netlist::Number 1z6u}
} -result {{FORGE NETLIST NUMBER} {"1z6u" is not a SPICE number}}
test netlist-1.3 {Number: not a number at all} -body {
    errcode {forge::netlist::Number w}
} -result {{FORGE NETLIST NUMBER} {"w" is not a SPICE number}}
test netlist-1.4 {um: two decimals at least, nanometre resolution} -body {
    lmap v {0.42 1.0 0.36 0.045 0.4249 0.42000000000000004 2.89} {forge::netlist::um $v}
} -result {0.42 1.00 0.36 0.045 0.425 0.42 2.89}

# --- the kit netlist: dfxtp_1 ---------------------------------------------------

test netlist-2.1 {read_cell dfxtp_1: name and port order} -body {
    set c [forge::netlist::read_cell dfxtp_1]
    list [dict get $c name] [dict get $c ports]
} -result {sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q}}
test netlist-2.2 {read_cell dfxtp_1: 24 devices, no caps, no instances} -body {
    set c [forge::netlist::read_cell dfxtp_1]
    list [llength [dict get $c devices]] [llength [dict get $c caps]] [llength [dict get $c instances]]
} -result {24 0 0}
test netlist-2.3 {read_cell: with and without the prefix give the same dict} -body {
    expr {[forge::netlist::read_cell dfxtp_1] eq [forge::netlist::read_cell sky130_fd_sc_hd__dfxtp_1]}
} -result 1
test netlist-2.4 {read_cell dfxtp_1: first device X0 as written} -body {
    set d [lindex [dict get [forge::netlist::read_cell dfxtp_1] devices] 0]
    list [dict get $d inst] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] \
        [dict get $d model]
} -result {X0 a_891_413# a_193_47# a_975_413# VPB sky130_fd_pr__pfet_01v8_hvt}
test netlist-2.5 {read_cell dfxtp_1: X0 w=420000u l=150000u read as 0.42 um, 0.15 um} -body {
    set d [lindex [dict get [forge::netlist::read_cell dfxtp_1] devices] 0]
    list [dict get $d w_um] [dict get $d l_um]
} -match rel1e-9 -result {0.42 0.15}
test netlist-2.6 {read_cell dfxtp_1: text is the subckt as written} -body {
    set t [dict get [forge::netlist::read_cell dfxtp_1] text]
    list [llength [split $t \n]] [lindex [split $t \n] 0] [lindex [split $t \n] end] \
        [lindex [split $t \n] 24]
} -result {26 {.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q} .ends {X23 VGND a_1059_315# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}}
test netlist-2.7 {devices dfxtp_1: its 8 (model W L), exact} -body {
    forge::netlist::devices dfxtp_1
} -result {{sky130_fd_pr__nfet_01v8 0.42 0.15} {sky130_fd_pr__nfet_01v8 0.64 0.15} {sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.64 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.75 0.15} {sky130_fd_pr__pfet_01v8_hvt 1.00 0.15} {sky130_fd_pr__special_nfet_01v8 0.36 0.15}}
test netlist-2.8 {devices dfxtp_1: same with the prefix} -body {
    expr {[forge::netlist::devices dfxtp_1] eq [forge::netlist::devices sky130_fd_sc_hd__dfxtp_1]}
} -result 1
# The kit netlist's own lines, counted here by a regular expression that
# shares no code with forge::netlist: one "X..." line a transistor, its model
# and w=/l= in microns times 1e6 ("420000u", "1e+06u").
proc Kit_counts {cell} {
    set f [open [forge::kit::cell_netlist]]; set text [read $f]; close $f
    set i [string first ".subckt $cell " $text]
    set body [string range $text $i [string first ".ends" $text $i]]
    set n [dict create]
    foreach {- model w l} [regexp -all -inline -line {^X\S+ .* (sky130_fd_pr__\S+) w=(\S+)u l=(\S+)u$} $body] {
        dict incr n [list $model [format %.2f [expr {$w / 1e6}]] [format %.2f [expr {$l / 1e6}]]]
    }
    return $n
}
test netlist-2.9 {devices dfxtp_1: count per (model W L) equals the kit netlist's transistor lines, 24 in all} -body {
    set n [dict create]
    foreach d [dict get [forge::netlist::read_cell dfxtp_1] devices] {
        dict incr n [forge::netlist::Key $d]
    }
    set kit [Kit_counts sky130_fd_sc_hd__dfxtp_1]
    set out {}
    set same 1
    foreach k [forge::netlist::devices dfxtp_1] {
        lappend out [dict get $n $k]
        if {![dict exists $kit $k] || [dict get $kit $k] != [dict get $n $k]} { set same 0 }
    }
    list $out [tcl::mathop::+ {*}$out] $same [dict size $kit]
} -result {{5 1 2 7 2 1 2 4} 24 1 8}
test netlist-2.10 {devices: subcircuit calls of other cells are followed} -body {
    forge::netlist::devices macro_sparecell
} -result {{sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_pr__pfet_01v8_hvt 1.00 0.15} {sky130_fd_pr__res_generic_po 0.48 0.045}}

# --- bad input -------------------------------------------------------------------

test netlist-3.1 {read_cell: unknown cell, errorcode and message} -body {
    errcode {forge::netlist::read_cell nokit_cell}
} -result [list {FORGE INPUT CELL} "cell \"nokit_cell\" is not in $kitnet"]
test netlist-3.2 {devices: unknown cell} -body {
    errcode {forge::netlist::devices nokit_cell}
} -result [list {FORGE INPUT CELL} "cell \"nokit_cell\" is not in $kitnet"]
test netlist-3.3 {read_cell -file: missing file} -body {
    errcode [list forge::netlist::read_cell dfxtp_1 -file [file join $cases nokit.spice]]
} -result [list {FORGE INPUT FILE} "netlist file \"[file join $cases nokit.spice]\" is missing"]
test netlist-3.4 {read_cell -file: a good case with continuation lines, params and caps} -body {
    set c [forge::netlist::read_cell case_ok -file $parse]
    set d1 [lindex [dict get $c devices] 1]
    list [dict get $c ports] [llength [dict get $c devices]] \
        [dict get [lindex [dict get $c devices] 0] l_um] \
        [dict get $d1 ad] [dict get $d1 pd] [dict get $d1 as] [dict get $d1 ps] \
        [dict get $c caps]
} -result {{A Y VGND VNB VPB VPWR} 2 0.15 0.26 2.52 0.135 1.27 {{C0 Y VGND 1.2813e-16} {C1 A VPWR 0.0}}}
test netlist-3.5 {garbled width names file, line and value} -body {
    errcode {forge::netlist::read_cell case_badw -file $parse}
} -result [list {FORGE NETLIST PARSE} "$parse:18: garbled line \"X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1z6u l=150000u\": parameter w \"1z6u\" is not a SPICE number"]
test netlist-3.6 {device without l=} -body {
    errcode {forge::netlist::read_cell case_nol -file $parse}
} -result [list {FORGE NETLIST PARSE} "$parse:22: garbled line \"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\": device has no l="]
test netlist-3.7 {transistor with three nodes} -body {
    errcode {forge::netlist::read_cell case_3nodes -file $parse}
} -result [list {FORGE NETLIST PARSE} "$parse:26: garbled line \"X0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\": transistor has 3 nodes; expected 4 (d g s b)"]
test netlist-3.8 {a token after the parameters} -body {
    errcode {forge::netlist::read_cell case_badtoken -file $parse}
} -result [list {FORGE NETLIST PARSE} "$parse:31: garbled line \"X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u extra\": node or model \"extra\" after the parameters"]
test netlist-3.9 {a capacitor with a garbled value} -body {
    errcode {forge::netlist::read_cell case_badcap -file $parse}
} -result [list {FORGE NETLIST PARSE} "$parse:36: garbled line \"C0 Y VGND 0.1ff\": capacitance \"0.1ff\" is not a SPICE number"]
test netlist-3.10 {a cell defined twice} -body {
    errcode {forge::netlist::read_cell case_twice -file $parse}
} -result [list {FORGE NETLIST PARSE} "cell \"case_twice\" is defined 2 times in $parse"]
test netlist-3.11 {a subckt without .ends} -body {
    errcode {forge::netlist::read_cell case_noends -file $parse}
} -result [list {FORGE NETLIST PARSE} "cell \"case_noends\" in $parse has no .ends"]
test netlist-3.12 {the good case still reads beside the garbled ones (one fails, rest pass)} -body {
    set ok {}
    foreach c {case_ok case_badw case_nol} {
        lappend ok [expr {![catch {forge::netlist::read_cell $c -file $parse}]}]
    }
    set ok
} -result {1 0 0}
test netlist-3.13 {a garbled copy of the kit's dfxtp_1 fails naming its line} -body {
    set text [dict get [forge::netlist::read_cell dfxtp_1] text]
    set text [string map {{X7 VGND a_466_413# a_634_159# VNB sky130_fd_pr__nfet_01v8 w=640000u} \
                          {X7 VGND a_466_413# a_634_159# VNB sky130_fd_pr__nfet_01v8 w=64O000u}} $text]
    set f [open [file join $work garbled.spice] w]
    puts $f "* garbled copy\n$text"
    close $f
    errcode {forge::netlist::read_cell dfxtp_1 -file [file join $work garbled.spice]}
} -result [list {FORGE NETLIST PARSE} "[file join $work garbled.spice]:10: garbled line \"X7 VGND a_466_413# a_634_159# VNB sky130_fd_pr__nfet_01v8 w=64O000u l=150000u\": parameter w \"64O000u\" is not a SPICE number"]

# --- check_extracted on case netlists -------------------------------------------------

proc ext {name} {
    forge::netlist::check_extracted [forge::netlist::read_spice $::extcases case_plain] \
        [forge::netlist::read_spice $::extcases $name]
}
test netlist-4.1 {check_extracted: fingers merged, caps summed} -body {
    set s [ext ext_good]
    list [dict get $s devices] [dict get $s caps] [dict get $s total_f] {*}[dict values [dict get $s nets]]
} -match rel1e-9 -result {6 3 1.75e-15 0.25e-15 0.0 1.5e-15 0.0 1.75e-15}
test netlist-4.2 {check_extracted: net names of the per-net sums} -body {
    dict keys [dict get [ext ext_good] nets]
} -result {A n1 VGND VNB Y}
test netlist-4.3 {check_extracted: one device width differs, the rest match} -body {
    errcode {ext ext_onewidth}
} -result {{FORGE EXTRACT DEVICES} {extracted case_plain (5 devices) differs from the kit netlist (5 devices) in (model, W, L) after merging parallel fingers: {sky130_fd_pr__nfet_01v8 0.64 0.15}: kit 0, extracted 1 (X1); {sky130_fd_pr__nfet_01v8 0.65 0.15}: kit 2 (X0, X1), extracted 1 (X0)}}
test netlist-4.4 {check_extracted: one device missing} -body {
    errcode {ext ext_missing}
} -result {{FORGE EXTRACT DEVICES} {extracted case_plain (4 devices) differs from the kit netlist (5 devices) in (model, W, L) after merging parallel fingers: {sky130_fd_pr__pfet_01v8_hvt 1.00 0.15}: kit 1 (X2), extracted 2 (X2, X3); {sky130_fd_pr__pfet_01v8_hvt 1.42 0.15}: kit 1 (X3, X4), extracted 0}}
test netlist-4.5 {check_extracted: one device of another model} -body {
    errcode {ext ext_model}
} -result {{FORGE EXTRACT DEVICES} {extracted case_plain (5 devices) differs from the kit netlist (5 devices) in (model, W, L) after merging parallel fingers: {sky130_fd_pr__nfet_01v8 0.65 0.15}: kit 2 (X0, X1), extracted 1 (X0); {sky130_fd_pr__special_nfet_01v8 0.65 0.15}: kit 0, extracted 1 (X1)}}
test netlist-4.6 {check_extracted: a port missing} -body {
    errcode {ext ext_noport}
} -result {{FORGE EXTRACT PORT} {extracted case_plain lacks port "B" of the kit netlist; extracted ports: A VGND VNB VPB VPWR Y}}
test netlist-4.7 {check_extracted: an extra port} -body {
    errcode {ext ext_extraport}
} -result {{FORGE EXTRACT PORT} {extracted case_plain has port "VSUBS" that the kit netlist lacks; kit ports: A B VGND VNB VPB VPWR Y}}
test netlist-4.8 {check_extracted: ports in another order} -body {
    errcode {ext ext_order}
} -result {{FORGE EXTRACT PORT} {extracted case_plain has ports in the order B A VGND VNB VPB VPWR Y; expected the kit's order A B VGND VNB VPB VPWR Y}}
test netlist-4.9 {check_extracted: no devices} -body {
    errcode {ext ext_empty}
} -result {{FORGE EXTRACT NODEVICES} {extraction of case_plain produced no devices}}
test netlist-4.10 {check_extracted: as=0 on one device} -body {
    errcode {ext ext_zeroas}
} -result {{FORGE EXTRACT GEOMETRY} {extracted case_plain: transistor "X2" has as 0.0; expected a value greater than 0}}
test netlist-4.11 {check_extracted: pd missing on one device} -body {
    errcode {ext ext_nopd}
} -result {{FORGE EXTRACT GEOMETRY} {extracted case_plain: transistor "X3" has pd none; expected a value greater than 0}}
test netlist-4.12 {merged: parallel fingers with drain and source swapped sum, others stay} -body {
    forge::netlist::merged [dict get [forge::netlist::read_spice $extcases ext_good] devices]
} -result {{{sky130_fd_pr__nfet_01v8 0.65 0.15} X0} {{sky130_fd_pr__nfet_01v8 0.65 0.15} X1} {{sky130_fd_pr__pfet_01v8_hvt 1.00 0.15} X2} {{sky130_fd_pr__pfet_01v8_hvt 1.42 0.15} {X3 X4 X5}}}

# --- extraction of dfxtp_1 with Magic ---------------------------------------------------

# Measured (forge::netlist::extract dfxtp_1, Magic 8.3.629, kit mag view):
# 90 capacitors, total 11.53937 fF. Asserted within 1% (Magic's extraction is
# deterministic for a fixed layout and tech file; 1% leaves room for rounding
# in another Magic revision, not for a different extraction).
set measured_total_ff 11.53937
set t0 [clock milliseconds]
set extracted [forge::netlist::extract dfxtp_1 -out $work]
set extract_seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "netlist.test: Magic extraction of dfxtp_1 took $extract_seconds s"

test netlist-5.1 {extract dfxtp_1: the path returned, same subckt name and port order} -body {
    set e [forge::netlist::read_spice $extracted sky130_fd_sc_hd__dfxtp_1]
    list [file tail $extracted] [dict get $e name] [dict get $e ports]
} -result {sky130_fd_sc_hd__dfxtp_1.ext.spice sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q}}
test netlist-5.2 {extract dfxtp_1: device multiset equals the plain netlist's, unmerged} -body {
    set e [forge::netlist::read_spice $extracted sky130_fd_sc_hd__dfxtp_1]
    set p [forge::netlist::read_cell dfxtp_1]
    set ke [lsort [lmap d [dict get $e devices] {forge::netlist::Key $d}]]
    set kp [lsort [lmap d [dict get $p devices] {forge::netlist::Key $d}]]
    list [llength $ke] [expr {$ke eq $kp}]
} -result {24 1}
test netlist-5.3 {extract dfxtp_1: every transistor named X... with ad, as, pd, ps > 0} -body {
    set bad {}
    foreach d [dict get [forge::netlist::read_spice $extracted sky130_fd_sc_hd__dfxtp_1] devices] {
        if {![string match X* [dict get $d inst]]} { lappend bad [dict get $d inst] }
        foreach k {ad as pd ps} {
            if {![dict exists $d $k] || [dict get $d $k] <= 0} { lappend bad "[dict get $d inst] $k" }
        }
    }
    set bad
} -result {}
test netlist-5.4 {extract dfxtp_1: models carry the sky130_fd_pr__ prefix} -body {
    lsort -unique [lmap d [dict get [forge::netlist::read_spice $extracted sky130_fd_sc_hd__dfxtp_1] devices] {
        dict get $d model}]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8}
test netlist-5.5 {extract dfxtp_1: total wiring capacitance 11.539 fF within 1%} -body {
    set e [forge::netlist::read_spice $extracted sky130_fd_sc_hd__dfxtp_1]
    set ff [expr {[forge::netlist::total_cap $e] * 1e15}]
    list [llength [dict get $e caps]] \
        [expr {abs($ff - $measured_total_ff) <= 0.01 * $measured_total_ff ? "ok" : "total $ff fF"}]
} -result {90 ok}
test netlist-5.6 {extract dfxtp_1: every signal net and Q carries capacitance} -body {
    set nets [forge::netlist::net_caps [forge::netlist::read_spice $extracted sky130_fd_sc_hd__dfxtp_1]]
    set zero {}
    foreach n {CLK D Q a_27_47# a_193_47# a_634_159# a_891_413# a_1059_315# a_466_413#} {
        if {![dict exists $nets $n] || [dict get $nets $n] <= 0} { lappend zero $n }
    }
    set zero
} -result {}
test netlist-5.7 {extract dfxtp_1: netcap report sums to the total} -body {
    set f [open [file join $work sky130_fd_sc_hd__dfxtp_1.netcap.tsv]]
    set rows [lrange [split [string trim [read $f]] \n] 1 end]
    close $f
    set sum 0.0
    foreach r [lrange $rows 0 end-1] { set sum [expr {$sum + [lindex [split $r \t] 1]}] }
    set total [lindex [split [lindex $rows end] \t] 1]
    # each capacitor counts on both its nets: the per-net sum is twice the total
    list [lindex [split [lindex $rows end] \t] 0] [expr {abs($sum - 2 * $total) < 1e-4}] \
        [expr {abs($total - $measured_total_ff) <= 0.01 * $measured_total_ff}]
} -result {TOTAL 1 1}
test netlist-5.8 {extract: a second call starts no Magic (output and log untouched)} -body {
    set log [file join $work sky130_fd_sc_hd__dfxtp_1.magic.log]
    set before [list [file mtime $extracted] [file mtime $log]]
    after 1100
    set again [forge::netlist::extract dfxtp_1 -out $work]
    list [expr {$again eq $extracted}] [expr {[list [file mtime $extracted] [file mtime $log]] eq $before}]
} -result {1 1}
test netlist-5.9 {extract: an output older than its inputs is made again} -body {
    file mtime $extracted 1
    forge::netlist::extract sky130_fd_sc_hd__dfxtp_1 -out $work
    expr {[file mtime $extracted] > 1}
} -result 1
test netlist-5.10 {extract: unknown cell fails before Magic, nothing written} -body {
    set d [file join $work nokit]
    list [errcode [list forge::netlist::extract nokit_cell -out $d]] [file exists $d]
} -result [list [list {FORGE INPUT CELL} "cell \"nokit_cell\" is not in $kitnet"] 0]
test netlist-5.11 {extract: magic missing from PATH is an error naming it} -setup {
    set savedpath $env(PATH)
    set env(PATH) [file join $work nobin]
} -body {
    set d [file join $work nomagic]
    list [errcode [list forge::netlist::extract dfxtp_1 -out $d]] [file exists $d]
} -cleanup {
    set env(PATH) $savedpath
} -result {{{FORGE TOOL MISSING} {magic is not on PATH; expected the Magic VLSI layout tool to extract sky130_fd_sc_hd__dfxtp_1}} 0}
test netlist-5.12 {extract: a Magic that fails is an error naming its log} -setup {
    set savedpath $env(PATH)
    file mkdir [file join $work badbin]
    set f [open [file join $work badbin magic] w]
    puts $f "#!/bin/sh\necho broken magic\nexit 3"
    close $f
    file attributes [file join $work badbin magic] -permissions 0755
    set env(PATH) [file join $work badbin]:$savedpath
} -body {
    set d [file join $work badmagic]
    set r [errcode [list forge::netlist::extract dfxtp_1 -out $d]]
    list [lindex $r 0] [regexp {^magic failed extracting sky130_fd_sc_hd__dfxtp_1: .*see .*sky130_fd_sc_hd__dfxtp_1.magic.log$} [lindex $r 1]] \
        [file exists [file join $d sky130_fd_sc_hd__dfxtp_1.ext.spice]]
} -cleanup {
    set env(PATH) $savedpath
} -result {{FORGE EXTRACT MAGIC} 1 0}
test netlist-5.13 {extract: a Magic that writes nothing is an error} -setup {
    set savedpath $env(PATH)
    file mkdir [file join $work quietbin]
    set f [open [file join $work quietbin magic] w]
    puts $f "#!/bin/sh\nexit 0"
    close $f
    file attributes [file join $work quietbin magic] -permissions 0755
    set env(PATH) [file join $work quietbin]:$savedpath
} -body {
    set d [file join $work quietmagic]
    set r [errcode [list forge::netlist::extract dfxtp_1 -out $d]]
    list [lindex $r 0] [regexp {^magic wrote no netlist for sky130_fd_sc_hd__dfxtp_1; see } [lindex $r 1]] \
        [file exists [file join $d sky130_fd_sc_hd__dfxtp_1.ext.spice]]
} -cleanup {
    set env(PATH) $savedpath
} -result {{FORGE EXTRACT MAGIC} 1 0}
test netlist-5.14 {extract: a kit without the cell's layout is an error naming the file} -setup {
    set savedroot $env(PDK_ROOT)
    set fake [file join $work fakepdk]
    file mkdir [file join $fake sky130A libs.ref sky130_fd_sc_hd spice]
    file copy $kitnet [file join $fake sky130A libs.ref sky130_fd_sc_hd spice]
    set env(PDK_ROOT) $fake
} -body {
    set d [file join $work nolayout]
    list [errcode [list forge::netlist::extract dfxtp_1 -out $d]] [file exists $d]
} -cleanup {
    set env(PDK_ROOT) $savedroot
} -result [list [list {FORGE KIT MISSING} "kit file \"[file join $work fakepdk sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__dfxtp_1.mag]\" is missing"] 0]

# --- command line ----------------------------------------------------------------------

test netlist-6.1 {forge-inversion extract: one line per cell} -body {
    set out [forge::cli::dispatch [list extract -cells dfxtp_1 -out $work]]
    lassign $out cell n ff path
    list [llength [split $out \n]] $cell $n [expr {abs($ff - $measured_total_ff) <= 0.01 * $measured_total_ff}] \
        [expr {$path eq $extracted}]
} -result {1 sky130_fd_sc_hd__dfxtp_1 24 1 1}
test netlist-6.2 {forge-inversion extract: an unknown cell among good ones writes nothing} -body {
    set d [file join $work cli-bad]
    list [errcode [list forge::cli::dispatch [list extract -cells dfxtp_1,nokit_cell -out $d]]] [file exists $d]
} -result [list [list {FORGE INPUT CELL} "extract: -cells: cell \"nokit_cell\" is not in $kitnet"] 0]
test netlist-6.5 {cells: commas and/or spaces, with or without the prefix, each once, in order} -body {
    forge::netlist::cells extract " dfxtp_1, sky130_fd_sc_hd__inv_1 dfxtp_1,,sky130_fd_sc_hd__dfxtp_1 "
} -result {dfxtp_1 inv_1}
test netlist-6.6 {cells: a value that names no cell is an error} -body {
    errcode {forge::netlist::cells extract " , "}
} -result {{FORGE INPUT CELL} {extract: -cells " , " names no cell; expected one or more cells of sky130_fd_sc_hd (with or without the prefix), separated by commas or spaces}}
test netlist-6.3 {forge-inversion extract: -out is required} -body {
    errcode {forge::cli::dispatch {extract -cells dfxtp_1}}
} -result {{FORGE INPUT FLAG} {extract: flag "-out" is required}}
test netlist-6.4 {forge-inversion extract: help is registered} -body {
    lindex [split [forge::cli::help extract] \n] 0
} -result {extract -cells CELLS -out DIR}

file delete -force $work
cleanupTests

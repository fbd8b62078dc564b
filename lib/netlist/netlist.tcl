# forge::netlist -- the cells' transistor netlists: the kit's hd SPICE
# netlist as shipped (plain) and the project's own Magic extraction of the
# kit's cell layout (extracted: wiring capacitance, diffusion areas and
# perimeters; the specification, section 5.4).
#
# Units. The kit's netlist writes w=420000u, which the model library's
# ".option scale=1.0u" (continuous/models_global.spice) turns into 0.42 um:
# the numbers of a device line are in um (areas in um^2) once their SPICE
# suffix is applied. Magic, with the kit's magicrc ("ext2spice scale off"),
# writes the same numbers without suffix (w=0.42 ad=0.169 pd=1.82). Every
# dict below holds w_um, l_um and the other geometric parameters (ad, as in
# um^2; pd, ps in um) in that convention. Capacitors are absolute values in
# farads (not scaled).
#
# A cell dict: name, ports (in order), devices (list of dicts: inst, nodes,
# d g s b for four-terminal devices, model, w_um, l_um, and every other
# parameter by its lower-case name), instances (subcircuit calls of other
# cells: inst, nodes, subckt), caps (list of {name n1 n2 farads}), text (the
# subckt as written), file.

package require forge::cli
package require forge::kit
package require forge::deck

namespace eval forge::netlist {
    variable script [file normalize [info script]]
    # Parsed files: path -> {stamp lines index}.
    variable files [dict create]
    variable suffixes {
        t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 mil 25.4e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18
    }
}

# --- numbers -----------------------------------------------------------------

# Value of a SPICE number (420000u, 1e+06u, 0.42, 0.12813f), or an error
# {FORGE NETLIST NUMBER} naming the text.
proc forge::netlist::Number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
              $text -> mant suf]} {
        forge::cli::fail NETLIST NUMBER "\"$text\" is not a SPICE number"
    }
    set suf [string tolower $suf]
    if {$suf eq ""} { return [expr {double($mant)}] }
    if {![dict exists $suffixes $suf]} {
        forge::cli::fail NETLIST NUMBER "\"$text\" has an unknown scale suffix \"$suf\";\
            expected one of [join [dict keys $suffixes] {, }]"
    }
    return [expr {double($mant) * [dict get $suffixes $suf]}]
}

# A length in um as written into file names and scope ids: rounded to the
# nanometre, at least two decimals (0.42, 1.00, 0.045). Every package that
# names a device by W and L formats it with this command.
proc forge::netlist::um {value} {
    set s [format %.3f $value]
    if {[string index $s end] eq "0"} { set s [string range $s 0 end-1] }
    return $s
}

# --- reading -----------------------------------------------------------------

# Lines of a netlist file with continuation lines joined: a list of
# {lineno text}, plus an index subckt-name -> list of positions.
proc forge::netlist::Load {file} {
    variable files
    if {![file isfile $file]} {
        forge::cli::fail INPUT FILE "netlist file \"$file\" is missing"
    }
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $files $file] && [dict get $files $file stamp] eq $stamp} {
        return [dict get $files $file]
    }
    set f [open $file]
    set text [read $f]
    close $f
    set lines {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set raw [string trimright $raw \r]
        if {[string index $raw 0] eq "+" && [llength $lines] > 0} {
            lassign [lindex $lines end] no joined rawlines
            lset lines end [list $no "$joined [string range $raw 1 end]" \
                                "$rawlines\n$raw"]
        } else {
            lappend lines [list $n $raw $raw]
        }
    }
    set index [dict create]
    set i 0
    foreach item $lines {
        set t [lindex $item 1]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> name]} {
            dict lappend index $name $i
        }
        incr i
    }
    set entry [dict create stamp $stamp lines $lines index $index]
    dict set files $file $entry
    return $entry
}

proc forge::netlist::Garbled {file no line why} {
    forge::cli::fail NETLIST PARSE "$file:$no: garbled line \"$line\": $why"
}

# Parse one device line (X... or M...) into a device dict, or into an
# instance dict {kind instance ...} for a call of another subcircuit.
proc forge::netlist::Device {file no line} {
    if {[catch {llength $line}] || [regexp {[\{\}\"\\]} $line]} {
        Garbled $file $no $line "unexpected quote, brace or backslash"
    }
    set tokens [regexp -all -inline {\S+} $line]
    set inst [lindex $tokens 0]
    set positional {}
    set params [dict create]
    foreach tok [lrange $tokens 1 end] {
        if {[string first = $tok] < 0} {
            if {[dict size $params] > 0} {
                Garbled $file $no $line "node or model \"$tok\" after the parameters"
            }
            lappend positional $tok
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $tok -> key value]} {
            Garbled $file $no $line "parameter \"$tok\" is not name=value"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            Garbled $file $no $line "parameter \"$key\" is given twice"
        }
        if {[catch {Number $value} num]} {
            Garbled $file $no $line "parameter $key \"$value\" is not a SPICE number"
        }
        dict set params $key $num
    }
    if {[llength $positional] < 3} {
        Garbled $file $no $line "expected an instance name, at least two nodes and a model"
    }
    set model [lindex $positional end]
    set nodes [lrange $positional 0 end-1]
    if {![string match sky130_fd_pr__* $model]} {
        if {[dict size $params] > 0 || [string index $inst 0] ni {X x}} {
            Garbled $file $no $line "model \"$model\" is not a sky130_fd_pr__ device"
        }
        return [dict create kind instance inst $inst nodes $nodes subckt $model]
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            Garbled $file $no $line "device has no $key="
        }
    }
    if {[string match *fet* $model] && [llength $nodes] != 4} {
        Garbled $file $no $line "transistor has [llength $nodes] nodes; expected 4 (d g s b)"
    }
    set dev [dict create kind device inst $inst nodes $nodes]
    if {[llength $nodes] == 4} {
        lassign $nodes d g s b
        dict set dev d $d
        dict set dev g $g
        dict set dev s $s
        dict set dev b $b
    }
    dict set dev model $model
    dict set dev w_um [dict get $params w]
    dict set dev l_um [dict get $params l]
    dict for {key value} $params {
        if {$key ni {w l}} { dict set dev $key $value }
    }
    return $dev
}

# Parse the subckt NAME of FILE into a cell dict; LABEL names the cell in the
# error for a cell that is not there.
proc forge::netlist::Subckt {file name label} {
    set entry [Load $file]
    set index [dict get $entry index]
    if {![dict exists $index $name]} {
        forge::cli::fail INPUT CELL "cell \"$label\" is not in $file"
    }
    set where [dict get $index $name]
    if {[llength $where] > 1} {
        forge::cli::fail NETLIST PARSE "cell \"$label\" is defined [llength $where] times in $file"
    }
    set lines [dict get $entry lines]
    set i [lindex $where 0]
    lassign [lindex $lines $i] no head raw
    set ports [lrange [regexp -all -inline {\S+} $head] 2 end]
    foreach p $ports {
        if {[string first = $p] >= 0} {
            Garbled $file $no $head "subckt parameters are not read; expected ports only"
        }
    }
    if {[llength $ports] != [llength [lsort -unique $ports]]} {
        Garbled $file $no $head "a port is listed twice"
    }
    set text $raw
    set devices {}
    set instances {}
    set caps {}
    set closed 0
    for {incr i} {$i < [llength $lines]} {incr i} {
        lassign [lindex $lines $i] no line raw
        append text \n $raw
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        if {[regexp -nocase {^\.ends\M} $t]} {
            set closed 1
            break
        }
        if {[regexp -nocase {^\.subckt\M} $t]} {
            forge::cli::fail NETLIST PARSE "cell \"$label\" in $file has no .ends before\
                the next .subckt at line $no"
        }
        switch -nocase -- [string index $t 0] {
            X - M {
                set item [Device $file $no $t]
                if {[dict get $item kind] eq "instance"} {
                    lappend instances [dict remove $item kind]
                } else {
                    lappend devices [dict remove $item kind]
                }
            }
            C {
                set tokens [regexp -all -inline {\S+} $t]
                if {[llength $tokens] != 4} {
                    Garbled $file $no $t "expected a capacitor \"Cname n1 n2 value\""
                }
                lassign $tokens cname n1 n2 value
                if {[catch {Number $value} farads]} {
                    Garbled $file $no $t "capacitance \"$value\" is not a SPICE number"
                }
                if {$farads < 0} {
                    Garbled $file $no $t "capacitance \"$value\" is negative"
                }
                lappend caps [list $cname $n1 $n2 $farads]
            }
            default {
                Garbled $file $no $t "expected a device (X, M), a capacitor (C), a comment or .ends"
            }
        }
    }
    if {!$closed} {
        forge::cli::fail NETLIST PARSE "cell \"$label\" in $file has no .ends"
    }
    set names {}
    foreach dev $devices { lappend names [dict get $dev inst] }
    foreach dev $instances { lappend names [dict get $dev inst] }
    foreach c $caps { lappend names [lindex $c 0] }
    set dup [lsort [lmap {k v} [Count $names] {if {$v > 1} {set k} else continue}]]
    if {[llength $dup] > 0} {
        forge::cli::fail NETLIST PARSE "cell \"$label\" in $file names [join $dup {, }] more than once"
    }
    return [dict create name $name ports $ports devices $devices instances $instances \
                caps $caps text $text file $file]
}

proc forge::netlist::Count {items} {
    set out [dict create]
    foreach x $items { dict incr out $x }
    return $out
}

# read_cell CELL ?-file F? -- the subckt of CELL (with or without the
# sky130_fd_sc_hd__ prefix) from the kit's hd netlist (or F) as a cell dict.
proc forge::netlist::read_cell {cell args} {
    set opts [forge::cli::parse read_cell $args {{-file value ""}}]
    set file [dict get $opts file]
    if {$file eq ""} { set file [forge::kit::cell_netlist] }
    return [Subckt $file [forge::kit::cell_name $cell] $cell]
}

# cells CMD TEXT -- the cells of a -cells value: names separated by commas
# and/or spaces, each with or without the sky130_fd_sc_hd__ prefix, each
# checked against the kit's netlist. Returns the names without the prefix,
# in the order given, each once. A value that names no cell is an error.
# Every command that takes -cells reads it with this command.
proc forge::netlist::cells {cmd text} {
    set out {}
    foreach c [regexp -all -inline {[^\s,]+} $text] {
        if {[catch {read_cell $c} msg opts]} {
            return -options $opts "$cmd: -cells: $msg"
        }
        set short [string range [forge::kit::cell_name $c] [string length $forge::kit::prefix] end]
        if {$short ni $out} { lappend out $short }
    }
    if {[llength $out] == 0} {
        forge::cli::fail INPUT CELL "$cmd: -cells \"$text\" names no cell; expected one or more\
            cells of sky130_fd_sc_hd (with or without the prefix), separated by commas or spaces"
    }
    return $out
}

# read_spice FILE CELL -- the same dict from any SPICE file, e.g. an
# extracted netlist; CELL is looked up as written.
proc forge::netlist::read_spice {file cell} {
    return [Subckt $file $cell $cell]
}

# devices CELL ?-file F? -- sorted unique list of {model w_um l_um} of the
# cell, widths and lengths formatted with forge::netlist::um; subcircuit
# calls of other cells of the same file are followed.
proc forge::netlist::devices {cell args} {
    set opts [forge::cli::parse devices $args {{-file value ""}}]
    set triples {}
    foreach dev [Flat [read_cell $cell {*}$args] [dict get $opts file] {}] {
        lappend triples [Key $dev]
    }
    return [lsort -unique -command forge::netlist::CompareKey $triples]
}

proc forge::netlist::Key {dev} {
    return [list [dict get $dev model] [um [dict get $dev w_um]] [um [dict get $dev l_um]]]
}

proc forge::netlist::CompareKey {a b} {
    set c [string compare [lindex $a 0] [lindex $b 0]]
    if {$c != 0} { return $c }
    foreach i {1 2} {
        if {[lindex $a $i] < [lindex $b $i]} { return -1 }
        if {[lindex $a $i] > [lindex $b $i]} { return 1 }
    }
    return 0
}

# Devices of a cell dict with the subcircuit calls expanded (no cycles).
proc forge::netlist::Flat {cell file seen} {
    set name [dict get $cell name]
    if {$name in $seen} {
        forge::cli::fail NETLIST PARSE "cell \"$name\" calls itself through [join $seen { -> }]"
    }
    set out [dict get $cell devices]
    foreach inst [dict get $cell instances] {
        set sub [dict get $inst subckt]
        set opts {}
        if {$file ne ""} { set opts [list -file $file] }
        lappend out {*}[Flat [read_cell $sub {*}$opts] $file [concat $seen [list $name]]]
    }
    return $out
}

# --- comparing plain and extracted --------------------------------------------

# Parallel transistors (same model, L, gate, bulk and {drain, source}) merged
# into one with the summed width: a sorted list of {{model w_um l_um} insts}.
# Devices of other kinds (resistors) stay as they are.
proc forge::netlist::merged {devices} {
    set groups [dict create]
    set out {}
    foreach dev $devices {
        if {![dict exists $dev g]} {
            lappend out [list [Key $dev] [list [dict get $dev inst]]]
            continue
        }
        set ds [lsort [list [dict get $dev d] [dict get $dev s]]]
        set key [list [dict get $dev model] [um [dict get $dev l_um]] \
                     [dict get $dev g] [dict get $dev b] $ds]
        dict lappend groups $key $dev
    }
    dict for {key devs} $groups {
        set w 0.0
        set insts {}
        foreach d $devs {
            set w [expr {$w + [dict get $d w_um]}]
            lappend insts [dict get $d inst]
        }
        lappend out [list [list [lindex $key 0] [um $w] [lindex $key 1]] $insts]
    }
    return [lsort -command forge::netlist::CompareKey -index 0 $out]
}

# Keys whose counts differ between two lists of {key insts}: a list of
# phrases "{key}: kit N (INSTS), extracted M (INSTS)", sorted by key.
proc forge::netlist::Diff {a b} {
    set out {}
    set keys [lsort -unique -command forge::netlist::CompareKey \
                  [concat [lmap i $a {lindex $i 0}] [lmap i $b {lindex $i 0}]]]
    foreach key $keys {
        set side {}
        foreach list [list $a $b] {
            set insts {}
            set n 0
            foreach item $list {
                if {[lindex $item 0] eq $key} {
                    incr n
                    lappend insts {*}[lindex $item 1]
                }
            }
            lappend side $n [expr {$n ? " ([join $insts {, }])" : ""}]
        }
        lassign $side na ia nb ib
        if {$na != $nb} {
            lappend out "\{$key\}: kit $na$ia, extracted $nb$ib"
        }
    }
    return $out
}

# check_extracted PLAIN EXTRACTED -- compare two cell dicts: the same ports
# in the same order, transistors named X..., every transistor with ad, as,
# pd, ps > 0, and the same multiset of (model, W, L) after merging parallel
# fingers. Raises {FORGE EXTRACT kind} naming what differs; returns a dict
# devices N caps N total_f F nets {net farads ...}.
proc forge::netlist::check_extracted {plain ext} {
    set cell [dict get $plain name]
    set pp [dict get $plain ports]
    set ep [dict get $ext ports]
    foreach p $pp {
        if {$p ni $ep} {
            forge::cli::fail EXTRACT PORT "extracted $cell lacks port \"$p\" of the kit\
                netlist; extracted ports: $ep"
        }
    }
    foreach p $ep {
        if {$p ni $pp} {
            forge::cli::fail EXTRACT PORT "extracted $cell has port \"$p\" that the kit\
                netlist lacks; kit ports: $pp"
        }
    }
    if {$pp ne $ep} {
        forge::cli::fail EXTRACT PORT "extracted $cell has ports in the order $ep;\
            expected the kit's order $pp"
    }
    set devs [dict get $ext devices]
    if {[llength $devs] == 0} {
        forge::cli::fail EXTRACT NODEVICES "extraction of $cell produced no devices"
    }
    if {[llength [dict get $ext instances]] > 0} {
        forge::cli::fail EXTRACT DEVICES "extracted $cell calls subcircuits\
            [join [lmap i [dict get $ext instances] {dict get $i inst}] {, }];\
            expected a flat netlist of sky130_fd_pr__ devices"
    }
    foreach dev $devs {
        set inst [dict get $dev inst]
        if {![string match *fet* [dict get $dev model]]} { continue }
        if {[string index $inst 0] ne "X"} {
            forge::cli::fail EXTRACT DEVICES "extracted $cell: transistor \"$inst\" is not\
                named X...; expected subcircuit instances of the kit's models"
        }
        foreach key {ad as pd ps} {
            if {![dict exists $dev $key] || [dict get $dev $key] <= 0} {
                set have [expr {[dict exists $dev $key] ? [dict get $dev $key] : "none"}]
                forge::cli::fail EXTRACT GEOMETRY "extracted $cell: transistor \"$inst\" has\
                    $key $have; expected a value greater than 0"
            }
        }
    }
    # The raw (model, W, L) multisets first; only if they differ, the same
    # after merging parallel fingers on both sides.
    set a [lmap d [dict get $plain devices] {list [Key $d] [list [dict get $d inst]]}]
    set b [lmap d $devs {list [Key $d] [list [dict get $d inst]]}]
    set diff [Diff $a $b]
    if {[llength $diff] > 0} {
        set diff [Diff [merged [dict get $plain devices]] [merged $devs]]
    }
    if {[llength $diff] > 0} {
        forge::cli::fail EXTRACT DEVICES "extracted $cell ([llength $devs] devices) differs\
            from the kit netlist ([llength [dict get $plain devices]] devices) in\
            (model, W, L) after merging parallel fingers: [join $diff {; }]"
    }
    return [dict create devices [llength $devs] caps [llength [dict get $ext caps]] \
                total_f [total_cap $ext] nets [net_caps $ext]]
}

# Sum of all capacitors of a cell dict, in farads.
proc forge::netlist::total_cap {cell} {
    set sum 0.0
    foreach c [dict get $cell caps] { set sum [expr {$sum + [lindex $c 3]}] }
    return $sum
}

# Total capacitance on each net (each capacitor counts on both its nets), in
# farads, as a dict sorted by net name.
proc forge::netlist::net_caps {cell} {
    set out [dict create]
    foreach c [dict get $cell caps] {
        lassign $c - n1 n2 f
        foreach n [list $n1 $n2] {
            dict set out $n [expr {[dict exists $out $n] ? [dict get $out $n] + $f : $f}]
        }
    }
    set sorted [dict create]
    foreach n [lsort -dictionary [dict keys $out]] { dict set sorted $n [dict get $out $n] }
    return $sorted
}

# --- extraction ----------------------------------------------------------------

# Full path of a program on PATH, looked up afresh on every call.
proc forge::netlist::Which {prog} {
    global env
    if {![info exists env(PATH)]} { return "" }
    foreach dir [split $env(PATH) :] {
        if {$dir eq ""} { continue }
        set p [file join $dir $prog]
        if {[file isfile $p] && [file executable $p]} { return $p }
    }
    return ""
}

proc forge::netlist::Inputs {cell} {
    variable script
    return [list [forge::kit::path libs.ref sky130_fd_sc_hd mag $cell.mag] \
                [forge::kit::path libs.tech magic sky130A.magicrc] \
                [forge::kit::path libs.tech magic sky130A.tech] \
                [forge::kit::cell_netlist] \
                [file join [forge::deck::template_dir] magic extract.tcl] \
                $script]
}

# extract CELL -out DIR -- extract the kit's layout (mag view) of CELL with
# Magic into DIR/<cell>.ext.spice (full cell name) and return that path.
# The file is written only after check_extracted passed; it is left as it is
# when it exists and is newer than every input (layout, magicrc, tech file,
# kit netlist, script template, this file). Beside it: the Magic script, its
# log, Magic's own .ext and raw netlist, and <cell>.netcap.tsv (total
# capacitance per net, fF).
proc forge::netlist::extract {cell args} {
    set opts [forge::cli::parse extract $args {{-out required_path}}]
    set dir [dict get $opts out]
    set plain [read_cell $cell]
    set name [dict get $plain name]
    set out [file join $dir $name.ext.spice]
    set inputs [Inputs $name]
    if {[file exists $out]} {
        set fresh 1
        foreach in $inputs {
            if {[file mtime $in] >= [file mtime $out]} { set fresh 0 }
        }
        if {$fresh} { return $out }
    }
    set magic [Which magic]
    if {$magic eq ""} {
        forge::cli::fail TOOL MISSING "magic is not on PATH; expected the Magic VLSI layout\
            tool to extract $name"
    }
    set rc [forge::kit::path libs.tech magic sky130A.magicrc]
    file mkdir $dir
    set raw $name.magic.spice
    set tcl [file join $dir $name.magic.tcl]
    set log [file join $dir $name.magic.log]
    file delete -force [file join $dir $raw] [file join $dir $name.ext]
    Write $tcl [forge::deck::render magic/extract.tcl \
        [dict create MAG [list [lindex $inputs 0]] RAW [list $raw]]]
    set here [pwd]
    set t0 [clock milliseconds]
    try {
        cd $dir
        set status [catch {exec $magic -dnull -noconsole -rcfile $rc $tcl \
                               < /dev/null >& $log} msg]
    } finally {
        cd $here
    }
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$status} {
        forge::cli::fail EXTRACT MAGIC "magic failed extracting $name: [string trim $msg];\
            see $log"
    }
    if {![file exists [file join $dir $raw]]} {
        forge::cli::fail EXTRACT MAGIC "magic wrote no netlist for $name; see $log"
    }
    set ext [read_spice [file join $dir $raw] $name]
    set sum [check_extracted $plain $ext]
    set version [Version $log]
    set body [lrange [split [string trim [dict get $ext text]] \n] 1 end]
    set text "* $name extracted by forge-inversion (forge::netlist::extract) with Magic $version\n"
    append text "* from \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/$name.mag\n"
    append text "* units: w, l, pd, ps in um and ad, as in um^2, written without suffix for the\n"
    append text "* model library's .option scale=1.0u (as the kit's netlist: w=420000u = 0.42 um);\n"
    append text "* capacitors in farads. [dict get $sum devices] devices, [dict get $sum caps]\
        capacitors, total [format %.3f [expr {[dict get $sum total_f] * 1e15}]] fF;\
        extraction took [format %.1f $seconds] s\n"
    append text ".subckt $name [join [dict get $plain ports]]\n"
    append text [join $body \n] \n
    set tsv "net\tcap_fF\n"
    dict for {net f} [dict get $sum nets] {
        append tsv "$net\t[format %.5f [expr {$f * 1e15}]]\n"
    }
    append tsv "TOTAL\t[format %.5f [expr {[dict get $sum total_f] * 1e15}]]\n"
    Write [file join $dir $name.netcap.tsv] $tsv
    Write $out $text
    return $out
}

proc forge::netlist::Version {log} {
    set f [open $log]
    set text [read $f]
    close $f
    if {[regexp {Magic (\d+\.\d+) revision (\d+)} $text -> v r]} { return $v.$r }
    return "(version not in log)"
}

proc forge::netlist::Write {path text} {
    forge::cli::write_file $path $text
}

# --- command line ----------------------------------------------------------------

proc forge::netlist::cmd_extract {argv} {
    set opts [forge::cli::parse extract $argv {{-cells required} {-out required_path}}]
    # Every cell is checked against the kit netlist before Magic runs.
    set cells [cells extract [dict get $opts cells]]
    forge::cli::check_out extract -out [dict get $opts out]
    set lines {}
    foreach cell $cells {
        set path [extract $cell -out [dict get $opts out]]
        set ext [read_spice $path [forge::kit::cell_name $cell]]
        lappend lines [format "%s %d %.3f %s" [dict get $ext name] \
            [llength [dict get $ext devices]] [expr {[total_cap $ext] * 1e15}] $path]
    }
    return [join $lines \n]
}

forge::cli::register extract \
    "extract -cells CELLS -out DIR" \
    "Extract each cell (sky130_fd_sc_hd, with or without the prefix; a list\
separated by spaces or commas) from the kit's layout with Magic: wiring\
capacitance and device ad/as/pd/ps. Writes DIR/<cell>.ext.spice (same subckt\
name and port order as the kit's netlist; w, l, pd, ps in um, ad, as in um^2\
under the kit's .option scale=1.0u) and DIR/<cell>.netcap.tsv (capacitance\
per net, fF), after checking that the extracted transistors match the kit\
netlist's (model, W, L). Prints one line per cell:\
<cell> <devices> <total wiring capacitance fF> <file>." \
    forge::netlist::cmd_extract

package provide forge::netlist 0.1

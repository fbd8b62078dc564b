# forge::liberty -- read the kit's Liberty files, write a one-cell Liberty,
# and check a written Liberty with OpenSTA and Yosys.
#
# Reader. A Liberty file is read once per process (files over 1 MB are kept
# in memory, keyed by path, size and mtime); the library header is the text
# before the first cell group, and one cell is found by a string search for
# its name before only that group is parsed. Numbers are returned in the
# library's own units; forge::liberty::to_si converts a cell or timing dict to
# seconds and farads using the header's time_unit and capacitive_load_unit.
#
# Writer. write_cell writes a library header whose units, thresholds,
# operating conditions, voltage map and table templates all come from a
# header dict read from a kit file, then one cell from a cell dict and the
# timing arcs given (both in seconds and farads, "units si").
#
# Checks. sta_read runs OpenSTA (read_liberty + report_lib_cell) and
# yosys_map maps a small register design with Yosys; each runs in a work
# folder given by the caller, and a check that cannot run is not ok.
#
# Commands and the dicts they use:
#   header FILE -> {file library time_unit (s) capacitive_load_unit (F)
#       voltage_unit (V) current_unit (A) leakage_power_unit (W)
#       pulling_resistance_unit (ohm) input_threshold_pct_rise|fall
#       output_threshold_pct_rise|fall slew_lower_threshold_pct_rise|fall
#       slew_upper_threshold_pct_rise|fall slew_derate_from_library
#       nom_voltage nom_temperature nom_process voltage temperature process
#       delay_model operating_conditions {name {attr value ..}}
#       default_operating_conditions voltage_map {{name volts} ..}
#       lu_table_templates {name {variable_1 .. variable_2 .. index_1 ..}}}
#   cell FILE CELL -> {name units area pg_pins {name {attr value ..}}
#       ff|latch {names {..} clocked_on .. next_state .. ..}
#       pins {name {direction capacitance clock 0|1 function
#             related_power_pin related_ground_pin .. timing {TIMING ..}}}}
#   TIMING = {pin related_pin timing_type timing_sense units
#             tables {cell_rise TABLE ..}}
#   TABLE = {template variable_1 variable_2 index_1 {..} index_2 {..}
#            values {{row for index_1 entry 1} ..}}
#   arc FILE CELL RELATED PIN -> {TIMING ..}
#   cells FILE, table_value TABLE SLEW LOAD, to_si HEADER CELL|TIMING,
#   compare_headers H1 H2, forget ?FILE?,
#   write_cell -out F -header H -cell C -arcs {TIMING ..} ?-library NAME?,
#   sta_read FILE DIR, yosys_map FILE DIR ?-comb LIB -design V -top T -expect N?

package require forge::cli
package require forge::kit

namespace eval forge::liberty {
    variable top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # path -> {size mtime text}; only files over cache_min bytes are kept
    variable texts [dict create]
    variable cache_min 1000000
    # parsed results: key {path size mtime what} -> value
    variable parsed [dict create]

    # Token pattern: comment, string, line continuation, punctuation, word,
    # and the single characters that can only start a garbled token.
    variable token_re {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\\r?\n|[{}();:,]|[^\s{}();:,"\\/]+|/|\\|"}

    # Header attributes that must be present (thresholds and derate).
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    # unit attribute -> base unit symbol
    variable unit_base {
        time_unit s voltage_unit V current_unit A leakage_power_unit W
        pulling_resistance_unit ohm
    }
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 M 1e6}
    # Timing tables are written in this order, then any others an arc gives.
    variable table_order {
        cell_fall cell_rise fall_transition rise_transition
        fall_constraint rise_constraint
    }
}

proc forge::liberty::Fail {kind msg} {
    return -code error -errorcode [list FORGE LIBERTY $kind] $msg
}

# ---------------------------------------------------------------- reading

# Text of a Liberty file; fails naming the file if it is missing.
proc forge::liberty::Text {file} {
    variable texts
    variable cache_min
    if {![file isfile $file]} {
        return -code error -errorcode {FORGE INPUT FILE} \
            "Liberty file \"$file\" is missing; expected a readable .lib file"
    }
    set path [file normalize $file]
    set size [file size $path]
    set mtime [file mtime $path]
    if {[dict exists $texts $path]} {
        lassign [dict get $texts $path] s m text
        if {$s == $size && $m == $mtime} { return $text }
    }
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    if {$size >= $cache_min} {
        dict set texts $path [list $size $mtime $text]
    }
    return $text
}

# Cache key for parsed results of a file, or "" when the file is not cached.
proc forge::liberty::Key {file what} {
    variable cache_min
    set path [file normalize $file]
    if {![file isfile $path] || [file size $path] < $cache_min} { return "" }
    return [list $path [file size $path] [file mtime $path] $what]
}

# Forget what was read (all files, or one).
proc forge::liberty::forget {{file ""}} {
    variable texts
    variable parsed
    if {$file eq ""} {
        set texts [dict create]
        set parsed [dict create]
        return
    }
    set path [file normalize $file]
    dict unset texts $path
    foreach k [dict keys $parsed] {
        if {[lindex $k 0] eq $path} { dict unset parsed $k }
    }
}

# Line number (1-based) of offset off in text.
proc forge::liberty::LineOf {text off} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$off - 1}]]] + 1}]
}

# Tokenize text[start..end]; returns a flat list {kind value offset ...}
# with kind one of str word punct; comments and continuations are dropped.
proc forge::liberty::Tokens {text start end} {
    variable token_re
    set sub [string range $text $start $end]
    set out {}
    foreach pair [regexp -all -inline -indices $token_re $sub] {
        lassign $pair s e
        set tok [string range $sub $s $e]
        set c [string index $tok 0]
        set off [expr {$start + $s}]
        if {$c eq "/" && [string length $tok] > 1} { continue }
        if {$c eq "\\" && [string length $tok] > 1} { continue }
        if {$c eq "\"" && [string length $tok] > 1} {
            lappend out str [string range $tok 1 end-1] $off
        } elseif {[string first $c "{}();:,"] >= 0} {
            lappend out punct $tok $off
        } elseif {$c in {/ \\ \"}} {
            lappend out bad $tok $off
        } else {
            lappend out word $tok $off
        }
    }
    return $out
}

# Parse a token list into statements. Each node is a list
#   {group name args body offset} | {simple name value offset} |
#   {complex name args offset}
# open_ok: the outermost group may stay open at the end of the tokens (for
# the header, which is cut before the first cell).
# Returns {nodes next_index}.
proc forge::liberty::Parse {file text toks i depth open_ok {limit 0}} {
    set nodes {}
    set n [llength $toks]
    while {$i < $n} {
        set kind [lindex $toks $i]
        set val [lindex $toks [expr {$i + 1}]]
        set off [lindex $toks [expr {$i + 2}]]
        if {$kind eq "punct" && $val eq "\}"} {
            if {$depth == 0} {
                ParseFail $file $text $off "unexpected \"\}\" (a closing brace with no group open)"
            }
            return [list $nodes [expr {$i + 3}]]
        }
        if {$kind eq "bad"} {
            if {$val eq "\""} {
                ParseFail $file $text $off "unterminated string"
            }
            ParseFail $file $text $off "unexpected \"$val\" (an unterminated comment?)"
        }
        if {$kind ne "word"} {
            ParseFail $file $text $off "expected an attribute or group name, found \"$val\""
        }
        set name $val
        incr i 3
        if {$i >= $n} {
            ParseFail $file $text $off "statement \"$name\" is cut off at the end"
        }
        set k2 [lindex $toks $i]
        set v2 [lindex $toks [expr {$i + 1}]]
        if {$k2 eq "punct" && $v2 eq ":"} {
            incr i 3
            set value {}
            while {1} {
                if {$i >= $n} {
                    ParseFail $file $text $off "attribute \"$name\" has no closing \";\""
                }
                set k3 [lindex $toks $i]
                set v3 [lindex $toks [expr {$i + 1}]]
                if {$k3 eq "punct" && $v3 eq ";"} { incr i 3; break }
                if {$k3 eq "punct" || $k3 eq "bad"} {
                    ParseFail $file $text [lindex $toks [expr {$i + 2}]] \
                        "attribute \"$name\": expected a value and \";\", found \"$v3\""
                }
                lappend value $v3
                incr i 3
            }
            if {[llength $value] == 0} {
                ParseFail $file $text $off "attribute \"$name\" has no value"
            }
            lappend nodes [list simple $name [join $value " "] $off]
        } elseif {$k2 eq "punct" && $v2 eq "("} {
            incr i 3
            set args {}
            set cur {}
            set closed 0
            while {$i < $n} {
                set k3 [lindex $toks $i]
                set v3 [lindex $toks [expr {$i + 1}]]
                if {$k3 eq "punct" && $v3 eq ")"} {
                    if {[llength $cur]} { lappend args [join $cur " "] }
                    set closed 1
                    incr i 3
                    break
                }
                if {$k3 eq "punct" && $v3 eq ","} {
                    lappend args [join $cur " "]
                    set cur {}
                    incr i 3
                    continue
                }
                if {$k3 eq "punct" || $k3 eq "bad"} {
                    ParseFail $file $text [lindex $toks [expr {$i + 2}]] \
                        "\"$name (\": expected arguments and \")\", found \"$v3\""
                }
                lappend cur $v3
                incr i 3
            }
            if {!$closed} {
                ParseFail $file $text $off "\"$name (\" has no closing \")\""
            }
            set k4 [lindex $toks $i]
            set v4 [lindex $toks [expr {$i + 1}]]
            if {$k4 eq "punct" && $v4 eq "\{"} {
                incr i 3
                if {$i >= $n && $open_ok && $depth == 0} {
                    lappend nodes [list group $name $args {} $off]
                    return [list $nodes -2]
                }
                lassign [Parse $file $text $toks $i [expr {$depth + 1}] \
                    [expr {$open_ok && $depth == 0}]] body j
                if {$j < 0} {
                    if {$open_ok && $depth == 0} {
                        # the header's library group, still open: -2
                        lappend nodes [list group $name $args $body $off]
                        return [list $nodes -2]
                    }
                    ParseFail $file $text $off "group \"$name ([join $args ,])\" has no closing \"\}\""
                }
                set i $j
                lappend nodes [list group $name $args $body $off]
            } else {
                if {$k4 eq "punct" && $v4 eq ";"} { incr i 3 }
                lappend nodes [list complex $name $args $off]
            }
            if {$limit && $depth == 0 && [llength $nodes] >= $limit} {
                return [list $nodes $i]
            }
        } else {
            ParseFail $file $text $off "\"$name\" is followed by \"$v2\"; expected \":\" or \"(\""
        }
    }
    if {$depth > 0} {
        # ran out of tokens inside a group: the caller names the group
        return [list $nodes -1]
    }
    return [list $nodes $i]
}

proc forge::liberty::ParseFail {file text off msg} {
    Fail PARSE "$file line [LineOf $text $off]: $msg"
}

# Helpers on parsed bodies.
proc forge::liberty::Simple {body name {default ""}} {
    foreach node $body {
        if {[lindex $node 0] eq "simple" && [lindex $node 1] eq $name} {
            return [lindex $node 2]
        }
    }
    return $default
}
proc forge::liberty::HasSimple {body name} {
    foreach node $body {
        if {[lindex $node 0] eq "simple" && [lindex $node 1] eq $name} { return 1 }
    }
    return 0
}
proc forge::liberty::Groups {body name} {
    set out {}
    foreach node $body {
        if {[lindex $node 0] eq "group" && [lindex $node 1] eq $name} { lappend out $node }
    }
    return $out
}
proc forge::liberty::Complexes {body name} {
    set out {}
    foreach node $body {
        if {[lindex $node 0] eq "complex" && [lindex $node 1] eq $name} { lappend out $node }
    }
    return $out
}
# All simple attributes of a body as a dict (first of each name).
proc forge::liberty::SimpleDict {body} {
    set out [dict create]
    foreach node $body {
        if {[lindex $node 0] eq "simple" && ![dict exists $out [lindex $node 1]]} {
            dict set out [lindex $node 1] [lindex $node 2]
        }
    }
    return $out
}

# Numbers of a list of strings such as {"0.1, 0.2" "0.3"}; fails naming what.
proc forge::liberty::Numbers {strings what} {
    set out {}
    foreach s $strings {
        foreach v [split [string map [list \\ " " \n " " \r " " \t " "] $s] ", "] {
            if {$v eq ""} continue
            if {![string is double -strict $v]} {
                Fail TABLE "$what: \"$v\" is not a number"
            }
            lappend out [expr {double($v)}]
        }
    }
    return $out
}

# Parse "1ns", "1kohm", "100uA" into a value in base units.
proc forge::liberty::UnitValue {text base what} {
    variable prefixes
    set pat "^(\[0-9.eE+-\]*)\\s*(\[fpnumkM\]?)${base}\$"
    if {![regexp -nocase -- $pat [string trim $text] -> mant pre]} {
        Fail UNIT "$what \"$text\" is not a $base unit (expected e.g. 1n$base)"
    }
    if {$mant eq ""} { set mant 1 }
    if {![string is double -strict $mant] || $mant <= 0} {
        Fail UNIT "$what \"$text\" has no valid number"
    }
    # case matters for m (milli) vs M (mega); "ohm" has no case clash
    if {![dict exists $prefixes $pre]} {
        Fail UNIT "$what \"$text\": unknown prefix \"$pre\""
    }
    return [expr {$mant * [dict get $prefixes $pre]}]
}

# SI value -> Liberty unit text ("1ns"): mantissa 1, 10 or 100.
proc forge::liberty::UnitText {value base what} {
    variable prefixes
    if {![string is double -strict $value] || $value <= 0} {
        Fail UNIT "$what \"$value\" is not a positive number"
    }
    foreach {pre scale} $prefixes {
        foreach m {1 10 100} {
            if {abs($value - $m * $scale) <= 1e-9 * $value} {
                return "$m$pre$base"
            }
        }
    }
    Fail UNIT "$what $value $base cannot be written as 1, 10 or 100 times a unit prefix"
}

# The library header: text before the first cell group.
proc forge::liberty::header {file} {
    variable parsed
    variable thresholds
    variable unit_base
    set key [Key $file header]
    if {$key ne "" && [dict exists $parsed $key]} { return [dict get $parsed $key] }
    set text [Text $file]
    if {![regexp -indices {(?:^|\n)[ \t]*cell[ \t]*\(} $text m]} {
        set end [string length $text]
    } else {
        set end [lindex $m 0]
    }
    set toks [Tokens $text 0 [expr {$end - 1}]]
    if {[llength $toks] == 0} {
        Fail PARSE "$file: no library group"
    }
    lassign [Parse $file $text $toks 0 0 1] nodes next
    if {$end < [string length $text] && $next != -2} {
        ParseFail $file $text $end "the library group closes before this cell\
            (an extra \"\}\" in the header?)"
    }
    if {[llength $nodes] != 1} {
        ParseFail $file $text [lindex $nodes 1 end] \
            "text after the library group closed (an extra \"\}\"?)"
    }
    set lib [lindex $nodes 0]
    if {[lindex $lib 0] ne "group" || [lindex $lib 1] ne "library"} {
        Fail PARSE "$file: expected \"library (NAME) \{\" at the start, found \"[lindex $lib 1]\""
    }
    set body [lindex $lib 3]
    set h [dict create file $file library [lindex $lib 2 0]]
    foreach {attr base} $unit_base {
        if {![HasSimple $body $attr]} {
            Fail HEADER "$file: header has no $attr"
        }
        set raw [Simple $body $attr]
        dict set h $attr [UnitValue $raw $base "$file: $attr"]
    }
    set cl [Complexes $body capacitive_load_unit]
    if {[llength $cl] == 0} {
        Fail HEADER "$file: header has no capacitive_load_unit"
    }
    set args [lindex $cl 0 2]
    if {[llength $args] != 2 || ![string is double -strict [lindex $args 0]]} {
        Fail UNIT "$file: capacitive_load_unit ([join $args ,]) is not (number, ff|pf)"
    }
    switch -nocase -- [lindex $args 1] {
        ff { set scale 1e-15 }
        pf { set scale 1e-12 }
        default {
            Fail UNIT "$file: capacitive_load_unit unit \"[lindex $args 1]\" is not ff or pf"
        }
    }
    dict set h capacitive_load_unit [expr {[lindex $args 0] * $scale}]
    foreach attr $thresholds {
        if {![HasSimple $body $attr]} {
            Fail HEADER "$file: header has no $attr; expected a number"
        }
        set v [Simple $body $attr]
        if {![string is double -strict $v]} {
            Fail HEADER "$file: $attr \"$v\" is not a number"
        }
        dict set h $attr [expr {double($v)}]
    }
    foreach attr {nom_voltage nom_temperature nom_process} {
        set v [Simple $body $attr]
        if {$v ne ""} {
            if {![string is double -strict $v]} {
                Fail HEADER "$file: $attr \"$v\" is not a number"
            }
            set v [expr {double($v)}]
        }
        dict set h $attr $v
    }
    dict set h delay_model [Simple $body delay_model table_lookup]
    # operating conditions: name -> attribute dict; the default one gives
    # voltage, temperature and process
    set ocs [dict create]
    foreach g [Groups $body operating_conditions] {
        dict set ocs [lindex $g 2 0] [SimpleDict [lindex $g 3]]
    }
    dict set h operating_conditions $ocs
    set doc [Simple $body default_operating_conditions]
    dict set h default_operating_conditions $doc
    if {$doc ne "" && ![dict exists $ocs $doc]} {
        Fail HEADER "$file: default_operating_conditions \"$doc\" names no operating_conditions group"
    }
    if {$doc eq "" && [dict size $ocs] == 1} {
        set doc [lindex [dict keys $ocs] 0]
    }
    foreach {attr nom} {voltage nom_voltage temperature nom_temperature process nom_process} {
        set v [dict get $h $nom]
        if {$doc ne "" && [dict exists $ocs $doc $attr]} {
            set v [dict get $ocs $doc $attr]
        }
        if {$v eq "" || ![string is double -strict $v]} {
            Fail HEADER "$file: header gives no $attr (neither $nom nor operating_conditions)"
        }
        dict set h $attr [expr {double($v)}]
    }
    set vm {}
    foreach c [Complexes $body voltage_map] {
        set args [lindex $c 2]
        if {[llength $args] != 2 || ![string is double -strict [lindex $args 1]]} {
            Fail HEADER "$file: voltage_map ([join $args ,]) is not (name, volts)"
        }
        lappend vm [list [lindex $args 0] [expr {double([lindex $args 1])}]]
    }
    dict set h voltage_map $vm
    set tmpl [dict create]
    foreach g [Groups $body lu_table_template] {
        set name [lindex $g 2 0]
        set d [SimpleDict [lindex $g 3]]
        foreach ix {index_1 index_2 index_3} {
            set c [Complexes [lindex $g 3] $ix]
            if {[llength $c]} {
                dict set d $ix [Numbers [lindex $c 0 2] "$file: lu_table_template $name $ix"]
            }
        }
        dict set tmpl $name $d
    }
    dict set h lu_table_templates $tmpl
    if {$key ne ""} { dict set parsed $key $h }
    return $h
}

# Names of the cells of a file (by a search over the text, not a parse).
proc forge::liberty::cells {file} {
    set text [Text $file]
    set out {}
    foreach {- name} [regexp -all -inline {(?:^|\n)[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)} $text] {
        lappend out $name
    }
    return $out
}

# Offset of the cell group of name in text, or -1.
proc forge::liberty::Locate {text name} {
    set at 0
    while {[set i [string first $name $text $at]] >= 0} {
        set at [expr {$i + [string length $name]}]
        set before [string range $text [expr {max(0, $i - 40)}] [expr {$i - 1}]]
        set after [string range $text $at [expr {$at + 10}]]
        if {[regexp {(?:^|\n)[ \t]*cell[ \t]*\([ \t]*"?$} $before bm]
                && [regexp {^"?[ \t]*\)} $after]} {
            if {[regexp -indices {cell[ \t]*\([ \t]*"?$} $before ix]} {
                return [expr {$i - [string length $before] + [lindex $ix 0]}]
            }
        }
    }
    return -1
}

# One cell of a file as a dict (numbers in library units, "units library").
proc forge::liberty::cell {file name} {
    variable parsed
    set key [Key $file [list cell $name]]
    if {$key ne "" && [dict exists $parsed $key]} { return [dict get $parsed $key] }
    set h [header $file]
    set text [Text $file]
    set start [Locate $text $name]
    if {$start < 0} {
        return -code error -errorcode {FORGE INPUT CELL} \
            "cell \"$name\" is not in Liberty file $file"
    }
    # The group ends before the next cell group (or the library's end).
    if {[regexp -indices -start [expr {$start + 4}] {\n[ \t]*cell[ \t]*\(} $text m]} {
        set end [lindex $m 0]
    } else {
        set end [string length $text]
    }
    set toks [Tokens $text $start [expr {$end - 1}]]
    lassign [Parse $file $text $toks 0 0 0 1] nodes next
    # What follows the cell up to the next cell must be nothing, or at the
    # end of the file the library's closing brace alone: otherwise the
    # braces inside the cell do not balance.
    set rest [lrange $toks $next end]
    if {$end < [string length $text]} {
        set fine [expr {[llength $rest] == 0}]
    } else {
        set fine [expr {[llength $rest] == 3 && [lindex $rest 1] eq "\}"}]
    }
    if {!$fine} {
        ParseFail $file $text $start "group \"cell ($name)\" has no closing \"\}\"\
            (the braces inside it do not balance)"
    }
    set g [lindex $nodes 0]
    if {[lindex $g 1] ne "cell"} {
        ParseFail $file $text $start "expected cell \"$name\""
    }
    set c [CellDict $file $text $h $g]
    if {$key ne ""} { dict set parsed $key $c }
    return $c
}

proc forge::liberty::CellDict {file text h g} {
    set name [lindex $g 2 0]
    set body [lindex $g 3]
    set c [dict create name $name units library]
    set area [Simple $body area]
    if {$area ne ""} {
        if {![string is double -strict $area]} {
            Fail CELL "$file: cell $name: area \"$area\" is not a number"
        }
        set area [expr {double($area)}]
    }
    dict set c area $area
    set pg [dict create]
    foreach p [Groups $body pg_pin] {
        dict set pg [lindex $p 2 0] [SimpleDict [lindex $p 3]]
    }
    dict set c pg_pins $pg
    foreach kind {ff latch} {
        set gs [Groups $body $kind]
        if {[llength $gs]} {
            set s [lindex $gs 0]
            dict set c $kind [dict merge [dict create names [lindex $s 2]] [SimpleDict [lindex $s 3]]]
        }
    }
    set pins [dict create]
    foreach p [concat [Groups $body pin]] {
        set pname [lindex $p 2 0]
        set pb [lindex $p 3]
        set d [SimpleDict $pb]
        foreach num {capacitance rise_capacitance fall_capacitance max_transition max_capacitance} {
            if {[dict exists $d $num]} {
                set v [dict get $d $num]
                if {![string is double -strict $v]} {
                    Fail CELL "$file: cell $name pin $pname: $num \"$v\" is not a number"
                }
                dict set d $num [expr {double($v)}]
            }
        }
        set clk [expr {[dict exists $d clock] && [string is true -strict [dict get $d clock]]}]
        dict set d clock $clk
        if {![dict exists $d direction]} {
            Fail CELL "$file: cell $name pin $pname has no direction"
        }
        set timing {}
        foreach t [Groups $pb timing] {
            lappend timing [TimingDict $file $h $name $pname $t]
        }
        dict set d timing $timing
        dict set pins $pname $d
    }
    dict set c pins $pins
    # references inside the cell: voltage names, power pins, related pins
    set vnames {}
    foreach vm [dict get $h voltage_map] { lappend vnames [lindex $vm 0] }
    dict for {pgname pd} $pg {
        if {[llength $vnames] && [dict exists $pd voltage_name]
                && [dict get $pd voltage_name] ni $vnames} {
            Fail CELL "$file: cell $name pg_pin $pgname: voltage_name\
                \"[dict get $pd voltage_name]\" is not in the header's voltage_map"
        }
    }
    dict for {p pd} $pins {
        foreach k {related_power_pin related_ground_pin} {
            if {[dict exists $pd $k] && ![dict exists $pg [dict get $pd $k]]} {
                Fail CELL "$file: cell $name pin $p: $k \"[dict get $pd $k]\" is not a pg_pin of the cell"
            }
        }
        foreach t [dict get $pd timing] {
            foreach rp [split [dict get $t related_pin] " "] {
                if {$rp ne "" && ![dict exists $pins $rp]} {
                    Fail CELL "$file: cell $name pin $p: related_pin \"$rp\" is not a pin of the cell"
                }
            }
        }
    }
    return $c
}

proc forge::liberty::TimingDict {file h cell pin t} {
    set tb [lindex $t 3]
    set d [SimpleDict $tb]
    dict set d pin $pin
    dict set d units library
    foreach need {related_pin} {
        if {![dict exists $d $need]} {
            Fail CELL "$file: cell $cell pin $pin: a timing group has no $need"
        }
    }
    if {![dict exists $d timing_type]} { dict set d timing_type combinational }
    set tables [dict create]
    foreach node $tb {
        if {[lindex $node 0] ne "group"} continue
        if {[llength [Complexes [lindex $node 3] values]] == 0} continue
        set tname [lindex $node 1]
        set what "$file: cell $cell pin $pin timing [dict get $d related_pin]->$pin\
            [dict get $d timing_type] table $tname"
        dict set tables $tname [TableDict $h [lindex $node 2 0] [lindex $node 3] $what]
    }
    dict set d tables $tables
    return $d
}

proc forge::liberty::TableDict {h tmplname body what} {
    set tab [dict create template $tmplname]
    set tmpl {}
    if {$tmplname ne "" && $tmplname ne "scalar"} {
        if {![dict exists $h lu_table_templates $tmplname]} {
            Fail TABLE "$what: template \"$tmplname\" is not defined in the header"
        }
        set tmpl [dict get $h lu_table_templates $tmplname]
    }
    foreach v {variable_1 variable_2} {
        if {[dict exists $tmpl $v]} { dict set tab $v [dict get $tmpl $v] }
    }
    foreach ix {index_1 index_2} {
        set cs [Complexes $body $ix]
        if {[llength $cs]} {
            set nums [Numbers [lindex $cs 0 2] "$what $ix"]
        } elseif {[dict exists $tmpl $ix]} {
            set nums [dict get $tmpl $ix]
        } else {
            set nums {}
        }
        for {set k 1} {$k < [llength $nums]} {incr k} {
            if {[lindex $nums $k] <= [lindex $nums [expr {$k - 1}]]} {
                Fail TABLE "$what $ix is not increasing at entry [expr {$k + 1}]"
            }
        }
        dict set tab $ix $nums
    }
    set cs [Complexes $body values]
    if {[llength $cs] == 0} {
        Fail TABLE "$what has no values"
    }
    set rows {}
    set strings [lindex $cs 0 2]
    set n1 [llength [dict get $tab index_1]]
    set n2 [llength [dict get $tab index_2]]
    if {$n2 == 0} {
        set row [Numbers $strings "$what values"]
        set want [expr {$n1 == 0 ? 1 : $n1}]
        if {[llength $row] != $want} {
            Fail TABLE "$what has [llength $row] values; expected $want (index_1)"
        }
        set rows [list $row]
    } else {
        if {[llength $strings] != $n1} {
            Fail TABLE "$what has [llength $strings] rows of values; expected $n1 (index_1)"
        }
        set r 0
        foreach s $strings {
            incr r
            set row [Numbers [list $s] "$what values row $r"]
            if {[llength $row] != $n2} {
                Fail TABLE "$what values row $r has [llength $row] values; expected $n2 (index_2)"
            }
            lappend rows $row
        }
    }
    dict set tab values $rows
    return $tab
}

# The timing group(s) on pin whose related_pin holds related.
proc forge::liberty::arc {file cellname related pin} {
    set c [cell $file $cellname]
    if {![dict exists $c pins $pin]} {
        return -code error -errorcode {FORGE INPUT PIN} \
            "cell $cellname in $file has no pin \"$pin\"; expected one of\
            [join [dict keys [dict get $c pins]] {, }]"
    }
    set out {}
    foreach t [dict get $c pins $pin timing] {
        if {$related in [split [dict get $t related_pin] " "]} { lappend out $t }
    }
    if {[llength $out] == 0} {
        return -code error -errorcode {FORGE INPUT ARC} \
            "cell $cellname in $file has no timing arc $related -> $pin"
    }
    return $out
}

# Units, thresholds and conditions where two header dicts differ: a list of
# {attribute a b}. A unit off by 1000 is valid Liberty and no tool warns
# about it; this is the check that finds it.
proc forge::liberty::compare_headers {a b} {
    variable thresholds
    variable unit_base
    set out {}
    foreach k [concat [dict keys $unit_base] capacitive_load_unit $thresholds \
                   voltage temperature] {
        foreach {d nm} [list $a first $b second] {
            if {![dict exists $d $k]} {
                Fail HEADER "compare_headers: $nm header dict has no $k"
            }
        }
        set x [dict get $a $k]
        set y [dict get $b $k]
        if {abs($x - $y) > 1e-12 * max(abs($x), abs($y))} {
            lappend out [list $k $x $y]
        }
    }
    return $out
}

# ---------------------------------------------------------- table lookup

# Position of x on an increasing axis: {i u} with the value between entries i
# and i+1 at fraction u (u < 0 or > 1 beyond the ends: linear extrapolation
# from the end interval, the Liberty convention).
proc forge::liberty::Locus {axis x} {
    set n [llength $axis]
    if {$n == 1} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis [expr {$i + 1}]]} { incr i }
    set a [lindex $axis $i]
    set b [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}

# Value of a table at (slew, load), bilinear inside and linear beyond the
# ends. Axis roles follow the template's variable names (a *capacitance*
# variable is the load); without them index_1 is the slew.
proc forge::liberty::table_value {table slew load} {
    forge::cli::check_float table_value slew $slew
    forge::cli::check_float table_value load $load
    foreach k {index_1 index_2 values} {
        if {![dict exists $table $k]} {
            Fail TABLE "table_value: table has no $k"
        }
    }
    set i1 [dict get $table index_1]
    set i2 [dict get $table index_2]
    set vals [dict get $table values]
    set x1 $slew
    set x2 $load
    set v1 [expr {[dict exists $table variable_1] ? [dict get $table variable_1] : ""}]
    set v2 [expr {[dict exists $table variable_2] ? [dict get $table variable_2] : ""}]
    if {[string match *capacitance* $v1] && ![string match *capacitance* $v2]} {
        set x1 $load
        set x2 $slew
    }
    if {[llength $i1] == 0} { Fail TABLE "table_value: index_1 is empty" }
    if {[llength $vals] != [llength $i1]} {
        if {!([llength $i2] == 0 && [llength $vals] == 1)} {
            Fail TABLE "table_value: [llength $vals] rows for [llength $i1] index_1 entries"
        }
    }
    if {[llength $i2] == 0} {
        set row [lindex $vals 0]
        if {[llength $row] != [llength $i1]} {
            Fail TABLE "table_value: [llength $row] values for [llength $i1] index_1 entries"
        }
        lassign [Locus $i1 $x1] i u
        if {[llength $i1] == 1} { return [lindex $row 0] }
        set a [lindex $row $i]
        set b [lindex $row [expr {$i + 1}]]
        return [expr {$a + $u * ($b - $a)}]
    }
    foreach row $vals {
        if {[llength $row] != [llength $i2]} {
            Fail TABLE "table_value: a row has [llength $row] values for [llength $i2] index_2 entries"
        }
    }
    lassign [Locus $i1 $x1] i u
    lassign [Locus $i2 $x2] j v
    set ii [expr {[llength $i1] == 1 ? $i : $i + 1}]
    set jj [expr {[llength $i2] == 1 ? $j : $j + 1}]
    set f00 [lindex $vals $i $j]
    set f10 [lindex $vals $ii $j]
    set f01 [lindex $vals $i $jj]
    set f11 [lindex $vals $ii $jj]
    return [expr {(1 - $u) * (1 - $v) * $f00 + $u * (1 - $v) * $f10
                  + (1 - $u) * $v * $f01 + $u * $v * $f11}]
}

# ---------------------------------------------------------- unit changes

# Scale of a table axis variable: "time" or "cap".
proc forge::liberty::VarKind {var what} {
    if {[string match *capacitance* $var]} { return cap }
    if {[string match *transition* $var]} { return time }
    Fail TABLE "$what: table variable \"$var\" is neither a transition nor a capacitance"
}

# Convert a table between library units and SI: factor maps "time"/"cap".
proc forge::liberty::ScaleTable {tab h dir what} {
    set tu [dict get $h time_unit]
    set cu [dict get $h capacitive_load_unit]
    set f [dict create time $tu cap $cu]
    if {$dir eq "out"} { set f [dict create time [expr {1.0 / $tu}] cap [expr {1.0 / $cu}]] }
    set v1 [expr {[dict exists $tab variable_1] ? [dict get $tab variable_1] : "input_net_transition"}]
    set v2 [expr {[dict exists $tab variable_2] ? [dict get $tab variable_2] : "total_output_net_capacitance"}]
    foreach {ix var} [list index_1 $v1 index_2 $v2] {
        set k [dict get $f [VarKind $var $what]]
        set out {}
        foreach x [dict get $tab $ix] { lappend out [expr {$x * $k}] }
        dict set tab $ix $out
    }
    set k [dict get $f time]
    set rows {}
    foreach row [dict get $tab values] {
        set r {}
        foreach x $row { lappend r [expr {$x * $k}] }
        lappend rows $r
    }
    dict set tab values $rows
    return $tab
}

# A cell dict or a timing dict from the reader, in seconds and farads.
proc forge::liberty::to_si {h d} {
    if {![dict exists $d units] || [dict get $d units] ne "library"} {
        Fail UNIT "to_si: dict is not in library units (units \"[expr {[dict exists $d units] ? [dict get $d units] : {}}]\")"
    }
    if {[dict exists $d pins]} {
        set cu [dict get $h capacitive_load_unit]
        set tu [dict get $h time_unit]
        dict for {p pd} [dict get $d pins] {
            foreach num {capacitance rise_capacitance fall_capacitance max_capacitance} {
                if {[dict exists $pd $num]} {
                    dict set pd $num [expr {[dict get $pd $num] * $cu}]
                }
            }
            if {[dict exists $pd max_transition]} {
                dict set pd max_transition [expr {[dict get $pd max_transition] * $tu}]
            }
            set ts {}
            foreach t [dict get $pd timing] { lappend ts [to_si $h $t] }
            dict set pd timing $ts
            dict set d pins $p $pd
        }
    } else {
        set tabs [dict create]
        dict for {n tab} [dict get $d tables] {
            dict set tabs $n [ScaleTable $tab $h in "to_si $n"]
        }
        dict set d tables $tabs
    }
    dict set d units si
    return $d
}

# ---------------------------------------------------------------- writing

proc forge::liberty::Q {s} {
    return "\"[string map {\\ \\\\ \" \\\"} $s]\""
}

# A value written as a Liberty number.
proc forge::liberty::Num {x} {
    return [format %.10g $x]
}

proc forge::liberty::NumList {xs} {
    set out {}
    foreach x $xs { lappend out [Num $x] }
    return [Q [join $out ", "]]
}

# Attribute value: numbers bare, the rest quoted.
proc forge::liberty::Val {v} {
    if {[string is double -strict $v]} { return $v }
    return [Q $v]
}

# write_cell -out FILE -header H -cell C -arcs ARCS ?-library NAME?
# C and each arc are dicts with "units si"; their numbers are seconds and
# farads and are written in the header's units. Only the given arcs are
# written; the cell dict's own timing groups are not.
proc forge::liberty::write_cell {args} {
    variable thresholds
    variable unit_base
    variable table_order
    set o [forge::cli::parse write_cell $args {
        {-out required} {-header required} {-cell required} {-arcs value {}}
        {-library value ""}
    }]
    set h [dict get $o header]
    set c [dict get $o cell]
    set arcs [dict get $o arcs]
    foreach k [concat $thresholds [dict keys $unit_base] capacitive_load_unit \
                   library voltage_map lu_table_templates operating_conditions \
                   default_operating_conditions nom_voltage nom_temperature nom_process] {
        if {![dict exists $h $k]} {
            Fail WRITE "write_cell: header dict has no $k; expected a dict from forge::liberty::header"
        }
    }
    foreach k {name pins pg_pins area units} {
        if {![dict exists $c $k]} {
            Fail WRITE "write_cell: cell dict has no $k; expected a dict from forge::liberty::cell"
        }
    }
    if {[dict get $c units] ne "si"} {
        Fail UNIT "write_cell: cell [dict get $c name] has units \"[dict get $c units]\";\
            expected si (convert with forge::liberty::to_si)"
    }
    set cname [dict get $c name]
    set lib [dict get $o library]
    if {$lib eq ""} { set lib "forge_inversion_[dict get $h library]" }

    # arcs: check them and collect the templates they use
    set used [dict create]
    set made [dict create]
    set arcs_out {}
    set n 0
    foreach a $arcs {
        incr n
        foreach k {pin related_pin timing_type timing_sense tables units} {
            if {![dict exists $a $k]} {
                Fail WRITE "write_cell: arc $n has no $k"
            }
        }
        set what "write_cell: arc $n ([dict get $a related_pin] -> [dict get $a pin])"
        if {[dict get $a units] ne "si"} {
            Fail UNIT "$what has units \"[dict get $a units]\"; expected si"
        }
        if {![dict exists $c pins [dict get $a pin]]} {
            Fail WRITE "$what: cell $cname has no pin [dict get $a pin]"
        }
        foreach rp [split [dict get $a related_pin] " "] {
            if {![dict exists $c pins $rp]} {
                Fail WRITE "$what: cell $cname has no related pin $rp"
            }
        }
        set tabs [dict create]
        dict for {tn tab} [dict get $a tables] {
            foreach k {index_1 index_2 values} {
                if {![dict exists $tab $k]} {
                    Fail WRITE "$what table $tn has no $k"
                }
            }
            set n1 [llength [dict get $tab index_1]]
            set n2 [llength [dict get $tab index_2]]
            if {$n1 == 0 || $n2 == 0} {
                Fail TABLE "$what table $tn has $n1 x $n2 index entries; expected a 2-D table"
            }
            if {[llength [dict get $tab values]] != $n1} {
                Fail TABLE "$what table $tn has [llength [dict get $tab values]] rows; expected $n1 (index_1)"
            }
            foreach row [dict get $tab values] {
                if {[llength $row] != $n2} {
                    Fail TABLE "$what table $tn has a row of [llength $row] values; expected $n2 (index_2)"
                }
                foreach x $row {
                    if {![string is double -strict $x]} {
                        Fail TABLE "$what table $tn: value \"$x\" is not a number"
                    }
                }
            }
            foreach ix {index_1 index_2} {
                set prev ""
                foreach x [dict get $tab $ix] {
                    if {![string is double -strict $x]} {
                        Fail TABLE "$what table $tn $ix: \"$x\" is not a number"
                    }
                    if {$prev ne "" && $x <= $prev} {
                        Fail TABLE "$what table $tn $ix is not increasing"
                    }
                    set prev $x
                }
            }
            set tmpl [expr {[dict exists $tab template] ? [dict get $tab template] : ""}]
            if {$tmpl ne ""} {
                if {![dict exists $h lu_table_templates $tmpl]} {
                    Fail WRITE "$what table $tn: template \"$tmpl\" is not in the header"
                }
                set td [dict get $h lu_table_templates $tmpl]
                if {![dict exists $td variable_2]} {
                    Fail WRITE "$what table $tn: template \"$tmpl\" has one variable; expected two"
                }
                dict set used $tmpl $td
            } else {
                set tmpl "forge_${n1}x${n2}"
                set td [dict create variable_1 input_net_transition \
                            variable_2 total_output_net_capacitance]
                dict set made $tmpl $td
            }
            dict set tab template $tmpl
            dict set tab variable_1 [dict get $td variable_1]
            dict set tab variable_2 [dict get $td variable_2]
            set out [ScaleTable $tab $h out "$what table $tn"]
            if {[dict exists $made $tmpl] && ![dict exists $made $tmpl index_1]} {
                dict set made $tmpl index_1 [dict get $out index_1]
                dict set made $tmpl index_2 [dict get $out index_2]
            }
            dict set tabs $tn $out
        }
        dict set a tables $tabs
        lappend arcs_out $a
    }

    set L {}
    lappend L "/* One-cell Liberty written by forge-inversion (package forge::liberty)."
    lappend L "   Units, thresholds, operating conditions, voltage map and table templates"
    lappend L "   are those of the kit library [dict get $h library] as read by"
    lappend L "   forge::liberty::header. The timing tables are the values given to"
    lappend L "   forge::liberty::write_cell; arcs not given are not written. */"
    lappend L "library ([Q $lib]) \{"
    lappend L "    delay_model : [Q [dict get $h delay_model]];"
    foreach {attr base} $unit_base {
        lappend L "    $attr : [Q [UnitText [dict get $h $attr] $base $attr]];"
    }
    set cu [dict get $h capacitive_load_unit]
    if {abs($cu - 1e-12) <= 1e-9 * $cu} {
        lappend L "    capacitive_load_unit (1, pf);"
    } elseif {abs($cu - 1e-15) <= 1e-9 * $cu} {
        lappend L "    capacitive_load_unit (1, ff);"
    } else {
        Fail UNIT "write_cell: capacitive_load_unit $cu F is neither 1 pf nor 1 ff"
    }
    foreach attr {nom_process nom_temperature nom_voltage} {
        if {[dict get $h $attr] ne ""} {
            lappend L "    $attr : [Num [dict get $h $attr]];"
        }
    }
    foreach attr $thresholds {
        lappend L "    $attr : [Num [dict get $h $attr]];"
    }
    set doc [dict get $h default_operating_conditions]
    dict for {oc od} [dict get $h operating_conditions] {
        lappend L "    operating_conditions ([Q $oc]) \{"
        dict for {k v} $od { lappend L "        $k : [Val $v];" }
        lappend L "    \}"
    }
    if {$doc ne ""} {
        lappend L "    default_operating_conditions : [Q $doc];"
    }
    foreach vm [dict get $h voltage_map] {
        lappend L "    voltage_map ([Q [lindex $vm 0]], [Num [lindex $vm 1]]);"
    }
    foreach {tn td} [concat $used $made] {
        lappend L "    lu_table_template ([Q $tn]) \{"
        foreach v {variable_1 variable_2 variable_3} {
            if {[dict exists $td $v]} { lappend L "        $v : [dict get $td $v];" }
        }
        foreach ix {index_1 index_2 index_3} {
            if {[dict exists $td $ix]} {
                lappend L "        $ix ([NumList [dict get $td $ix]]);"
            }
        }
        lappend L "    \}"
    }
    lappend L "    cell ([Q $cname]) \{"
    if {[dict get $c area] ne ""} {
        lappend L "        area : [Num [dict get $c area]];"
    }
    foreach kind {ff latch} {
        if {[dict exists $c $kind]} {
            set s [dict get $c $kind]
            set names {}
            foreach nm [dict get $s names] { lappend names [Q $nm] }
            lappend L "        $kind ([join $names ", "]) \{"
            dict for {k v} $s {
                if {$k eq "names"} continue
                lappend L "            $k : [Q $v];"
            }
            lappend L "        \}"
        }
    }
    dict for {pg pd} [dict get $c pg_pins] {
        lappend L "        pg_pin ([Q $pg]) \{"
        dict for {k v} $pd { lappend L "            $k : [Val $v];" }
        lappend L "        \}"
    }
    set cuinv [expr {1.0 / $cu}]
    dict for {p pd} [dict get $c pins] {
        if {![dict exists $pd direction]} {
            Fail WRITE "write_cell: pin $p of cell $cname has no direction"
        }
        lappend L "        pin ([Q $p]) \{"
        lappend L "            direction : [Q [dict get $pd direction]];"
        foreach num {capacitance rise_capacitance fall_capacitance} {
            if {[dict exists $pd $num]} {
                set x [dict get $pd $num]
                if {![string is double -strict $x] || $x < 0} {
                    Fail WRITE "write_cell: pin $p $num \"$x\" is not a capacitance in farads"
                }
                lappend L "            $num : [Num [expr {$x * $cuinv}]];"
            }
        }
        if {[dict get $pd direction] eq "input"} {
            set clk [expr {[dict exists $pd clock] && [dict get $pd clock] ? "true" : "false"}]
            lappend L "            clock : [Q $clk];"
        }
        foreach k {function related_power_pin related_ground_pin} {
            if {[dict exists $pd $k]} {
                lappend L "            $k : [Q [dict get $pd $k]];"
            }
        }
        foreach a $arcs_out {
            if {[dict get $a pin] ne $p} continue
            lappend L "            timing () \{"
            lappend L "                related_pin : [Q [dict get $a related_pin]];"
            lappend L "                timing_type : [Q [dict get $a timing_type]];"
            lappend L "                timing_sense : [Q [dict get $a timing_sense]];"
            set tabs [dict get $a tables]
            set names {}
            foreach tn $table_order {
                if {[dict exists $tabs $tn]} { lappend names $tn }
            }
            foreach tn [dict keys $tabs] {
                if {$tn ni $names} { lappend names $tn }
            }
            foreach tn $names {
                set tab [dict get $tabs $tn]
                lappend L "                $tn ([Q [dict get $tab template]]) \{"
                lappend L "                    index_1 ([NumList [dict get $tab index_1]]);"
                lappend L "                    index_2 ([NumList [dict get $tab index_2]]);"
                set rows {}
                foreach row [dict get $tab values] { lappend rows [NumList $row] }
                lappend L "                    values ([join $rows ", \\\n                        "]);"
                lappend L "                \}"
            }
            lappend L "            \}"
        }
        lappend L "        \}"
    }
    lappend L "    \}"
    lappend L "\}"
    set out [dict get $o out]
    set tmp $out.[pid].tmp
    set f [open $tmp w]
    puts $f [join $L \n]
    close $f
    # Read the written text back before it takes the final name: what the
    # reader finds must be what was given.
    set rc [catch {ReadBack $tmp $h $c $arcs} diffs opts]
    if {$rc} {
        file delete $tmp
        return -options $opts $diffs
    }
    if {[llength $diffs]} {
        file delete $tmp
        Fail WRITE "write_cell: the written text does not read back as given:\
            [join $diffs {; }]"
    }
    file rename -force $tmp $out
    forget $out
    return $out
}

# Differences between a written file, read back, and what was given to
# write_cell (header dict, SI cell dict, SI arcs); tables within 1e-9.
proc forge::liberty::ReadBack {file h c arcs} {
    set diffs {}
    set hr [header $file]
    foreach d [compare_headers $hr $h] { lappend diffs "header [lindex $d 0]" }
    set name [dict get $c name]
    set cr [to_si $hr [cell $file $name]]
    foreach k {pg_pins ff latch} {
        if {[dict exists $c $k] != [dict exists $cr $k]
                || ([dict exists $c $k] && [dict get $c $k] ne [dict get $cr $k])} {
            lappend diffs "cell $k"
        }
    }
    dict for {p pd} [dict get $c pins] {
        foreach k {direction function related_power_pin related_ground_pin} {
            if {[dict exists $pd $k] && (![dict exists $cr pins $p $k]
                    || [dict get $cr pins $p $k] ne [dict get $pd $k])} {
                lappend diffs "pin $p $k"
            }
        }
        if {[dict get $pd direction] eq "input"
                && [dict get $cr pins $p clock] != ([dict exists $pd clock] && [dict get $pd clock])} {
            lappend diffs "pin $p clock"
        }
    }
    set n 0
    foreach a $arcs {
        incr n
        set p [dict get $a pin]
        set found {}
        foreach t [dict get $cr pins $p timing] {
            if {[dict get $t related_pin] eq [dict get $a related_pin]
                    && [dict get $t timing_type] eq [dict get $a timing_type]} {
                lappend found $t
            }
        }
        if {[llength $found] != 1} {
            lappend diffs "arc $n ([dict get $a related_pin] -> $p [dict get $a timing_type]):\
                [llength $found] timing groups read back"
            continue
        }
        set t [lindex $found 0]
        if {![dict exists $t timing_sense] || [dict get $t timing_sense] ne [dict get $a timing_sense]} {
            lappend diffs "arc $n timing_sense"
        }
        if {[lsort [dict keys [dict get $t tables]]] ne [lsort [dict keys [dict get $a tables]]]} {
            lappend diffs "arc $n table names"
            continue
        }
        dict for {tn tab} [dict get $a tables] {
            foreach k {index_1 index_2 values} {
                set x [concat {*}[dict get $tab $k]]
                set y [concat {*}[dict get $t tables $tn $k]]
                if {[llength $x] != [llength $y]} {
                    lappend diffs "arc $n $tn $k size"
                    continue
                }
                foreach u $x v $y {
                    if {abs($u - $v) > 1e-9 * abs($u) + 1e-30} {
                        lappend diffs "arc $n $tn $k $u read back as $v"
                        break
                    }
                }
            }
        }
    }
    return $diffs
}

# ------------------------------------------------------------ tool checks

# Fill a template below templates/liberty/: {{NAME}} placeholders; every
# placeholder needs a value and every value a placeholder.
proc forge::liberty::Render {name values} {
    variable top
    set path [file join $top templates liberty $name]
    if {![file isfile $path]} {
        Fail TEMPLATE "template \"$path\" is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set names [lsort -unique [regexp -all -inline {\{\{[A-Z0-9_]+\}\}} $text]]
    set map {}
    foreach ph $names {
        set k [string range $ph 2 end-2]
        if {![dict exists $values $k]} {
            Fail TEMPLATE "template $name: placeholder $ph has no value"
        }
        lappend map $ph [dict get $values $k]
    }
    foreach k [dict keys $values] {
        if {"\{\{$k\}\}" ni $names} {
            Fail TEMPLATE "template $name: value \"$k\" fills no placeholder"
        }
    }
    return [string map $map $text]
}

proc forge::liberty::WriteFile {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Run a command in dir with a time limit; returns {rc output}.
proc forge::liberty::Run {dir seconds cmd} {
    set here [pwd]
    cd $dir
    set timeout [auto_execok timeout]
    if {$timeout ne ""} {
        set cmd [concat $timeout [list $seconds] $cmd]
    }
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    cd $here
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {$timeout ne "" && [lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            return [list "124 (timed out after $seconds s)" $out]
        }
        # exec appends its own line on a non-zero exit or a signal
        regsub {\n?(child process exited abnormally|child killed: [^\n]*)$} $out {} out
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $out]
        }
        if {[lindex $code 0] eq "CHILDKILLED"} {
            return [list "killed [lindex $code 2]" $out]
        }
        if {[lindex $code 0] eq "NONE"} {
            # wrote to stderr only; exit status 0
            return [list 0 $out]
        }
        return [list "failed: $out" $out]
    }
    return [list 0 $out]
}

# sta_read FILE DIR: OpenSTA reads FILE and reports every cell.
# Returns {ok 0|1 errors {...} warnings {...} cells {...} arcs {...} log ...};
# arcs are {cell from to role} as report_lib_cell prints them.
proc forge::liberty::sta_read {file dir} {
    set res [dict create ok 0 errors {} warnings {} cells {} arcs {} log ""]
    set sta [auto_execok sta]
    if {$sta eq ""} {
        dict lappend res errors "sta (OpenSTA) is not on PATH"
        return $res
    }
    if {![file isfile $file]} {
        dict lappend res errors "Liberty file \"$file\" is missing"
        return $res
    }
    file mkdir $dir
    set script [file join $dir sta_read.tcl]
    WriteFile $script [Render sta_read.tcl [dict create \
        LIBERTY [list [file normalize $file]]]]
    lassign [Run $dir 300 [list {*}$sta -no_init -no_splash -exit $script]] rc log
    WriteFile [file join $dir sta_read.log] $log
    dict set res log $log
    set errors {}
    set warnings {}
    if {$rc ne "0"} { lappend errors "sta exited with status $rc" }
    set state before
    set cell ""
    set from ""
    set role ""
    set cells {}
    set arcs {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*warning\M} $line]} { lappend warnings $line; continue }
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} { lappend errors $line; continue }
        if {[string trim $line] eq ""} continue
        switch -- $state {
            before {
                if {$line eq "FORGE-STA-BEGIN"} { set state body; continue }
                lappend errors "unrecognized sta output before the report: $line"
            }
            body {
                if {$line eq "FORGE-STA-DONE"} { set state done; continue }
                if {[regexp {^FORGE-STA-LIBRARY (\S+)$} $line]} continue
                if {[regexp {^Cell (\S+)$} $line -> cell]} { lappend cells $cell; continue }
                if {[regexp {^(Library|File) } $line]} continue
                if {$line eq "Timing arcs"} continue
                if {[regexp {^ (\S+) -> (\S+)$} $line -> from to]} { set role ""; continue }
                if {[regexp {^  ([\^v]) -> ([\^v])$} $line]} {
                    if {$cell ne "" && $from ne ""} {
                        set item [list $cell $from $to $role]
                        if {$item ni $arcs} { lappend arcs $item }
                    }
                    continue
                }
                if {[regexp {^  (\S.*)$} $line -> r]} { set role $r; continue }
                if {[regexp {^ (\S+) (input|output|inout|internal|power|ground|bias|tristate|bidirect)\M} $line]} continue
                lappend errors "unrecognized sta output: $line"
            }
            done {
                lappend errors "sta output after the completion marker: $line"
            }
        }
    }
    if {$state ne "done"} {
        lappend errors "sta did not reach the completion marker FORGE-STA-DONE"
    }
    if {[llength $cells] == 0} {
        lappend errors "sta reported no cell"
    }
    dict set res errors $errors
    dict set res warnings $warnings
    dict set res cells $cells
    dict set res arcs $arcs
    dict set res ok [expr {[llength $errors] == 0 && [llength $warnings] == 0}]
    return $res
}

# yosys_map FILE DIR ?-comb LIB? ?-design V -top T -expect N?
# Maps a register design with dfflibmap on FILE (its one flop cell) and abc
# on the combinational library (default: the kit's tt Liberty). ok when Yosys
# ends cleanly with no warning or error, no unmapped flop is left, and the
# netlist instantiates FILE's cell exactly expect times (stat agrees).
proc forge::liberty::yosys_map {file dir args} {
    variable top
    set res [dict create ok 0 count 0 cell "" errors {} warnings {} log ""]
    set o [forge::cli::parse yosys_map $args {
        {-comb value ""} {-design value ""} {-top value forge_reg4}
        {-expect value 4}
    }]
    set yosys [auto_execok yosys]
    if {$yosys eq ""} {
        dict lappend res errors "yosys is not on PATH"
        return $res
    }
    set design [dict get $o design]
    if {$design eq ""} {
        set design [file join $top tests cases liberty reg4.v]
    }
    set comb [dict get $o comb]
    if {$comb eq ""} {
        set comb [forge::kit::liberty_file sky130_fd_sc_hd__tt_025C_1v80]
    }
    foreach {what f} [list Liberty $file "combinational Liberty" $comb design $design] {
        if {![file isfile $f]} {
            dict lappend res errors "$what file \"$f\" is missing"
            return $res
        }
    }
    set names [cells $file]
    if {[llength $names] != 1} {
        dict lappend res errors "$file holds [llength $names] cells; expected one"
        return $res
    }
    set cname [lindex $names 0]
    dict set res cell $cname
    file mkdir $dir
    set netlist [file join $dir mapped.v]
    file delete $netlist
    set script [file join $dir yosys_map.ys]
    WriteFile $script [Render yosys_map.ys [dict create \
        DESIGN [file normalize $design] TOP [dict get $o top] \
        LIBERTY [file normalize $file] COMB [file normalize $comb] \
        NETLIST $netlist]]
    set logf [file join $dir yosys_map.log]
    lassign [Run $dir 600 [list {*}$yosys -q -l $logf -s $script]] rc out
    set log ""
    if {[file isfile $logf]} {
        set f [open $logf]
        set log [read $f]
        close $f
    }
    dict set res log $log
    set errors {}
    set warnings {}
    if {$rc ne "0"} { lappend errors "yosys exited with status $rc: [string range $out 0 2000]" }
    foreach line [split $log \n] {
        if {[regexp {^\s*Warning:} $line]} { lappend warnings $line }
        if {[regexp {^\s*ERROR:} $line]} { lappend errors $line }
    }
    if {![regexp {End of script\.} $log]} {
        lappend errors "yosys log has no \"End of script.\""
    }
    set count 0
    regsub -all {\W} $cname {\\&} pat
    if {![file isfile $netlist]} {
        lappend errors "yosys wrote no netlist $netlist"
    } else {
        set f [open $netlist]
        set net [read $f]
        close $f
        set count [regexp -all -line "^\\s*\\\\?$pat\\s+\\S+\\s*\\(" $net]
        if {[regexp {\$_?(dff|DFF|dlatch|DLATCH|sdff|adff|aldff)\w*} $net m]} {
            lappend errors "netlist still holds an unmapped flop or latch ($m)"
        }
    }
    dict set res count $count
    # stat's cell count for the same cell
    set stat ""
    foreach {- n} [regexp -all -inline -line "^\\s*(\\d+)\\s+(?:\\S+\\s+)?$pat\\s*\$" $log] {
        set stat $n
    }
    if {$stat eq ""} {
        lappend errors "stat reports no $cname"
    } elseif {$stat != $count} {
        lappend errors "stat counts $stat $cname, the netlist $count"
    }
    set expect [dict get $o expect]
    if {$count != $expect} {
        lappend errors "netlist instantiates $cname $count times; expected $expect"
    }
    dict set res errors $errors
    dict set res warnings $warnings
    dict set res ok [expr {[llength $errors] == 0 && [llength $warnings] == 0}]
    return $res
}

package provide forge::liberty 0.1

# forge::corners -- the corner checks of the first release: the fitted
# parameters follow temperature the physical way, the drain current orders
# the sections ss < tt < ff, and the skewed sections sf and fs move each
# polarity the way the model library's header says.
#
# Pure functions on plain lists: the caller runs ngspice and fits, and hands
# the values here. Each check returns figure rows {figure measured limit
# verdict detail} (forge::checks::row): measured a number (%.6g), or `none`
# when the check cannot be judged, which is a FAIL. Figure names:
#   vt0_temp:MODEL:wW:lL:SECTION     temp_rows (W, L in um, %.2f)
#   ut_temp:SECTION                  temp_rows
#   id_order:MODEL:wW:lL:TEMP        order_rows (TEMP in C, %.6g)
#   skew:MODEL:wW:lL:SECTION:TEMP    skew_rows
# W and L are told apart at the 10 nm of the row names: two items whose W and
# L print alike are one device. An item that cannot be read (a missing field,
# a non-number, a device and temperature given twice) is an error
# {FORGE CORNERS INPUT} naming the item.
#
# A device's polarity comes from its model name (forge::table::polarity, the
# rule the tables use), not from a field of the items: one place decides it.

package require forge::cli
package require forge::checks
package require forge::table

namespace eval forge::corners {
    # Boltzmann constant over the elementary charge (V/K, CODATA 2018, as
    # forge::table's look-ups) and 0 C in kelvin
    variable k_over_q 8.617333262e-5
    variable t0 273.15
    # UT must equal k T / q within this, relative
    variable ut_rel 1e-6
    # the sections the current must order, slowest first
    variable order {ss tt ff}
    # the skewed sections, each judged against tt
    variable skews {sf fs}
    # the words a header line may give a device
    variable known_words {slow fast typical}
}

# --- temperature: VT0 and UT ---------------------------------------------

# temp_rows ITEMS -> figure rows. ITEMS: {model w l section temp vt0 ut
# failed} each; vt0 in V, signed (negative for a pfet); ut the thermal
# voltage the fit used (V); failed "" or the failed fit's reason (vt0, and ut
# when it is not a number, are then no result).
#  vt0_temp:MODEL:wW:lL:SECTION, for each device and section with two or more
#   temperatures: measured the largest d|VT0|/dT (V/K) over consecutive
#   temperatures, limit 0, PASS when it is < 0 (|VT0| strictly falls at each
#   step up). A failed fit at any temperature: measured none, FAIL.
#  ut_temp:SECTION, for each section: measured the signed relative deviation
#   of largest magnitude of UT from k T / q (T = temp + 273.15 K), limit
#   ut_rel; PASS when |measured| <= ut_rel, the UT strictly rise with
#   temperature and the items of one temperature agree on it. A failed fit
#   without a UT is left out of it, named in the detail; a section with no UT
#   at all: measured none, FAIL.
# Rows: the vt0_temp rows, then the ut_temp rows, each in dictionary order of
# their figure names.
proc forge::corners::temp_rows {items} {
    set bydev [dict create]
    set bysec [dict create]
    set seen [dict create]
    foreach it $items {
        if {[llength $it] != 8} {
            forge::cli::fail CORNERS INPUT "temperature item \"$it\" has [llength $it] fields;\
                expected {model w l section temp vt0 ut failed}"
        }
        lassign $it model w l section temp vt0 ut failed
        Number $it w $w
        Number $it l $l
        Temp $it $temp
        if {$failed eq ""} {
            Number $it vt0 $vt0
            Number $it ut $ut
        }
        set dev [list $model [Um $w] [Um $l] $section]
        set tk [G $temp]
        if {[dict exists $seen $dev $tk]} {
            forge::cli::fail CORNERS INPUT "temperature item \"$it\": $model W [Um $w] L [Um $l]\
                $section at $tk C is given twice (also \"[dict get $seen $dev $tk]\"); expected one item a device, section and temperature"
        }
        dict set seen $dev $tk $it
        dict set bydev $dev $tk $it
        dict lappend bysec $section $it
    }
    set rows {}
    dict for {dev temps} $bydev {
        if {[dict size $temps] < 2} continue
        lappend rows [Vt0_row $dev $temps]
    }
    set rows [lsort -dictionary -index 0 $rows]
    set urows {}
    dict for {section its} $bysec {
        lappend urows [Ut_row $section $its]
    }
    return [concat $rows [lsort -dictionary -index 0 $urows]]
}

# Vt0_row DEV TEMPS -> the vt0_temp row of one device and section; TEMPS:
# temperature key -> item
proc forge::corners::Vt0_row {dev temps} {
    lassign $dev model w l section
    set figure "vt0_temp:$model:w$w:l$l:$section"
    set ts [lsort -real [dict keys $temps]]
    set listed {}
    set why {}
    foreach t $ts {
        lassign [dict get $temps $t] - - - - - vt0 - failed
        if {$failed ne ""} {
            lappend why "failed fit at $t C: $failed"
            lappend listed "$t C failed"
        } else {
            lappend listed "$t C [G $vt0] V"
        }
    }
    set said "VT0 [join $listed {, }]"
    if {[llength $why] > 0} {
        return [forge::checks::row $figure none 0 0 "[join $why {; }]; $said"]
    }
    set worst {}
    set pair {}
    set rising {}
    foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] {
        set va [expr {abs([lindex [dict get $temps $a] 5])}]
        set vb [expr {abs([lindex [dict get $temps $b] 5])}]
        set rate [expr {($vb - $va) / ($b - $a)}]
        if {!($rate < 0)} { lappend rising "$a..$b C" }
        if {$worst eq "" || $rate > $worst} {
            set worst $rate
            set pair "$a..$b C"
        }
    }
    set pass [expr {$worst < 0}]
    set detail "$said; worst pair $pair: d|VT0|/dT [G $worst] V/K"
    if {!$pass} {
        append detail "; |VT0| does not fall with temperature over [join $rising {, }]"
    }
    return [forge::checks::row $figure [G $worst] 0 $pass $detail]
}

# Ut_row SECTION ITEMS -> the ut_temp row of one section
proc forge::corners::Ut_row {section its} {
    variable ut_rel
    set figure "ut_temp:$section"
    # temperature -> {ut item ...}, each temperature's items in one order
    # whatever the order of the input
    set byt [dict create]
    set left {}
    foreach it [lsort -dictionary $its] {
        lassign $it model w l - temp - ut failed
        if {$failed ne "" && ![forge::cli::finite $ut]} {
            lappend left "$model W [Um $w] L [Um $l] at [G $temp] C (failed fit, no UT)"
            continue
        }
        dict lappend byt [G $temp] $ut $it
    }
    set leftout [expr {[llength $left] ? "; left out: [join $left {, }]" : ""}]
    if {[dict size $byt] == 0} {
        return [forge::checks::row $figure none $ut_rel 0 "no UT to judge$leftout"]
    }
    set ts [lsort -real [dict keys $byt]]
    set lo [dict create]
    set hi [dict create]
    set problems {}
    set worst {}
    set at {}
    set listed {}
    foreach t $ts {
        set kt [Kt $t]
        set uts {}
        foreach {ut it} [dict get $byt $t] {
            lappend uts $ut
            set d [expr {$ut / $kt - 1.0}]
            if {$worst eq "" || abs($d) > abs($worst)} {
                set worst $d
                set at "[G $ut] V at $t C ([lindex $it 0] W [Um [lindex $it 1]] L [Um [lindex $it 2]])"
            }
        }
        # items of one temperature that disagree on UT
        set first [dict get $byt $t]
        foreach {ut it} [lrange $first 2 end] {
            if {$ut != [lindex $first 0]} {
                lappend problems "two UT at $t C: [G [lindex $first 0]] V (\"[lindex $first 1]\") and [G $ut] V (\"$it\")"
            }
        }
        dict set lo $t [tcl::mathfunc::min {*}$uts]
        dict set hi $t [tcl::mathfunc::max {*}$uts]
        lappend listed "$t C [G [lindex $first 0]] V (kT/q [G $kt])"
    }
    foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] {
        if {!([dict get $lo $b] > [dict get $hi $a])} {
            lappend problems "UT does not rise from $a C ([G [dict get $hi $a]] V) to $b C ([G [dict get $lo $b]] V)"
        }
    }
    set pass [expr {abs($worst) <= $ut_rel && [llength $problems] == 0}]
    set detail "UT [join $listed {, }]; worst relative deviation from kT/q [G $worst] at $at"
    if {[llength $problems]} { append detail "; [join $problems {; }]" }
    append detail $leftout
    return [forge::checks::row $figure [G $worst] $ut_rel $pass $detail]
}

# Kt TEMP -> k T / q (V) at TEMP C
proc forge::corners::Kt {temp} {
    variable k_over_q
    variable t0
    return [expr {$k_over_q * ($temp + $t0)}]
}

# --- the order ss < tt < ff ---------------------------------------------

# order_rows ITEMS -> dict rows, skipped. ITEMS: {model w l section temp id}
# each, id the signed drain current at one bias the caller chose (the check
# uses |id|). For each device and temperature with all of ss, tt and ff: row
# id_order:MODEL:wW:lL:TEMP, measured min(|Id_tt|/|Id_ss|, |Id_ff|/|Id_tt|),
# limit 1, PASS when measured > 1. skipped: {model w l temp missing} for
# every device and temperature that lacks some of the three (missing: the
# sections it lacks), W and L as in the row names.
proc forge::corners::order_rows {items} {
    variable order
    set groups [Current_groups $items]
    set rows {}
    set skipped {}
    dict for {key secs} $groups {
        lassign $key model w l t
        set missing {}
        foreach s $order {
            if {![dict exists $secs $s]} { lappend missing $s }
        }
        if {[llength $missing]} {
            lappend skipped [list $model $w $l $t $missing]
            continue
        }
        set ss [dict get $secs ss]
        set tt [dict get $secs tt]
        set ff [dict get $secs ff]
        set r1 [expr {$tt / $ss}]
        set r2 [expr {$ff / $tt}]
        set m [expr {min($r1, $r2)}]
        set detail "|Id| at $t C: ss [Amps $ss], tt [Amps $tt], ff [Amps $ff]; tt/ss [G $r1], ff/tt [G $r2]"
        if {!($r1 > 1)} { append detail "; ss is not slower than tt" }
        if {!($r2 > 1)} { append detail "; ff is not faster than tt" }
        lappend rows [forge::checks::row "id_order:$model:w$w:l$l:$t" [G $m] 1 [expr {$m > 1}] $detail]
    }
    return [dict create rows [lsort -dictionary -index 0 $rows] \
                skipped [lsort -dictionary $skipped]]
}

# Current_groups ITEMS -> dict {model w l temp} -> section -> |id|, the items
# of order_rows and skew_rows read and checked
proc forge::corners::Current_groups {items} {
    set groups [dict create]
    foreach it $items {
        if {[llength $it] != 6} {
            forge::cli::fail CORNERS INPUT "current item \"$it\" has [llength $it] fields;\
                expected {model w l section temp id}"
        }
        lassign $it model w l section temp id
        Number $it w $w
        Number $it l $l
        Temp $it $temp
        Number $it id $id
        if {$id == 0} {
            forge::cli::fail CORNERS INPUT "current item \"$it\": id is 0; expected a non-zero drain current"
        }
        set key [list $model [Um $w] [Um $l] [G $temp]]
        if {[dict exists $groups $key $section]} {
            forge::cli::fail CORNERS INPUT "current item \"$it\": $model W [Um $w] L [Um $l]\
                $section at [G $temp] C is given twice; expected one item a device, section and temperature"
        }
        dict set groups $key $section [expr {abs($id)}]
    }
    return $groups
}

# --- the skewed sections against the library header ----------------------

# header_words PATH -> dict section -> {n WORD p WORD}, WORD slow, fast or
# typical, for every section whose line in the leading comment block of the
# model library PATH names both devices: "* sf  --- Slow N/Fast P device, .."
# or "* ss  --- Slow  N/P device, ..". A missing file is {FORGE CORNERS
# MISSING}; two lines of one section that disagree are {FORGE CORNERS
# HEADER}. Other lines are not read.
proc forge::corners::header_words {path} {
    set text [forge::cli::read_text $path CORNERS MISSING \
        "model library \"$path\" is missing; expected the kit's libs.tech/combined/sky130.lib.spice"]
    set out [dict create]
    set from [dict create]
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] ne "*"} break
        if {![regexp {^\*\s*(\S+)\s+---\s+(.*)$} $line -> section desc]} continue
        set w {(slow|fast|typical)}
        if {[regexp -nocase "^$w\\s+N\\s*/\\s*P\\s+device" $desc -> a]} {
            set d [dict create n [string tolower $a] p [string tolower $a]]
        } elseif {[regexp -nocase "^$w\\s+N\\s*/\\s*$w\\s+P\\s+device" $desc -> a b]} {
            set d [dict create n [string tolower $a] p [string tolower $b]]
        } else {
            continue
        }
        if {[dict exists $out $section] && [dict get $out $section] ne $d} {
            forge::cli::fail CORNERS HEADER "model library \"$path\": lines [dict get $from $section] and $ln\
                name different devices for section \"$section\" ([dict get $out $section] against $d); expected one"
        }
        dict set out $section $d
        dict set from $section $ln
    }
    return $out
}

# words PATH SECTION -> {n WORD p WORD} of SECTION in the library's header;
# none there is {FORGE CORNERS HEADER} naming the file and section
proc forge::corners::words {path section} {
    set all [header_words $path]
    if {![dict exists $all $section]} {
        forge::cli::fail CORNERS HEADER "model library \"$path\" has no header line naming the n and p\
            devices of section \"$section\"; expected a line such as \"* sf  --- Slow N/Fast P device, ...\" for it"
    }
    return [dict get $all $section]
}

# skew_rows ITEMS WORDS -> dict rows, skipped. ITEMS as order_rows'; WORDS:
# header_words' dict (section -> {n WORD p WORD}). For sf and fs, each device
# and temperature with tt and that section: row skew:MODEL:wW:lL:SECTION:TEMP,
# measured |Id_section|/|Id_tt|, limit the header's word for the model's
# polarity; PASS when they agree ("fast": measured > 1, "slow": measured <
# 1), FAIL when they disagree, the detail saying which way the tables make
# the device. A word "typical", or a section the header names no devices
# for, gives no direction to judge: measured none, FAIL (the ratio in the
# detail). skipped: {model w l temp {tt}} for each device and
# temperature with sf or fs and no tt.
proc forge::corners::skew_rows {items words} {
    variable skews
    variable known_words
    set hdr $words
    set known $known_words
    if {[catch {dict size $hdr}]} {
        forge::cli::fail CORNERS INPUT "header words \"$hdr\" are not a dict section -> {n WORD p WORD}"
    }
    dict for {s d} $hdr {
        if {[catch {dict get $d n} wn] || [catch {dict get $d p} wp] || $wn ni $known || $wp ni $known} {
            forge::cli::fail CORNERS INPUT "header words of section \"$s\" \"$d\" are not {n WORD p WORD}\
                with WORD one of [join $known {, }]"
        }
    }
    set groups [Current_groups $items]
    set rows {}
    set skipped {}
    dict for {key secs} $groups {
        lassign $key model w l t
        set here {}
        foreach s $skews {
            if {[dict exists $secs $s]} { lappend here $s }
        }
        if {[llength $here] == 0} continue
        if {![dict exists $secs tt]} {
            lappend skipped [list $model $w $l $t tt]
            continue
        }
        if {[catch {forge::table::polarity $model} pol]} {
            forge::cli::fail CORNERS INPUT "current item of model \"$model\": $pol"
        }
        set P [string toupper $pol]
        set tt [dict get $secs tt]
        foreach s $here {
            set id [dict get $secs $s]
            set m [expr {$id / $tt}]
            set figure "skew:$model:w$w:l$l:$s:$t"
            set way [expr {$m > 1 ? "faster than" : ($m < 1 ? "slower than" : "no faster and no slower than")}]
            set detail "the tables make $model W $w L $l $way tt: [Amps $id] against [Amps $tt] at $t C"
            if {![dict exists $hdr $s]} {
                lappend rows [forge::checks::row $figure none none 0 \
                    "$detail (ratio [G $m]); the library header names no devices for $s: nothing to judge against"]
                continue
            }
            set word [dict get $hdr $s $pol]
            append detail "; the library header calls $s $word $P"
            if {$word eq "typical"} {
                lappend rows [forge::checks::row $figure none $word 0 \
                    "$detail (ratio [G $m]), which gives no direction to judge"]
                continue
            }
            set pass [expr {$word eq "fast" ? $m > 1 : $m < 1}]
            if {!$pass} {
                append detail ": the tables and the header disagree"
            }
            lappend rows [forge::checks::row $figure [G $m] $word $pass $detail]
        }
    }
    return [dict create rows [lsort -dictionary -index 0 $rows] \
                skipped [lsort -dictionary $skipped]]
}

# --- helpers ---------------------------------------------------------------

# Number ITEM FIELD V: V is a finite number, or an error naming the item
proc forge::corners::Number {item field v} {
    if {![forge::cli::finite $v]} {
        forge::cli::fail CORNERS INPUT "item \"$item\": $field \"$v\" is not a finite number"
    }
}

# Temp ITEM V: a finite temperature above absolute zero (C)
proc forge::corners::Temp {item v} {
    variable t0
    Number $item temp $v
    if {!($v > -$t0)} {
        forge::cli::fail CORNERS INPUT "item \"$item\": temp \"$v\" C is not above absolute zero"
    }
}

proc forge::corners::Um {v} { return [format %.2f $v] }

proc forge::corners::G {v} {
    set s [format %.6g $v]
    if {$s eq "-0"} { set s 0 }
    return $s
}

# Amps A -> "28.2 uA": a current in A, 3 significant digits, SI prefix
proc forge::corners::Amps {a} {
    foreach {scale unit} {1 A 1e-3 mA 1e-6 uA 1e-9 nA 1e-12 pA} {
        if {abs($a) >= $scale} { return "[format %.3g [expr {$a / $scale}]] $unit" }
    }
    return "[format %.3g [expr {$a / 1e-15}]] fA"
}

package provide forge::corners 0.1

# Tests of forge::table: the grid, the file format, look-ups, the unseen-point
# gate and the deck-hash cache.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::table

# floats: relative tolerance 1e-9, absolute 1e-30
proc closeTo {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {abs($e - $a) > max(1e-9 * abs($e), 1e-30)} { return 0 }
    }
    return 1
}
customMatch close closeTo
# relative 1e-2 for gm, whose shaped form is not a polynomial: the spline on
# this 0.3 V grid is off by 0.11% at the test point (measured when written)
proc closeTo3 {expected actual} {
    foreach e $expected a $actual {
        if {abs($e - $a) > max(1e-2 * abs($e), 1e-30)} { return 0 }
    }
    return 1
}
customMatch close3 closeTo3

set cases [file join $top tests cases table]
set ntab [forge::table::read [file join $cases n_small.tbl]]
set ptab [forge::table::read [file join $cases p_small.tbl]]
source [file join $cases make.tcl] ;# for P, Q, C (rewrites the two tables identically)
set ut [expr {8.617333262e-5 * 298.15}]
proc phi {s vds} { expr {1.0 - exp(-$s * $vds / $::ut)} }

# --- grid --------------------------------------------------------------
test table-1.1 {grid: nfet axes reach the supply and hold 0} -body {
    set g [forge::table::grid n 1.8]
    list [lindex [dict get $g vgs] 0] [lindex [dict get $g vgs] end] [llength [dict get $g vgs]] \
        [lindex [dict get $g vds] end] [llength [dict get $g vds]] [dict get $g vsb]
} -result {-0.4 1.8 45 1.8 25 {0 0.3 0.6 0.9 1.2 1.5 1.8}}
test table-1.2 {grid: pfet axes are the negated nfet axes, ascending} -body {
    set g [forge::table::grid p 1.8]
    list [lindex [dict get $g vgs] 0] [lindex [dict get $g vgs] end] [lindex [dict get $g vds] 0] \
        [lindex [dict get $g vds] end] [lindex [dict get $g vsb] 0]
} -result {-1.8 0.4 -1.8 0 -1.8}
test table-1.3 {grid: a supply off the 50 mV step still ends on it} -body {
    set g [forge::table::grid n 1.95]
    list [lindex [dict get $g vgs] end] [lindex [dict get $g vds] end]
} -result {1.95 1.95}
test table-1.4 {polarity from the model name; neither is an error} -body {
    list [forge::table::polarity sky130_fd_pr__pfet_01v8_hvt] [forge::table::polarity sky130_fd_pr__special_nfet_01v8]
} -result {p n}
test table-1.5 {polarity: a model that is neither names it} -body {
    forge::table::polarity sky130_fd_pr__res_generic_nd
} -returnCodes error -result {model "sky130_fd_pr__res_generic_nd" is neither an nfet nor a pfet}

# --- file format -------------------------------------------------------
test table-2.1 {read: header and axes} -body {
    list [dict get $ntab meta polarity] [dict get $ntab meta w_um] [dict get $ntab axes vsb] \
        [llength [dict get $ntab data id]]
} -result {n 1.00 {0 0.4 0.8 1.2} 144}
proc garble {from to} {
    set f [open [file join $::cases n_small.tbl]]; set text [read $f]; close $f
    set text [string map [list $from $to] $text]
    set path [file join [::tcltest::temporaryDirectory] garbled.tbl]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
test table-2.2 {read: a garbled number names the line} -body {
    forge::table::read [garble "\n0.3 0.2 0.8 " "\n0.3 0.2 0.8x "]
} -returnCodes error -match glob -result {table "*garbled.tbl" line * "0.8x" is not a number}
test table-2.3 {read: a cut-off file is an error} -body {
    forge::table::read [garble "\nend\n" "\n"]
} -returnCodes error -match glob -result {table "*garbled.tbl" ends before its "end" line (cut short?)}
test table-2.4 {read: a missing row is an error naming the count} -body {
    set f [open [file join $cases n_small.tbl]]; set lines [split [read $f] \n]; close $f
    set i [lsearch $lines data]
    set path [file join [::tcltest::temporaryDirectory] short.tbl]
    set f [open $path w]; puts -nonewline $f [join [lreplace $lines $i+1 $i+1] \n]; close $f
    forge::table::read $path
} -returnCodes error -match glob -result {table "*short.tbl" holds 143 rows, expected 144}
test table-2.5 {read: a missing file has errorcode FORGE TABLE MISSING} -body {
    catch {forge::table::read /nonexistent/x.tbl} m o
    list [dict get $o -errorcode] $m
} -result {{FORGE TABLE MISSING} {table "/nonexistent/x.tbl" is missing}}
test table-2.6 {read: a row out of order is an error} -body {
    forge::table::read [garble "\n0.3 0.2 0.8 " "\n0.3 0.2 0.9 "]
} -returnCodes error -match glob -result {table "*garbled.tbl" row * is at (0.3 0.2 0.9), expected (0.3 0.2 0.8)}
test table-2.7 {read: wrong first line} -body {
    forge::table::read [garble "# forge-inversion device table 2" "# some table"]
} -returnCodes error -match glob -result {table "*garbled.tbl": line 1 is not "# forge-inversion device table 2"}
test table-2.7b {read: a table of format 1 (before the gmis column) is named as such, and what to do} -body {
    forge::table::read [garble "# forge-inversion device table 2" "# forge-inversion device table 1"]
} -returnCodes error -match glob -result {table "*garbled.tbl" is of format 1, which has no gmis column; expected "# forge-inversion device table 2": sweep it again (forge-inversion tables)}
test table-2.8 {write and read round trip keeps every value} -body {
    set path [file join [::tcltest::temporaryDirectory] rt.tbl]
    forge::table::write $path $ntab
    set t2 [forge::table::read $path]
    expr {[dict get $t2 data qg] eq [dict get $ntab data qg] && [dict get $t2 junction qa] eq [dict get $ntab junction qa]}
} -result 1

# --- look-ups (interpolation) --------------------------------------------
test table-3.1 {table corners all differ} -body {
    set c {}
    foreach a {-0.2 1.2} { foreach b {0 1.4} { foreach cc {0 1.2} { lappend c [C $a $b $cc] } } }
    llength [lsort -unique $c]
} -result 8
test table-3.2 {lookup: qg exact at a grid point} -body {
    dict get [forge::table::lookup $ntab 0.6 0.2 0.4 qg] qg
} -match close -result [C 0.6 0.2 0.4]
test table-3.3 {lookup: qg off the grid in all axes} -body {
    dict get [forge::table::lookup $ntab 0.45 0.37 0.61 qg] qg
} -match close -result [C 0.45 0.37 0.61]
test table-3.4 {lookup: qg in the last interval of every axis} -body {
    dict get [forge::table::lookup $ntab 1.13 1.27 1.05 qg] qg
} -match close -result [C 1.13 1.27 1.05]
test table-3.5 {lookup: id off the grid in all axes (nfet)} -body {
    dict get [forge::table::lookup $ntab 0.45 0.37 0.61 id] id
} -match close -result [expr {1e-12 * sinh([P 0.45 0.37 0.61]) * [phi 1 0.37]}]
test table-3.6 {lookup: id in the last interval of every axis (nfet)} -body {
    dict get [forge::table::lookup $ntab 1.13 1.27 1.05 id] id
} -match close -result [expr {1e-12 * sinh([P 1.13 1.27 1.05]) * [phi 1 1.27]}]
test table-3.7 {lookup: id in the first vds interval, where phi bends} -body {
    dict get [forge::table::lookup $ntab 0.45 0.013 0.61 id] id
} -match close -result [expr {1e-12 * sinh([P 0.45 0.013 0.61]) * [phi 1 0.013]}]
test table-3.8 {lookup: pfet id in real sign, off the grid and in the last interval} -body {
    list [dict get [forge::table::lookup $ptab -0.45 -0.37 -0.61 id] id] \
         [dict get [forge::table::lookup $ptab -1.13 -1.27 -1.05 id] id]
} -match close -result [list [expr {-1e-12 * sinh([P 0.45 0.37 0.61]) * [phi -1 -0.37]}] \
                            [expr {-1e-12 * sinh([P 1.13 1.27 1.05]) * [phi -1 -1.27]}]]
test table-3.9 {lookup: pfet qg is negative and mirrors the nfet} -body {
    dict get [forge::table::lookup $ptab -0.45 -0.37 -0.61 qg] qg
} -match close -result [expr {-[C 0.45 0.37 0.61]}]
test table-3.10 {lookup: gm off the grid (1e-2)} -body {
    dict get [forge::table::lookup $ntab 0.45 0.37 0.61 gm] gm
} -match close3 -result [expr {1e-12 * cosh([P 0.45 0.37 0.61]) * [PA 0.45 0.37 0.61] * [phi 1 0.37]}]
test table-3.11 {lookup: outside the table names the voltage and the range} -body {
    forge::table::lookup $ntab 0.45 -0.1 0.61 id
} -returnCodes error -match glob -result {vds -0.1 V is outside the table's range 0..1.4 V*}
test table-3.12 {lookup: unknown column} -body {
    forge::table::lookup $ntab 0.45 0.3 0.61 zz
} -returnCodes error -result {table has no column "zz"}

# --- look-ups on tables that are no polynomial in any axis ----------------
# The synthetic device tables of tests/cases/interp/functions.tcl (written
# here into the temporary folder): id = 1e-12 sinh(P) phi(vds) and
# qg = 1e-16 Q with P and Q products of exp(vgs), tanh(vds) and
# 1/(1 + a vsb) terms, on non-uniform axes. The look-up splines
# asinh(id / phi / 1e-12) = P and qg itself, so at a point off the grid it
# is within the cubic spline's error estimate E of the exact function
# (icase::Estimate: (5/384) h^4 max|d^4 f/du^4| summed over the axes);
# for id that is 1e-12 cosh(|P| + E) phi E. Measured when written: the
# largest error over estimate is 0.71 (P, id) and 0.79 (Q); a spline evaluated
# one knot interval too early (tests/interval.test plants that) exceeds it
# at 15 (id) and 17 (qg) of the 27 points, those in the last interval of an
# axis among them.
source [file join $top tests cases interp functions.tcl]
set itab_n [forge::table::read [icase::write_device lookup n [file join [::tcltest::temporaryDirectory] interval_n.tbl]]]
set itab_p [forge::table::read [icase::write_device lookup p [file join [::tcltest::temporaryDirectory] interval_p.tbl]]]
file delete [file join [::tcltest::temporaryDirectory] interval_n.tbl] [file join [::tcltest::temporaryDirectory] interval_p.tbl]
# vgs, vds, vsb: the first, the middle and the last interval, every combination
set ipts [icase::Points [icase::DeviceAxes] [lrepeat 3 {{0 0.35} {mid 0.6} {last 0.8}}]]

# Points where the look-up of column col (id or qg) misses its estimate:
# {label got want bound}. s = -1 looks up the pfet table at the mirrored
# point and compares with the negated value.
proc LookupMisses {t col s} {
    set bad {}
    set fp [icase::DeviceFn P]
    set fq [icase::DeviceFn Q]
    set axes [icase::DeviceAxes]
    foreach p $::ipts {
        lassign $p label pt
        lassign $pt a b c
        set got [dict get [forge::table::lookup $t {*}[lmap v $pt {expr {$s * $v}}] $col] $col]
        if {$col eq "id"} {
            set P [icase::Value $fp $pt]
            set e [icase::Estimate $fp $axes $pt]
            set phi [expr {1.0 - exp(-$b / [icase::Ut])}]
            set want [expr {$s * 1e-12 * sinh($P) * $phi}]
            set bound [expr {1e-12 * cosh(abs($P) + $e) * $phi * $e}]
        } else {
            set want [expr {$s * 1e-16 * [icase::Value $fq $pt]}]
            set bound [expr {1e-16 * [icase::Estimate $fq $axes $pt]}]
        }
        if {!(abs($got - $want) <= $bound)} { lappend bad [list $label $got $want $bound] }
    }
    return $bad
}

test table-8.1 {interval tables: non-uniform axes, corner values of P and Q all differ, 27 points} -body {
    list [icase::NonUniform [icase::DeviceAxes]] \
        [icase::CornersDiffer [icase::DeviceFn P] [icase::DeviceAxes]] \
        [icase::CornersDiffer [icase::DeviceFn Q] [icase::DeviceAxes]] [llength $ipts] \
        [dict get $itab_n axes vds] [dict get $itab_p axes vsb]
} -result {1 1 1 27 {0 0.02 0.06 0.15 0.35 0.6 1.0 1.5} {-1.5 -1.2 -0.8 -0.5 -0.2 0}}
test table-8.2 {lookup: nfet id off the grid in every axis, first to last interval, within the spline estimate} -body {
    LookupMisses $itab_n id 1
} -result {}
test table-8.3 {lookup: nfet qg off the grid in every axis, first to last interval, within the spline estimate} -body {
    LookupMisses $itab_n qg 1
} -result {}
test table-8.4 {lookup: pfet id and qg in real sign at the mirrored points, within the spline estimate} -body {
    list [LookupMisses $itab_p id -1] [LookupMisses $itab_p qg -1]
} -result {{} {}}

# --- the unseen-point gate (section 5.1) ---------------------------------
# A direct row {vgs vds vsb id gm}; the table value at this point is exact
# (grid point), so the planted direct values set the error.
set v0 [forge::table::lookup $ntab 0.6 0.2 0.4 {id gm}]
set id0 [dict get $v0 id]
set gm0 [dict get $v0 gm]
proc judge {idref gmref} {
    forge::table::judge_unseen $::ntab [list [list 0.6 0.2 0.4 $idref $gmref] [list 0.9 0.6 0.8 \
        [dict get [forge::table::lookup $::ntab 0.9 0.6 0.8 id] id] [dict get [forge::table::lookup $::ntab 0.9 0.6 0.8 gm] gm]]]
}
test table-4.1 {gate: id 5% off passes just inside (reference 1.0499 x table)} -body {
    dict get [judge [expr {$id0 / 1.0499}] $gm0] pass
} -result 1
test table-4.2 {gate: id just past 5% above fails} -body {
    dict get [judge [expr {$id0 / 1.0501}] $gm0] pass
} -result 0
test table-4.3 {gate: id just past 5% below fails} -body {
    dict get [judge [expr {$id0 / 0.9499}] $gm0] pass
} -result 0
test table-4.4 {gate: gm just past 5% fails, names the point} -body {
    set j [judge $id0 [expr {$gm0 / 1.0501}]]
    list [dict get $j pass] [lindex [dict get $j gm fails] 0] [dict get $j id pass]
} -result {0 {vgs=0.6 vds=0.2 vsb=0.4} 1}
test table-4.5 {gate: one point of two fails, the other passes} -body {
    set j [judge [expr {$id0 * 1.2}] $gm0]
    list [dict get $j id n] [llength [dict get $j id fails]] [dict get $j id worst]
} -result {2 1 {vgs=0.6 vds=0.2 vsb=0.4}}
# the absolute term: at vds = 0.2 uV the table current is well under 1 nA
set vs [forge::table::lookup $ntab 0.6 2e-7 0.4 {id gm}]
set ids [dict get $vs id]
set gms [dict get $vs gm]
proc judge_small {idref gmref} {
    forge::table::judge_unseen $::ntab [list [list 0.6 2e-7 0.4 $idref $gmref]]
}
test table-4.5b {gate: one point of two fails just past below, the other passes} -body {
    set j [judge [expr {$id0 / 0.9499}] $gm0]
    list [dict get $j id pass] [llength [dict get $j id fails]] [dict get $j gm pass]
} -result {0 1 1}
test table-4.5c {gate: one point fails by the absolute term while a large one passes} -body {
    set big [list 0.9 0.6 0.8 [dict get [forge::table::lookup $ntab 0.9 0.6 0.8 id] id] \
        [dict get [forge::table::lookup $ntab 0.9 0.6 0.8 gm] gm]]
    set vs [forge::table::lookup $ntab 0.6 2e-7 0.4 {id gm}]
    set small [list 0.6 2e-7 0.4 [expr {[dict get $vs id] - 1.01e-9}] [dict get $vs gm]]
    set j [forge::table::judge_unseen $ntab [list $big $small]]
    list [dict get $j id pass] [dict get $j id fails]
} -result {0 {{vgs=0.6 vds=2e-7 vsb=0.4}}}
test table-4.6 {gate: the small point is under 20 nA (1 nA floor governs)} -body {
    list [expr {abs($ids) < 2e-8}] [expr {abs($gms) < 2e-8}]
} -result {1 1}
test table-4.7 {gate: id 0.99 nA above passes (absolute term)} -body {
    dict get [judge_small [expr {$ids + 0.99e-9}] $gms] pass
} -result 1
test table-4.8 {gate: id 1.01 nA above fails (absolute term)} -body {
    dict get [judge_small [expr {$ids + 1.01e-9}] $gms] pass
} -result 0
test table-4.9 {gate: id 1.01 nA below fails (absolute term)} -body {
    dict get [judge_small [expr {$ids - 1.01e-9}] $gms] pass
} -result 0
test table-4.10 {gate: gm 1.01 nA/V off fails, 0.99 nA/V passes (absolute term)} -body {
    list [dict get [judge_small $ids [expr {$gms + 1.01e-9}]] pass] \
         [dict get [judge_small $ids [expr {$gms - 0.99e-9}]] pass]
} -result {0 1}
test table-4.11 {gate: worst item is the larger error, in both orders} -body {
    set a [list 0.6 0.2 0.4 [expr {$id0 / 1.02}] $gm0]
    set b [list 0.9 0.6 0.8 [expr {[dict get [forge::table::lookup $ntab 0.9 0.6 0.8 id] id] / 1.04}] \
        [dict get [forge::table::lookup $ntab 0.9 0.6 0.8 gm] gm]]
    list [dict get [forge::table::judge_unseen $ntab [list $a $b]] id worst] \
         [dict get [forge::table::judge_unseen $ntab [list $b $a]] id worst]
} -result {{vgs=0.9 vds=0.6 vsb=0.8} {vgs=0.9 vds=0.6 vsb=0.8}}
test table-4.12 {gate: no direct rows is an error, never a pass} -body {
    forge::table::judge_unseen $ntab {}
} -returnCodes error -result {a worst-error check got no points}
test table-4.13 {unseen points: fixed seed, none on the grid, inside the range} -body {
    set p1 [forge::table::unseen_points $ntab 20 7]
    set p2 [forge::table::unseen_points $ntab 20 7]
    set ongrid 0
    set outside 0
    foreach p $p1 {
        foreach name {vgs vds vsb} v $p {
            set ax [dict get $ntab axes $name]
            if {$v < [lindex $ax 0] || $v > [lindex $ax end]} { incr outside }
            foreach a $ax { if {abs($a - $v) < 0.002} { incr ongrid } }
        }
    }
    list [expr {$p1 eq $p2}] [llength $p1] $ongrid $outside
} -result {1 20 0 0}

# --- sweep: decks and the cache -------------------------------------------
test table-5.1 {deck: names the model, the corner and the bias lists; three copies a vsb, each bulk rail at -vsb} -body {
    set d [forge::table::deck sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 tt 25 [::tcltest::temporaryDirectory]]
    list [regexp {\nX3g d3g g3g s3g b3g sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0\n} $d] \
         [llength [regexp -all -inline -line {^X[0-9][gdb] } $d]] \
         [regexp -all -inline -line {^vbulk\d bulk\d 0 dc \S+$} $d] \
         [regexp {\n  foreach vds -1.8 -1.7 -1.6 } $d] [regexp {\nforeach vgs -1.8 -1.75 } $d] \
         [regexp {\nvg3g g3g gate dc 0 ac 1\nvs3g s3g 0 dc 0 ac 0\nvb3g b3g bulk3 dc 0 ac 0\n} $d] \
         [regexp {\nvd3d d3d drain dc 0 ac 1\n} $d] [regexp {\nvb3b b3b bulk3 dc 0 ac 1\n} $d] \
         [regexp {\.temp 25} $d]
} -result {1 21 {{vbulk0 bulk0 0 dc 1.8} {vbulk1 bulk1 0 dc 1.5} {vbulk2 bulk2 0 dc 1.2} {vbulk3 bulk3 0 dc 0.9} {vbulk4 bulk4 0 dc 0.6} {vbulk5 bulk5 0 dc 0.3} {vbulk6 bulk6 0 dc 0}} 1 1 1 1 1 1}
test table-5.2 {sweep: an unknown corner writes nothing and names it} -body {
    catch {forge::table::sweep {{sky130_fd_pr__nfet_01v8 0.42 0.15}} nokit 25 [file join [::tcltest::temporaryDirectory] s52]} m o
    list [dict get $o -errorcode] [file exists [file join [::tcltest::temporaryDirectory] s52]]
} -result {{FORGE INPUT CORNER} 0}
test table-5.3 {sweep: a temperature outside -40..125 C} -body {
    forge::table::sweep {{sky130_fd_pr__nfet_01v8 0.42 0.15}} tt 126 [file join [::tcltest::temporaryDirectory] s53]
} -returnCodes error -result {temperature 126 C is outside -40..125 C}
# --- a sweep's outputs into a table (FromRun) -------------------------------
# A run folder written here as the sweep deck writes it: points.txt with the
# names of the deck's vectors (each small-signal probe two columns, real and
# imaginary; the operating point's rails and probes one each), one row a
# (vgs, vds) run, vgs outer; every value coded by its run r, its block K and
# its column c, so a value in the wrong place shows.
proc Fake_run {dir pol vdd args} {
    set g [forge::table::grid $pol $vdd]
    set names frequency
    set ac {}
    for {set k 0} {$k < 7} {incr k} {
        foreach t {b d g} { foreach x {b d g s} { lappend ac v$x$k$t#branch } }
    }
    foreach v [lsort $ac] { lappend names $v $v }
    lappend names op1.gate op1.drain
    for {set k 0} {$k < 7} {incr k} { lappend names op1.bulk$k op1.vd${k}g#branch op1.vs${k}g#branch }
    set lines [list $names]
    set r 0
    foreach a [dict get $g vgs] {
        foreach b [dict get $g vds] {
            set row 1000
            set c 0
            foreach n [lrange $names 1 end] {
                incr c
                if {$n eq "op1.gate"} { lappend row $a
                } elseif {$n eq "op1.drain"} { lappend row $b
                } elseif {[regexp {^op1\.bulk(\d)$} $n -> k]} { lappend row [expr {-[lindex [dict get $g vsb] $k]}]
                } else { lappend row [format %.8e [expr {($r + 1) * 1e-6 + $c * 1e-10}]] }
            }
            lappend lines $row
            incr r
        }
    }
    foreach {from to} $args { set lines [string map [list $from $to] $lines] }
    file mkdir $dir
    set f [open [file join $dir points.txt] w]; puts $f [join $lines \n]; close $f
    set f [open [file join $dir junction.txt] w]
    puts $f " jidx vj_v cj0_v cja_v cjp_v cjq_v ij0_v ija_v"
    set i 0
    foreach v [dict get $g vj] { puts $f "$i $v 1e-16 3e-16 2e-16 1.5e-16 0 0"; incr i }
    close $f
    return $names
}
proc Fake_meta {pol vdd} {
    dict create model m polarity $pol w_um 0.42 l_um 0.15 kit sky130A corner tt temp_c 25 vdd $vdd \
        freq_hz 1e3 deck_hash h sign real
}
# the coded value of column NAME (its first column) at run R
proc Coded {names name r} { expr {($r + 1) * 1e-6 + [lsearch -exact $names $name] * 1e-10} }
test table-5.4 {FromRun: every column from its copy and probe, in table order (vsb innermost), with the sign of a current into the terminal} -body {
    set dir [file join [::tcltest::temporaryDirectory] fake54]
    set names [Fake_run $dir n 1.8]
    set t [forge::table::FromRun $dir [Fake_meta n 1.8]]
    set w [expr {2.0 * acos(-1.0) * 1e3}]
    # the point vgs 0.6 (i 20), vds 0.2 (j 7), vsb 1.2 (k 4): run 20 * 25 + 7
    set r [expr {20 * 25 + 7}]
    set p [expr {$r * 7 + 4}]
    set got {}
    set want {}
    foreach {c v part scale} {id op1.vd4g#branch 0 -1 is op1.vs4g#branch 0 -1 gm vd4g#branch 0 -1
            gds vd4d#branch 0 -1 gmb vd4b#branch 0 -1 gmis vs4g#branch 0 -1 cgg vg4g#branch 1 w} {
        lappend got [lindex [dict get $t data $c] $p]
        set x [expr {[Coded $names $v $r] + $part * 1e-10}]
        lappend want [expr {$scale eq "w" ? -$x / $w : -$x}]
    }
    list [dict get $t axes vsb] [llength [dict get $t data qg]] [closeTo $want $got]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] fake54]
} -result {{0 0.3 0.6 0.9 1.2 1.5 1.8} 7875 1}
test table-5.5 {FromRun: a value that is no finite number names the file, its line and column} -body {
    set dir [file join [::tcltest::temporaryDirectory] fake55]
    Fake_run $dir n 1.8 [format %.8e [expr {(3 + 1) * 1e-6 + 2 * 1e-10}]] nan
    forge::table::FromRun $dir [Fake_meta n 1.8]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] fake55]
} -returnCodes error -match glob -result {*fake55/points.txt line 5 column 3: "nan" is not a finite number}
test table-5.6 {FromRun: a run at another bias than the grid's, in table order, names the line} -body {
    set dir [file join [::tcltest::temporaryDirectory] fake56]
    set names [Fake_run $dir p 1.8]
    # swap the first two runs' drain rails (vds -1.8 and -1.7)
    set f [open [file join $dir points.txt]]; set lines [split [string trim [read $f]] \n]; close $f
    set i [lsearch -exact [lindex $lines 0] op1.drain]
    set a [lindex $lines 1 $i]
    lset lines 1 $i [lindex $lines 2 $i]
    lset lines 2 $i $a
    set f [open [file join $dir points.txt] w]; puts $f [join $lines \n]; close $f
    forge::table::FromRun $dir [Fake_meta p 1.8]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] fake56]
} -returnCodes error -match glob -result {*fake56/points.txt line 2: vds = -1.7, expected -1.8 of the table grid (vgs outer, then vds)}
test table-5.7 {FromRun: a run missing from points.txt is an error naming the count} -body {
    set dir [file join [::tcltest::temporaryDirectory] fake57]
    Fake_run $dir n 1.8
    set f [open [file join $dir points.txt]]; set lines [split [string trim [read $f]] \n]; close $f
    set f [open [file join $dir points.txt] w]; puts $f [join [lrange $lines 0 end-1] \n]; close $f
    forge::table::FromRun $dir [Fake_meta n 1.8]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] fake57]
} -returnCodes error -match glob -result {*fake57/points.txt holds 1124 runs, expected 1125}

# --- forgenum::gather --------------------------------------------------------
test table-9.1 {gather: the values at the indices, row by row, times the scale} -body {
    forgenum::gather {{1 2 3 4} {5 6 7 8} {9 10 11 12}} {3 0} -2
} -match close -result {-8 -2 -16 -10 -24 -18}
test table-9.2 {gather: a value that is no finite number names its row and column, errorcode FORGE NUM VALUE} -body {
    catch {forgenum::gather {{1 2} {3 inf} {5 6}} {1} 1.0} m o
    list [dict get $o -errorcode] $m
} -result {{FORGE NUM VALUE} {forgenum::gather: ROWS row 1 column 1 is not a finite number: "inf"}}
test table-9.3 {gather: an index past the end of a row names the row and its length} -body {
    catch {forgenum::gather {{1 2 3} {4 5}} {2} 1.0} m o
    list [dict get $o -errorcode] $m
} -result {{FORGE NUM COUNT} {forgenum::gather: ROWS row 1 has 2 values; column 2 is past its end}}
test table-9.4 {gather: a negative or non-integer index, a scale that is no number, a wrong count} -body {
    list [catch {forgenum::gather {{1 2}} {-1} 1.0} m1] $m1 [catch {forgenum::gather {{1 2}} {0} x} m2] $m2 \
        [catch {forgenum::gather {{1 2}} {0}} m3] $m3
} -result {1 {forgenum::gather: INDICES index 0 is not an integer of 0 or more: "-1"} 1 {forgenum::gather: SCALE is not a finite number: "x"} 1 {wrong # args: should be "forgenum::gather ROWS INDICES SCALE"}}

# --- the same file read from Python ----------------------------------------
package require forge::kit
proc pyvalue {path col a b c} {
    exec [forge::kit::python] [file join $::top plot table_plot.py] $path --value $col $a $b $c
}
test table-7.1 {Python reads the values Tcl reads (nfet and pfet, three columns)} -body {
    list [pyvalue [file join $cases n_small.tbl] qg 0.3 0.2 0.8] [pyvalue [file join $cases p_small.tbl] id -0.9 -1.0 -0.4] \
        [pyvalue [file join $cases n_small.tbl] gds 1.2 1.4 1.2]
} -match close -result [list [lindex [dict get $ntab data qg] [expr {(2 * 6 + 2) * 4 + 2}]] \
    [lindex [dict get $ptab data id] [expr {(1 * 6 + 1) * 4 + 2}]] [lindex [dict get $ntab data gds] end]]
test table-7.2 {Python: a cut-short table is an error} -body {
    pyvalue [garble "\nend\n" "\n"] qg 0.3 0.2 0.8
} -returnCodes error -match glob -result {*ValueError: *}
test table-7.3 {Python: a garbled row is an error} -body {
    set f [open [file join $cases n_small.tbl]]; set t [read $f]; close $f
    set path [file join [::tcltest::temporaryDirectory] pyrow.tbl]
    set f [open $path w]; puts -nonewline $f [string map {"\ndata\n" "\ndata\n1 2\n"} $t]; close $f
    pyvalue $path qg 0.3 0.2 0.8
} -returnCodes error -match glob -result {*line *: 2 fields, expected 14*}
test table-6.1 {sweep: one ngspice session a device; a second sweep starts none (deck-hash cache)} -body {
    set out [file join [::tcltest::temporaryDirectory] s61]
    set devs {{sky130_fd_pr__nfet_01v8 0.42 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}}
    set n0 $forge::ngspice::started
    set paths [forge::table::sweep $devs tt 25 $out]
    set n1 $forge::ngspice::started
    set paths2 [forge::table::sweep $devs tt 25 $out]
    set n2 $forge::ngspice::started
    set t [forge::table::read [lindex $paths 1]]
    list [expr {$n1 - $n0}] [expr {$n2 - $n1}] [expr {$paths eq $paths2}] \
        [llength [glob -directory [file join $out runs] -type d *]] [dict get $t meta polarity] \
        [expr {[dict get [forge::table::lookup $t -1.8 -1.8 0 id] id] < -1e-5}]
} -result {2 0 1 2 p 1}
test table-6.4 {check-tables with a relative -out: the command, run from another working folder, checks the nfet table of 6.1 against direct BSIM4} -body {
    # a relative path must name the same folder once ngspice runs in its run folder
    set tmp [::tcltest::temporaryDirectory]
    file mkdir [file join $tmp s64 tables]
    file copy [lindex [glob [file join $tmp s61 tables sky130_fd_pr__nfet_01v8_*.tbl]] 0] [file join $tmp s64 tables]
    set here [pwd]
    cd $tmp
    set rc [catch {exec [info nameofexecutable] [file join $top bin forge-inversion] check-tables -out s64 2>@1} out]
    cd $here
    list $rc [regexp -line {^sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt:25 id \S+ gm \S+ PASS$} $out] \
        [file exists [file join $tmp s64 checks table-vs-bsim4.tsv]]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] s61] [file join [::tcltest::temporaryDirectory] s64]
} -result {0 1 1}
test table-6.2 {sweep: a changed deck (another temperature) runs again} -body {
    set out [file join [::tcltest::temporaryDirectory] s62]
    set d1 [forge::table::deck sky130_fd_pr__special_nfet_01v8 0.36 0.15 tt 25 [file join $out kit]]
    set d2 [forge::table::deck sky130_fd_pr__special_nfet_01v8 0.36 0.15 tt 26 [file join $out kit]]
    list [forge::ngspice::prepare [file join $out runs] $d1] [forge::ngspice::prepare [file join $out runs] $d2] \
        [expr {[forge::ngspice::hash $d1] ne [forge::ngspice::hash $d2]}]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] s62]
} -match glob -result {*/runs/* */runs/* 1}
test table-6.3 {sweep: the deck of another temperature lands in another run folder} -body {
    set out [file join [::tcltest::temporaryDirectory] s63]
    set d1 [forge::table::deck sky130_fd_pr__special_nfet_01v8 0.36 0.15 tt 25 [file join $out kit]]
    set d2 [forge::table::deck sky130_fd_pr__special_nfet_01v8 0.36 0.15 tt 26 [file join $out kit]]
    expr {[forge::ngspice::prepare [file join $out runs] $d1] ne [forge::ngspice::prepare [file join $out runs] $d2]}
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] s63]
} -result 1
test table-6.5 {sweep: the worker writes each table in its run folder (convert.tcl after the run); the table moved to tables/ is byte for byte the one converted here from the same run} -body {
    set out [file join [::tcltest::temporaryDirectory] s65]
    set dev {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}
    set path [lindex [forge::table::sweep [list $dev] ff -40 $out] 0]
    set dir [lindex [glob -directory [file join $out runs] -type d *] 0]
    set f [open [file join $dir post.out]]; set post [read $f]; close $f
    set h [forge::table::TableHash $path]
    set here [forge::table::convert $dir [file join $out here.tbl] {*}$dev ff -40 $h]
    set f [open $path]; set a [read $f]; close $f
    set f [open $here]; set b [read $f]; close $f
    list [string length $post] [file exists [file join $dir run_table.tbl]] [expr {$a eq $b}] [string length $a]
} -match glob -result {0 0 1 [1-9]*}
test table-6.6 {sweep: a table the worker left with another deck hash is not taken; the run is converted here} -body {
    set out [file join [::tcltest::temporaryDirectory] s65]
    set dev {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}
    set path [lindex [forge::table::sweep [list $dev] ff -40 $out] 0]
    set h [forge::table::TableHash $path]
    set dir [lindex [glob -directory [file join $out runs] -type d *] 0]
    set f [open $path]; set good [read $f]; close $f
    # the worker's file as a stale one: another hash, another value
    set f [open [file join $dir run_table.tbl] w]
    puts -nonewline $f [string map [list "deck_hash $h" "deck_hash 0000"] $good]
    close $f
    file delete $path
    forge::table::Write_job [list $dir $path {*}$dev ff -40 $h]
    set f [open $path]; set t [read $f]; close $f
    list [expr {$t eq $good}] [file exists [file join $dir run_table.tbl]]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] s65]
} -result {1 1}
cleanupTests

# forge::table -- device tables: the bias grid, the sweep deck of one device
# and corner, the table file it becomes, and look-ups in it.
#
# Table file (format "forge-inversion device table 2"), text, SI units:
#   # forge-inversion device table 2
#   key value            header: model polarity w_um l_um kit corner temp_c
#                        vdd freq_hz deck_hash sign
#   axis vgs N v...      the three bias axes, ascending
#   axis vds N v...
#   axis vsb N v...
#   columns vgs vds vsb id is gm gds gmb qg qd qs qb cgg gmis
#   data                 one row a bias point: vgs outer, vds, vsb innermost
#   ...
#   junction vj N        drain-bulk junction block: v = V(d)-V(b)
#   jcolumns vj qa qp ca cp
#   jdata
#   ...
#   end
# Sign: real terminal differences vgs = V(g)-V(s), vds = V(d)-V(s),
# vsb = V(s)-V(b) (negative for a pfet in use); id and is are the currents
# into the drain and the source terminal; gm = d id/d vgs, gds = d id/d vds,
# gmb = d id/d V(b), gmis = d is/d vgs (the source terminal's: at low Vgs the
# channel's, where id holds drain leakage), all terminal quantities of the kit's subcircuit (its
# series resistances included), taken from small-signal runs at freq_hz.
# qg qd qs qb are the terminal charges, zero at vgs = vds = vsb = 0,
# integrated from the small-signal capacitances along vsb, then vds, then vgs;
# cgg = d qg/d vgs. The sweep device has ad = as = pd = ps = 0; qa is the
# junction charge per um2 of drain area and qp per um of drain perimeter
# beyond the gate edge (pd - W), as functions of V(d)-V(b); ca and cp their
# derivatives.
#
# THE SWEEP (templates/sweep/device.sp): 21 copies of the device, three a
# vsb, each carrying the unit small-signal source on its gate, drain or
# bulk; one small-signal run a (vgs, vds) solves all 21 (its operating point
# kept, option keepopinfo) and one wrdata writes their currents. Where the
# time goes, and why so (tools/bench-tables prints the cost of any set):
#
# MEASURED, ngspice 45 on this project's machine, one core, the table of
# nfet_01v8 W 0.42 L 0.15 at tt 25 C (7875 points), wall time of the run:
#   - The deck before this one (at 6cf77ae: one op and three ac runs a
#     point, 31500 analyses, and 23 lets a point): 15.7 s. The lets took
#     7.6 s (42 us a let); the analyses 7.9 s, 0.25 ms each, though the
#     device's own evaluation is some 1.4 us a Newton iteration: ngspice
#     unsets and sets up the whole circuit for every analysis and makes,
#     prints and destroys a plot of every vector. A DC sweep of the same
#     points (no small-signal run) takes 0.28-0.30 s, 0.16 s of it the
#     start (the library read and one operating point).
#   - This deck: 1.85 s. Start 0.19 s; the 1125 small-signal runs 1.16 s
#     (ngspice's rusage: device evaluation 0.21 s over 6124 iterations,
#     ordering and LU 0.16 s, the rest each run's set-up and plots); the
#     wrdata lines 0.29 s; the junction instances, which every run solves,
#     and the junction block 0.26 s; alter and destroy the rest.
#   - Fewer runs with more copies cost more, not less (prototypes without
#     the junction instances, one vsb block a vds value: 21 copies 1.6 s,
#     42 1.9 s, 63 2.3 s, 105 2.8 s): every run deletes and makes again the
#     devices' internal nodes, each found by a walk of the circuit's node
#     list, and zeroes room for 1024 points of every vector of its plot
#     (above 30 copies glibc then gave the freed memory back after every
#     run, and the page faults cost more than the runs: see the deck).
#     Fewer copies a run cost more too (15 copies 1.55 s and 9 1.8 s in a
#     layout of one vsb a run written as raw files, against 1.6 s for 21).
#   - The tables equal the old deck's to the 9 digits wrdata writes: id,
#     is, gm, gds, gmb, gmis and cgg within 1e-8 (relative, wherever a
#     value exceeds 1e-6 of its column's largest), the capacitances behind
#     the charges too, but at vds = 0. There BSIM4 orients source and drain
#     by the sign of the internal vds, 0 or +-4e-28 V as the solver's
#     rounding leaves it in each copy, and the drain- and bulk-excited
#     capacitances may come from the other orientation than the old deck's
#     (met at vgs = 0, and for some pfets at one vgs near -vdd); the charges
#     integrated from them differ by up to 5e-5 of their largest magnitude
#     (the 16 tables of dfxtp_1's devices at tt 25 C and ff -40 C).
#   - Reading a run into a table took this process 0.3 s with Tcl's own
#     number parsing, 0.13 s with forgenum::gather; writing the table 0.07 s.

package require forge::cli
package require forge::kit
package require forge::deck
package require forge::ngspice
package require forge::spec
package require forge::netlist
package require forgenum

namespace eval forge::table {
    variable format "# forge-inversion device table 2"
    variable columns {vgs vds vsb id is gm gds gmb qg qd qs qb cgg gmis}
    variable jcolumns {vj qa qp ca cp}
    variable freq 1e3
    variable reltol 1e-6
    # junction probe sizes: area (um2) and perimeters beyond W (um)
    variable ja 1.0
    variable jp_lo 0.5
    variable jp_hi 1.5
    variable handles [dict create]
    # the worker's step after a sweep run: the table file in the run folder
    variable convert [file join [file dirname [file normalize [info script]]] convert.tcl]
}

proc forge::table::polarity {model} {
    if {[regexp {__pfet|_pfet} $model]} { return p }
    if {[regexp {__nfet|_nfet} $model]} { return n }
    forge::cli::fail INPUT MODEL "model \"$model\" is neither an nfet nor a pfet"
}

proc forge::table::Fmt {v} {
    set s [format %.6g $v]
    if {$s eq "-0"} { set s 0 }
    return $s
}

# The bias grid of a device of polarity pol at supply vdd: every bias a cell
# can visit with the source as the lower terminal (the Verilog-A model swaps
# drain and source for reversed vds), Vgs a little below 0 for the off side.
proc forge::table::grid {pol vdd} {
    set vgs {}
    for {set i -8} {$i * 0.05 <= $vdd + 1e-9} {incr i} { lappend vgs [Fmt [expr {$i * 0.05}]] }
    if {abs([lindex $vgs end] - $vdd) > 1e-9} { lappend vgs [Fmt $vdd] }
    set vds {0 0.01 0.025 0.05 0.075 0.1 0.15 0.2 0.25 0.3}
    for {set i 4} {$i * 0.1 < $vdd - 1e-9} {incr i} { lappend vds [Fmt [expr {$i * 0.1}]] }
    lappend vds [Fmt $vdd]
    set vsb {}
    for {set i 0} {$i <= 6} {incr i} { lappend vsb [Fmt [expr {$i * $vdd / 6.0}]] }
    set vj {}
    for {set i -4} {$i * 0.05 <= $vdd + 0.2 + 1e-9} {incr i 2} { lappend vj [Fmt [expr {$i * 0.05}]] }
    set g [dict create vgs $vgs vds $vds vsb $vsb vj $vj]
    if {$pol eq "p"} {
        foreach k {vgs vds vsb vj} {
            set neg {}
            foreach v [lreverse [dict get $g $k]] { lappend neg [Fmt [expr {-$v}]] }
            dict set g $k $neg
        }
    }
    return $g
}

proc forge::table::file_name {model w l corner temp} {
    return [format "%s_w%.2f_l%.2f_%s_%s.tbl" $model $w $l $corner $temp]
}

# deck MODEL W L CORNER TEMP LIBDIR -> deck text: the device's copies, one
# block of three a Vsb (sweep/device_vsb.sp), in the sweep deck
# (sweep/device.sp). points.txt takes, beside the small-signal currents, the
# gate and drain rails and, for each Vsb, its bulk rail and the gate-excited
# copy's drain and source probes from the operating-point plot that each
# small-signal run keeps (op1, the only one standing).
proc forge::table::deck {model w l corner temp libdir} {
    variable freq
    variable reltol
    variable ja
    variable jp_lo
    variable jp_hi
    set pol [polarity $model]
    set vdd [forge::spec::vdd $corner]
    set g [grid $pol $vdd]
    set blocks {}
    set dcv {op1.gate op1.drain}
    set k 0
    foreach v [dict get $g vsb] {
        append blocks [forge::deck::render sweep/device_vsb.sp [dict create \
            K $k VSB $v VB [Fmt [expr {-$v}]] MODEL $model W_UM [Fmt $w] L_UM [Fmt $l]]]
        lappend dcv op1.bulk$k op1.vd${k}g#branch op1.vs${k}g#branch
        incr k
    }
    return [forge::deck::render sweep/device.sp [dict create \
        MODEL $model W_UM [Fmt $w] L_UM [Fmt $l] CORNER $corner TEMP $temp \
        LIB [forge::kit::flat_lib $corner $libdir] FREQ $freq RELTOL $reltol \
        VSB_BLOCKS [string trimright $blocks \n] DC_VECTORS $dcv \
        VGS_LIST [dict get $g vgs] VDS_LIST [dict get $g vds] \
        JA $ja JPD [Fmt [expr {$w + $jp_hi}]] JQD [Fmt [expr {$w + $jp_lo}]] JVG 0 \
        NJPOINTS [llength [dict get $g vj]] VJ_LIST [dict get $g vj]]]
}

# Read a wrdata file with a header line into a dict column -> list.
# (ReadWrdata's rows, every value a number or an error naming it)
proc forge::table::ReadColumns {path} {
    lassign [ReadWrdata $path] head rows
    set out [dict create]
    foreach h $head { dict set out $h {} }
    set ln 1
    foreach line $rows {
        incr ln
        foreach h $head v $line {
            if {![string is double -strict $v]} {
                forge::cli::fail NGSPICE OUTPUT "$path line $ln: \"$v\" in column $h is not a number"
            }
            dict lappend out $h $v
        }
    }
    return $out
}

# Cumulative trapezoid integral of slope values ys over xs, zero at index i0.
proc forge::table::Integrate {xs ys i0} {
    set n [llength $xs]
    set out [lrepeat $n 0.0]
    for {set i [expr {$i0 + 1}]} {$i < $n} {incr i} {
        set h [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
        lset out $i [expr {[lindex $out $i-1] + 0.5 * $h * ([lindex $ys $i] + [lindex $ys $i-1])}]
    }
    for {set i [expr {$i0 - 1}]} {$i >= 0} {incr i -1} {
        set h [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        lset out $i [expr {[lindex $out $i+1] - 0.5 * $h * ([lindex $ys $i] + [lindex $ys $i+1])}]
    }
    return $out
}

proc forge::table::IndexOf {axis v what} {
    set i 0
    foreach a $axis {
        if {abs($a - $v) < 1e-9} { return $i }
        incr i
    }
    forge::cli::fail NGSPICE OUTPUT "bias $what = $v is not on the table grid"
}

# ReadWrdata PATH -> {NAMES ROWS}: a file written by ngspice's wrdata with
# the vector names on its first line (a complex vector names two columns,
# its real and its imaginary part); every row as wide as the names, or an
# error naming the file and the line. The values are checked where they are
# used (forge::table::Gather).
proc forge::table::ReadWrdata {path} {
    if {![file exists $path]} {
        forge::cli::fail NGSPICE OUTPUT "ngspice output \"$path\" is missing"
    }
    set f [open $path]
    set lines [split [string trim [::read $f]] \n]
    close $f
    set names [lindex $lines 0]
    set n [llength $names]
    set rows [lrange $lines 1 end]
    set ln 1
    foreach line $rows {
        incr ln
        if {[llength $line] != $n} {
            forge::cli::fail NGSPICE OUTPUT "$path line $ln: [llength $line] fields, expected $n"
        }
    }
    return [list $names $rows]
}

# Column PATH NAMES NAME ?complex? -> the index of vector NAME among the
# NAMES of a wrdata file: its last column of that name (the first column is
# the scale, which may bear the name of the first vector); complex: the
# index of its real part, the imaginary part following it.
proc forge::table::Column {path names name {complex 0}} {
    set i [lsearch -exact $names $name]
    if {$i < 0} {
        forge::cli::fail NGSPICE OUTPUT "$path has no column $name"
    }
    if {$complex} {
        if {[lindex $names $i+1] ne $name} {
            forge::cli::fail NGSPICE OUTPUT "$path: $name is not a complex vector (two columns)"
        }
        return $i
    }
    return [lindex [lsearch -exact -all $names $name] end]
}

# Gather PATH ROWS INDICES SCALE -> for each of ROWS, the values at INDICES
# times SCALE, in one list (forgenum::gather); a value that is no finite
# number is an error naming the file, its line and the word.
proc forge::table::Gather {path rows indices scale} {
    if {[catch {forgenum::gather $rows $indices $scale} out opts]} {
        if {[regexp {row (\d+) column (\d+) is not a finite number: (.*)$} $out -> r c word]} {
            forge::cli::fail NGSPICE OUTPUT "$path line [expr {$r + 2}] column [expr {$c + 1}]:\
                $word is not a finite number"
        }
        forge::cli::fail NGSPICE OUTPUT "$path: $out"
    }
    return $out
}

# Build the table dict from the run folder's outputs: points.txt, one row a
# (vgs, vds) run, vgs outer, each holding the points of every vsb (the copies
# of block K at the vsb axis' value K); junction.txt.
proc forge::table::FromRun {dir meta} {
    set g [grid [dict get $meta polarity] [dict get $meta vdd]]
    set ax(0) [dict get $g vgs]
    set ax(1) [dict get $g vds]
    set ax(2) [dict get $g vsb]
    set n0 [llength $ax(0)]; set n1 [llength $ax(1)]; set n2 [llength $ax(2)]
    set path [file join $dir points.txt]
    lassign [ReadWrdata $path] names rows
    set nruns [expr {$n0 * $n1}]
    if {[llength $rows] != $nruns} {
        forge::cli::fail NGSPICE OUTPUT "$path holds [llength $rows] runs, expected $nruns"
    }
    # every run at the grid's (vgs, vds) in table order, every bulk rail at -vsb
    set want(op1.gate) {}
    set want(op1.drain) {}
    foreach a $ax(0) { foreach b $ax(1) { lappend want(op1.gate) $a; lappend want(op1.drain) $b } }
    for {set k 0} {$k < $n2} {incr k} { set want(op1.bulk$k) [lrepeat $nruns [lindex $ax(2) $k]] }
    set check {op1.gate vgs 1.0 op1.drain vds 1.0}
    for {set k 0} {$k < $n2} {incr k} { lappend check op1.bulk$k vsb -1.0 }
    foreach {name what scale} $check {
        set r 1
        foreach v [Gather $path $rows [Column $path $names $name] $scale] w $want($name) {
            incr r
            if {abs($v - $w) > 1e-9} {
                forge::cli::fail NGSPICE OUTPUT "$path line $r: $what = $v, expected $w of the\
                    table grid (vgs outer, then vds)"
            }
        }
    }
    # each quantity in table order (vsb innermost: block K's copies give the
    # K-th point of a run): DC currents of the gate-excited copy; the
    # small-signal currents of the copy excited on terminal t (g, d, b) at
    # terminal x: real part -> conductance, imaginary part / w -> capacitance
    set w [expr {2.0 * acos(-1.0) * [dict get $meta freq_hz]}]
    foreach c {id is} x {d s} {
        set idx {}
        for {set k 0} {$k < $n2} {incr k} { lappend idx [Column $path $names op1.v$x${k}g#branch] }
        set col($c) [Gather $path $rows $idx -1.0]
    }
    foreach {c x t} {gm d g gmis s g gds d d gmb d b} {
        set idx {}
        for {set k 0} {$k < $n2} {incr k} { lappend idx [Column $path $names v$x$k$t#branch 1] }
        set col($c) [Gather $path $rows $idx -1.0]
    }
    foreach x {g d s b} {
        foreach t {g d b} {
            set idx {}
            for {set k 0} {$k < $n2} {incr k} {
                lappend idx [expr {[Column $path $names v$x$k$t#branch 1] + 1}]
            }
            set col(c$x$t) [Gather $path $rows $idx [expr {-1.0 / $w}]]
        }
    }
    # charges: d q/d vsb = -C_xb, d q/d vds = C_xd, d q/d vgs = C_xg, integrated
    # along vsb at (i0, j0), then along vds at (i0, k), then along vgs at
    # (j, k); the last for every (j, k) at once, a vgs plane (n1 n2 values,
    # table order) at a time
    set i0 [IndexOf $ax(0) 0 vgs]
    set j0 [IndexOf $ax(1) 0 vds]
    set k0 [IndexOf $ax(2) 0 vsb]
    set m [expr {$n1 * $n2}]
    foreach x {g d s b} {
        set at0 [lrange $col(c${x}b) [expr {($i0 * $n1 + $j0) * $n2}] [expr {($i0 * $n1 + $j0 + 1) * $n2 - 1}]]
        set qk [Integrate $ax(2) [lmap c $at0 {expr {-$c}}] $k0]
        set plane0 [lrange $col(c${x}d) [expr {$i0 * $m}] [expr {($i0 + 1) * $m - 1}]]
        set base [lrepeat $m 0.0]
        for {set k 0} {$k < $n2} {incr k} {
            set ys {}
            for {set j 0} {$j < $n1} {incr j} { lappend ys [lindex $plane0 [expr {$j * $n2 + $k}]] }
            set j 0
            foreach qj [Integrate $ax(1) $ys $j0] {
                lset base [expr {$j * $n2 + $k}] [expr {[lindex $qk $k] + $qj}]
                incr j
            }
        }
        for {set i 0} {$i < $n0} {incr i} {
            set cg($i) [lrange $col(c${x}g) [expr {$i * $m}] [expr {($i + 1) * $m - 1}]]
        }
        set qi($i0) [lrepeat $m 0.0]
        for {set i [expr {$i0 + 1}]} {$i < $n0} {incr i} {
            set h [expr {[lindex $ax(0) $i] - [lindex $ax(0) $i-1]}]
            set qi($i) [lmap a $qi([expr {$i - 1}]) y $cg($i) z $cg([expr {$i - 1}]) {
                expr {$a + 0.5 * $h * ($y + $z)}
            }]
        }
        for {set i [expr {$i0 - 1}]} {$i >= 0} {incr i -1} {
            set h [expr {[lindex $ax(0) $i+1] - [lindex $ax(0) $i]}]
            set qi($i) [lmap a $qi([expr {$i + 1}]) y $cg($i) z $cg([expr {$i + 1}]) {
                expr {$a - 0.5 * $h * ($y + $z)}
            }]
        }
        set q($x) {}
        for {set i 0} {$i < $n0} {incr i} {
            lappend q($x) {*}[lmap b $base a $qi($i) {expr {$b + $a}}]
        }
    }
    set data [dict create id $col(id) is $col(is) gm $col(gm) gds $col(gds) gmb $col(gmb) \
        qg $q(g) qd $q(d) qs $q(s) qb $q(b) cgg $col(cgg) gmis $col(gmis)]
    # junctions
    variable ja
    variable jp_lo
    variable jp_hi
    set jr [ReadColumns [file join $dir junction.txt]]
    set vj {}
    foreach v [dict get $jr vj_v] { lappend vj [Fmt $v] }
    set ca {}; set cp {}
    foreach c0 [dict get $jr cj0_v] c1 [dict get $jr cja_v] cq [dict get $jr cjq_v] cpp [dict get $jr cjp_v] {
        lappend ca [expr {($c1 - $c0) / $ja}]
        lappend cp [expr {($cpp - $cq) / ($jp_hi - $jp_lo)}]
    }
    set z [IndexOf $vj 0 vj]
    set jdata [dict create vj $vj qa [Integrate $vj $ca $z] qp [Integrate $vj $cp $z] ca $ca cp $cp]
    return [dict create meta $meta axes [dict create vgs $ax(0) vds $ax(1) vsb $ax(2)] \
        data $data junction $jdata]
}

proc forge::table::write {path t} {
    variable columns
    variable jcolumns
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    variable format
    puts $f $format
    dict for {k v} [dict get $t meta] { puts $f "$k $v" }
    foreach a {vgs vds vsb} {
        set ax [dict get $t axes $a]
        puts $f "axis $a [llength $ax] $ax"
    }
    puts $f "columns $columns"
    puts $f data
    # one format a row: the bias triple, then each column at %.10g
    set abc {}
    foreach a [dict get $t axes vgs] { foreach b [dict get $t axes vds] { foreach c [dict get $t axes vsb] {
        lappend abc "$a $b $c"
    }}}
    set spec [list abc $abc]
    set vars {}
    set n 0
    foreach cn [lrange $columns 3 end] {
        lappend spec v$n [dict get $t data $cn]
        lappend vars "\$v$n"
        incr n
    }
    set fmt "%s[string repeat { %.10g} $n]"
    puts $f [join [lmap {*}$spec "format \$fmt \$abc [join $vars]"] \n]
    set vj [dict get $t junction vj]
    puts $f "junction vj [llength $vj]"
    puts $f "jcolumns $jcolumns"
    puts $f jdata
    foreach v $vj qa [dict get $t junction qa] qp [dict get $t junction qp] \
            ca [dict get $t junction ca] cp [dict get $t junction cp] {
        puts $f [list $v [format %.10g $qa] [format %.10g $qp] [format %.10g $ca] [format %.10g $cp]]
    }
    puts $f end
    close $f
    file rename -force $tmp $path
    return $path
}

# One data row of a table file: n finite numbers, or an error naming the line.
proc forge::table::Row {path ln line n} {
    if {[llength $line] != $n} {
        forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: [llength $line] fields, expected $n"
    }
    foreach v $line { Number $path $ln $v "" }
    return $line
}

# Number PATH LN V WHAT: V must be a finite number ("nan", "inf" and values
# beyond the double range such as 1e999 are not); WHAT names it in the error.
proc forge::table::Number {path ln v what} {
    if {![string is double -strict $v]} {
        forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: $what\"$v\" is not a number"
    }
    if {![forge::cli::finite $v]} {
        forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: $what\"$v\" is not a finite\
            number; expected one within +-1.8e308"
    }
    return $v
}

# The header keys of a table file and what each value must be.
namespace eval forge::table {
    variable header {
        model word polarity polarity w_um positive l_um positive kit word corner word
        temp_c temperature vdd positive freq_hz positive deck_hash word sign sign
    }
    variable header_required {model polarity w_um l_um corner temp_c vdd}
}

# Header PATH LN KEY VALUE: one header line checked; returns VALUE.
proc forge::table::Header {path ln key value} {
    variable header
    set at "table \"$path\" line $ln"
    if {![dict exists $header $key]} {
        forge::cli::fail TABLE FORMAT "$at: unknown header key \"$key\"; expected one of\
            [join [dict keys $header] {, }]"
    }
    switch -- [dict get $header $key] {
        word {
            if {![regexp {^\S+$} $value]} {
                forge::cli::fail TABLE FORMAT "$at: $key \"$value\"; expected one word"
            }
        }
        polarity {
            if {$value ni {n p}} {
                forge::cli::fail TABLE FORMAT "$at: polarity \"$value\"; expected n or p"
            }
        }
        sign {
            if {$value ne "real"} {
                forge::cli::fail TABLE FORMAT "$at: sign \"$value\"; expected real (real\
                    terminal differences)"
            }
        }
        positive {
            if {![forge::cli::finite $value] || $value <= 0} {
                forge::cli::fail TABLE FORMAT "$at: $key \"$value\"; expected a finite number\
                    greater than 0"
            }
        }
        temperature {
            set lo [forge::spec::limit temp_min_c]
            set hi [forge::spec::limit temp_max_c]
            if {![forge::cli::finite $value] || $value < $lo || $value > $hi} {
                forge::cli::fail TABLE FORMAT "$at: temp_c \"$value\"; expected a number in\
                    $lo..$hi (C)"
            }
        }
    }
    return $value
}

# Axis PATH LN NAME N VALUES: an axis line checked: a bias axis named once,
# N (two or more) finite values, strictly ascending; returns the values.
proc forge::table::Axis {path ln name n vals axes} {
    set at "table \"$path\" line $ln"
    if {$name ni {vgs vds vsb}} {
        forge::cli::fail TABLE FORMAT "$at: axis \"$name\"; expected vgs, vds or vsb"
    }
    if {[dict exists $axes $name]} {
        forge::cli::fail TABLE FORMAT "$at: axis $name is given twice"
    }
    if {[catch {llength $vals} count] || $count != $n} {
        forge::cli::fail TABLE FORMAT "$at: axis $name holds [regexp -all {\S+} $vals]\
            values, expected $n"
    }
    if {$n < 2} {
        forge::cli::fail TABLE FORMAT "$at: axis $name holds $n values; expected 2 or more"
    }
    set prev ""
    foreach v $vals {
        Number $path $ln $v "axis $name value "
        if {$prev ne "" && $v <= $prev} {
            forge::cli::fail TABLE FORMAT "$at: axis $name value \"$v\" does not exceed the one\
                before it ($prev); expected ascending values"
        }
        set prev $v
    }
    return $vals
}

# First PATH LINE: LINE, the first line of a table file, must name the
# format; a table of format 1 (before the gmis column) is named as such.
proc forge::table::First {path line} {
    variable format
    if {$line eq $format} return
    if {$line eq "# forge-inversion device table 1"} {
        forge::cli::fail TABLE FORMAT "table \"$path\" is of format 1, which has no gmis column;\
            expected \"$format\": sweep it again (forge-inversion tables)"
    }
    forge::cli::fail TABLE FORMAT "table \"$path\": line 1 is not \"$format\""
}

# Head PATH LINES -> {meta axes N}: the header of a table file's LINES (its
# first line already checked) read and checked up to its "data" line, N the
# number of lines before the first data row. A header without a "data" line
# or without a required key is an error naming the file.
proc forge::table::Head {path lines} {
    variable columns
    variable header_required
    set meta [dict create]
    set axes [dict create]
    set ln 1
    set data 0
    foreach line [lrange $lines 1 end] {
        incr ln
        if {$line eq ""} continue
        if {[regexp {^axis (\S+) (\d+) (.*)$} $line -> name n vals]} {
            dict set axes $name [Axis $path $ln $name $n $vals $axes]
        } elseif {[regexp {^columns (.*)$} $line -> cols]} {
            if {$cols ne $columns} {
                forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: columns \"$cols\", expected \"$columns\""
            }
        } elseif {$line eq "data"} {
            set data 1
            break
        } elseif {[regexp {^axis\M} $line]} {
            forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: cannot read \"$line\";\
                expected \"axis NAME COUNT VALUES...\""
        } elseif {[regexp {^(\S+) (.*)$} $line -> k v]} {
            if {[dict exists $meta $k]} {
                forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: header key $k is\
                    given twice"
            }
            dict set meta $k [Header $path $ln $k $v]
        } else {
            forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: cannot read \"$line\""
        }
    }
    if {!$data} {
        forge::cli::fail TABLE FORMAT "table \"$path\" ends before its \"data\" line (cut short?)"
    }
    foreach k $header_required {
        if {![dict exists $meta $k]} {
            forge::cli::fail TABLE FORMAT "table \"$path\" has no \"$k\" line"
        }
    }
    return [list $meta $axes $ln]
}

# header PATH -> the header dict (model, corner, temp_c, ...) of a table
# file, read and checked as read does, without its data
proc forge::table::header {path} {
    if {[catch {open $path} f]} {
        forge::cli::fail TABLE MISSING "table \"$path\" cannot be read: $f"
    }
    set lines {}
    while {[gets $f line] >= 0} {
        lappend lines $line
        if {$line eq "data"} break
    }
    close $f
    First $path [lindex $lines 0]
    return [lindex [Head $path $lines] 0]
}

# read PATH -> dict {meta axes data junction}; any garbled line is an error
# naming the file and the line.
proc forge::table::read {path} {
    variable columns
    variable jcolumns
    variable header_required
    if {![file exists $path]} {
        forge::cli::fail TABLE MISSING "table \"$path\" is missing"
    }
    if {![file isfile $path]} {
        forge::cli::fail TABLE FORMAT "table \"$path\" is a folder; expected a table file"
    }
    if {![file readable $path]} {
        forge::cli::fail TABLE FORMAT "table \"$path\" cannot be read by this user; expected a\
            readable table file"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    set lines [split $text \n]
    First $path [lindex $lines 0]
    lassign [Head $path $lines] meta axes ln
    set state data
    set rows {}
    set jrows {}
    set ended 0
    foreach line [lrange $lines $ln end] {
        incr ln
        if {$line eq ""} continue
        switch -- $state {
            data {
                if {[regexp {^junction vj (\d+)$} $line -> nj]} {
                    set state jhead
                    set jline $ln
                    continue
                }
                lappend rows [Row $path $ln $line [llength $columns]]
            }
            jhead {
                if {$line eq "jcolumns $jcolumns"} continue
                if {$line eq "jdata"} { set state jdata; continue }
                forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: cannot read \"$line\""
            }
            jdata {
                if {$line eq "end"} { set ended 1; set state done; continue }
                lappend jrows [Row $path $ln $line [llength $jcolumns]]
            }
            done {
                forge::cli::fail TABLE FORMAT "table \"$path\" line $ln: text after \"end\""
            }
        }
    }
    if {!$ended} {
        forge::cli::fail TABLE FORMAT "table \"$path\" ends before its \"end\" line (cut short?)"
    }
    foreach a {vgs vds vsb} {
        if {![dict exists $axes $a]} {
            forge::cli::fail TABLE FORMAT "table \"$path\" has no axis $a"
        }
    }
    set n0 [llength [dict get $axes vgs]]
    set n1 [llength [dict get $axes vds]]
    set n2 [llength [dict get $axes vsb]]
    if {[llength $rows] != $n0 * $n1 * $n2} {
        forge::cli::fail TABLE FORMAT "table \"$path\" holds [llength $rows] rows, expected [expr {$n0 * $n1 * $n2}]"
    }
    set data [dict create]
    foreach c [lrange $columns 3 end] { dict set data $c {} }
    set k 0
    foreach a [dict get $axes vgs] { foreach b [dict get $axes vds] { foreach c [dict get $axes vsb] {
        set row [lindex $rows $k]
        if {abs([lindex $row 0] - $a) > 1e-9 || abs([lindex $row 1] - $b) > 1e-9 || abs([lindex $row 2] - $c) > 1e-9} {
            forge::cli::fail TABLE FORMAT "table \"$path\" row [expr {$k + 1}] is at ([lrange $row 0 2]), expected ($a $b $c)"
        }
        foreach cn [lrange $columns 3 end] v [lrange $row 3 end] { dict lappend data $cn $v }
        incr k
    }}}
    if {[llength $jrows] != $nj} {
        forge::cli::fail TABLE FORMAT "table \"$path\" holds [llength $jrows] junction rows,\
            expected $nj (line $jline)"
    }
    set prev ""
    foreach row $jrows {
        set v [lindex $row 0]
        if {$prev ne "" && $v <= $prev} {
            forge::cli::fail TABLE FORMAT "table \"$path\": junction vj value \"$v\" does not\
                exceed the one before it ($prev); expected ascending values"
        }
        set prev $v
    }
    set jdata [dict create]
    foreach c $jcolumns { dict set jdata $c {} }
    foreach row $jrows { foreach cn $jcolumns v $row { dict lappend jdata $cn $v } }
    return [dict create meta $meta axes $axes data $data junction $jdata path $path]
}

# sweep: device tables of a list of {model w l}, one ngspice session a device,
# run in parallel; returns the list of table paths. A table whose deck hash
# matches is kept: no ngspice starts for it.
proc forge::table::sweep {devices corner temp out} {
    return [sweep_many [lmap d $devices {list {*}$d $corner $temp}] $out]
}

# sweep_many TABLES OUT: sweep for a list of {model w l corner temp}, all
# corners' runs in one job list; returns the table paths in that order. Each
# table is written as its run ends, while the others go on.
proc forge::table::sweep_many {tables out} {
    variable convert
    foreach row [lsort -unique [lmap t $tables {lrange $t 3 4}]] {
        forge::kit::check_section [lindex $row 0]
        forge::kit::check_temp [lindex $row 1]
    }
    set libdir [file join $out kit]
    set rundir [file join $out runs]
    set tabdir [file join $out tables]
    file mkdir $rundir $tabdir
    set jobs {}
    set paths {}
    foreach t $tables {
        lassign $t model w l corner temp
        set d [deck $model $w $l $corner $temp $libdir]
        set hash [forge::ngspice::hash $d]
        set path [file join $tabdir [file_name $model $w $l $corner $temp]]
        lappend paths $path
        if {[file exists $path] && [TableHash $path] eq $hash} { continue }
        set job [list $model $w $l $corner $temp $hash]
        set dir [forge::ngspice::prepare $rundir $d \
            -label "table $model w[forge::netlist::um $w] l[forge::netlist::um $l] $corner $temp C" \
            -values {points.txt junction.txt} \
            -post [list "the table file (forge::table::convert)" [info nameofexecutable] $convert {*}$job]]
        lappend jobs [list $dir $path {*}$job]
    }
    set cached [expr {[llength $tables] - [llength $jobs]}]
    if {$cached > 0} {
        forge::progress::note "tables: $cached of [llength $tables] in $tabdir made before\
            (their deck hash matches), [llength $jobs] to sweep"
    }
    if {[llength $jobs] > 0} {
        set byrun [dict create]
        foreach j $jobs { dict set byrun [lindex $j 0] $j }
        forge::ngspice::run_many [dict keys $byrun] 0 [list forge::table::Write_run $byrun]
        # the runs done before this sweep (and any a failure left unwritten)
        foreach j $jobs {
            lassign $j dir path
            if {![file exists $path] || [TableHash $path] ne [lindex $j end]} { Write_job $j }
        }
    }
    return $paths
}

# sweep_rows ROWS OUT -> one list of table paths a row. ROWS: {section temp
# devices} each; the sweeps of all rows run through one job list
# (sweep_many), so that the cores stay busy across corners.
proc forge::table::sweep_rows {rows out} {
    set tables {}
    foreach r $rows {
        lassign $r corner temp devices
        foreach d $devices { lappend tables [list {*}$d $corner $temp] }
    }
    set paths [sweep_many $tables $out]
    set res {}
    set k 0
    foreach r $rows {
        set n [llength [lindex $r 2]]
        lappend res [lrange $paths $k [expr {$k + $n - 1}]]
        incr k $n
    }
    return $res
}

# Write_run JOBS DIR: the table of run folder DIR (a key of JOBS, a dict of
# folder -> job) written once its run passed (forge::ngspice::run_many)
proc forge::table::Write_run {jobs dir} {
    Write_job [dict get $jobs $dir]
}

# Write_job JOB: the table file of one job {dir path model w l corner temp
# hash}: the one the worker converted in the run folder (run_table.tbl, by
# convert.tcl after the run), moved to PATH when it is there with the job's
# deck hash, else converted here (whose errors name the run's files)
proc forge::table::Write_job {job} {
    lassign $job dir path model w l corner temp hash
    set done [file join $dir run_table.tbl]
    if {[file exists $done] && [TableHash $done] eq $hash} {
        file rename -force $done $path
        return $path
    }
    return [convert $dir $path $model $w $l $corner $temp $hash]
}

# convert DIR PATH MODEL W L CORNER TEMP HASH -> PATH: the table file of a
# passed sweep run in DIR (FromRun, write)
proc forge::table::convert {dir path model w l corner temp hash} {
    variable freq
    set meta [dict create model $model polarity [polarity $model] \
        w_um [forge::netlist::um $w] l_um [forge::netlist::um $l] kit sky130A corner $corner \
        temp_c $temp vdd [forge::spec::vdd $corner] freq_hz $freq deck_hash $hash sign real]
    return [write $path [FromRun $dir $meta]]
}

proc forge::table::TableHash {path} {
    set f [open $path]
    set h ""
    while {[gets $f line] >= 0} {
        if {[regexp {^deck_hash (\S+)} $line -> h]} break
        if {$line eq "data"} break
    }
    close $f
    return $h
}

package provide forge::table 0.1

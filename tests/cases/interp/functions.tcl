# Test functions and tables of the interpolation tests that must see an
# interval error (tests/interp.test 9.x, lib/table/table.test 8.x,
# lib/liberty/liberty.test 8.x, lib/veriloga/veriloga.test 5.x; the planted
# faults of tests/interval.test). Sourced by those tests; the tables are
# written at test time into the test's own temporary folder, from the
# formulas below (no simulator run, no other project's data).
#
# A test function is a dict {c0 C0 k K factors {F1 F2 ..}}:
#   f(u1, u2, ..) = C0 + K * F1(u1) * F2(u2) * ..
# with one factor a grid axis, none of them a polynomial:
#   {exp a b}   exp(a u + b)
#   {tanh a b}  tanh(a u + b)
#   {rec a}     1 / (1 + a u)          (u > -1/a)
# On the grids below the corner values of every function all differ
# (checked by the tests), and no axis is uniform.
#
# ERROR ESTIMATE OF THE CUBIC SPLINE (the tolerance of the cubic tests). For
# a C2 cubic spline interpolating a smooth f at spacing h, |s - f| is of
# order h^4 max|f''''|; for the complete spline the bound is
# (5/384) h^4 max|f''''| (C. A. Hall and W. W. Meyer, J. Approx. Theory 16,
# 1976). Estimate at a point p: the sum over the axes a of
#   (5/384) h_a^4 max|d^4 f/du_a^4|
# with h_a the widest grid interval among the one holding p_a and its two
# neighbours, and the maximum taken over those intervals (the other axes'
# factors at their largest magnitude over their own three intervals). The
# not-a-knot ends and the tensor product have no such proved constant; the
# tests state the measured ratio of error to this estimate beside their
# tolerance. Evaluating one knot interval too early changes the value by
# the third-derivative jump at the skipped knot times (u - knot)^3 / 6: in
# the last interval of an axis (the not-a-knot spline's last knot span is
# two grid intervals wide) that is several times the estimate, which is
# what the tests' points there are for.

namespace eval icase {}

# Value, third and fourth derivative of one factor at u.
proc icase::Factor {spec u} {
    set kind [lindex $spec 0]
    set a [lindex $spec 1]
    switch -- $kind {
        exp {
            set b [lindex $spec 2]
            set e [expr {exp($a * $u + $b)}]
            return [list $e [expr {$a**3 * $e}] [expr {$a**4 * $e}]]
        }
        tanh {
            set b [lindex $spec 2]
            set t [expr {tanh($a * $u + $b)}]
            set s [expr {1.0 - $t * $t}]
            # tanh''' = s (4 - 6 s), tanh'''' = 8 t s (3 s - 1), s = 1 - tanh^2
            return [list $t [expr {$a**3 * $s * (4.0 - 6.0 * $s)}] \
                [expr {$a**4 * 8.0 * $t * $s * (3.0 * $s - 1.0)}]]
        }
        rec {
            set w [expr {1.0 + $a * $u}]
            if {$w <= 0} { error "icase: factor $spec is not defined at $u" }
            return [list [expr {1.0 / $w}] [expr {-6.0 * $a**3 / $w**4}] [expr {24.0 * $a**4 / $w**5}]]
        }
        default { error "icase: unknown factor kind \"$kind\"" }
    }
}

# f at the point p (one coordinate an axis).
proc icase::Value {fn p} {
    set v [dict get $fn k]
    foreach spec [dict get $fn factors] u $p {
        set v [expr {$v * [lindex [Factor $spec $u] 0]}]
    }
    return [expr {[dict get $fn c0] + $v}]
}

# Largest |value| (which 0), |third derivative| (1) or |fourth| (2) of a
# factor over [lo, hi], sampled at 81 evenly spaced points including both
# ends (exact for the monotone exp and rec terms; for tanh a sample close to
# the largest).
proc icase::MaxAbs {spec which lo hi} {
    set m 0.0
    for {set k 0} {$k <= 80} {incr k} {
        set u [expr {$lo + ($hi - $lo) * $k / 80.0}]
        set m [expr {max($m, abs([lindex [Factor $spec $u] $which]))}]
    }
    return $m
}

# The interval of an axis that holds u (index i of its lower end, the last
# interval for u at or past the last point) and its neighbours: {lo hi h},
# the span of the three intervals and the widest of them.
proc icase::Around {ax u} {
    set n [llength $ax]
    set i 0
    while {$i < $n - 2 && $u >= [lindex $ax [expr {$i + 1}]]} { incr i }
    set lo [expr {max(0, $i - 1)}]
    set hi [expr {min($n - 1, $i + 2)}]
    set h 0.0
    for {set k $lo} {$k < $hi} {incr k} {
        set h [expr {max($h, [lindex $ax [expr {$k + 1}]] - [lindex $ax $k])}]
    }
    return [list [lindex $ax $lo] [lindex $ax $hi] $h]
}

# The cubic spline's error estimate at p (see the top of this file).
proc icase::Estimate {fn axes p} {
    set facs [dict get $fn factors]
    set d [llength $axes]
    set around {}
    foreach ax $axes u $p { lappend around [Around $ax $u] }
    set e 0.0
    for {set a 0} {$a < $d} {incr a} {
        lassign [lindex $around $a] lo hi h
        set t [expr {$h**4 * [MaxAbs [lindex $facs $a] 2 $lo $hi]}]
        for {set b 0} {$b < $d} {incr b} {
            if {$b == $a} continue
            lassign [lindex $around $b] blo bhi
            set t [expr {$t * [MaxAbs [lindex $facs $b] 0 $blo $bhi]}]
        }
        set e [expr {$e + $t}]
    }
    return [expr {abs([dict get $fn k]) * 5.0 / 384.0 * $e}]
}

# Every grid point of a list of axes, C order (last axis fastest).
proc icase::GridPoints {axes} {
    set pts {{}}
    foreach ax $axes {
        set next {}
        foreach p $pts { foreach u $ax { lappend next [concat $p [list $u]] } }
        set pts $next
    }
    return $pts
}

proc icase::Values {fn axes} {
    lmap p [GridPoints $axes] { Value $fn $p }
}

# Corner values of fn on the axes all differ: 1 or 0.
proc icase::CornersDiffer {fn axes} {
    set ends {}
    foreach ax $axes { lappend ends [list [lindex $ax 0] [lindex $ax end]] }
    set v [lmap p [GridPoints $ends] { Value $fn $p }]
    expr {[llength [lsort -real -unique $v]] == [llength $v]}
}

# No axis is uniform: each has two intervals whose widths differ by more
# than 1%: 1 or 0.
proc icase::NonUniform {axes} {
    foreach ax $axes {
        set w {}
        for {set i 1} {$i < [llength $ax]} {incr i} {
            lappend w [expr {[lindex $ax $i] - [lindex $ax [expr {$i - 1}]]}]
        }
        set w [lsort -real $w]
        if {[lindex $w end] < 1.01 * [lindex $w 0]} { return 0 }
    }
    return 1
}

# Points off the grid: on each axis the picks {interval fraction} (interval
# "last" is the last one, "mid" the middle one), every combination over the
# axes; each point is {label coordinates}, the label naming the picks.
proc icase::Points {axes picks} {
    set pts {{{} {}}}
    foreach ax $axes pk $picks {
        set n [llength $ax]
        set next {}
        foreach p $pts {
            lassign $p label coords
            foreach pick $pk {
                lassign $pick i f
                switch -- $i {
                    last { set i [expr {$n - 2}] }
                    mid { set i [expr {($n - 2) / 2}] }
                }
                set lo [lindex $ax $i]
                set hi [lindex $ax [expr {$i + 1}]]
                lappend next [list [concat $label [list [lindex $pick 0]:$f]] \
                    [concat $coords [list [expr {$lo + $f * ($hi - $lo)}]]]]
            }
        }
        set pts $next
    }
    return $pts
}

# Bilinear value of the grid values of fn on the cell of (x, y), the end
# cell continued past either end (the Liberty NLDM reading): its own
# interval search, independent of the code under test.
proc icase::Bilinear {fn xs ys x y} {
    set i 0
    while {$i < [llength $xs] - 2 && $x > [lindex $xs [expr {$i + 1}]]} { incr i }
    set j 0
    while {$j < [llength $ys] - 2 && $y > [lindex $ys [expr {$j + 1}]]} { incr j }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j + 1}]]
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set w [expr {($y - $y0) / ($y1 - $y0)}]
    expr {(1 - $u) * (1 - $w) * [Value $fn [list $x0 $y0]] + $u * (1 - $w) * [Value $fn [list $x1 $y0]]
          + (1 - $u) * $w * [Value $fn [list $x0 $y1]] + $u * $w * [Value $fn [list $x1 $y1]]}
}

# ------------------------------------------------------------------ device tables

# The n-type axes of the synthetic device tables (vgs, vds, vsb in V).
proc icase::DeviceAxes {} {
    return {{-0.2 0.05 0.25 0.45 0.7 0.9 1.2 1.5}
            {0 0.02 0.06 0.15 0.35 0.6 1.0 1.5}
            {0 0.2 0.5 0.8 1.2 1.5}}
}

# The functions of the device tables, n-type sign, arguments vgs vds vsb:
#   lookup:   id = 1e-12 sinh(P) phi(vds), phi = 1 - exp(-vds/UT): the look-up
#             splines asinh(id / phi / 1e-12) = P (lib/table/lookup.tcl);
#             qg = 1e-16 Q, splined as it is.
#   veriloga: ich = exp(L) phi(vds): the model splines
#             LNH = ln(ich / phi) = L (templates/veriloga/table_model.va).
proc icase::DeviceFn {name} {
    switch -- $name {
        P { return {c0 12.0 k 3.0 factors {{exp 1.3 0.0} {tanh 1.4 0.2} {rec 0.5}}} }
        Q { return {c0 1.0 k 2.0 factors {{exp 0.9 -0.3} {tanh 1.1 -0.4} {rec 0.7}}} }
        L { return {c0 -24.0 k 4.0 factors {{exp 1.2 0.0} {tanh 1.3 0.25} {rec 0.45}}} }
        default { error "icase: no device function \"$name\"" }
    }
}

# kT/q at 25 C, as lib/table/lookup.tcl and forge::veriloga compute it.
proc icase::Ut {} { expr {8.617333262e-5 * 298.15} }
proc icase::UtExact {} { expr {1.380649e-23 / 1.602176634e-19 * 298.15} }

# write_device KIND POL PATH: a synthetic device table of the format of
# lib/table/table.tcl (KIND lookup or veriloga, POL n or p). The p table
# holds the same device in real sign: every axis negated and reversed,
# currents and charges negated, so that its n-type view is the n table.
proc icase::write_device {kind pol path} {
    set s [expr {$pol eq "p" ? -1.0 : 1.0}]
    lassign [DeviceAxes] vgs vds vsb
    if {$kind eq "lookup"} { set ut [Ut] } else { set ut [UtExact] }
    set P [DeviceFn P]; set Q [DeviceFn Q]; set L [DeviceFn L]
    foreach c {id is gm gds gmb qg qd qs qb cgg gmis} { set d($c) {} }
    foreach a $vgs { foreach b $vds { foreach c $vsb {
        set phi [expr {1.0 - exp(-$b / $ut)}]
        set q [expr {1e-16 * [Value $Q [list $a $b $c]]}]
        if {$kind eq "lookup"} {
            set id [expr {1e-12 * sinh([Value $P [list $a $b $c]]) * $phi}]
            if {$b == 0} {
                # gds at vds = 0: d id/d vds = 1e-12 sinh(P) / UT; the look-up
                # takes UT * gds as id / phi there
                set gds [expr {1e-12 * sinh([Value $P [list $a 0.0 $c]]) / $ut}]
            } else {
                set gds [expr {1e-6 * (1.0 + $a + $b * $b)}]
            }
            set is [expr {-$id}]
        } else {
            set id [expr {exp([Value $L [list $a $b $c]]) * $phi}]
            set is [expr {-$id}]
            set gds [expr {1e-6 * (1.0 + $a + $b * $b)}]
        }
        lappend d(id) $id
        lappend d(is) $is
        # gm, gmb, cgg and gmis are not read by the tests; kept so the table is complete
        lappend d(gm) [expr {1e-6 * (1.0 + $a)}]
        lappend d(gmis) [expr {-1e-6 * (1.0 + $a)}]
        lappend d(gds) $gds
        lappend d(gmb) [expr {1e-7 * (1.0 + $a)}]
        lappend d(qg) $q
        lappend d(qd) [expr {-0.3 * $q}]
        lappend d(qs) [expr {-0.3 * $q}]
        lappend d(qb) [expr {-0.4 * $q}]
        lappend d(cgg) 1e-16
    }}}
    set vj {-0.2 0 0.3 0.6 1.0 1.4}
    set j [dict create vj $vj qa [lmap v $vj {expr {1e-15 * $v}}] qp [lmap v $vj {expr {1e-16 * $v}}] \
        ca [lrepeat 6 1e-15] cp [lrepeat 6 1e-16]]
    if {$pol eq "p"} {
        set vgs [Mirror $vgs]; set vds [Mirror $vds]; set vsb [Mirror $vsb]
        foreach c {id is qg qd qs qb} { set d($c) [Mirror $d($c)] }
        foreach c {gm gds gmb cgg gmis} { set d($c) [lreverse $d($c)] }
        set j [dict create vj [Mirror $vj] qa [Mirror [dict get $j qa]] qp [Mirror [dict get $j qp]] \
            ca [lreverse [dict get $j ca]] cp [lreverse [dict get $j cp]]]
    }
    set meta [dict create model synthetic_${kind}_${pol}fet polarity $pol w_um 1.00 l_um 0.15 \
        kit sky130A corner tt temp_c 25 vdd 1.5 freq_hz 1e3 deck_hash none sign real]
    set data [dict create]
    foreach c {id is gm gds gmb qg qd qs qb cgg gmis} { dict set data $c $d($c) }
    forge::table::write $path [dict create meta $meta \
        axes [dict create vgs $vgs vds $vds vsb $vsb] data $data junction $j]
    return $path
}

# A list reversed and negated (a real-sign pfet axis or C-order column).
proc icase::Mirror {list} {
    lmap v [lreverse $list] { expr {$v == 0 ? 0 : -$v} }
}

# The Verilog-A model keeps at vds = 0 the quadratic extrapolation of LNH
# from the first three vds > 0 points, not L itself. Bound of that error:
# max |d^3 L/d vds^3| over [0, vds_3] times vds_1 vds_2 vds_3 / 6 (the
# remainder of quadratic interpolation), the vgs and vsb factors at their
# largest over the whole axes, or, given a point p, over the interval of
# p's vgs and vsb and their neighbours (as icase::Estimate takes them).
proc icase::ExtrapolationBound {{p {}}} {
    set fn [DeviceFn L]
    lassign [DeviceAxes] xs ys zs
    lassign [dict get $fn factors] fx fy fz
    lassign [lrange $ys 1 3] y1 y2 y3
    if {$p eq ""} {
        set rx [list [lindex $xs 0] [lindex $xs end]]
        set rz [list [lindex $zs 0] [lindex $zs end]]
    } else {
        set rx [lrange [Around $xs [lindex $p 0]] 0 1]
        set rz [lrange [Around $zs [lindex $p 2]] 0 1]
    }
    set m [expr {abs([dict get $fn k]) * [MaxAbs $fx 0 {*}$rx] \
        * [MaxAbs $fy 1 0.0 $y3] * [MaxAbs $fz 0 {*}$rz]}]
    return [expr {$m * $y1 * $y2 * $y3 / 6.0}]
}

# ------------------------------------------------------------------ Liberty tables

# Index of the written Liberty tables (SI: s, F), not uniform.
proc icase::LibertyAxes {} {
    return {{5e-12 1.8e-11 4.5e-11 1.1e-10 2.6e-10 6e-10 1.5e-09}
            {5e-16 1.7e-15 4.5e-15 1.1e-14 2.6e-14 6e-14 1.5e-13}}
}

# Table functions of (slew, load) in s and F: x = slew / 1 ns, y = load /
# 100 fF inside the factors.
proc icase::LibertyFn {table} {
    switch -- $table {
        cell_rise       { return {c0 3.0e-10 k 1.2e-10 factors {{exp 1.1e9 0.0} {tanh 1.6e13 0.3}}} }
        cell_fall       { return {c0 3.5e-10 k 0.9e-10 factors {{exp 0.8e9 0.2} {tanh 2.2e13 0.1}}} }
        rise_transition { return {c0 4.0e-11 k 2.1e-10 factors {{exp 0.6e9 0.0} {tanh 1.2e13 0.4}}} }
        fall_transition { return {c0 3.0e-11 k 1.6e-10 factors {{exp 0.5e9 0.1} {tanh 1.9e13 0.2}}} }
        default { error "icase: no Liberty table \"$table\"" }
    }
}

# The four tables of one arc, SI, rows of index_2 values per index_1 entry.
proc icase::liberty_tables {} {
    lassign [LibertyAxes] i1 i2
    set tabs [dict create]
    foreach tn {cell_rise cell_fall rise_transition fall_transition} {
        set fn [LibertyFn $tn]
        set rows {}
        foreach s $i1 {
            lappend rows [lmap c $i2 { Value $fn [list $s $c] }]
        }
        dict set tabs $tn [dict create index_1 $i1 index_2 $i2 values $rows]
    }
    return $tabs
}

# ------------------------------------------------------------------ extension tests

# Axes and functions of tests/interp.test 9.x (2 and 3 axes).
proc icase::SplineAxes {d} {
    lrange {{-1.0 -0.55 -0.2 0.3 0.7 1.2 1.5 2.0}
            {-1.0 -0.7 -0.3 0.0 0.2 0.5 0.8 1.0}
            {0.0 0.3 0.8 1.2 1.9 2.5}} 0 [expr {$d - 1}]
}
proc icase::SplineFn {d} {
    dict create c0 0.0 k 1.0 \
        factors [lrange {{exp 1.6 0.0} {tanh 1.2 -0.3} {rec 0.6}} 0 [expr {$d - 1}]]
}

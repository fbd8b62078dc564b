# Writes the two small synthetic tables of lib/veriloga/veriloga.test (run
# from the project top: tclsh tests/cases/veriloga/make.tcl). They are made
# by this project from the formulas below, not from any simulator run.
# In n-type sign (a = vgs, b = vds, c = vsb):
#   ich = exp(P(a,b,c)) * (1 - exp(-b/UT)),  UT = kT/q at 25 C
#   P   cubic in a and c, quadratic in b, with cross terms: a C2 not-a-knot
#       cubic spline reproduces it exactly and the quadratic extrapolation
#       to vds = 0 is exact, so the model's current is known in closed form;
#   id  = ich + LEAK(b), is = -ich + LEAK(b) (the leak is not channel current
#       and the generator must remove it);
#   qg  = G(a,b,c), qd = D(a,b,c), qs = S(a,b,c), D = S on b = 0, each at most
#       cubic in every axis; qb = -(qg + qd + qs);
#   qa(v) = QA(v), qp(v) = QP(v) cubic, zero at v = 0.
# The pfet table holds the same device in real sign: every axis negated and
# reversed, id, is and the charges negated (junction: v and q negated).
# gm, gds, gmb, cgg and gmis (= d is/d vgs) are the analytic derivatives (unused by the
# generator, kept so the table is complete).
set top [pwd]
lappend auto_path [file join $top lib]
package require forge::table
source [file join $top tests cases veriloga synth.tcl]

proc synth::make {pol path} {
    set vgs {-0.3 0 0.25 0.5 0.8 1.1 1.4}
    set vds {0 0.02 0.06 0.15 0.4 0.8 1.2}
    set vsb {0 0.3 0.7 1.2}
    set vj {-0.2 0 0.3 0.6 1.0 1.4}
    set meta [dict create model synthetic_${pol}fet polarity $pol w_um 1.00 l_um 0.15 \
        kit sky130A corner tt temp_c 25 vdd 1.2 freq_hz 1e3 deck_hash none sign real]
    foreach c {id is gm gds gmb qg qd qs qb cgg gmis} { set d($c) {} }
    foreach a $vgs { foreach b $vds { foreach c $vsb {
        set ich [Ich $a $b $c]
        set e [expr {exp([P $a $b $c])}]
        lappend d(id) [expr {$ich + [Leak $b]}]
        lappend d(is) [expr {-$ich + [Leak $b]}]
        lappend d(gm) [expr {$ich * [Pa $a $b $c]}]
        lappend d(gmis) [expr {-$ich * [Pa $a $b $c]}]
        lappend d(gds) [expr {$ich * [Pb $a $b $c] + $e * exp(-$b / $synth::ut) / $synth::ut + 1e-14}]
        lappend d(gmb) [expr {-$ich * [Pc $a $b $c]}]
        lappend d(qg) [G $a $b $c]
        lappend d(qd) [D $a $b $c]
        lappend d(qs) [S $a $b $c]
        lappend d(qb) [expr {-([G $a $b $c] + [D $a $b $c] + [S $a $b $c])}]
        lappend d(cgg) [expr {1e-16 * (2 + 0.7*$b - 0.4*$c + 0.6*$a*$a)}]
    }}}
    set j [dict create vj $vj qa [lmap v $vj {QA $v}] qp [lmap v $vj {QP $v}] \
        ca [lmap v $vj {CA $v}] cp [lmap v $vj {CP $v}]]
    if {$pol eq "p"} {
        # real sign: axes negated and reversed; the flat C-order lists reverse
        set vgs [Neg $vgs]; set vds [Neg $vds]; set vsb [Neg $vsb]
        foreach c {id is qg qd qs qb} { set d($c) [Neg $d($c)] }
        foreach c {gm gds gmb cgg gmis} { set d($c) [lreverse $d($c)] }
        set j [dict create vj [Neg $vj] qa [Neg [dict get $j qa]] qp [Neg [dict get $j qp]] \
            ca [lreverse [dict get $j ca]] cp [lreverse [dict get $j cp]]]
    }
    set data [dict create]
    foreach c {id is gm gds gmb qg qd qs qb cgg gmis} { dict set data $c $d($c) }
    set t [dict create meta $meta axes [dict create vgs $vgs vds $vds vsb $vsb] \
        data $data junction $j]
    forge::table::write $path $t
}

set dir [file join $top tests cases veriloga]
synth::make n [file join $dir n_poly.tbl]
synth::make p [file join $dir p_poly.tbl]

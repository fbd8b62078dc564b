# Writes the small synthetic tables of the table tests (run from the project
# top: tclsh tests/cases/table/make.tcl). Every column is an analytic function
# of (vgs, vds, vsb) whose corners all differ:
#   id  = 1e-12 sinh(P) phi(vds)       P cubic in each axis
#   gm  = d id/d vgs = 1e-12 cosh(P) dP/dA phi(vds); is = -id, gmis = -gm
#   gds = (1e-12 sinh(P(vgs,0,vsb)) / (s UT)) at vds = 0, R elsewhere
#   qg  = C(vgs, vds, vsb)             cubic in each axis
# so that a C2 not-a-knot spline of the shaped values reproduces P and C.
set top [pwd]
lappend auto_path [file join $top lib]
package require forge::table

proc P {a b c} { expr {18 + 3*$a + 2*$b - $c + 0.5*$a*$b - 0.7*$a*$a + 0.2*$b*$b*$b + 0.1*$a*$b*$c + 0.3*$c*$c} }
proc PA {a b c} { expr {3 + 0.5*$b - 1.4*$a + 0.1*$b*$c} }
proc C {a b c} { expr {1e-16 * (1 + 2*$a + 3*$b + 5*$c + 7*$a*$b + 11*$a*$c + 13*$b*$c + 17*$a*$b*$c + $a*$a*$a)} }

proc make {pol path} {
    set s [expr {$pol eq "p" ? -1.0 : 1.0}]
    set vgs {-0.2 0 0.3 0.6 0.9 1.2}
    set vds {0 0.05 0.2 0.6 1.0 1.4}
    set vsb {0 0.4 0.8 1.2}
    if {$pol eq "p"} {
        foreach n {vgs vds vsb} { set $n [lmap v [lreverse [set $n]] {expr {$v == 0 ? 0 : -$v}}] }
    }
    set meta [dict create model synthetic_${pol}fet polarity $pol w_um 1.00 l_um 0.15 kit sky130A \
        corner tt temp_c 25 vdd 1.4 freq_hz 1e3 deck_hash none sign real]
    set t [dict create meta $meta path $path]
    set ut [expr {8.617333262e-5 * 298.15}]
    foreach c {id is gm gds gmb qg qd qs qb cgg gmis} { set d($c) {} }
    foreach a $vgs { foreach b $vds { foreach c $vsb {
        # polynomials are taken in the magnitudes, so n and p tables mirror
        set A [expr {$s*$a}]; set B [expr {$s*$b}]; set Cc [expr {$s*$c}]
        set phi [expr {1.0 - exp(-$s * $b / $ut)}]
        lappend d(id) [expr {$s * 1e-12 * sinh([P $A $B $Cc]) * $phi}]
        lappend d(is) [expr {-[lindex $d(id) end]}]
        lappend d(gm) [expr {1e-12 * cosh([P $A $B $Cc]) * [PA $A $B $Cc] * $phi}]
        lappend d(gmis) [expr {-[lindex $d(gm) end]}]
        if {$b == 0} {
            lappend d(gds) [expr {$s * 1e-12 * sinh([P $A 0 $Cc]) / ($s * $ut)}]
        } else {
            lappend d(gds) [expr {1e-6 * (1 + $A + $B*$B + $Cc)}]
        }
        lappend d(gmb) [expr {1e-7 * (1 + $A)}]
        lappend d(qg) [expr {$s * [C $A $B $Cc]}]
        lappend d(qd) 0.0
        lappend d(qs) 0.0
        lappend d(qb) [expr {-$s * [C $A $B $Cc]}]
        lappend d(cgg) 1e-16
    }}}
    dict set t axes [dict create vgs $vgs vds $vds vsb $vsb]
    dict set t data [dict create id $d(id) is $d(is) gm $d(gm) gds $d(gds) gmb $d(gmb) \
        qg $d(qg) qd $d(qd) qs $d(qs) qb $d(qb) cgg $d(cgg) gmis $d(gmis)]
    dict set t junction [dict create vj {-0.2 0 0.5 1.0 1.5} qa {-2e-16 0 4e-16 7e-16 9e-16} \
        qp {-1e-17 0 2e-17 3e-17 4e-17} ca {1e-15 1e-15 0.8e-15 0.6e-15 0.5e-15} cp {1e-17 1e-17 1e-17 1e-17 1e-17}]
    forge::table::write $path $t
}
make n [file join $top tests cases table n_small.tbl]
make p [file join $top tests cases table p_small.tbl]

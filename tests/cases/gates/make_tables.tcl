# Synthetic device tables for tests/gates.test, in the device-table format of
# forge::table ("# forge-inversion device table 2"), written with
# forge::table::write. Sourced by that test; it needs forge::table loaded.
#
# gate_table PATH MODEL POL W L -> PATH
# Every voltage and current is a function of the magnitudes A = s vgs,
# B = s vds, C = s vsb (s = +1 for an nfet, -1 for a pfet; the axes of a pfet
# are the negated nfet axes, ascending):
#   F(A, C) = Is ln(1 + exp(x))^2,  x = (A - 0.45 - 0.3 C) / (2 n UT)
#   id  = s F (1 + 0.08 B) phi(B),  phi = 1 - exp(-B / UT)
#   gm  = d id/d vgs = F'(A) (1 + 0.08 B) phi(B)
#   gds = d id/d vds (exact; F / UT at B = 0, as forge::table::lookup expects)
#   is  = -id, gmis = -gm; gmb, charges and cgg are 0.
# Is = 2e-7 W / L A, n = 1.4, UT at 25 C. The currents span from under 1 pA
# (A = -0.4 V) to about 1 mA (A = 1.8 V), so a test finds points where the
# relative term of the table bound governs and points where the absolute
# term does. The values are made up; none comes from a kit.
# Grid (n-type sign): vgs -0.4..1.8 step 0.2, vds {0 0.05 0.2 0.6 1.2 1.8},
# vsb {0 0.6 1.2 1.8}.

proc gate_table {path model pol w l} {
    set s [expr {$pol eq "p" ? -1.0 : 1.0}]
    set ut [expr {8.617333262e-5 * 298.15}]
    set n 1.4
    set is0 [expr {2e-7 * $w / $l}]
    set vgs {}
    for {set i -2} {$i <= 9} {incr i} { lappend vgs [format %.6g [expr {$i * 0.2}]] }
    set ax [dict create vgs $vgs vds {0 0.05 0.2 0.6 1.2 1.8} vsb {0 0.6 1.2 1.8}]
    if {$pol eq "p"} {
        foreach k {vgs vds vsb} {
            dict set ax $k [lmap v [lreverse [dict get $ax $k]] {expr {$v == 0 ? 0 : -$v}}]
        }
    }
    foreach c {id is gm gds gmb qg qd qs qb cgg gmis} { set d($c) {} }
    foreach a [dict get $ax vgs] { foreach b [dict get $ax vds] { foreach c [dict get $ax vsb] {
        set A [expr {$s * $a}]
        set B [expr {$s * $b}]
        set C [expr {$s * $c}]
        set x [expr {($A - 0.45 - 0.3 * $C) / (2.0 * $n * $ut)}]
        set l1 [expr {log(1.0 + exp($x))}]
        set F [expr {$is0 * $l1 * $l1}]
        set dF [expr {$is0 * 2.0 * $l1 / (1.0 + exp(-$x)) / (2.0 * $n * $ut)}]
        set phi [expr {1.0 - exp(-$B / $ut)}]
        set m [expr {1.0 + 0.08 * $B}]
        lappend d(id) [expr {$s * $F * $m * $phi}]
        lappend d(is) [expr {-$s * $F * $m * $phi}]
        lappend d(gm) [expr {$dF * $m * $phi}]
        lappend d(gmis) [expr {-$dF * $m * $phi}]
        lappend d(gds) [expr {$F * (0.08 * $phi + $m * exp(-$B / $ut) / $ut)}]
        foreach c {gmb qg qd qs qb cgg} { lappend d($c) 0.0 }
    }}}
    set meta [dict create model $model polarity $pol w_um $w l_um $l kit sky130A \
        corner tt temp_c 25 vdd 1.80 freq_hz 1e3 deck_hash synthetic sign real]
    set data [dict create]
    foreach c {id is gm gds gmb qg qd qs qb cgg gmis} { dict set data $c $d($c) }
    set t [dict create meta $meta axes $ax data $data junction \
        [dict create vj {0 1.8} qa {0 0} qp {0 0} ca {0 0} cp {0 0}]]
    return [forge::table::write $path $t]
}

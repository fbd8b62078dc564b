# The formulas of the synthetic tables of lib/veriloga/veriloga.test (see
# make.tcl beside this file, which writes the tables from them). The test
# sources this file for the expected model values.
namespace eval synth {
    variable ut [expr {1.380649e-23 / 1.602176634e-19 * 298.15}]
}
proc synth::P {a b c} {
    expr {-25 + 14*$a - 2.5*$a*$a + 0.6*$a*$a*$a + 0.8*$b - 0.3*$b*$b - 1.5*$c + 0.4*$c*$c \
        - 0.1*$c*$c*$c + 0.5*$a*$b - 0.2*$a*$c + 0.15*$b*$c + 0.05*$a*$b*$c}
}
proc synth::Pa {a b c} { expr {14 - 5*$a + 1.8*$a*$a + 0.5*$b - 0.2*$c + 0.05*$b*$c} }
proc synth::Pb {a b c} { expr {0.8 - 0.6*$b + 0.5*$a + 0.15*$c + 0.05*$a*$c} }
proc synth::Pc {a b c} { expr {-1.5 + 0.8*$c - 0.3*$c*$c - 0.2*$a + 0.15*$b + 0.05*$a*$b} }
proc synth::Ich {a b c} {
    variable ut
    expr {exp([P $a $b $c]) * (1 - exp(-$b / $ut))}
}
proc synth::Leak {b} { expr {1e-14 * (1 + $b)} }
proc synth::G {a b c} { expr {1e-16 * (1 + 2*$a + 0.5*$b + 0.3*$c + 0.7*$a*$b - 0.4*$a*$c + 0.2*$a*$a*$a + 0.1*$b*$c)} }
proc synth::Base {a c} { expr {1e-16 * (0.2 - 0.3*$a + 0.1*$c - 0.05*$a*$a + 0.02*$a*$c)} }
proc synth::D {a b c} { expr {[Base $a $c] + 1e-16 * $b * (0.4 + 0.2*$a - 0.1*$b + 0.05*$c)} }
proc synth::S {a b c} { expr {[Base $a $c] + 1e-16 * $b * (-0.3 + 0.1*$a + 0.05*$b*$b - 0.02*$c)} }
proc synth::QA {v} { expr {1e-15 * ($v + 0.1*$v*$v - 0.05*$v*$v*$v)} }
proc synth::QP {v} { expr {1e-16 * (0.8*$v - 0.07*$v*$v + 0.01*$v*$v*$v)} }
proc synth::CA {v} { expr {1e-15 * (1 + 0.2*$v - 0.15*$v*$v)} }
proc synth::CP {v} { expr {1e-16 * (0.8 - 0.14*$v + 0.03*$v*$v)} }

proc synth::Neg {list} {
    set out {}
    foreach v [lreverse $list] { lappend out [expr {$v == 0 ? 0 : -$v}] }
    return $out
}


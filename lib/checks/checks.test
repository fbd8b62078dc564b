package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::checks

test checks-1.1 {bound: the relative term governs above the crossover} -body {
    forge::checks::bound 1e-6 0.05 1e-9
} -result 5e-8
test checks-1.2 {bound: the absolute term governs below the crossover} -body {
    forge::checks::bound -1e-9 0.05 1e-9
} -result 1e-9
test checks-2.1 {worst: just inside the relative term passes} -body {
    dict get [forge::checks::worst {{a 1.0499 1.0}} 0.05 1e-9] pass
} -result 1
test checks-2.2 {worst: just past the relative term above fails} -body {
    dict get [forge::checks::worst {{a 1.0501 1.0}} 0.05 1e-9] pass
} -result 0
test checks-2.3 {worst: just past the relative term below fails} -body {
    dict get [forge::checks::worst {{a 0.9499 1.0}} 0.05 1e-9] pass
} -result 0
test checks-2.4 {worst: the absolute term, just inside and just past on each side} -body {
    list [dict get [forge::checks::worst {{a 1.99e-12 0}} 0.05 2e-12] pass] \
         [dict get [forge::checks::worst {{a 2.01e-12 0}} 0.05 2e-12] pass] \
         [dict get [forge::checks::worst {{a -2.01e-12 0}} 0.05 2e-12] pass]
} -result {1 0 0}
test checks-2.5 {worst: one item of three fails, named; the rest pass} -body {
    set w [forge::checks::worst {{a 1.0 1.0} {b 1.2 1.0} {c 0.99 1.0}} 0.05 1e-9]
    list [dict get $w pass] [dict get $w fails] [dict get $w worst] [dict get $w n]
} -result {0 b b 3}
test checks-2.5b {worst: one item fails just past below (relative term), the rest pass} -body {
    set w [forge::checks::worst {{a 1.0 1.0} {b 0.9499 1.0} {c 1.0499 1.0}} 0.05 1e-9]
    list [dict get $w pass] [dict get $w fails]
} -result {0 b}
test checks-2.5c {worst: one item fails just past the absolute term, above and below, the rest pass} -body {
    set up [forge::checks::worst {{a 1.0 1.0} {b 2.01e-12 0} {c 1.99e-12 0}} 0.05 2e-12]
    set dn [forge::checks::worst {{a 1.0 1.0} {b -2.01e-12 0} {c -1.99e-12 0}} 0.05 2e-12]
    list [dict get $up fails] [dict get $dn fails]
} -result {b b}
test checks-2.6 {worst: the greater error is the worst, in both orders} -body {
    set w1 [forge::checks::worst {{a 1.01 1.0} {b 1.03 1.0}} 0.05 1e-9]
    set w2 [forge::checks::worst {{b 1.03 1.0} {a 1.01 1.0}} 0.05 1e-9]
    list [dict get $w1 worst] [dict get $w2 worst] [format %.3f [dict get $w1 rel_err]]
} -result {b b 0.030}
test checks-2.7 {worst: ratio to bound, not raw error, picks the worst} -body {
    # a: 1e-12 off a 1e-10 reference (bound 1e-9 abs): ratio 0.001
    # b: 0.04 off 1.0 (bound 0.05): ratio 0.8
    dict get [forge::checks::worst {{a 1.01e-10 1e-10} {b 1.04 1.0}} 0.05 1e-9] worst
} -result b
test checks-2.8 {worst: no items is an error, never a pass} -body {
    forge::checks::worst {} 0.05 1e-9
} -returnCodes error -result {a worst-error check got no points}
test checks-2.9 {worst: a garbled item is an error naming it} -body {
    forge::checks::worst {{a 1.0x 1.0}} 0.05 1e-9
} -returnCodes error -result {check item "a": "1.0x" is not a number}
test checks-3.1 {median: odd and even counts, order free} -body {
    list [forge::checks::median {3 1 2}] [forge::checks::median {4 1 3 2}] [forge::checks::median {1 2 3 4}]
} -result {2 2.5 2.5}
test checks-3.2 {median_rel: relative errors} -body {
    forge::checks::median_rel {{a 1.1 1.0} {b 0.8 1.0} {c 1.05 1.0}}
} -match glob -result {0.1000*}
test checks-3.3 {median_rel: zero reference is an error} -body {
    forge::checks::median_rel {{a 1.1 0}}
} -returnCodes error -result {check item "a": reference is 0; a relative error needs a non-zero reference}
test checks-3.4 {median: empty is an error} -body {
    forge::checks::median {}
} -returnCodes error -result {a median check got no values}
test checks-4.1 {rows: write, load and verdict} -body {
    set out [file join [::tcltest::temporaryDirectory] ck41]
    forge::checks::write $out stepa [list [forge::checks::row f1 0.5 1 1 ok] [forge::checks::row f2 2 1 0 bad]]
    set v [forge::checks::verdict $out {stepa stepb}]
    list [dict get $v pass] [dict get $v missing] [lindex [dict get $v failed] 0 1]
} -cleanup { file delete -force [file join [::tcltest::temporaryDirectory] ck41] } -result {0 stepb f2}
test checks-4.2 {rows: all pass and none missing is a pass} -body {
    set out [file join [::tcltest::temporaryDirectory] ck42]
    forge::checks::write $out stepa [list [forge::checks::row f1 0.5 1 1 ok]]
    dict get [forge::checks::verdict $out {stepa}] pass
} -cleanup { file delete -force [file join [::tcltest::temporaryDirectory] ck42] } -result 1
test checks-4.3 {rows: a garbled row file is an error naming the line} -body {
    set out [file join [::tcltest::temporaryDirectory] ck43]
    file mkdir [file join $out checks]
    set f [open [file join $out checks s.tsv] w]
    puts $f "figure\tmeasured\tlimit\tverdict\tdetail\nf1\t0.5\t1\tMAYBE\tx"
    close $f
    forge::checks::load $out
} -cleanup { file delete -force [file join [::tcltest::temporaryDirectory] ck43] } \
  -returnCodes error -match glob -result {*s.tsv line 2: cannot read "f1	0.5	1	MAYBE	x"}
cleanupTests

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
} -returnCodes error -result {check item "a": "1.0x" is not a finite number}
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
# --- figure files, the rows a run must hold, the list of misses ------------
set tmp [::tcltest::temporaryDirectory]
proc ckfile {out file lines} {
    file mkdir [file join $out checks]
    set f [open [file join $out checks $file.tsv] w]
    puts $f [join [linsert $lines 0 "figure\tmeasured\tlimit\tverdict\tdetail"] \n]
    close $f
}
proc listfile {name lines} {
    set p [file join $::tmp $name]
    set f [open $p w]
    puts $f [join [linsert $lines 0 "figure\tmeasured\treason"] \n]
    close $f
    return $p
}
# a small run: a gate file g (two rows) and a fit file (three rows)
proc smallrun {name} {
    set out [file join $::tmp $name]
    file delete -force $out
    ckfile $out g [list "g:a\t0.5\t1\tPASS\tworst of 8 values" "g:b\t0.2\t1\tPASS\tworst of 8 values"]
    ckfile $out fit [list "fit_id:m:l1\t0.12\t0.1\tFAIL\tx" "weak_gmid:m:l1\t0.01\t0.05\tPASS\tx" \
        "lambda_c:m:l1\tnone\ta value\tFAIL\tx"]
    return $out
}
set smallexp [dict create \
    g [dict create g:a {form number count 8} g:b {form number count 8}] \
    fit [dict create fit_id:m:l1 {form number count {}} weak_gmid:m:l1 {form number count {}} \
        lambda_c:m:l1 {form {number none} count {}}]]
set smalllist [dict create fit_id:m:l1 {measured 0.12 reason r1} lambda_c:m:l1 {measured none reason r2}]
# judge NAME ?LISTED? -> {pass problems failed-figures}
proc judge {out {listed ""}} {
    if {$listed eq ""} { set listed $::smalllist }
    set v [forge::checks::judge [forge::checks::load_all $out] $::smallexp $listed]
    list [dict get $v pass] [dict get $v problems] [lmap r [dict get $v failed] {lindex $r 1}]
}

test checks-4.1 {rows: write then load gives the rows back, file name first} -body {
    set out [file join $tmp ck41]
    forge::checks::write $out stepa [list [forge::checks::row f1 0.5 1 1 ok] [forge::checks::row f2 2 1 0 bad]]
    forge::checks::load $out
} -cleanup { file delete -force [file join $tmp ck41] } -result {{stepa f1 0.5 1 PASS ok} {stepa f2 2 1 FAIL bad}}
test checks-4.2 {judge: the untouched small run, its fit misses listed with their values, passes} -body {
    judge [smallrun ck42]
} -result {1 {} {}}
test checks-4.3 {rows: a garbled row file is an error naming the line} -body {
    set out [file join [::tcltest::temporaryDirectory] ck43]
    file mkdir [file join $out checks]
    set f [open [file join $out checks s.tsv] w]
    puts $f "figure\tmeasured\tlimit\tverdict\tdetail\nf1\t0.5\t1\tMAYBE\tx"
    close $f
    forge::checks::load $out
} -cleanup { file delete -force [file join [::tcltest::temporaryDirectory] ck43] } \
  -returnCodes error -match glob -result {*s.tsv line 2: cannot read "f1	0.5	1	MAYBE	x": verdict "MAYBE" is not PASS or FAIL}
test checks-4.4 {rows: the error of a garbled row carries the errorcode FORGE CHECK FORMAT} -body {
    set out [smallrun ck44]
    ckfile $out g [list "g:a\t0.5\t1\tPASS"]
    catch {forge::checks::load $out} m o
    dict get $o -errorcode
} -result {FORGE CHECK FORMAT}

test checks-5.1 {judge: one row removed from the gate file fails, naming it} -body {
    set out [smallrun ck51]
    ckfile $out g [list "g:a\t0.5\t1\tPASS\tworst of 8 values"]
    judge $out
} -result {0 {{missing row g:b in g.tsv}} {}}
test checks-5.2 {judge: one row removed from the fit file fails, naming it} -body {
    set out [smallrun ck52]
    ckfile $out fit [list "fit_id:m:l1\t0.12\t0.1\tFAIL\tx" "lambda_c:m:l1\tnone\ta value\tFAIL\tx"]
    judge $out
} -result {0 {{missing row weak_gmid:m:l1 in fit.tsv}} {}}
test checks-5.3 {judge: an extra row fails, naming it} -body {
    set out [smallrun ck53]
    ckfile $out g [list "g:a\t0.5\t1\tPASS\tworst of 8 values" "g:b\t0.2\t1\tPASS\tworst of 8 values" "g:c\t0.2\t1\tPASS\tworst of 8 values"]
    judge $out
} -result {0 {{extra row g:c in g.tsv: not a figure of the run's inputs}} {}}
test checks-5.4 {judge: a whole figure file missing fails, naming it} -body {
    set out [smallrun ck54]
    file delete [file join $out checks g.tsv]
    judge $out
} -result {0 {{figure file g.tsv is missing: its step did not run (2 rows expected)}} {}}
test checks-5.5 {judge: a figure file no step of the run writes fails, naming it} -body {
    set out [smallrun ck55]
    ckfile $out other [list "o:a\t1\t1\tPASS\tx"]
    judge $out
} -result {0 {{extra figure file other.tsv: no step of the run writes it}} {}}
test checks-5.6 {judge: a row written twice fails} -body {
    set out [smallrun ck56]
    ckfile $out g [list "g:a\t0.5\t1\tPASS\tworst of 8 values" "g:b\t0.2\t1\tPASS\tworst of 8 values" "g:b\t0.2\t1\tPASS\tworst of 8 values"]
    judge $out
} -result {0 {{row g:b appears more than once in g.tsv}} {}}
test checks-5.7 {judge: a row with four fields fails, naming its line; the row is then missing too} -body {
    set out [smallrun ck57]
    ckfile $out g [list "g:a\t0.5\t1\tPASS\tworst of 8 values" "g:b\t0.2\t1\tPASS"]
    lindex [judge $out] 1
} -match glob -result {{*g.tsv line 3: cannot read "g:b	0.2	1	PASS": 4 fields, expected 5} {missing row g:b in g.tsv}}
test checks-5.8 {judge: a verdict that is not PASS or FAIL fails, naming its line} -body {
    set out [smallrun ck58]
    ckfile $out g [list "g:a\t0.5\t1\tPASS\tworst of 8 values" "g:b\t0.2\t1\tpass\tworst of 8 values"]
    lindex [judge $out] 1 0
} -match glob -result {*g.tsv line 3: cannot read "g:b	0.2	1	pass	worst of 8 values": verdict "pass" is not PASS or FAIL}
test checks-5.9 {judge: a measured value that is not a number where one is expected fails} -body {
    set out [smallrun ck59]
    ckfile $out g [list "g:a\t0.5x\t1\tPASS\tworst of 8 values" "g:b\t0.2\t1\tPASS\tworst of 8 values"]
    lindex [judge $out] 1
} -result {{row g:a in g.tsv: measured "0.5x" is not a number}}
test checks-5.10 {judge: a measured value of neither allowed form fails; either form passes} -body {
    set out [smallrun ck510]
    ckfile $out fit [list "fit_id:m:l1\t0.12\t0.1\tFAIL\tx" "weak_gmid:m:l1\t0.01\t0.05\tPASS\tx" \
        "lambda_c:m:l1\tunknown\ta value\tPASS\tx"]
    set a [lindex [judge $out [dict create fit_id:m:l1 {measured 0.12 reason r1}]] 1]
    ckfile $out fit [list "fit_id:m:l1\t0.12\t0.1\tFAIL\tx" "weak_gmid:m:l1\t0.01\t0.05\tPASS\tx" \
        "lambda_c:m:l1\t0.3\ta value\tPASS\tx"]
    list $a [judge $out [dict create fit_id:m:l1 {measured 0.12 reason r1}]]
} -result {{{row lambda_c:m:l1 in fit.tsv: measured "unknown" is not a number or of the form none}} {1 {} {}}}
test checks-5.11 {judge: a detail that states another count of values, or none, fails} -body {
    set out [smallrun ck511]
    ckfile $out g [list "g:a\t0.5\t1\tPASS\tworst of 7 values" "g:b\t0.2\t1\tPASS\tworst of all"]
    lindex [judge $out] 1
} -result {{row g:a in g.tsv: its detail states 7 values or points, the inputs give 8} {row g:b in g.tsv: its detail states no count of values or points, the inputs give 8}}
test checks-5.12 {judge: no checks folder fails; each expected file and listed row is then missing} -body {
    judge [file join $tmp ck512-none]
} -match glob -result {0 {{*ck512-none/checks is missing: the run wrote no figures} {figure file g.tsv is missing: its step did not run (2 rows expected)} {figure file fit.tsv is missing: its step did not run (3 rows expected)} {listed fit_id:m:l1 is not a row of the run} {listed lambda_c:m:l1 is not a row of the run}} {}}

test checks-6.1 {list: a fit row that fails and is not listed fails the run; it is labelled FAIL} -body {
    set out [smallrun ck61]
    set v [forge::checks::judge [forge::checks::load_all $out] $smallexp [dict create lambda_c:m:l1 {measured none reason r2}]]
    list [dict get $v pass] [lmap r [dict get $v failed] {lindex $r 1}] [lindex [dict get $v lines] 0]
} -result {0 fit_id:m:l1 {fit_id:m:l1                                                  0.12         0.1        FAIL           x}}
test checks-6.2 {list: a listed row that fails with the listed value is labelled MISS (listed)} -body {
    set out [smallrun ck62]
    set v [forge::checks::judge [forge::checks::load_all $out] $smallexp $smalllist]
    list [lindex [dict get $v lines] 0] [llength [dict get $v misses]]
} -result {{fit_id:m:l1                                                  0.12         0.1        MISS (listed)  x} 2}
test checks-6.3 {list: a listed row that passes fails the run: take it off the list} -body {
    set out [smallrun ck63]
    judge $out [dict merge $smalllist [dict create weak_gmid:m:l1 {measured 0.01 reason r3}]]
} -result {0 {{listed weak_gmid:m:l1 passes (measured 0.01): take it off the list}} {}}
test checks-6.4 {list: a listed value just off the measured one, above or below, fails; the same number written otherwise passes} -body {
    set out [smallrun ck64]
    list [judge $out [dict merge $smalllist [dict create fit_id:m:l1 {measured 0.120001 reason r1}]]] \
         [judge $out [dict merge $smalllist [dict create fit_id:m:l1 {measured 0.119999 reason r1}]]] \
         [judge $out [dict merge $smalllist [dict create fit_id:m:l1 {measured 0.1200 reason r1}]]]
} -result {{0 {{listed fit_id:m:l1: the run measured 0.12, the list says 0.120001}} fit_id:m:l1} {0 {{listed fit_id:m:l1: the run measured 0.12, the list says 0.119999}} fit_id:m:l1} {1 {} {}}}
test checks-6.5 {list: a listed row absent from the run fails} -body {
    set out [smallrun ck65]
    judge $out [dict merge $smalllist [dict create fit_id:m:l2 {measured 0.3 reason r4}]]
} -result {0 {{listed fit_id:m:l2 is not a row of the run}} {}}
test checks-6.6 {list: a gate's row can never be listed, by its own name or by a listable kind's name} -body {
    set out [smallrun ck66]
    ckfile $out g [list "g:a\t1.5\t1\tFAIL\tworst of 8 values" "fit_id:x\t1.2\t1\tFAIL\tworst of 8 values"]
    set e [dict create g [dict create g:a {form number count 8} fit_id:x {form number count 8}] fit [dict get $smallexp fit]]
    set l [dict merge $smalllist [dict create g:a {measured 1.5 reason gate} fit_id:x {measured 1.2 reason gate}]]
    set v [forge::checks::judge [forge::checks::load_all $out] $e $l]
    list [dict get $v pass] [dict get $v problems] [lmap r [dict get $v failed] {lindex $r 1}]
} -result {0 {{listed g:a: its kind "g" is not a listable figure kind (fit.tsv: fit_id, fit_class, ispec_sq, weak_gmid, lambda_c; corners.tsv: vt0_temp, skew, id_order); a gate's figure is never listed} {listed fit_id:x is a row of the gate file g.tsv; a gate's row is never listed}} {g:a fit_id:x}}
test checks-6.7 {list: a made-up kind (fit:anything) is never listable} -body {
    set out [smallrun ck67]
    lindex [judge $out [dict merge $smalllist [dict create fit:anything {measured 1 reason x}]]] 1
} -result {{listed fit:anything: its kind "fit" is not a listable figure kind (fit.tsv: fit_id, fit_class, ispec_sq, weak_gmid, lambda_c; corners.tsv: vt0_temp, skew, id_order); a gate's figure is never listed}}
test checks-6.8 {list: one listed row of two with a wrong value fails, the other stays a listed miss} -body {
    set out [smallrun ck68]
    set v [forge::checks::judge [forge::checks::load_all $out] $smallexp \
        [dict create fit_id:m:l1 {measured 0.12 reason r1} lambda_c:m:l1 {measured 0.5 reason r2}]]
    list [dict get $v problems] [lmap r [dict get $v failed] {lindex $r 1}] [lmap r [dict get $v misses] {lindex $r 1}]
} -result {{{listed lambda_c:m:l1: the run measured none, the list says 0.5}} lambda_c:m:l1 fit_id:m:l1}
test checks-6.9 {listable: the fit file's kinds only} -body {
    list [forge::checks::listable fit fit_id:a] [forge::checks::listable fit lambda_c:a] \
        [forge::checks::listable fit fit:a] [forge::checks::listable table-vs-bsim4 fit_id:a] \
        [forge::checks::listable liberty liberty-header:a]
} -result {1 1 0 0 0}

test checks-7.1 {read_listed: figure, measured, reason} -body {
    forge::checks::read_listed [listfile l71.tsv [list "fit_id:a\t0.12\twhy"]]
} -result {fit_id:a {measured 0.12 reason why}}
test checks-7.2 {read_listed: a missing file is an error} -body {
    forge::checks::read_listed [file join $tmp none.tsv]
} -returnCodes error -match glob -result {the list of misses "*none.tsv" is missing}
test checks-7.3 {read_listed: the old per-test header is an error} -body {
    set p [file join $tmp l73.tsv]
    set f [open $p w]; puts $f "file\ttest\tid\treason\nflow.test\tflow-2.1\tfit:x\twhy"; close $f
    catch {forge::checks::read_listed $p} m o
    list [dict get $o -errorcode] $m
} -match glob -result {{FORGE CHECK LISTED} {*l73.tsv: line 1 is not the header figure, measured, reason}}
test checks-7.4 {read_listed: a line without a measured value is an error naming it} -body {
    forge::checks::read_listed [listfile l74.tsv [list "fit_id:a\t0.12\twhy" "fit_id:b\t\twhy"]]
} -returnCodes error -match glob -result {*l74.tsv line 3: cannot read "fit_id:b		why"; expected figure, measured, reason, none empty}
test checks-7.5 {read_listed: a figure listed twice is an error} -body {
    forge::checks::read_listed [listfile l75.tsv [list "fit_id:a\t0.12\twhy" "fit_id:a\t0.12\twhy"]]
} -returnCodes error -match glob -result {*l75.tsv line 3: fit_id:a is listed twice}
cleanupTests

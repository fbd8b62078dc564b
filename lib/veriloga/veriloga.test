# Tests of forge::veriloga: Verilog-A table models generated from device
# tables, compiled with OpenVAF and run in ngspice (one device a deck).
# Part 1 uses the synthetic tables of tests/cases/veriloga (closed-form
# currents and charges that the cubic splines reproduce exactly): exact
# values at points off the grid in every axis and in every last interval,
# the extrapolation rule outside the grid, the pfet sign, the drain/source
# swap, charges, the junction term and ad/as/pd/ps units under .option
# scale, and the error paths. Part 2 sweeps two real devices of dfxtp_1
# (nfet_01v8 and pfet_01v8_hvt, W 0.42 um, L 0.15 um, tt, 25 C) with
# forge::table::sweep and checks the table models against the tables at grid
# points and against direct BSIM4 runs off the grid, reversed vds, the
# junction capacitance with ad/pd and an inverter chain transient.
# Needs ngspice, openvaf and the kit (PDK_ROOT); missing ones fail tests.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::veriloga
package require forge::table
package require forge::ngspice
package require forge::kit
package require forge::deck
package require forge::spec

set cases [file join $top tests cases veriloga]
source [file join $cases synth.tcl]
if {[info exists env(FORGE_BUILD)]} {
    set build $env(FORGE_BUILD)
} else {
    set build [file join $top build]
}
set work [file join $build veriloga]
file mkdir $work

# --- helpers -------------------------------------------------------------------

# |a - b| <= max(rel |b|, abs): the "whichever is larger" rule.
proc Within {a b rel abs} {
    expr {abs($a - $b) <= max($rel * abs($b), $abs)}
}

# Float match of lists: every element within 1e-9 relative (or 1e-30).
proc TolMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {!([Within $a $e 1e-9 1e-30])} { return 0 }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch tol TolMatch

proc Slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc Spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Run a deck in its own folder (keyed by the deck and the .spiceinit lines,
# which carry each OSDI file's compile key); returns the ngspice log.
proc Run {deck init} {
    set dir [forge::ngspice::prepare [file join $::work runs] $deck -init $init]
    forge::ngspice::run $dir
    return [Slurp [file join $dir ngspice.out]]
}

# Control lines for a list of bias points {vgs vds vsb} (source at 0 V).
proc PointLines {pts} {
    set lines {}
    set k 0
    foreach p $pts {
        lassign $p a b c
        lappend lines "alter vg dc = $a" "alter vd dc = $b" "alter vb dc = [expr {-1.0 * $c}]" op \
            "let pa$k = i(vdn)" "print pa$k" "ac lin 1 1e3 1e3" \
            "let pb$k = real(i(vdn))" "let pc$k = imag(i(vdn))" "print pb$k" "print pc$k" \
            "destroy all"
        incr k
    }
    return [join $lines \n]
}

# Results of PointLines: one {id g c} a point (drain current, real part of
# the small-signal drain current, imaginary part over 2 pi f).
proc ParsePoints {log n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set r {}
        foreach v [list pa$k pb$k pc$k] {
            if {![regexp -line "^$v = (\\S+)\\s*\$" $log -> x] || ![string is double -strict $x]} {
                error "no value of $v in the ngspice log"
            }
            lappend r $x
        }
        lassign $r i g c
        lappend out [list $i $g [expr {$c / (2 * acos(-1) * 1e3)}]]
    }
    return $out
}

# Evaluate a device at points: DEVICE lines, MODELS lines, .spiceinit
# lines; AC on g (ac g), on d or on b.
proc Points {device models init pts {ac g} {temp 25} {options ""}} {
    set deck [forge::deck::fill [Slurp [file join $::cases points.sp]] [dict create \
        MODELS $models TEMP $temp OPTIONS $options DEVICE $device AC_ON $ac \
        AC_G [expr {$ac eq "g"}] AC_D [expr {$ac eq "d"}] AC_B [expr {$ac eq "b"}] \
        POINTS [PointLines $pts]] points.sp]
    return [ParsePoints [Run $deck $init] [llength $pts]]
}

# Table-model run of one transistor line X1 dn g s b MODEL w= l= ... (kit
# units under the scale 1.0u) through forge::veriloga::rewrite.
proc TablePoints {models xline pts {ac g} {temp 25} {options ""}} {
    return [Points [forge::veriloga::rewrite $xline $models] "" \
        [forge::veriloga::spiceinit $models] $pts $ac $temp $options]
}

proc BsimPoints {xline pts {ac g}} {
    set lib [forge::kit::flat_lib tt [file join $::work kit]]
    return [Points $xline ".include \"$lib\"" "" $pts $ac]
}

# --- part 1: synthetic tables ---------------------------------------------------

set ntab [file join $cases n_poly.tbl]
set ptab [file join $cases p_poly.tbl]
set UT $synth::ut
set synth_models {}
proc SynthModels {} {
    global synth_models ntab ptab work
    if {$synth_models eq ""} {
        set synth_models [forge::veriloga::build -tables [list $ntab $ptab] -out [file join $work synth]]
    }
    return $synth_models
}
proc SynthKey {pol} {
    return [list synthetic_${pol}fet 1 0.15]
}

# Expected n-type current and gm of the synthetic device at a point inside
# its grid with vds >= 0.
proc SynthI {a b c} { synth::Ich $a $b $c }
proc SynthGm {a b c} { expr {[synth::Ich $a $b $c] * [synth::Pa $a $b $c]} }

# LNH of the synthetic table through forgenum (the extension's own rule
# outside the grid): {f df/dvgs df/dvds df/dvsb}.
proc SynthLnh {a b c} {
    set t [forge::table::read $::ntab]
    set co [forge::veriloga::coefficients $t]
    set h [forgenum::grid new -axes [list [dict get $co xs] [dict get $co ys] [dict get $co zs]] \
        -values [dict get $co lnh] -method cubic]
    set r [forgenum::grid eval $h $a $b $c]
    forgenum::grid free $h
    return $r
}

test veriloga-1.1 {module names: point as p, minus as m, letters first} -body {
    list [forge::veriloga::module_name sky130_fd_pr__nfet_01v8 0.42 0.15 tt 25] \
        [forge::veriloga::module_name sky130_fd_pr__pfet_01v8_hvt 1 0.15 ss -40] \
        [forge::veriloga::module_name 9bad.name 0.36 0.18 tt 27.5]
} -result {sky130_fd_pr__nfet_01v8_w0p42_l0p15_tt_t25 sky130_fd_pr__pfet_01v8_hvt_w1_l0p15_ss_tm40 m_9badpname_w0p36_l0p18_tt_t27p5}

test veriloga-1.2 {stored LNH is ln(ich/(1-exp(-vds/UT))) with the leak removed, vds = 0 extrapolated} -body {
    set co [forge::veriloga::coefficients [forge::table::read $ntab]]
    set bad {}
    set k 0
    foreach a [dict get $co xs] { foreach b [dict get $co ys] { foreach c [dict get $co zs] {
        set want [synth::P $a $b $c]
        if {abs([lindex [dict get $co lnh] $k] - $want) > 1e-7} { lappend bad [list $a $b $c] }
        incr k
    }}}
    list [llength $bad] [lrange $bad 0 3] [dict get $co nx] [dict get $co ny] [dict get $co nz]
} -result {0 {} 7 7 4}

test veriloga-1.3 {the pfet table in real sign turns into the same n-type data} -body {
    set cn [forge::veriloga::coefficients [forge::table::read $ntab]]
    set cp [forge::veriloga::coefficients [forge::table::read $ptab]]
    set bad 0
    foreach q {lnh qg qd qs} {
        foreach x [dict get $cn $q] y [dict get $cp $q] {
            if {![Within $y $x 1e-8 1e-25]} { incr bad }
        }
    }
    list $bad [dict get $cp xs] [dict get $cp ys] [dict get $cp zs] [dict get $cp vj]
} -result {0 {-0.3 0 0.25 0.5 0.8 1.1 1.4} {0 0.02 0.06 0.15 0.4 0.8 1.2} {0 0.3 0.7 1.2} {-1.4 -1.0 -0.6 -0.3 0 0.2}}

test veriloga-1.4 {generate writes one module with the table's size range and instance parameters} -body {
    set va [forge::veriloga::generate $ntab -out [file join $work gen]]
    set text [Slurp $va]
    list [file tail $va] \
        [regexp {module synthetic_nfet_w1_l0p15_tt_t25\(d, g, s, b\);} $text] \
        [regexp {parameter real w = 1e-06 from \[9\.99e-07:1\.001e-06\];} $text] \
        [regexp {parameter real l = 1\.5e-07 from \[1\.4985e-07:1\.5015e-07\];} $text] \
        [llength [regexp -all -inline {parameter real (ad|as|pd|ps) = 0 from \[0:inf\);} $text]] \
        [regexp {`define TYPE 1\n} $text] [regexp {\{\{} $text]
} -result {synthetic_nfet_w1_l0p15_tt_t25.va 1 1 1 8 1 0}

test veriloga-1.5 {build compiles both synthetic tables and keys them by model w l} -body {
    set m [SynthModels]
    set out {}
    foreach key [lsort [dict keys $m]] {
        set v [dict get $m $key]
        lappend out $key [dict get $v module] [dict get $v card] [file exists [dict get $v osdi]] \
            [expr {[dict get $v compile_s] >= 0}]
    }
    set out
} -result {{synthetic_nfet 1 0.15} synthetic_nfet_w1_l0p15_tt_t25 tm_synthetic_nfet_w1_l0p15_tt_t25 1 1 {synthetic_pfet 1 0.15} synthetic_pfet_w1_l0p15_tt_t25 tm_synthetic_pfet_w1_l0p15_tt_t25 1 1}

# points off the grid in every axis: first, middle and last interval of each
set offgrid {}
foreach a {-0.2 0.61 1.3} { foreach b {0.01 0.3 1.0} { foreach c {0.1 0.5 1.0} {
    lappend offgrid [list $a $b $c]
}}}

test veriloga-1.6 {nfet model: DC current and terminal gm off the grid in every axis and last interval} -body {
    set m [dict create [SynthKey n] [dict get [SynthModels] [SynthKey n]]]
    set r [TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15" $offgrid]
    set bad {}
    foreach p $offgrid res $r {
        lassign $p a b c
        lassign $res i g
        if {![Within $i [SynthI $a $b $c] 1e-6 0] || ![Within $g [SynthGm $a $b $c] 1e-6 0]} {
            lappend bad [list $p $i [SynthI $a $b $c] $g [SynthGm $a $b $c]]
        }
    }
    list [llength $r] $bad
} -result {27 {}}

test veriloga-1.7 {pfet model in real sign: current and gm mirror the nfet} -body {
    set m [dict create [SynthKey p] [dict get [SynthModels] [SynthKey p]]]
    set pts {}
    foreach p $offgrid { lappend pts [lmap v $p {expr {-$v}}] }
    set r [TablePoints $m "X1 dn g s b synthetic_pfet w=1 l=0.15" $pts]
    set bad {}
    foreach p $offgrid res $r {
        lassign $p a b c
        lassign $res i g
        if {![Within $i [expr {-[SynthI $a $b $c]}] 1e-6 0] || ![Within $g [SynthGm $a $b $c] 1e-6 0]} {
            lappend bad [list $p $i $g]
        }
    }
    list [llength $r] $bad
} -result {27 {}}

test veriloga-1.8 {reversed vds: drain and source swap, current mirrored (n and p)} -body {
    set m [SynthModels]
    # n: vgs 0.3, vds -0.2, vsb 0.5 is the table at (0.5, 0.2, 0.3) reversed
    set pts {{0.3 -0.2 0.5} {0.6 -0.7 0.9} {-0.1 -0.05 0.2}}
    set rn [TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15" $pts]
    set rp [TablePoints $m "X1 dn g s b synthetic_pfet w=1 l=0.15" \
        [lmap p $pts {lmap v $p {expr {-$v}}}]]
    set bad {}
    foreach p $pts n $rn q $rp {
        lassign $p a b c
        set want [expr {-[SynthI [expr {$a - $b}] [expr {-$b}] [expr {$c + $b}]]}]
        set wgm [expr {-[SynthGm [expr {$a - $b}] [expr {-$b}] [expr {$c + $b}]]}]
        if {![Within [lindex $n 0] $want 1e-6 0] || ![Within [lindex $n 1] $wgm 1e-6 0]} { lappend bad n $p }
        if {![Within [lindex $q 0] [expr {-$want}] 1e-6 0] || ![Within [lindex $q 1] $wgm 1e-6 0]} { lappend bad p $p }
    }
    set bad
} -result {}

test veriloga-1.9 {zero current at vds = 0 and odd symmetry around it} -body {
    set m [SynthModels]
    set r [TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15" {{0.6 0 0.4} {0.6 1e-5 0.4} {0.6 -1e-5 0.4}}]
    lassign [lindex $r 0] i0
    lassign [lindex $r 1] ip
    lassign [lindex $r 2] im
    list [expr {abs($i0) < 1e-20}] [Within [expr {-$im}] $ip 1e-3 0] [expr {$ip > 0}]
} -result {1 1 1}

test veriloga-1.10 {outside the grid: first-order extension of forgenum's rule, vsb bounded} -body {
    set m [SynthModels]
    # below and above vgs, above vds, forward body bias (vsb < 0), and two axes out at once
    set pts {{-0.5 0.3 0.5} {1.6 0.3 0.5} {0.6 1.5 0.5} {0.6 0.3 -0.05} {0.6 0.3 -1.0} {-0.6 1.4 1.3}}
    set r [TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15" $pts]
    set bad {}
    foreach p $pts res $r {
        lassign $p a b c
        if {$c < 0} { set c [expr {-0.2 * (1 - exp($c / 0.2))}] }
        lassign [SynthLnh $a $b $c] f fa
        set want [expr {exp($f) * (1 - exp(-$b / $::UT))}]
        if {![Within [lindex $res 0] $want 1e-6 0] || ![Within [lindex $res 1] [expr {$want * $fa}] 1e-6 0]} {
            lappend bad [list $p [lindex $res 0] $want]
        }
    }
    set bad
} -result {}

test veriloga-1.11 {charges: drain capacitances from the interpolated terminal charges} -body {
    set m [SynthModels]
    set pts {{0.61 0.3 0.5} {1.3 1.0 1.0}}
    set rg [TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15" $pts g]
    set rd [TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15" $pts d]
    set bad {}
    foreach p $pts g $rg d $rd {
        lassign $p a b c
        # dQd/dVg = dD/da, dQd/dVd = dD/db (no junction: ad = pd = 0)
        set cdg [expr {1e-16 * (-0.3 - 0.1*$a + 0.02*$c) + 1e-16 * $b * 0.2}]
        set cdd [expr {1e-16 * (0.4 + 0.2*$a - 0.2*$b + 0.05*$c)}]
        if {![Within [lindex $g 2] $cdg 1e-5 1e-24]} { lappend bad cdg $p [lindex $g 2] $cdg }
        if {![Within [lindex $d 2] $cdd 1e-5 1e-24]} { lappend bad cdd $p [lindex $d 2] $cdd }
    }
    set bad
} -result {}

test veriloga-1.12 {junction term: ad*ca(Vdb) + (pd - W)*cp(Vdb), SI units, not scaled by .option scale} -body {
    set m [SynthModels]
    set pts {{0.5 0.6 0.3}}
    set card tm_synthetic_nfet_w1_l0p15_tt_t25
    set init [forge::veriloga::spiceinit $m]
    set models ".model $card synthetic_nfet_w1_l0p15_tt_t25"
    set c0 [lindex [Points "N1 dn g s b $card w=1e-6 l=0.15e-6" $models $init $pts d] 0 2]
    set c1 [lindex [Points "N1 dn g s b $card w=1e-6 l=0.15e-6 ad=2e-12 pd=5e-6" $models $init $pts d] 0 2]
    # the same instance under .option scale=1e-6: ngspice hands it over unscaled
    set c2 [lindex [Points "N1 dn g s b $card w=1e-6 l=0.15e-6 ad=2e-12 pd=5e-6" $models $init $pts d 25 ".option scale=1e-6"] 0 2]
    # the kit's units (um, um2 under scale 1.0u) through rewrite
    set c3 [lindex [TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15 ad=2 pd=5" $pts d] 0 2]
    set vdb 0.9
    set want [expr {2 * [synth::CA $vdb] + (5 - 1) * [synth::CP $vdb]}]
    list [Within [expr {$c1 - $c0}] $want 1e-5 0] [Within $c2 $c1 1e-9 0] [Within $c3 $c1 1e-9 0]
} -result {1 1 1}

test veriloga-1.13 {junction term of the pfet in real sign: drain side (ad/pd) and source side (as/ps)} -body {
    set m [SynthModels]
    set pts {{-0.5 -0.6 -0.3}}
    # AC on b; the drain current sees d(ad qa(Vdb) + (pd - W) qp(Vdb))/dVb
    set c0 [lindex [TablePoints $m "X1 dn g s b synthetic_pfet w=1 l=0.15" $pts b] 0 2]
    set c1 [lindex [TablePoints $m "X1 dn g s b synthetic_pfet w=1 l=0.15 ad=2 pd=5 as=3 ps=1.5" $pts b] 0 2]
    # the device turned round: its source on node dn, so i(vdn) is its source current
    set s0 [lindex [TablePoints $m "X1 s g dn b synthetic_pfet w=1 l=0.15" $pts b] 0 2]
    set s1 [lindex [TablePoints $m "X1 s g dn b synthetic_pfet w=1 l=0.15 ad=2 pd=5 as=3 ps=1.5" $pts b] 0 2]
    # V(d)-V(b) = -0.9 on node dn; qa(v) = -QA(-v) so d qa/dv = CA(0.9)
    set capd [expr {2 * [synth::CA 0.9] + 4 * [synth::CP 0.9]}]
    set caps [expr {3 * [synth::CA 0.9] + 0.5 * [synth::CP 0.9]}]
    list [Within [expr {$c1 - $c0}] [expr {-$capd}] 1e-5 0] [Within [expr {$s1 - $s0}] [expr {-$caps}] 1e-5 0]
} -result {1 1}

test veriloga-1.14 {an instance of another width or length stops ngspice at setup} -body {
    set m [SynthModels]
    set card tm_synthetic_nfet_w1_l0p15_tt_t25
    set out {}
    foreach size {{w=0.5e-6 l=0.15e-6} {w=1e-6 l=0.18e-6}} {
        set code [catch {Points "N1 dn g s b $card $size" ".model $card synthetic_nfet_w1_l0p15_tt_t25" \
            [forge::veriloga::spiceinit $m] {{0.5 0.5 0}}} msg opts]
        set log [Slurp [file join [lindex [regexp -inline {ngspice failed in (\S+):} $msg] 1] ngspice.out]]
        lappend out $code [dict get $opts -errorcode] [regexp {Parameter [wl] is out of bounds} $log]
    }
    set out
} -result {1 {FORGE NGSPICE FAILED} 1 1 {FORGE NGSPICE FAILED} 1}

test veriloga-1.15 {a run at another temperature than the table's stops with a fatal naming it} -body {
    set m [SynthModels]
    set code [catch {TablePoints $m "X1 dn g s b synthetic_nfet w=1 l=0.15" {{0.5 0.5 0}} g 27} msg opts]
    set log [Slurp [file join [lindex [regexp -inline {ngspice failed in (\S+):} $msg] 1] ngspice.out]]
    list $code [dict get $opts -errorcode] [regexp {synthetic_nfet_w1_l0p15_tt_t25: simulation temperature 300.15 K, but the table is for 298.15 K} $log]
} -result {1 {FORGE NGSPICE FAILED} 1}

# --- rewrite and spiceinit -------------------------------------------------------

proc FakeModels {} {
    dict create \
        {sky130_fd_pr__nfet_01v8 0.42 0.15} {module nm card tm_n osdi /x/n.osdi} \
        {sky130_fd_pr__pfet_01v8_hvt 1 0.15} {module pm card tm_p osdi /x/p.osdi}
}

test veriloga-2.1 {rewrite: kit units to SI, cards once, other lines kept, continuation joined} -body {
    forge::veriloga::rewrite [join {
        {.subckt c A Y VGND VNB VPB VPWR}
        {X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u}
        {X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u}
        {X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.05 ps=0.9 w=0.42}
        {+ l=0.15 m=1}
        {C0 Y VGND 1.5f}
        {X9 A Y other_cell}
        {.ends}} \n] [FakeModels]
} -result {.model tm_n nm
.model tm_p pm
.subckt c A Y VGND VNB VPB VPWR
N0 Y A VGND VNB tm_n w=4.2e-07 l=1.5e-07
N1 Y A VPWR VPB tm_p w=1e-06 l=1.5e-07
N2 VGND A Y VNB tm_n w=4.2e-07 l=1.5e-07 ad=1e-13 as=5e-14 pd=1.2e-06 ps=9e-07
C0 Y VGND 1.5f
X9 A Y other_cell
.ends}

test veriloga-2.2 {rewrite: -scale 1 takes SI numbers as they are} -body {
    forge::veriloga::rewrite "X3 d g s b sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u ad=1e-13" [FakeModels] -scale 1
} -result {.model tm_n nm
N3 d g s b tm_n w=4.2e-07 l=1.5e-07 ad=1e-13}

test veriloga-2.3 {rewrite: a size with no table is an error naming the instance} -body {
    forge::veriloga::rewrite "X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX7 a b c d sky130_fd_pr__nfet_01v8 w=430000u l=150000u" [FakeModels]
} -returnCodes error -errorCode {FORGE VERILOGA NOTABLE} -result {transistor X7 (sky130_fd_pr__nfet_01v8 W 0.43 um L 0.15 um) has no table model; have: sky130_fd_pr__nfet_01v8 0.42 0.15, sky130_fd_pr__pfet_01v8_hvt 1 0.15}

test veriloga-2.4 {rewrite: a kit transistor model with no table at all is an error} -body {
    forge::veriloga::rewrite "X4 a b c d sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u" [FakeModels]
} -returnCodes error -errorCode {FORGE VERILOGA NOTABLE} -result {transistor X4 (sky130_fd_pr__special_nfet_01v8 W 0.36 um L 0.15 um) has no table model; have: sky130_fd_pr__nfet_01v8 0.42 0.15, sky130_fd_pr__pfet_01v8_hvt 1 0.15}

test veriloga-2.5 {rewrite: a length off by more than 0.1% has no table} -body {
    forge::veriloga::rewrite "X5 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150200u" [FakeModels]
} -returnCodes error -errorCode {FORGE VERILOGA NOTABLE} -match glob -result {transistor X5 (sky130_fd_pr__nfet_01v8 W 0.42 um L 0.1502 um) has no table model*}

test veriloga-2.6 {rewrite: a length off by less than 0.1% uses the table} -body {
    forge::veriloga::rewrite "X5 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150100u" [FakeModels]
} -result {.model tm_n nm
N5 a b c d tm_n w=4.2e-07 l=1.501e-07}

test veriloga-2.7 {rewrite: m other than 1, an unknown parameter, three nodes, no w, a bad number} -body {
    set out {}
    foreach line {
        "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2"
        "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 sa=0.3"
        "X1 a b c sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        "X1 a b c d sky130_fd_pr__nfet_01v8 l=0.15"
        "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.4x2 l=0.15"
    } {
        catch {forge::veriloga::rewrite $line [FakeModels]} msg opts
        lappend out [dict get $opts -errorcode] $msg
    }
    set out
} -result {{FORGE VERILOGA PARSE} {line 1: X1 has m=2; the table models take one device an instance (expected m=1 or none)} {FORGE VERILOGA PARSE} {line 1: X1 has parameter "sa"; expected only w l ad as pd ps} {FORGE VERILOGA PARSE} {line 1: transistor X1 has 3 nodes, expected 4 (d g s b)} {FORGE VERILOGA PARSE} {line 1: transistor X1 has no w} {FORGE VERILOGA PARSE} {line 1: X1 parameter w: "0.4x2" is not a number}}

test veriloga-2.8 {spiceinit: one osdi line a file, sorted, absolute, after its compile key} -body {
    set m [SynthModels]
    set lines [split [string trim [forge::veriloga::spiceinit $m]] \n]
    set osdi [lsearch -all -inline $lines {osdi *}]
    set keys [lsearch -all -inline $lines {[*] *}]
    list [llength $lines] [lmap l $osdi {file tail [lindex $l 1]}] \
        [lmap l $osdi {file pathtype [lindex $l 1]}] \
        [lmap l $keys {regexp {^\* \S+\.osdi key [0-9a-f]{64}$} $l}] \
        [string equal [lindex $keys 0 3] [string trim [Slurp [dict get $m [SynthKey n] osdi].key]]]
} -result {4 {synthetic_nfet_w1_l0p15_tt_t25.osdi synthetic_pfet_w1_l0p15_tt_t25.osdi} {absolute absolute} {1 1} 1}

test veriloga-2.9 {spiceinit: a missing OSDI file is an error naming it} -body {
    forge::veriloga::spiceinit [dict create {m 1 0.15} {osdi /nonexistent/m.osdi}]
} -returnCodes error -errorCode {FORGE VERILOGA INPUT} -result {veriloga::spiceinit: OSDI file "/nonexistent/m.osdi" of m 1 0.15 is missing}

# --- compile, cache and error paths ----------------------------------------------

test veriloga-3.1 {compile: a second compile of the same .va starts no openvaf} -body {
    set dir [file join $work cache]
    file delete -force $dir
    set va [forge::veriloga::generate $ntab -out $dir]
    set osdi [forge::veriloga::compile $va]
    set first [dict get $forge::veriloga::compile_s [file normalize $va]]
    set mtime [file mtime $osdi]
    after 1100
    set osdi2 [forge::veriloga::compile $va]
    list [expr {$first > 0}] [dict get $forge::veriloga::compile_s [file normalize $va]] \
        [expr {[file mtime $osdi2] == $mtime}] [file tail $osdi2]
} -result {1 0 1 synthetic_nfet_w1_l0p15_tt_t25.osdi}

test veriloga-3.2 {compile: a changed .va is compiled again} -body {
    set dir [file join $work cache]
    set va [file join $dir synthetic_nfet_w1_l0p15_tt_t25.va]
    set f [open $va a]; puts $f "// changed"; close $f
    forge::veriloga::compile $va
    expr {[dict get $forge::veriloga::compile_s [file normalize $va]] > 0}
} -result 1

test veriloga-3.3 {compile: -cache DIR serves a .va compiled elsewhere} -body {
    set dir [file join $work cache2]
    set cdir [file join $work osdicache]
    file delete -force $dir $cdir
    set va [forge::veriloga::generate $ntab -out [file join $dir a]]
    forge::veriloga::compile $va -cache $cdir
    set va2 [forge::veriloga::generate $ntab -out [file join $dir b]]
    set osdi [forge::veriloga::compile $va2 -cache $cdir]
    list [dict get $forge::veriloga::compile_s [file normalize $va2]] [file exists $osdi] \
        [llength [glob -directory $cdir *.osdi]]
} -result {0 1 1}

test veriloga-3.4 {compile: openvaf missing is {FORGE TOOL MISSING}} -setup {
    set savedpath $env(PATH)
    set empty [file join $work emptybin]
    file mkdir $empty
    set env(PATH) $empty
    array unset ::auto_execs
} -body {
    forge::veriloga::compile [file join $work cache synthetic_nfet_w1_l0p15_tt_t25.va]
} -cleanup {
    set env(PATH) $savedpath
    array unset ::auto_execs
} -returnCodes error -errorCode {FORGE TOOL MISSING} -result {openvaf is not on PATH; expected the OpenVAF compiler to compile synthetic_nfet_w1_l0p15_tt_t25.va}

test veriloga-3.5 {compile: an openvaf error is {FORGE VERILOGA COMPILE} naming the file} -body {
    set va [Spit [file join $work bad.va] "`include \"disciplines.vams\"\nmodule bad(a); inout a; electrical a;\nanalog begin I(a) <+ undefined_thing; end\nendmodule\n"]
    catch {forge::veriloga::compile $va} msg opts
    list [dict get $opts -errorcode] [string match "openvaf failed on 1 file(s); log beside each .va: [file normalize $va]: *" $msg] \
        [file exists [file join $work bad.openvaf.log]] [file exists [file join $work bad.osdi]]
} -result {{FORGE VERILOGA COMPILE} 1 1 0}

test veriloga-3.6 {compile: a missing .va is an error naming it} -body {
    forge::veriloga::compile [file join $work nothere.va]
} -returnCodes error -errorCode {FORGE VERILOGA INPUT} -result "Verilog-A file \"[file join $work nothere.va]\" is missing"

test veriloga-3.7 {generate: a garbled table (a row cut short) is an error, nothing written} -body {
    set lines [split [Slurp $ntab] \n]
    set i [lsearch $lines data]
    lset lines [expr {$i + 5}] [lrange [lindex $lines [expr {$i + 5}]] 0 7]
    set bad [Spit [file join $work garbled.tbl] [join $lines \n]]
    set dir [file join $work garbled_out]
    file delete -force $dir
    catch {forge::veriloga::generate $bad -out $dir} msg opts
    list [dict get $opts -errorcode] $msg [file exists $dir]
} -result [list {FORGE TABLE FORMAT} "table \"[file join $work garbled.tbl]\" line 22: 8 fields, expected 14" 0]

test veriloga-3.8 {generate: a table cut before its end is an error} -body {
    set text [Slurp $ntab]
    set bad [Spit [file join $work cut.tbl] [string range $text 0 [expr {[string length $text] / 2}]]]
    forge::veriloga::generate $bad -out [file join $work cut_out]
} -returnCodes error -errorCode {FORGE TABLE FORMAT} -match glob -result {table "*cut.tbl" *}

test veriloga-3.9 {generate: a non-positive channel current at vds > 0 is an error naming the point} -body {
    set lines [split [Slurp $ntab] \n]
    set i [lsearch $lines data]
    # row 6 of the data: vgs -0.3, vds 0.02, vsb 0.3; set is = id
    set row [lindex $lines [expr {$i + 6}]]
    lset row 4 [lindex $row 3]
    lset lines [expr {$i + 6}] $row
    set bad [Spit [file join $work zero.tbl] [join $lines \n]]
    forge::veriloga::generate $bad -out [file join $work zero_out]
} -returnCodes error -errorCode {FORGE TABLE VALUE} -match glob -result {table "*zero.tbl": channel current (id - is)/2 = 0.0 A at vgs -0.3, vds 0.02, vsb 0.3 (n-type sign), expected > 0 for vds > 0}

test veriloga-3.10 {build: two tables of one model and size is an error} -body {
    file copy -force $ntab [file join $work n_copy.tbl]
    forge::veriloga::build -tables [list $ntab [file join $work n_copy.tbl]] -out [file join $work dup]
} -returnCodes error -errorCode {FORGE VERILOGA DUPLICATE} -match glob -result {veriloga::build: tables "*n_poly.tbl" and "*n_copy.tbl" are both for synthetic_nfet 1 0.15}

test veriloga-3.13 {build: two models whose names sanitize to one module name is an error} -body {
    set text [Slurp $ntab]
    set other [Spit [file join $work n_plus.tbl] [string map {"model synthetic_nfet" "model synthetic+nfet"} $text]]
    forge::veriloga::build -tables [list $ntab $other] -out [file join $work dupmod]
} -returnCodes error -errorCode {FORGE VERILOGA DUPLICATE} -match glob -result {veriloga::build: tables "*n_poly.tbl" and "*n_plus.tbl" give one module name synthetic_nfet_w1_l0p15_tt_t25}

test veriloga-3.11 {build: a missing table is an error naming it} -body {
    forge::veriloga::build -tables [list [file join $work none.tbl]] -out [file join $work none]
} -returnCodes error -errorCode {FORGE TABLE MISSING} -result "table \"[file join $work none.tbl]\" is missing"

test veriloga-3.12 {Within: just past each term fails, just inside passes, in both orders} -body {
    list [Within 1.051 1.0 0.05 1e-9] [Within 1.049 1.0 0.05 1e-9] \
        [Within 0.949 1.0 0.05 1e-9] [Within 0.951 1.0 0.05 1e-9] \
        [Within 2.1e-9 1e-9 0.05 1e-9] [Within 1.9e-9 1e-9 0.05 1e-9] \
        [Within -0.1e-9 1e-9 0.05 1e-9] [Within 0.1e-9 1e-9 0.05 1e-9]
} -result {0 1 0 1 0 1 0 1}

# --- part 2: real devices of dfxtp_1 against their tables and BSIM4 --------------

set devices {{sky130_fd_pr__nfet_01v8 0.42 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}}
set real_models {}
set real_tables {}
proc RealModels {} {
    global real_models real_tables devices work
    if {$real_models eq ""} {
        set real_tables [forge::table::sweep $devices tt 25 [file join $work dev]]
        set real_models [forge::veriloga::build -tables $real_tables -out [file join $work models]]
    }
    return $real_models
}
proc XLine {dev {extra ""}} {
    lassign $dev model w l
    return [string trim "X1 dn g s b $model w=$w l=$l $extra"]
}
proc Sign {dev} { expr {[string match *pfet* [lindex $dev 0]] ? -1.0 : 1.0} }

# Seeded random picks: a linear congruential generator, so the list does
# not depend on Tcl's rand().
set lcg 20240601
proc Rand {} {
    global lcg
    set lcg [expr {(1103515245 * $lcg + 12345) % 2147483648}]
    return [expr {$lcg / 2147483648.0}]
}

test veriloga-4.1 {real devices: model Id and gm equal the table at grid points (0.5% or 0.2 nA)} -body {
    set m [RealModels]
    set out {}
    foreach dev $devices tf $real_tables {
        set t [forge::table::read $tf]
        set ax0 [dict get $t axes vgs]; set ax1 [dict get $t axes vds]; set ax2 [dict get $t axes vsb]
        set n1 [llength $ax1]; set n2 [llength $ax2]
        set pts {}; set want {}
        for {set k 0} {$k < 30} {incr k} {
            set i [expr {int([Rand] * [llength $ax0])}]
            set j [expr {int([Rand] * $n1)}]
            set l [expr {int([Rand] * $n2)}]
            set q [expr {($i * $n1 + $j) * $n2 + $l}]
            lappend pts [list [lindex $ax0 $i] [lindex $ax1 $j] [lindex $ax2 $l]]
            lappend want [list [lindex [dict get $t data id] $q] [lindex [dict get $t data gm] $q]]
        }
        set r [TablePoints [dict create $dev [dict get $m $dev]] [XLine $dev] $pts]
        set bad {}
        foreach p $pts w $want res $r {
            if {![Within [lindex $res 0] [lindex $w 0] 0.005 0.2e-9] || ![Within [lindex $res 1] [lindex $w 1] 0.005 0.2e-9]} {
                lappend bad [list $p $res $w]
            }
        }
        lappend out [lindex $dev 0] [llength $r] $bad
    }
    set out
} -result {sky130_fd_pr__nfet_01v8 30 {} sky130_fd_pr__pfet_01v8_hvt 30 {}}

test veriloga-4.2 {real devices off the grid (seeded), one in five with reversed vds: table model vs direct BSIM4 within 5% or 1 nA} -body {
    set m [RealModels]
    set rel [forge::spec::limit table_rel]
    set aid [forge::spec::limit table_abs_id]
    set agm [forge::spec::limit table_abs_gm]
    set out {}
    foreach dev $devices {
        set s [Sign $dev]
        set pts {}
        for {set k 0} {$k < 40} {incr k} {
            set vgs [expr {-0.4 + 2.2 * [Rand]}]
            set vds [expr {1.8 * [Rand]}]
            set vsb [expr {1.8 * [Rand]}]
            if {$k % 5 == 4} {
                # every fifth point with the drain below the source: the
                # same box seen from the other terminal (no forward bias)
                set pts_k [list [expr {$vgs - $vds}] [expr {-$vds}] [expr {$vsb + $vds}]]
            } else {
                set pts_k [list $vgs $vds $vsb]
            }
            lappend pts [lmap v $pts_k {expr {$s * $v}}]
        }
        set rt [TablePoints [dict create $dev [dict get $m $dev]] [XLine $dev] $pts]
        set rb [BsimPoints [XLine $dev "ad=0 as=0 pd=0 ps=0"] $pts]
        set bad {}
        set worst 0
        foreach p $pts a $rt b $rb {
            if {![Within [lindex $a 0] [lindex $b 0] $rel $aid] || ![Within [lindex $a 1] [lindex $b 1] $rel $agm]} {
                lappend bad [list $p $a $b]
            }
        }
        lappend out [lindex $dev 0] [llength $rt] $bad
    }
    set out
} -result {sky130_fd_pr__nfet_01v8 40 {} sky130_fd_pr__pfet_01v8_hvt 40 {}}

test veriloga-4.3 {real devices: drain capacitance with ad/pd (kit units through rewrite) vs BSIM4 within 3%, channel off or saturated} -body {
    set m [RealModels]
    set out {}
    foreach dev $devices {
        set s [Sign $dev]
        # Channel off or in saturation. In the linear region BSIM4's drain
        # junction sits behind the kit's drain resistance and the channel
        # divides its small-signal voltage (measured: ad/pd add 16% less to
        # Cdd at vgs 1.8, vds 0.05 than at vgs 0); the table model puts the
        # junction at the terminal, so such points are not compared here.
        set pts [list [list 0 [expr {$s * 0.9}] 0] [list 0 [expr {$s * 1.8}] 0] \
            [list [expr {$s * 0.9}] [expr {$s * 1.2}] [expr {$s * 0.3}]] [list [expr {$s * 1.8}] [expr {$s * 1.5}] [expr {$s * 0.6}]]]
        set extra "ad=0.5 as=0.5 pd=2.4 ps=2.4"
        set rt [TablePoints [dict create $dev [dict get $m $dev]] [XLine $dev $extra] $pts d]
        set rb [BsimPoints [XLine $dev $extra] $pts d]
        set rt0 [TablePoints [dict create $dev [dict get $m $dev]] [XLine $dev] $pts d]
        set rb0 [BsimPoints [XLine $dev "ad=0 as=0 pd=0 ps=0"] $pts d]
        set bad {}
        foreach p $pts a $rt b $rb a0 $rt0 b0 $rb0 {
            set ct [lindex $a 2]; set cb [lindex $b 2]
            set dt [expr {$ct - [lindex $a0 2]}]; set db [expr {$cb - [lindex $b0 2]}]
            if {![Within $ct $cb 0.03 0] || ![Within $dt $db 0.03 0]} {
                lappend bad [list $p $ct $cb $dt $db]
            }
        }
        lappend out [lindex $dev 0] $bad
    }
    set out
} -result {sky130_fd_pr__nfet_01v8 {} sky130_fd_pr__pfet_01v8_hvt {}}

proc Chain {models ndev pdev load} {
    set vdd 1.8
    set ramp 50e-12
    set stages {}
    for {set i 1} {$i <= 6} {incr i} {
        lappend stages "xi$i n[expr {$i - 1}] n$i vdd 0 inv"
    }
    lassign $ndev nm nw nl
    lassign $pdev pm pw pl
    set inv "X1 y a vss vss $nm w=$nw l=$nl\nX2 y a vdd vdd $pm w=$pw l=$pl"
    set init ""
    set lib ""
    if {$models ne ""} {
        set inv [forge::veriloga::rewrite $inv $models]
        set init [forge::veriloga::spiceinit $models]
    } else {
        set lib ".include \"[forge::kit::flat_lib tt [file join $::work kit]]\""
    }
    set deck [forge::deck::fill [Slurp [file join $::cases chain.sp]] [dict create \
        NSTAGES 6 NMEAS 6 RAMP $ramp LOAD $load MAXSTEP 1e-12 MODELS $lib INVERTER $inv \
        TEMP 25 VDD $vdd T1 100e-12 T1E [expr {100e-12 + $ramp}] T2 1.1e-9 T2E [expr {1.1e-9 + $ramp}] \
        STAGES [join $stages \n] TSTEP 1e-12 TSTOP 2.2e-9 VMID 0.9 VLO 0.36 VHI 1.44] chain.sp]
    set log [Run $deck $init]
    set out {}
    foreach name {delay_in_rise delay_in_fall rise_transition fall_transition} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v] || ![string is double -strict $v]} {
            error "measurement $name missing from the ngspice log"
        }
        lappend out $v
    }
    return $out
}

test veriloga-4.4 {six-inverter chain transient, loaded last stage: table models vs BSIM4 within 5% or 2 ps (delay and transition)} -body {
    set m [RealModels]
    set rel [forge::spec::limit unseen_rel]
    set abs [forge::spec::limit unseen_abs_s]
    set out {}
    foreach load {1e-15 10e-15} {
        set t [Chain $m [lindex $devices 0] [lindex $devices 1] $load]
        set b [Chain "" [lindex $devices 0] [lindex $devices 1] $load]
        set bad {}
        foreach name {delay_in_rise delay_in_fall rise_transition fall_transition} x $t y $b {
            if {![Within $x $y $rel $abs] || $y <= 0} { lappend bad [list $name $x $y] }
        }
        lappend out $load $bad
    }
    set out
} -result {1e-15 {} 10e-15 {}}

# --- part 3: a table that is no polynomial in any axis ---------------------------
# The synthetic table of tests/cases/interp/functions.tcl (kind veriloga):
# ich = exp(L) phi(vds), L = -24 + 4 exp(1.2 vgs) tanh(1.3 vds + 0.25) /
# (1 + 0.45 vsb), on non-uniform axes (8 x 8 x 6). The model splines
# LNH = ln(ich / phi) = L (at vds = 0 the quadratic extrapolation from the
# next three vds points). Expected: the exact ich at 27 points off the grid
# in every axis, the first, middle and last interval of each, every
# combination; one ngspice run. Tolerance on LNH: the cubic spline's error
# estimate E (icase::Estimate, (5/384) h^4 max|d^4 L/du^4| summed over the
# axes) plus the bound E0 of the vds = 0 extrapolation near the point
# (icase::ExtrapolationBound; at most 0.0025 over the table; the spline of a
# change at the vds = 0 node alone stays within 1 times it on this vds axis,
# measured with forgenum), so ich within exp(E + E0) - 1 relative. Measured
# when written: the largest error over that bound is 0.70; with the knot
# spans one too early (tests/interval.test) the model misses it at 19 of
# the 27 points, among them the last interval of each axis alone (the
# others in their first), by 1.2 (vds), 4.3 (vsb) and 12.1 (vgs) times.
source [file join $top tests cases interp functions.tcl]
set ivdir [file join $work interval]
file mkdir $ivdir
set ivtab [icase::write_device veriloga n [file join $ivdir interval_n.tbl]]
set ivpts [icase::Points [icase::DeviceAxes] [lrepeat 3 {{0 0.35} {mid 0.6} {last 0.8}}]]
set iv_models {}
proc IntervalModels {} {
    global iv_models ivtab ivdir
    if {$iv_models eq ""} {
        set iv_models [forge::veriloga::build -tables [list $ivtab] -out [file join $ivdir models]]
    }
    return $iv_models
}

test veriloga-5.1 {interval table: non-uniform axes, corners of L differ, stored LNH is L at vds > 0 and within E0 at vds = 0} -body {
    set co [forge::veriloga::coefficients [forge::table::read $ivtab]]
    set fn [icase::DeviceFn L]
    set e0 [icase::ExtrapolationBound]
    set bad {}
    set k 0
    foreach a [dict get $co xs] { foreach b [dict get $co ys] { foreach c [dict get $co zs] {
        set d [expr {abs([lindex [dict get $co lnh] $k] - [icase::Value $fn [list $a $b $c]])}]
        if {!($d <= ($b == 0 ? $e0 : 1e-8))} { lappend bad [list $a $b $c $d] }
        incr k
    }}}
    list [icase::NonUniform [icase::DeviceAxes]] [icase::CornersDiffer $fn [icase::DeviceAxes]] \
        [expr {$e0 > 1e-3 && $e0 < 5e-3}] $k $bad
} -result {1 1 1 384 {}}

test veriloga-5.2 {nfet model: DC current at 27 points off the grid in every axis, first to last interval, within the spline estimate} -body {
    set m [IntervalModels]
    set r [TablePoints $m "X1 dn g s b synthetic_veriloga_nfet w=1 l=0.15" [lmap p $ivpts {lindex $p 1}]]
    set fn [icase::DeviceFn L]
    set bad {}
    foreach p $ivpts res $r {
        lassign $p label pt
        set b [lindex $pt 1]
        set want [expr {exp([icase::Value $fn $pt]) * (1.0 - exp(-$b / $synth::ut))}]
        set rel [expr {exp([icase::Estimate $fn [icase::DeviceAxes] $pt] + [icase::ExtrapolationBound $pt]) - 1.0}]
        if {!(abs([lindex $res 0] - $want) <= $rel * $want)} {
            lappend bad [list $label [lindex $res 0] $want $rel]
        }
    }
    list [llength $r] $bad
} -result {27 {}}

cleanupTests

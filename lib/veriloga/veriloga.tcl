# forge::veriloga -- Verilog-A table models of the device tables (the
# specification, section 3.4), compiled with OpenVAF and loaded in ngspice.
#
# One module a table (model, W, L, corner, temperature), terminals d g s b,
# instance parameters w l ad as pd ps in SI units (m, m2). The form of the
# model (current as ln(ich/(1-exp(-vds/UT))), C2 cubic B-splines of the
# extension forgenum, drain/source swap, charges through ddt(), junction
# charge scaled by ad/as/pd/ps, extrapolation) is written at the top of the
# template templates/veriloga/table_model.va.
#
# Public commands:
#   generate TABLEFILE -out DIR        -> path of the .va
#   compile VAFILE ?-cache DIR?        -> path of the .osdi (cached by the
#                                         hash of the .va; needs openvaf)
#   build -tables FILES -out DIR ?-jobs N? ?-cache DIR?
#                                      -> dict "model w l" -> dict {va osdi
#                                         module card table compile_s}
#   spiceinit MODELS                   -> .spiceinit lines that load the OSDI
#                                         files (with their compile keys)
#   rewrite TEXT MODELS ?-scale S?     -> subckt text with each transistor
#                                         instance replaced by an OSDI instance,
#                                         plus the .model cards
#   module_name MODEL W L CORNER TEMP  -> the module name
#   card_name MODULE                   -> its ngspice model card name
#   coefficients TABLE                 -> the numbers the template is filled with
# Errors: {FORGE TOOL MISSING} (openvaf), {FORGE VERILOGA COMPILE|INPUT|
# DUPLICATE|NOTABLE|PARSE}, and forge::table's {FORGE TABLE ...} for a bad
# table ({FORGE TABLE VALUE}: a channel current that is not positive).
#
# Units in the netlists: the kit writes w=420000u l=150000u under
# `.option scale=1.0u`, i.e. numbers in um; ngspice applies .option scale to
# its built-in devices but hands OSDI devices their instance parameters
# unscaled (measured with ngspice 45: veriloga.test checks it). So rewrite
# multiplies w, l, pd, ps by the scale and ad, as by its square and writes SI
# values.

package require forge::cli
package require forge::deck
package require forge::table
package require forge::ngspice
package require sha256
package require forgenum

namespace eval forge::veriloga {
    # Boltzmann constant over the elementary charge (V/K)
    variable k_over_q [expr {1.380649e-23 / 1.602176634e-19}]
    # forward body bias bound of the model (V), see the template
    variable vsb_bound 0.2
    # an instance w or l may differ from the table's by this fraction
    variable size_rel 1e-3
    # the OpenVAF command, and how many compile at once (shared machine)
    variable openvaf openvaf
    variable jobs 2
    # compile seconds by .va path (a cache hit is 0)
    variable compile_s [dict create]
    variable pending [dict create]
    variable done_count 0
    namespace export generate compile build spiceinit rewrite module_name
}

proc forge::veriloga::Fmt {v} {
    set s [format %.12g $v]
    if {$s eq "-0"} { set s 0 }
    return $s
}

# Module name from the table's identity: letters, digits and underscores,
# a point written p, a minus sign m; numbers in their shortest form.
proc forge::veriloga::module_name {model w l corner temp} {
    set name [format "%s_w%s_l%s_%s_t%s" $model [Fmt $w] [Fmt $l] $corner [Fmt $temp]]
    set name [string map {. p - m} $name]
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {![regexp {^[A-Za-z]} $name]} { set name m_$name }
    return $name
}

# The ngspice model card name of a module.
proc forge::veriloga::card_name {module} {
    return tm_$module
}

# Mirror LIST: reversed and negated. A pfet axis in real sign becomes the
# ascending n-type axis; a C-order column reversed this way is the same column
# on all three mirrored axes.
proc forge::veriloga::Mirror {values} {
    return [lmap v [lreverse $values] {expr {-$v}}]
}

# Turn a table to n-type sign with ascending axes: a pfet table (real sign,
# every axis negative, ascending) is negated and reversed along every axis,
# which reverses the flat C-order lists.
proc forge::veriloga::Ntype {t} {
    set path [dict get $t path]
    set pol [dict get $t meta polarity]
    if {$pol ni {n p}} {
        forge::cli::fail TABLE FORMAT "table \"$path\": polarity \"$pol\", expected n or p"
    }
    set axes [dict create]
    set data [dict create]
    foreach a {vgs vds vsb} {
        set ax [dict get $t axes $a]
        if {$pol eq "p"} { set ax [Mirror $ax] }
        dict set axes $a $ax
    }
    foreach c {id is qg qd qs} {
        set col [dict get $t data $c]
        if {$pol eq "p"} { set col [Mirror $col] }
        dict set data $c $col
    }
    return [dict create axes $axes data $data]
}

# coefficients TABLE (dict of forge::table::read) -> dict of the numbers the
# template needs: knots {x y z j}, coefficient lists h g d s (C order vgs,
# vds, vsb) and a p (junction), grid bounds, and the derived stored values
# (lnh, qd, qs after the vds = 0 averaging) for the tests.
proc forge::veriloga::coefficients {t} {
    variable k_over_q
    set path [dict get $t path]
    set meta [dict get $t meta]
    set n [Ntype $t]
    set xs [dict get $n axes vgs]
    set ys [dict get $n axes vds]
    set zs [dict get $n axes vsb]
    set nx [llength $xs]; set ny [llength $ys]; set nz [llength $zs]
    foreach {a ax} [list vgs $xs vds $ys vsb $zs] {
        if {[llength $ax] < 4} {
            forge::cli::fail TABLE FORMAT "table \"$path\": axis $a has [llength $ax] values, expected at least 4 for a cubic spline"
        }
        set prev {}
        foreach v $ax {
            if {$prev ne "" && $v <= $prev} {
                forge::cli::fail TABLE FORMAT "table \"$path\": axis $a is not strictly monotonic at $v"
            }
            set prev $v
        }
    }
    if {abs([lindex $ys 0]) > 1e-12} {
        forge::cli::fail TABLE FORMAT "table \"$path\": the vds axis starts at [lindex $ys 0], expected 0 (the model swaps drain and source for reversed vds)"
    }
    if {abs([lindex $zs 0]) > 1e-12} {
        forge::cli::fail TABLE FORMAT "table \"$path\": the vsb axis starts at [lindex $zs 0], expected 0"
    }
    set temp [dict get $meta temp_c]
    set ut [expr {$k_over_q * ($temp + 273.15)}]
    set id [dict get $n data id]
    set is [dict get $n data is]
    # LNH = ln(ich / (1 - exp(-vds/UT))), ich = (id - is)/2, vds > 0
    set lnh [lrepeat [expr {$nx * $ny * $nz}] 0.0]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 1} {$j < $ny} {incr j} {
            set vds [lindex $ys $j]
            set f [expr {1.0 - exp(-$vds / $ut)}]
            for {set k 0} {$k < $nz} {incr k} {
                set q [expr {($i * $ny + $j) * $nz + $k}]
                set ich [expr {0.5 * ([lindex $id $q] - [lindex $is $q])}]
                if {!($ich > 0)} {
                    forge::cli::fail TABLE VALUE "table \"$path\": channel current (id - is)/2 = $ich A at\
                        vgs [lindex $xs $i], vds [lindex $ys $j], vsb [lindex $zs $k] (n-type sign),\
                        expected > 0 for vds > 0"
                }
                lset lnh $q [expr {log($ich / $f)}]
            }
        }
    }
    # vds = 0: quadratic extrapolation from the first three vds > 0 nodes
    set y1 [lindex $ys 1]; set y2 [lindex $ys 2]; set y3 [lindex $ys 3]
    set c1 [expr {$y2 * $y3 / (($y1 - $y2) * ($y1 - $y3))}]
    set c2 [expr {$y1 * $y3 / (($y2 - $y1) * ($y2 - $y3))}]
    set c3 [expr {$y1 * $y2 / (($y3 - $y1) * ($y3 - $y2))}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set k 0} {$k < $nz} {incr k} {
            set q0 [expr {($i * $ny) * $nz + $k}]
            lset lnh $q0 [expr {$c1 * [lindex $lnh [expr {$q0 + $nz}]] \
                + $c2 * [lindex $lnh [expr {$q0 + 2 * $nz}]] + $c3 * [lindex $lnh [expr {$q0 + 3 * $nz}]]}]
        }
    }
    # drain and source charges averaged on the vds = 0 plane
    set qd [dict get $n data qd]
    set qs [dict get $n data qs]
    for {set i 0} {$i < $nx} {incr i} {
        for {set k 0} {$k < $nz} {incr k} {
            set q0 [expr {($i * $ny) * $nz + $k}]
            set m [expr {0.5 * ([lindex $qd $q0] + [lindex $qs $q0])}]
            lset qd $q0 $m
            lset qs $q0 $m
        }
    }
    set out [dict create nx $nx ny $ny nz $nz ut $ut \
        xs $xs ys $ys zs $zs lnh $lnh qg [dict get $n data qg] qd $qd qs $qs]
    foreach {letter values} [list h $lnh g [dict get $n data qg] d $qd s $qs] {
        set hd [forgenum::grid new -axes [list $xs $ys $zs] -values $values -method cubic]
        set c [forgenum::grid coeffs $hd]
        forgenum::grid free $hd
        dict set out $letter [dict get $c coeffs]
        dict set out knots [dict get $c knots]
    }
    # junction: real sign, 1-D over vj
    set vj [dict get $t junction vj]
    if {[llength $vj] < 4} {
        forge::cli::fail TABLE FORMAT "table \"$path\": junction block has [llength $vj] points, expected at least 4"
    }
    dict set out vj $vj
    foreach {letter col} {a qa p qp} {
        set values [dict get $t junction $col]
        if {[llength $values] != [llength $vj]} {
            forge::cli::fail TABLE FORMAT "table \"$path\": junction column $col has [llength $values] values, expected [llength $vj]"
        }
        set hd [forgenum::grid new -axes [list $vj] -values $values -method cubic]
        set c [forgenum::grid coeffs $hd]
        forgenum::grid free $hd
        dict set out $letter [dict get $c coeffs]
        dict set out jknots [lindex [dict get $c knots] 0]
    }
    return $out
}

# Case lines of a knot function.
proc forge::veriloga::KnotCase {fn knots} {
    set lines {}
    set i 0
    foreach v $knots {
        lappend lines "                $i: $fn = [Fmt $v];"
        incr i
    }
    return [join $lines \n]
}

# Knot-span search, unrolled: var = the index mu of the last knot t[mu] <= u
# over the spans of non-zero length (mu from 3 to n-1, n = knots - 4).
proc forge::veriloga::SpanLines {var u knots indent} {
    set n [expr {[llength $knots] - 4}]
    set lines [list "$indent$var = 3;"]
    for {set i 4} {$i < $n} {incr i} {
        lappend lines "${indent}if ($u >= [Fmt [lindex $knots $i]]) $var = $i;"
    }
    return [join $lines \n]
}

proc forge::veriloga::ColArgs {nz} {
    set args {}
    foreach q {h g d s} {
        for {set k 0} {$k < $nz} {incr k} { lappend args c$q$k }
    }
    return $args
}

# generate TABLEFILE -out DIR -> path of the .va written in DIR.
proc forge::veriloga::generate {args} {
    set table [lindex $args 0]
    set o [forge::cli::parse "veriloga::generate" [lrange $args 1 end] {{-out required}}]
    set dir [dict get $o out]
    set t [forge::table::read $table]
    set meta [dict get $t meta]
    set c [coefficients $t]
    set module [module_name [dict get $meta model] [dict get $meta w_um] \
        [dict get $meta l_um] [dict get $meta corner] [dict get $meta temp_c]]
    set text [Render $module $meta $c [file tail $table]]
    file mkdir $dir
    return [forge::cli::write_file [file join $dir $module.va] $text]
}

proc forge::veriloga::Render {module meta c source} {
    variable vsb_bound
    variable size_rel
    lassign [dict get $c knots] kx ky kz
    set nx [dict get $c nx]; set ny [dict get $c ny]; set nz [dict get $c nz]
    set colargs [ColArgs $nz]
    # the column case: vgs index i, vds index j, vsb column of h g d s
    set body {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend body "                $i: case (j)"
        for {set j 0} {$j < $ny} {incr j} {
            set as {}
            foreach q {h g d s} {
                set coef [dict get $c $q]
                set base [expr {($i * $ny + $j) * $nz}]
                for {set k 0} {$k < $nz} {incr k} {
                    lappend as "c$q$k = [Fmt [lindex $coef [expr {$base + $k}]]];"
                }
            }
            lappend body "                    $j: begin [join $as { }] end"
        }
        lappend body "                    default: begin [ColZero $colargs] end"
        lappend body "                endcase"
    }
    set jc {}
    set i 0
    foreach a [dict get $c a] p [dict get $c p] {
        lappend jc "                $i: begin a = [Fmt $a]; p = [Fmt $p]; end"
        incr i
    }
    # vsb weights: the z basis spread over the nz coefficients
    set zw {}
    set zset {}
    for {set k 0} {$k < $nz} {incr k} {
        lappend zw bz$k ebz$k
        lappend zset "        bz$k = (muz - 3 == $k) ? nz0 : ((muz - 2 == $k) ? nz1 : ((muz - 1 == $k) ? nz2 : ((muz == $k) ? nz3 : 0.0)));"
        lappend zset "        ebz$k = (muz - 3 == $k) ? ez0 : ((muz - 2 == $k) ? ez1 : ((muz - 1 == $k) ? ez2 : ((muz == $k) ? ez3 : 0.0)));"
    }
    set contract {}
    foreach {q v0 vx vy vz} {h h0 hx hy hz g g0 gx gy gz d d0 dxq dyq dzq s s0 sx sy sz} {
        set t0 {}; set t1 {}
        for {set k 0} {$k < $nz} {incr k} {
            lappend t0 "c$q$k * bz$k"
            lappend t1 "c$q$k * ebz$k"
        }
        lappend contract "                cz = [join $t0 { + }];"
        lappend contract "                cdz = [join $t1 { + }];"
        lappend contract "                $v0 = $v0 + wx * wy * cz; $vx = $vx + wdx * wy * cz;\
            $vy = $vy + wx * wdy * cz; $vz = $vz + wx * wy * cdz;"
    }
    set w [dict get $meta w_um]
    set l [dict get $meta l_um]
    set xs [dict get $c xs]; set ys [dict get $c ys]; set zs [dict get $c zs]
    set vj [dict get $c vj]
    set values [dict create \
        MODULE $module SOURCE $source MODEL [dict get $meta model] \
        W_UM [Fmt $w] L_UM [Fmt $l] CORNER [dict get $meta corner] \
        TEMP_C [dict get $meta temp_c] \
        DECK_HASH [expr {[dict exists $meta deck_hash] ? [dict get $meta deck_hash] : "-"}] \
        TYPE [expr {[dict get $meta polarity] eq "p" ? -1 : 1}] \
        UT [Fmt [dict get $c ut]] TEMP_K [Fmt [expr {[dict get $meta temp_c] + 273.15}]] \
        VSB_BOUND [Fmt $vsb_bound] \
        W_M [Fmt [expr {$w * 1e-6}]] W_LO [Fmt [expr {$w * 1e-6 * (1 - $size_rel)}]] \
        W_HI [Fmt [expr {$w * 1e-6 * (1 + $size_rel)}]] \
        L_M [Fmt [expr {$l * 1e-6}]] L_LO [Fmt [expr {$l * 1e-6 * (1 - $size_rel)}]] \
        L_HI [Fmt [expr {$l * 1e-6 * (1 + $size_rel)}]] \
        KNOTS_X [KnotCase KnotX $kx] KNOTS_Y [KnotCase KnotY $ky] \
        KNOTS_Z [KnotCase KnotZ $kz] KNOTS_J [KnotCase KnotJ [dict get $c jknots]] \
        COL_ARGS [join $colargs {, }] COL_ZERO [ColZero $colargs] \
        COLUMNS [join $body \n] JCOEFFS [join $jc \n] \
        SPAN_X [SpanLines mux ux $kx {        }] SPAN_Y [SpanLines muy uy $ky {        }] \
        SPAN_Z [SpanLines muz uz $kz {        }] \
        SPAN_J [SpanLines mu u [dict get $c jknots] {            }] \
        X_LO [Fmt [lindex $xs 0]] X_HI [Fmt [lindex $xs end]] \
        Y_LO [Fmt [lindex $ys 0]] Y_HI [Fmt [lindex $ys end]] \
        Z_LO [Fmt [lindex $zs 0]] Z_HI [Fmt [lindex $zs end]] \
        J_LO [Fmt [lindex $vj 0]] J_HI [Fmt [lindex $vj end]] \
        Z_WEIGHTS [join $zw {, }] Z_WEIGHT_SET [join $zset \n] \
        Z_CONTRACT [join $contract \n]]
    return [forge::deck::render veriloga/table_model.va $values]
}

proc forge::veriloga::ColZero {args} {
    set out {}
    foreach a [lindex $args 0] { lappend out "$a = 0;" }
    return [join $out { }]
}

# --- compile ----------------------------------------------------------------

# The OpenVAF executable, or {FORGE TOOL MISSING}.
proc forge::veriloga::Openvaf {what} {
    variable openvaf
    set exe [auto_execok $openvaf]
    if {$exe eq ""} {
        forge::cli::fail TOOL MISSING "openvaf is not on PATH; expected the OpenVAF compiler to compile $what"
    }
    return [lindex $exe 0]
}

# SHA-256 of a file: coreutils' sha256sum when present (tcllib's pure-Tcl
# sha256 takes about 2 s on a 0.8 MB .va), else tcllib.
proc forge::veriloga::Sha256File {path} {
    if {[auto_execok sha256sum] ne ""} {
        return [lindex [exec sha256sum $path] 0]
    }
    return [sha2::sha256 -hex -filename $path]
}

# Cache key of a .va: its content and the compiler's identity (path, size,
# time).
proc forge::veriloga::Key {va exe} {
    set id "$exe [file size $exe] [file mtime $exe]"
    return [sha2::sha256 -hex "$id\n[Sha256File $va]"]
}

proc forge::veriloga::ReadKey {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]
    set k [string trim [read $f]]
    close $f
    return $k
}

# compile VAFILE ?-cache DIR? -> path of the .osdi beside the .va. The .osdi
# is kept with a key file (the SHA-256 of the .va and the compiler); a .va
# whose key matches is not compiled again. With -cache DIR, compiled models
# are also stored and looked up there by key.
proc forge::veriloga::compile {args} {
    set va [lindex $args 0]
    set o [forge::cli::parse "veriloga::compile" [lrange $args 1 end] {{-cache value {}}}]
    return [lindex [CompileMany [list $va] 1 [dict get $o cache]] 0]
}

# Compile many .va files, at most JOBS openvaf processes at once; returns
# their .osdi paths in order. Compile seconds go to compile_s (va -> s; a
# cache hit is 0).
proc forge::veriloga::CompileMany {vas jobs cache} {
    variable compile_s
    variable pending
    variable done_count
    foreach va $vas {
        if {![file exists $va]} {
            forge::cli::fail VERILOGA INPUT "Verilog-A file \"$va\" is missing"
        }
    }
    set exe [Openvaf [join [lmap v $vas {file tail $v}] {, }]]
    set queue {}
    set out {}
    foreach va $vas {
        set va [file normalize $va]
        set osdi [file rootname $va].osdi
        lappend out $osdi
        set key [Key $va $exe]
        if {[file exists $osdi] && [ReadKey $osdi.key] eq $key} {
            dict set compile_s $va 0
            continue
        }
        if {$cache ne "" && [file exists [file join $cache $key.osdi]]} {
            file copy -force [file join $cache $key.osdi] $osdi.tmp[pid]
            file rename -force $osdi.tmp[pid] $osdi
            WriteText $osdi.key $key
            dict set compile_s $va 0
            continue
        }
        lappend queue [list $va $osdi $key]
    }
    set pending [dict create]
    set done_count 0
    set running 0
    set id 0
    set total [llength $queue]
    while {$done_count < $total} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job va osdi key
            set tmp $osdi.tmp[pid]
            file delete $tmp
            set fh [open |[list $exe -o $tmp $va 2>@1] r]
            fconfigure $fh -blocking 0
            incr id
            dict set pending $id [dict create job $job start [clock milliseconds] log ""]
            fileevent $fh readable [list forge::veriloga::CompileEvent $id $fh]
            incr running
        }
        set before $done_count
        vwait forge::veriloga::done_count
        incr running [expr {$before - $done_count}]
    }
    set bad {}
    dict for {id rec} $pending {
        lassign [dict get $rec job] va osdi key
        set log [dict get $rec log]
        WriteText [file rootname $va].openvaf.log $log
        set tmp $osdi.tmp[pid]
        if {[dict get $rec status] ne "ok" || ![file exists $tmp]} {
            set first [lindex [regexp -inline -line {^.*(error|Error).*$} [StripAnsi $log]] 0]
            if {$first eq ""} { set first [string trim [lindex [split [StripAnsi $log] \n] 0]] }
            file delete $tmp
            lappend bad "$va: $first"
            continue
        }
        file rename -force $tmp $osdi
        WriteText $osdi.key $key
        if {$cache ne ""} {
            file mkdir $cache
            file copy -force $osdi [file join $cache $key.osdi.tmp[pid]]
            file rename -force [file join $cache $key.osdi.tmp[pid]] [file join $cache $key.osdi]
        }
        dict set compile_s $va [expr {([dict get $rec end] - [dict get $rec start]) / 1000.0}]
    }
    set pending [dict create]
    if {[llength $bad] > 0} {
        forge::cli::fail VERILOGA COMPILE "openvaf failed on [llength $bad] file(s); log beside each .va: [join $bad {; }]"
    }
    return $out
}

proc forge::veriloga::CompileEvent {id fh} {
    variable pending
    variable done_count
    dict set pending $id log "[dict get $pending $id log][read $fh]"
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set status ok
    if {[catch {close $fh} msg]} {
        # a non-zero exit status; openvaf's own text is already in the log
        set status failed
    }
    dict set pending $id status $status
    dict set pending $id end [clock milliseconds]
    incr done_count
}

proc forge::veriloga::StripAnsi {text} {
    regsub -all {\x1b\[[0-9;]*m} $text {} text
    return $text
}

proc forge::veriloga::WriteText {path text} {
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# --- build, spiceinit, rewrite --------------------------------------------------

# build -tables FILES -out DIR ?-jobs N? ?-cache DIR? -> dict keyed by
# "model w l" (w, l in um, numbers in their shortest form: 1 not 1.00) -> dict
# {va osdi module card table compile_s}.
proc forge::veriloga::build {args} {
    variable jobs
    set o [forge::cli::parse "veriloga::build" $args \
        [list {-tables required} {-out required} [list -jobs value $jobs] {-cache value {}}]]
    set n [dict get $o jobs]
    if {![string is integer -strict $n] || $n < 1} {
        forge::cli::fail INPUT NUMBER "veriloga::build: -jobs \"$n\" must be a whole number of at least 1"
    }
    set tables [dict get $o tables]
    if {[llength $tables] == 0} {
        forge::cli::fail INPUT FLAG "veriloga::build: -tables is empty; expected one or more table files"
    }
    set out [dict create]
    set vas {}
    foreach tf $tables {
        set t [forge::table::read $tf]
        set meta [dict get $t meta]
        set key [list [dict get $meta model] [Fmt [dict get $meta w_um]] [Fmt [dict get $meta l_um]]]
        if {[dict exists $out $key]} {
            forge::cli::fail VERILOGA DUPLICATE "veriloga::build: tables \"[dict get $out $key table]\" and \"$tf\" are both for $key"
        }
        set module [module_name [dict get $meta model] [dict get $meta w_um] \
            [dict get $meta l_um] [dict get $meta corner] [dict get $meta temp_c]]
        dict for {k v} $out {
            if {[dict get $v module] eq $module} {
                forge::cli::fail VERILOGA DUPLICATE "veriloga::build: tables \"[dict get $v table]\" and \"$tf\" give one module name $module"
            }
        }
        set va [generate $tf -out [dict get $o out]]
        dict set out $key [dict create va [file normalize $va] module $module \
            card [card_name $module] table $tf]
        lappend vas $va
    }
    set osdis [CompileMany $vas $n [dict get $o cache]]
    variable compile_s
    foreach key [dict keys $out] osdi $osdis {
        dict set out $key osdi $osdi
        dict set out $key compile_s [dict get $compile_s [dict get $out $key va]]
    }
    return $out
}

# spiceinit MODELS -> the lines of a run's .spiceinit that load the models'
# OSDI files (ngspice's `osdi FILE` command), one a file, each after a
# comment line with the file's compile key (the SHA-256 of its .va and the
# compiler), so that a run folder keyed by its deck and .spiceinit text
# changes whenever a model does, without hashing the OSDI files.
proc forge::veriloga::spiceinit {models} {
    set files {}
    dict for {key m} $models {
        if {![dict exists $m osdi]} {
            forge::cli::fail VERILOGA INPUT "veriloga::spiceinit: model $key has no osdi file; expected the dict of veriloga::build"
        }
        set f [file normalize [dict get $m osdi]]
        if {![file exists $f]} {
            forge::cli::fail VERILOGA INPUT "veriloga::spiceinit: OSDI file \"$f\" of $key is missing"
        }
        if {$f ni $files} { lappend files $f }
    }
    set out ""
    foreach f [lsort $files] {
        set key [ReadKey $f.key]
        if {$key eq ""} { set key "none (not compiled by forge::veriloga::compile)" }
        append out "* [file tail $f] key $key\nosdi $f\n"
    }
    return $out
}

# A SPICE number with an optional scale suffix (f p n u m k meg g t mil),
# case-insensitive, trailing letters after the suffix ignored as SPICE does.
proc forge::veriloga::Number {text what} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> num suffix]} {
        forge::cli::fail VERILOGA PARSE "$what: \"$text\" is not a number"
    }
    set suffix [string tolower $suffix]
    set mult 1.0
    foreach {s m} {meg 1e6 mil 25.4e-6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12} {
        if {[string match $s* $suffix]} { set mult $m; break }
    }
    return [expr {$num * $mult}]
}

# rewrite TEXT MODELS ?-scale S? -> TEXT with every transistor instance
# "X<n> d g s b <model> w= l= ?ad= as= pd= ps=?" replaced by the OSDI
# instance "N<n> d g s b <card> w= l= ..." in SI units, and the .model cards
# of the used table models put before it. -scale is the netlist's .option
# scale (the kit's 1.0u): w, l, pd, ps are multiplied by it, ad and as by
# its square (ngspice does not scale OSDI instance parameters). An instance
# of a sky130_fd_pr__ transistor (or of a model in MODELS) whose size has no
# table is an error naming it.
proc forge::veriloga::rewrite {text models args} {
    variable size_rel
    set o [forge::cli::parse "veriloga::rewrite" $args {{-scale value 1e-6}}]
    set scale [forge::cli::check_positive "veriloga::rewrite" -scale [dict get $o scale]]
    set names {}
    dict for {key m} $models { lappend names [lindex $key 0] }
    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set used {}
    set out {}
    set ln 0
    foreach line $lines {
        incr ln
        if {![regexp {^[Xx]} $line]} { lappend out $line; continue }
        regsub -all {\s*=\s*} [string trim $line] = norm
        set pos {}
        set params {}
        foreach tok [regexp -all -inline {\S+} $norm] {
            if {[string first = $tok] >= 0} {
                lappend params $tok
            } elseif {[llength $params] == 0} {
                lappend pos $tok
            } else {
                forge::cli::fail VERILOGA PARSE "line $ln \"$line\": \"$tok\" after the parameters"
            }
        }
        set model [lindex $pos end]
        if {$model ni $names && ![string match sky130_fd_pr__*fet* $model]} {
            lappend out $line
            continue
        }
        set inst [lindex $pos 0]
        if {[llength $pos] != 6} {
            forge::cli::fail VERILOGA PARSE "line $ln: transistor $inst has [expr {[llength $pos] - 2}] nodes, expected 4 (d g s b)"
        }
        set p [dict create]
        foreach tok $params {
            lassign [split $tok =] k v
            set k [string tolower $k]
            set val [Number $v "line $ln: $inst parameter $k"]
            switch -- $k {
                w - l - pd - ps { dict set p $k [expr {$val * $scale}] }
                ad - as { dict set p $k [expr {$val * $scale * $scale}] }
                m - mult - nf {
                    if {$val != 1} {
                        forge::cli::fail VERILOGA PARSE "line $ln: $inst has $k=$v; the table models take one device an instance (expected $k=1 or none)"
                    }
                }
                default {
                    forge::cli::fail VERILOGA PARSE "line $ln: $inst has parameter \"$k\"; expected only w l ad as pd ps"
                }
            }
        }
        foreach k {w l} {
            if {![dict exists $p $k]} {
                forge::cli::fail VERILOGA PARSE "line $ln: transistor $inst has no $k"
            }
        }
        set w_um [expr {[dict get $p w] * 1e6}]
        set l_um [expr {[dict get $p l] * 1e6}]
        set found {}
        dict for {key m} $models {
            lassign $key km kw kl
            if {$km eq $model && abs($w_um - $kw) <= $size_rel * $kw && abs($l_um - $kl) <= $size_rel * $kl} {
                set found $m
                break
            }
        }
        if {$found eq ""} {
            set have [lsort [dict keys $models]]
            forge::cli::fail VERILOGA NOTABLE "transistor $inst ($model W [Fmt $w_um] um L [Fmt $l_um] um) has no table model; have: [join $have {, }]"
        }
        set card [dict get $found card]
        if {$card ni $used} { lappend used $card [dict get $found module] }
        set new "N[string range $inst 1 end] [join [lrange $pos 1 4] { }] $card"
        foreach k {w l ad as pd ps} {
            if {[dict exists $p $k]} { append new " $k=[Fmt [dict get $p $k]]" }
        }
        lappend out $new
    }
    set cards {}
    foreach {card module} $used { lappend cards ".model $card $module" }
    return "[join $cards \n]\n[join $out \n]"
}

package provide forge::veriloga 0.1

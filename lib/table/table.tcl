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

package require forge::cli
package require forge::kit
package require forge::deck
package require forge::ngspice
package require forge::spec
package require forge::netlist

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

# deck MODEL W L CORNER TEMP LIBDIR -> deck text
proc forge::table::deck {model w l corner temp libdir} {
    variable freq
    variable reltol
    variable ja
    variable jp_lo
    variable jp_hi
    set pol [polarity $model]
    set vdd [forge::spec::vdd $corner]
    set g [grid $pol $vdd]
    set vb {}
    foreach v [dict get $g vsb] { lappend vb [Fmt [expr {-$v}]] }
    set n [expr {[llength [dict get $g vgs]] * [llength [dict get $g vds]] * [llength $vb]}]
    return [forge::deck::render sweep/device.sp [dict create \
        MODEL $model W_UM [Fmt $w] L_UM [Fmt $l] CORNER $corner TEMP $temp \
        LIB [forge::kit::flat_lib $corner $libdir] FREQ $freq RELTOL $reltol \
        NPOINTS $n VB_LIST $vb VGS_LIST [dict get $g vgs] VDS_LIST [dict get $g vds] \
        JA $ja JPD [Fmt [expr {$w + $jp_hi}]] JQD [Fmt [expr {$w + $jp_lo}]] JVG 0 \
        NJPOINTS [llength [dict get $g vj]] VJ_LIST [dict get $g vj]]]
}

# Read a wrdata file with a header line into a dict column -> list.
proc forge::table::ReadColumns {path} {
    if {![file exists $path]} {
        forge::cli::fail NGSPICE OUTPUT "ngspice output \"$path\" is missing"
    }
    set f [open $path]
    set lines [split [string trim [::read $f]] \n]
    close $f
    set head [lindex $lines 0]
    set out [dict create]
    foreach h $head { dict set out $h {} }
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        if {[llength $line] != [llength $head]} {
            forge::cli::fail NGSPICE OUTPUT "$path line $ln: [llength $line] fields, expected [llength $head]"
        }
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

# Build the table dict from the run folder's outputs.
proc forge::table::FromRun {dir meta} {
    set g [grid [dict get $meta polarity] [dict get $meta vdd]]
    set ax(0) [dict get $g vgs]
    set ax(1) [dict get $g vds]
    set ax(2) [dict get $g vsb]
    set n0 [llength $ax(0)]; set n1 [llength $ax(1)]; set n2 [llength $ax(2)]
    set raw [ReadColumns [file join $dir points.txt]]
    set npts [expr {$n0 * $n1 * $n2}]
    if {[llength [dict get $raw vgs_v]] != $npts} {
        forge::cli::fail NGSPICE OUTPUT "$dir/points.txt holds [llength [dict get $raw vgs_v]] points, expected $npts"
    }
    # place every raw point at its C-order index (vgs, vds, vsb)
    set names {id is ig gm gmis gds gmb cgg cdg csg cbg cgd cdd csd cbd cgb cdb csb cbb}
    foreach c $names { set col($c) [lrepeat $npts 0.0] }
    set seen [lrepeat $npts 0]
    set r 0
    foreach a [dict get $raw vgs_v] b [dict get $raw vds_v] c [dict get $raw vsb_v] {
        set k [expr {([IndexOf $ax(0) $a vgs] * $n1 + [IndexOf $ax(1) $b vds]) * $n2 + [IndexOf $ax(2) $c vsb]}]
        lset seen $k 1
        foreach nm $names { lset col($nm) $k [lindex [dict get $raw ${nm}_v] $r] }
        incr r
    }
    if {0 in $seen} {
        forge::cli::fail NGSPICE OUTPUT "$dir/points.txt misses bias point [lsearch $seen 0] of the grid"
    }
    # charges: d q/d vsb = -C_xb, d q/d vds = C_xd, d q/d vgs = C_xg
    set i0 [IndexOf $ax(0) 0 vgs]
    set j0 [IndexOf $ax(1) 0 vds]
    set k0 [IndexOf $ax(2) 0 vsb]
    foreach x {g d s b} { set q($x) [lrepeat $npts 0.0] }
    foreach x {g d s b} {
        # along vsb at (i0, j0)
        set ys {}
        for {set k 0} {$k < $n2} {incr k} {
            lappend ys [expr {-[lindex $col(c${x}b) [expr {($i0 * $n1 + $j0) * $n2 + $k}]]}]
        }
        set qk [Integrate $ax(2) $ys $k0]
        for {set k 0} {$k < $n2} {incr k} {
            # along vds at (i0, k)
            set ys {}
            for {set j 0} {$j < $n1} {incr j} {
                lappend ys [lindex $col(c${x}d) [expr {($i0 * $n1 + $j) * $n2 + $k}]]
            }
            set qj [Integrate $ax(1) $ys $j0]
            for {set j 0} {$j < $n1} {incr j} {
                set base [expr {[lindex $qk $k] + [lindex $qj $j]}]
                set ys {}
                for {set i 0} {$i < $n0} {incr i} {
                    lappend ys [lindex $col(c${x}g) [expr {($i * $n1 + $j) * $n2 + $k}]]
                }
                set qi [Integrate $ax(0) $ys $i0]
                for {set i 0} {$i < $n0} {incr i} {
                    lset q($x) [expr {($i * $n1 + $j) * $n2 + $k}] [expr {$base + [lindex $qi $i]}]
                }
            }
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
    set ax0 [dict get $t axes vgs]; set ax1 [dict get $t axes vds]; set ax2 [dict get $t axes vsb]
    set cols [lrange $columns 3 end]
    foreach c $cols { set d($c) [dict get $t data $c] }
    set k 0
    foreach a $ax0 { foreach b $ax1 { foreach c $ax2 {
        set row [list $a $b $c]
        foreach cn $cols { lappend row [format %.10g [lindex $d($cn) $k]] }
        puts $f $row
        incr k
    }}}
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
    return [lindex [sweep_rows [list [list $corner $temp $devices]] $out] 0]
}

# sweep_rows ROWS OUT -> one list of table paths a row. ROWS: {section temp
# devices} each; every row's sections and temperatures are checked before
# anything is written, and the sweeps of all rows run through one job list
# (forge::ngspice::run_many), so that the cores stay busy across corners.
proc forge::table::sweep_rows {rows out} {
    foreach r $rows {
        lassign $r corner temp
        forge::kit::check_section $corner
        forge::kit::check_temp $temp
    }
    set libdir [file join $out kit]
    set rundir [file join $out runs]
    set tabdir [file join $out tables]
    file mkdir $rundir $tabdir
    set jobs {}
    set res {}
    set ndev 0
    foreach r $rows {
        lassign $r corner temp devices
        set paths {}
        foreach dev $devices {
            incr ndev
            lassign $dev model w l
            set d [deck $model $w $l $corner $temp $libdir]
            set hash [forge::ngspice::hash $d]
            set path [file join $tabdir [file_name $model $w $l $corner $temp]]
            lappend paths $path
            if {[file exists $path] && [TableHash $path] eq $hash} { continue }
            if {[lsearch -exact -index 1 $jobs $path] >= 0} { continue }
            set dir [forge::ngspice::prepare $rundir $d \
                -label "table $model w[forge::netlist::um $w] l[forge::netlist::um $l] $corner $temp C" \
                -values {points.txt junction.txt}]
            lappend jobs [list $dir $path $model $w $l $hash $corner $temp]
        }
        lappend res $paths
    }
    set cached [expr {$ndev - [llength $jobs]}]
    if {$cached > 0} {
        forge::progress::note "tables: $cached of $ndev in $tabdir made before\
            (their deck hash matches), [llength $jobs] to sweep"
    }
    if {[llength $jobs] > 0} {
        set dirs {}
        foreach j $jobs { lappend dirs [lindex $j 0] }
        forge::ngspice::run_many $dirs
        foreach j $jobs {
            lassign $j dir path model w l hash corner temp
            set meta [dict create model $model polarity [polarity $model] \
                w_um [forge::netlist::um $w] l_um [forge::netlist::um $l] kit sky130A corner $corner temp_c $temp \
                vdd [forge::spec::vdd $corner] freq_hz [set [namespace current]::freq] \
                deck_hash $hash sign real]
            write $path [FromRun $dir $meta]
        }
    }
    return $res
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

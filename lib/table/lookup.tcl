# forge::table look-ups: values between the stored bias points.
# Each column is interpolated by the extension's C2 cubic spline (forgenum).
# The drain current and gm vanish linearly at vds = 0, where a spline of
# their logarithm would fail; they are interpolated as
#   F = id / phi(vds),  G = gm / phi(vds),  phi = 1 - exp(-s vds / UT)
# (s = +1 for an nfet, -1 for a pfet, UT = k T / q with T in kelvin), smooth
# in every region: in weak inversion id is a function of vgs and vsb times
# phi. At vds = 0 the limits F = s UT gds and G = s UT d gds/d vgs are used.
# F, G, gds, gmb and is are then interpolated as asinh(x / 1e-12 unit),
# logarithmic in weak inversion and linear through zero; charges and
# capacitances as they are.

package require forgenum

namespace eval forge::table {
    variable scale [dict create id 1e-12 is 1e-12 gm 1e-12 gds 1e-12 gmb 1e-12]
    variable grids [dict create]
    # Boltzmann constant over the elementary charge, V/K
    variable k_over_q 8.617333262e-5
}

proc forge::table::Ut {t} {
    variable k_over_q
    return [expr {$k_over_q * ([dict get $t meta temp_c] + 273.15)}]
}

proc forge::table::Sign {t} {
    return [expr {[dict get $t meta polarity] eq "p" ? -1.0 : 1.0}]
}

proc forge::table::Phi {t vds} {
    return [expr {1.0 - exp(-[Sign $t] * $vds / [Ut $t])}]
}

# The stored values of column col, divided by phi where it applies.
proc forge::table::Shaped {t col} {
    set vals [dict get $t data $col]
    if {$col ni {id gm}} { return $vals }
    set vgs [dict get $t axes vgs]
    set vds [dict get $t axes vds]
    set vsb [dict get $t axes vsb]
    set n1 [llength $vds]
    set n2 [llength $vsb]
    set s [Sign $t]
    set ut [Ut $t]
    set j0 [IndexOf $vds 0 vds]
    set gds [dict get $t data gds]
    if {$col eq "gm"} {
        # d gds/d vgs along each vgs line at vds = 0
        for {set k 0} {$k < $n2} {incr k} {
            set line {}
            for {set i 0} {$i < [llength $vgs]} {incr i} {
                lappend line [lindex $gds [expr {($i * $n1 + $j0) * $n2 + $k}]]
            }
            set h [forgenum::grid new -axes [list $vgs] -values $line -method cubic]
            for {set i 0} {$i < [llength $vgs]} {incr i} {
                set dg($i,$k) [lindex [forgenum::grid eval $h [lindex $vgs $i]] 1]
            }
            forgenum::grid free $h
        }
    }
    set out {}
    set idx 0
    for {set i 0} {$i < [llength $vgs]} {incr i} {
        for {set j 0} {$j < $n1} {incr j} {
            set phi [Phi $t [lindex $vds $j]]
            for {set k 0} {$k < $n2} {incr k} {
                if {$j == $j0} {
                    if {$col eq "id"} {
                        lappend out [expr {$s * $ut * [lindex $gds $idx]}]
                    } else {
                        lappend out [expr {$s * $ut * $dg($i,$k)}]
                    }
                } else {
                    lappend out [expr {[lindex $vals $idx] / $phi}]
                }
                incr idx
            }
        }
    }
    return $out
}

# Tcl 8.6 has sinh but no asinh.
proc forge::table::Asinh {x} {
    set a [expr {log(abs($x) + sqrt($x * $x + 1.0))}]
    return [expr {$x < 0 ? -$a : $a}]
}

proc forge::table::Grid {t col} {
    variable grids
    variable scale
    set key [list [dict get $t path] $col]
    if {[dict exists $grids $key]} { return [dict get $grids $key] }
    set vals [Shaped $t $col]
    if {[dict exists $scale $col]} {
        set s [dict get $scale $col]
        set vals [lmap v $vals {Asinh [expr {$v / $s}]}]
    }
    set axes [list [dict get $t axes vgs] [dict get $t axes vds] [dict get $t axes vsb]]
    set h [forgenum::grid new -axes $axes -values $vals -method cubic]
    dict set grids $key $h
    return $h
}

proc forge::table::CheckDomain {t vgs vds vsb} {
    foreach name {vgs vds vsb} v [list $vgs $vds $vsb] {
        set ax [dict get $t axes $name]
        set lo [lindex $ax 0]
        set hi [lindex $ax end]
        if {$v < $lo - 1e-12 || $v > $hi + 1e-12} {
            forge::cli::fail INPUT RANGE "$name $v V is outside the table's range $lo..$hi V\
                ([dict get $t path])"
        }
    }
}

# lookup T VGS VDS VSB ?COLUMNS? -> dict column -> value
proc forge::table::lookup {t vgs vds vsb {cols {id gm gds qg}}} {
    variable scale
    CheckDomain $t $vgs $vds $vsb
    set out [dict create]
    foreach c $cols {
        if {![dict exists $t data $c]} {
            forge::cli::fail INPUT COLUMN "table has no column \"$c\""
        }
        set f [lindex [forgenum::grid eval [Grid $t $c] $vgs $vds $vsb] 0]
        if {[dict exists $scale $c]} {
            set f [expr {[dict get $scale $c] * sinh($f)}]
        }
        if {$c in {id gm}} {
            set f [expr {$f * [Phi $t $vds]}]
        }
        dict set out $c $f
    }
    return $out
}

# Release the extension's grids of one table (or of all).
proc forge::table::forget {{path ""}} {
    variable grids
    dict for {k h} $grids {
        if {$path eq "" || [lindex $k 0] eq $path} {
            forgenum::grid free $h
            dict unset grids $k
        }
    }
}

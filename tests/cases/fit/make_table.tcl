# Synthetic device tables made by the charge-based model itself (forgenum::ekv),
# in the device-table format of forge::table ("# forge-inversion device table 2"),
# for the tests of forge::fit and forge::gmid. Sourced by those tests.
#
# make_table PATH MODEL POL W L PARAMS ?OPTIONS? -> PATH
#   PARAMS: dict n ispec_sq vt0 lambda_ck (n-type sign, vt0 a magnitude)
#   OPTIONS (dict): temp (C, default 25), leak (A added to id only: a drain
#   leakage the channel current at the source does not carry, default 0),
#   bump {lo hi factor}: id and is multiplied by factor for lo <= vgs_n <= hi,
#   novsb0 1: the vsb axis lacks 0 V,
#   gidl {a b}: a drain leakage a exp(-b vgs_n) (A) added to id only, its
#   derivative -a b exp(-b vgs_n) added to gm (negative gm at the off end,
#   as the kit's pfet_01v8_hvt shows),
#   sleak A: a source-side leakage (A) added to the source current only (id
#   carries none),
#   gmscale {lo hi factor}: gm and gmis (not the currents) multiplied by
#   factor for lo <= vgs_n <= hi.
# Grid (n-type sign): vgs -0.4..1.8 step 0.05, vds {0.9 1.8}, vsb {0 0.9};
# a pfet gets every voltage and current negated (axes ascending). Every
# point is in forward saturation of the model (no vds term). gm is the
# model's exact d id/d vgs = Ispec gms / (n UT) (seed eq. 17), plus the
# derivative of gidl; gmis = d is/d vgs (real sign) = -(the channel's gm, gidl
# left out: the source does not carry it); the other columns are 0.
proc make_table {path model pol w l params {options {}}} {
    set o [dict merge {temp 25 leak 0 bump {} novsb0 0 gidl {} sleak 0 gmscale {}} $options]
    set s [expr {$pol eq "p" ? -1.0 : 1.0}]
    set ut [forgenum::ekv ut [dict get $o temp]]
    dict with params {}
    set wl [expr {double($w) / $l}]
    set vgs {}
    for {set i -8} {$i <= 36} {incr i} { lappend vgs [format %.6g [expr {$i * 0.05}]] }
    set vds {0.9 1.8}
    set vsb [expr {[dict get $o novsb0] ? {0.3 0.9} : {0 0.9}}]
    set ax [dict create vgs $vgs vds $vds vsb $vsb]
    if {$pol eq "p"} {
        foreach k {vgs vds vsb} {
            dict set ax $k [lmap v [lreverse [dict get $ax $k]] {format %.6g [expr {-$v}]}]
        }
    }
    set t "# forge-inversion device table 2\n"
    append t "model $model\npolarity $pol\nw_um $w\nl_um $l\nkit sky130A\ncorner tt\n"
    append t "temp_c [dict get $o temp]\nvdd 1.80\nfreq_hz 1e3\ndeck_hash synthetic\nsign real\n"
    foreach k {vgs vds vsb} {
        append t "axis $k [llength [dict get $ax $k]] [dict get $ax $k]\n"
    }
    append t "columns vgs vds vsb id is gm gds gmb qg qd qs qb cgg gmis\ndata\n"
    foreach a [dict get $ax vgs] { foreach b [dict get $ax vds] { foreach c [dict get $ax vsb] {
        set vg [expr {$s * $a}]
        set vb [expr {$s * $c}]
        set v [expr {($vg + $vb - $vt0) / ($n * $ut) - $vb / $ut}]
        set q [forgenum::ekv qi $v]
        set ich [forgenum::ekv id $vg $vb $wl $n $ispec_sq $vt0 $lambda_ck $ut]
        set gm [expr {$ispec_sq * $wl * [forgenum::ekv gms $q $lambda_ck] / ($n * $ut)}]
        set bump [dict get $o bump]
        if {[llength $bump] == 3} {
            lassign $bump lo hi f
            if {$vg >= $lo - 1e-9 && $vg <= $hi + 1e-9} {
                set ich [expr {$ich * $f}]
                set gm [expr {$gm * $f}]
            }
        }
        set gs [dict get $o gmscale]
        if {[llength $gs] == 3} {
            lassign $gs lo hi f
            if {$vg >= $lo - 1e-9 && $vg <= $hi + 1e-9} { set gm [expr {$gm * $f}] }
        }
        set gmch $gm
        set id [expr {$ich + [dict get $o leak]}]
        if {[llength [dict get $o gidl]] == 2} {
            lassign [dict get $o gidl] ga gb
            set id [expr {$id + $ga * exp(-$gb * $vg)}]
            set gm [expr {$gm - $ga * $gb * exp(-$gb * $vg)}]
        }
        set isrc [expr {$ich + [dict get $o sleak]}]
        append t [format "%s %s %s %.9g %.9g %.9g 0 0 0 0 0 0 0 %.9g\n" $a $b $c \
                      [expr {$s * $id}] [expr {-$s * $isrc}] $gm [expr {-$gmch}]]
    }}}
    append t "junction vj 1\njcolumns vj qa qp ca cp\njdata\n0 0 0 0 0\nend\n"
    set f [open $path w]
    puts -nonewline $f $t
    close $f
    return $path
}

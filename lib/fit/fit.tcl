# forge::fit -- charge-based (EKV / BSIM6 core) parameters of each device
# model and length from the device tables (the specification, sections 3.2,
# 4.2, 4.3, 5.3), and the seed's common-source example (section 6).
#
# The model is the one of the seed "Design methodology for ultra low-power
# analog circuits using next generation BSIM6 MOSFET compact model": the
# charge relation 2 qi + ln qi = up - u (section 2.1, eq. 1), the saturation
# current in qs and lambda_ck (section 2.4, eq. 15), gms/id against id
# (eqs. 18-19). The numerics are the extension's (forgenum::ekv,
# forgenum::ekvfit); this package chooses the points, applies the limits and
# writes the results.
#
# WHAT IS FITTED. A fit group is one (model, L, corner, temperature) with one
# or more widths. Its points are the forward-saturation points of every
# table of the group: Vsb = 0 and the Vds at the end of the table's Vds axis
# (|Vds| = the supply), over the whole Vgs axis. The model has no DIBL or
# channel-length-modulation term, so one Vds is fitted and VT0 is the
# pinch-off threshold at that Vds; Vsb = 0 is the bias of the Id check, and
# no other Vds or Vsb is fitted. pfet quantities are fitted in n-type sign:
# vgs, vt0 and currents are magnitudes (vgs_n = -vgs, id_n = -id).
# Parameters n, Ispec_sq (A; Ispec = Ispec_sq W/L with the drawn W/L),
# VT0 (V), lambda_ck are fitted by Levenberg-Marquardt (forgenum::ekvfit) at
# UT = k T / q, T = temp_c + 273.15 K, on two sets of residuals, each the
# region where the specification judges the model:
#   window  ln Id (eq. 1 and eq. 15) at the points whose IC = id / Ispec
#           (drain-terminal id, as judged) lies in fit_ic_lo..fit_ic_hi
#           (section 5.3); the residual is of the channel current ich;
#   weak    ln(Gm UT/ID) against gms/id (eq. 19) / n at the channel-dominated
#           points (CHANNEL-DOMINATED below) with ich / Ispec below
#           weak_ic_max (section 4.3), Gm the table's gm at the point, ID ich.
# Each set is weighted 1/sqrt(its number of points), so each region counts
# the same whatever the Vgs grid puts in it. Both sets depend on Ispec_sq:
# round 0 fits ln ich at every channel-dominated point (equal weights); each
# further round selects both sets with the last fit's Ispec_sq and refits
# from the last parameters, until a selection repeats the previous one
# (selection "fixed"). A selection that repeats an earlier one (a cycle)
# ends with one fit on the union of the selections in the cycle; no settling
# within maxrounds rounds is an error. The judged window is always the one of
# the final Ispec_sq, every point of it judged.
# Why these sets (measured on the tt 25 C tables of a main-job run,
# `forge-inversion run -out DIR -steps "tables tablechk fit gmid"`): a fit of ln ich over every point with ich > 0 (the previous
# fit) puts as many points below IC 1e-3 as in the window (W 0.42 L 0.15:
# nfet_01v8 17 below, 24 in it; pfet_01v8_hvt 16 and 14), down to ich 6e-19
# A (pfet 1.6e-20 A), follows the slope there and missed the window by
# 20-41% (nfet, special nfet) and 47-273% (pfet). The kit's BSIM4 (its Vgsteff interpolation with VOFF and MINV and
# its mobility terms, the BSIM4 technical notes, "Improved Vgsteff" and
# "Mobility Models") has a slope that departs from one constant n well below
# the window: Gm UT/ID at nfet_01v8 W 0.42 L 0.15 is 0.694-0.696 at IC
# 2e-6..3e-5 and 0.660 at IC 5e-3; at pfet_01v8_hvt W 0.42 L 0.15 0.702 at
# IC 1.4e-4, 0.522 at IC 5e-3 and 0.41 to 0.38 over IC 0.16..0.8 (IC of
# this fit; the gmid step's plot shows the curves). One constant n
# cannot follow both ends, so the fit weighs the two regions the
# specification judges and the misses that remain are the model's, reported
# per device class (section 5.3). A fit over the window alone leaves
# Ispec_sq free to grow with lambda_ck, which shrinks the window it is
# judged on (nfet_01v8 L 0.15: Ispec_sq 3.5e-5 A, lambda_ck 8.4, n 2.06);
# the weak set holds Ispec_sq and n.
#
# CURRENTS. "id" is the drain-terminal current of the table (the gated Id);
# "ich" is the channel current, taken at the source terminal (-is for an
# nfet): at Vsb = 0 the source junction carries nothing, while the drain
# terminal adds the drain-bulk junction leakage and gate-induced drain
# leakage (measured at Vgs = -0.4 V, tt, 25 C: nfet_01v8 W 0.42 L 0.15
# id 1.18e-14 A against ich 5.9e-19 A; pfet_01v8_hvt W 0.42 L 0.15 at Vgs
# +0.4 V: id 1.15e-11 A against ich 1.6e-20 A, and its gm column, d id/d vgs
# in n-type sign, is negative up to vgs_n 0.1 V: the leakage falls as the
# channel turns on). The fit uses ich; the IC window and the Id error use id.
#
# CHANNEL-DOMINATED. A point counts as carrying the channel current when
# ich > 0, gm > 0 and the two terminal currents agree: |id - ich| <=
# leak_max ich, leak_max = weak_gmid_rel / 10 (0.005). A leakage current
# shifts a measured Gm UT/ID by about its share of the current, so this
# keeps it at a tenth of the weak-inversion limit. Only such points enter
# round 0, the weak set and the weak-inversion check. Measured on the main job's
# tables (tt, 25 C): the lowest such point is at vgs_n 0.15..0.25 V for the nfets and
# 0.35..0.6 V for the pfet; below it the source current also leaves the
# exponential (pfet_01v8_hvt W 0.42 L 2 at vgs_n -0.4 V, ich 4e-23 A: Gm
# UT/ID 0.39 where the channel's is 0.67), which the previous check, taking
# the lowest point with ich > 0, measured as -19% and -41% at L 1 and 2.
#
# THE CHECKS (limits from forge::spec::limit):
#   id error   per fit: worst |model/id - 1| over the points with IC inside
#              fit_ic_lo..fit_ic_hi (both ends included) <= fit_id_rel, and per
#              device class (model) the worst over all its fits; no point in
#              the window fails.
#   ispec      per (model, L, corner, temp) with two or more widths: each
#              width fitted on its own (the same procedure) for Ispec_sq and
#              VT0, with n and lambda_ck held at the values of the length's
#              fit; every Ispec_sq within ispec_sq_spread of their median
#              (|Ispec_sq/median - 1| <= limit). One width: not checked, said
#              so. Why held: n and lambda_c are width-independent by the
#              seed's definitions (n from the gate and depletion
#              capacitances, lambda_c = 2 mu0 UT/(vsat L), eqs. 5, 12), while
#              the kit's threshold moves with width (BSIM4 technical notes,
#              "Model parameters for Vth": K3, W0, DVT0W, DVT1W); with all four
#              free per width, Ispec_sq trades against n and lambda_ck
#              (pfet_01v8_hvt L 0.15, the main job's tables at tt 25 C: n 1.58..1.73 and
#              Ispec_sq +32%..-16% of the median over W 0.42..1.00; held:
#              +5%..-2%; VT0 held as well: -12%).
#   weak       per table of a fit group: at the channel-dominated point of
#              lowest IC (ich / Ispec), which must be below weak_ic_max,
#              Gm UT/ID = gm UT / ich (gm: the table's terminal d id/d vgs at
#              that point) against 1/n: |n Gm UT/ID - 1| <= weak_gmid_rel; the
#              worst width is reported with the number of lower points left
#              out as not channel-dominated.
#
# lambda_c. The seed writes lambda_ck = lambda_c / k2 (eq. 16) with
# k2 = 1 + theta psip / (1 + (2/gammab) sqrt(psip)) (eq. 12c), theta =
# Qspec/(eps_Si E0). The fitted model (eq. 15) holds lambda_ck only. theta
# acts on Id through k1 qi and k2 (eqs. 11, 12b, 12c); eq. 15 keeps no k1 qi
# term and k2 only inside lambda_ck and the low-field mobility, i.e. in
# Ispec_sq, so Id and gm data fix lambda_ck and Ispec_sq but not theta.
# psip would follow from n, sqrt(psip) = gammab / (2 (n - 1)), only with the
# body factor gammab, which a fit at Vsb = 0 does not determine. lambda_c is
# written as "unidentified" and stands on the unmet list (forge::fit::unmet).
#
# PARAMETER FILE (one per fit group, DIR/<model>_l<L>_<corner>_<temp>.fit):
#   # forge-inversion fit parameters 1
#   key value           model polarity l_um widths corner temp_c ut_v sign
#                       fit_vds_v fit_vsb_v ic_window n ispec_sq_a vt0_v
#                       lambda_ck lambda_c k2 iterations points
#                       fitted_points fitted_window_points fitted_weak_points
#                       leak_max selection_rounds selection window_points
#                       rms_ln worst_id_err worst_at tables
#                       (sign: "n-type": vt0_v and voltages are magnitudes
#                       for a pfet; lambda_c and k2 "unidentified")
#   width W key value   the same width's own fit: ispec_sq_a vt0_v (fitted),
#                       n lambda_ck (held at the length's values)
#   columns w_um vgs_v id_a ich_a gm_s ic model_a rel_err window channel fitted
#   data                one row a series point (n-type sign): window 1/0 (in
#                       the judged window), channel 1/0 (channel-dominated),
#                       fitted window|weak|- (the set it was fitted in)
#   ...
#   end

package require forge::cli
package require forge::spec
package require forge::table
package require forge::progress
package require forgenum

namespace eval forge::fit {
    # lengths swept for the fits beyond the cell's own (specification scope):
    # model -> lengths in um; the width is the smallest the cell uses.
    variable lengths {
        sky130_fd_pr__nfet_01v8 {0.15 0.18 0.25 0.5 1 2}
        sky130_fd_pr__pfet_01v8_hvt {0.15 0.18 0.25 0.5 1 2}
        sky130_fd_pr__special_nfet_01v8 {0.15 0.17}
    }
    # widths added at L 0.15 so that every model has two for the Ispec check
    # (special_nfet_01v8 is defined for W 0.36..0.42 only).
    variable extra_widths {
        sky130_fd_pr__special_nfet_01v8 {0.39}
    }
    variable maxiter 200
    # rounds of the point selection (WHAT IS FITTED) before a fit that has
    # neither settled nor cycled is an error
    variable maxrounds 30
    variable plotdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] plot]
}

# --- the fitted series of a table -------------------------------------------

# series T -> dict meta, sign, vds, rows: list of {vgs id ich gm} in n-type
# sign at Vsb = 0 and the Vds of largest magnitude, Vgs ascending.
proc forge::fit::series {t} {
    set meta [dict get $t meta]
    set path [dict get $t path]
    set s [expr {[dict get $meta polarity] eq "p" ? -1.0 : 1.0}]
    set vgs [dict get $t axes vgs]
    set vds [dict get $t axes vds]
    set vsb [dict get $t axes vsb]
    set js -1
    for {set k 0} {$k < [llength $vsb]} {incr k} {
        if {abs([lindex $vsb $k]) < 1e-9} { set js $k }
    }
    if {$js < 0} {
        forge::cli::fail FIT TABLE "table \"$path\": its vsb axis has no 0 V point; the fit needs Vsb = 0"
    }
    set jd 0
    for {set k 1} {$k < [llength $vds]} {incr k} {
        if {$s * [lindex $vds $k] > $s * [lindex $vds $jd]} { set jd $k }
    }
    set n1 [llength $vds]
    set n2 [llength $vsb]
    set id [dict get $t data id]
    set is [dict get $t data is]
    set gm [dict get $t data gm]
    set rows {}
    for {set i 0} {$i < [llength $vgs]} {incr i} {
        set k [expr {($i * $n1 + $jd) * $n2 + $js}]
        lappend rows [list [expr {$s * [lindex $vgs $i]}] [expr {$s * [lindex $id $k]}] \
                          [expr {-$s * [lindex $is $k]}] [lindex $gm $k]]
    }
    return [dict create meta $meta sign $s vds [expr {$s * [lindex $vds $jd]}] \
                rows [lsort -real -index 0 $rows] path $path]
}

# --- the fit ----------------------------------------------------------------

# leak_max -> the largest |id - ich| / ich at which a point counts as
# channel-dominated: a tenth of weak_gmid_rel (see CHANNEL-DOMINATED above).
proc forge::fit::leak_max {} {
    return [expr {[forge::spec::limit weak_gmid_rel] / 10.0}]
}

# channel ID ICH GM -> 1 if the point is channel-dominated: ich > 0, gm > 0
# and |id - ich| <= leak_max * ich (both sides: drain leakage makes id the
# larger, source-side leakage ich).
proc forge::fit::channel {id ich gm} {
    return [expr {$ich > 0 && $gm > 0 && abs($id - $ich) <= [leak_max] * $ich}]
}

# FitSeries SERIES-LIST TEMP LABEL -> fit dict (see fit_group). Each series is
# a dict from forge::fit::series. The selection rounds are described under
# WHAT IS FITTED above.
proc forge::fit::FitSeries {slist temp label {start {}} {hold {}}} {
    variable maxrounds
    set lo [forge::spec::limit fit_ic_lo]
    set hi [forge::spec::limit fit_ic_hi]
    set wmax [forge::spec::limit weak_ic_max]
    set ut [forgenum::ekv ut $temp]
    # every point of every series: {w wl vgs vds id ich gm channel}
    set all {}
    foreach s $slist {
        set w [dict get $s meta w_um]
        set wl [expr {double($w) / [dict get $s meta l_um]}]
        foreach r [dict get $s rows] {
            lassign $r vgs id ich gm
            lappend all [list $w $wl $vgs [dict get $s vds] $id $ich $gm [channel $id $ich $gm]]
        }
    }
    # round 0: ln ich at every channel-dominated point, equal weights
    set pts {}
    foreach p $all {
        lassign $p w wl vgs vds id ich gm ch
        if {$ch} { lappend pts [list $vgs $vds 0 $ich $wl] }
    }
    if {[llength $pts] < 4} {
        forge::cli::fail FIT INPUT "$label: [llength $pts] channel-dominated points\
            (|id - ich| <= [leak_max] ich, gm > 0); the fit needs at least 4"
    }
    set fit [Ekvfit $pts {} $start $temp $label $hold]
    dict set fit round0 [Params $fit]
    # rounds 1..: the window (by drain id, as judged) and the weak-inversion
    # points (by ich) of the last fit's Ispec_sq
    set hist {}
    set selection none
    set rounds 0
    set wset {}
    set sset {}
    while {1} {
        set isq [dict get $fit ispec_sq]
        set W {}
        set S {}
        for {set k 0} {$k < [llength $all]} {incr k} {
            lassign [lindex $all $k] w wl vgs vds id ich gm ch
            if {$id > 0 && $ich > 0} {
                set ic [expr {$id / ($isq * $wl)}]
                if {$ic >= $lo && $ic <= $hi} { lappend W $k }
            }
            if {$ch && $ich / ($isq * $wl) < $wmax} { lappend S $k }
        }
        set step [selection_step $hist [list $W $S]]
        switch -- [dict get $step action] {
            fixed { set selection fixed; break }
            cycle {
                lassign [dict get $step sets] W S
                set selection "cycle of [dict get $step length] rounds, union fitted"
            }
            fit {
                if {$rounds >= $maxrounds} {
                    forge::cli::fail FIT NOCONVERGE "$label: the fitted point selection did not settle\
                        within $maxrounds rounds"
                }
            }
        }
        if {[llength $W] == 0} {
            forge::cli::fail FIT INPUT "$label: no point with IC in $lo..$hi at Ispec_sq [G $isq] A"
        }
        if {[llength $S] == 0} {
            forge::cli::fail FIT INPUT "$label: no channel-dominated point below IC $wmax at Ispec_sq [G $isq] A"
        }
        set ww [expr {1.0 / sqrt([llength $W])}]
        set ws [expr {1.0 / sqrt([llength $S])}]
        set prow [lmap k $W {
            lassign [lindex $all $k] w wl vgs vds id ich
            list $vgs $vds 0 $ich $wl $ww
        }]
        set grow [lmap k $S {
            lassign [lindex $all $k] w wl vgs vds id ich gm
            list $ich $wl [expr {$gm * $ut / $ich}] $ws
        }]
        set r0 [dict get $fit round0]
        set fit [Ekvfit $prow $grow [Params $fit] $temp $label $hold]
        dict set fit round0 $r0
        incr rounds
        set wset $W
        set sset $S
        if {$selection ne "none"} break
        lappend hist [list $W $S]
    }
    dict set fit rounds $rounds
    dict set fit selection $selection
    dict set fit fit_window $wset
    dict set fit fit_weak $sset
    dict set fit fitted [expr {[llength $wset] + [llength $sset]}]
    dict set fit ut $ut
    # per-point errors against the drain-terminal id
    set rows {}
    set errs {}
    for {set k 0} {$k < [llength $all]} {incr k} {
        lassign [lindex $all $k] w wl vgs vds id ich gm ch
        set m [forgenum::ekv id $vgs 0 $wl [dict get $fit n] [dict get $fit ispec_sq] \
                   [dict get $fit vt0] [dict get $fit lambda_ck] $ut]
        set ic [forgenum::ekv ic $id [dict get $fit ispec_sq] $wl]
        set err nan
        if {$id > 0} { set err [expr {$m / $id - 1.0}] }
        set in [expr {$id > 0 && $ic >= $lo && $ic <= $hi}]
        set used [expr {$k in $wset ? "window" : ($k in $sset ? "weak" : "-")}]
        lappend rows [list $w $vgs $id $ich $gm $ic $m $err $in $ch $used]
        if {$id > 0} { lappend errs [list $ic $err "w$w:vgs$vgs"] }
    }
    dict set fit rows $rows
    dict set fit id_check [id_error_check $errs]
    dict unset fit rel
    dict unset fit gmid_rel
    return $fit
}

# Params FIT -> dict n ispec_sq vt0 lambda_ck of a fit (a start for the next)
proc forge::fit::Params {fit} {
    return [dict create n [dict get $fit n] ispec_sq [dict get $fit ispec_sq] \
                vt0 [dict get $fit vt0] lambda_ck [dict get $fit lambda_ck]]
}

# selection_step HIST KEY -> dict action sets length: what a selection round
# does with KEY = {W S} (the point indices of the window and weak sets)
# after the selections HIST of the earlier rounds: "fixed" when KEY repeats
# the last one (the fit settled); "cycle" when it repeats an earlier one,
# sets = the union of the selections from that one to the last (length of
# them); else "fit" with sets KEY.
proc forge::fit::selection_step {hist key} {
    if {[llength $hist] > 0 && [lindex $hist end] eq $key} {
        return [dict create action fixed sets $key length 0]
    }
    set at [lsearch -exact $hist $key]
    if {$at < 0} { return [dict create action fit sets $key length 0] }
    set W {}
    set S {}
    foreach h [lrange $hist $at end] {
        lassign $h hw hs
        set W [lsort -integer -unique [concat $W $hw]]
        set S [lsort -integer -unique [concat $S $hs]]
    }
    return [dict create action cycle sets [list $W $S] length [expr {[llength $hist] - $at}]]
}

# Ekvfit POINTS GMID START TEMP LABEL ?HOLD? -> forgenum::ekvfit's dict;
# GMID, START and HOLD (parameter names kept at START) may be empty. No
# convergence is {FORGE FIT NOCONVERGE} naming LABEL.
proc forge::fit::Ekvfit {pts gmid start temp label {hold {}}} {
    variable maxiter
    set cmd [list forgenum::ekvfit -points $pts -temp $temp -maxiter $maxiter]
    if {[llength $gmid] > 0} { lappend cmd -gmid $gmid }
    if {[llength $start] > 0} { lappend cmd -start $start }
    if {[llength $hold] > 0} { lappend cmd -hold $hold }
    if {[catch $cmd r opts]} {
        set code [dict get $opts -errorcode]
        if {[lrange $code 0 2] eq {FORGE NUM NOCONVERGE}} {
            forge::cli::fail FIT NOCONVERGE "$label: $r"
        }
        return -options $opts $r
    }
    return $r
}

# fit_group TABLES -> dict: model polarity l_um widths corner temp_c vds ut
# n ispec_sq vt0 lambda_ck lambda_c k2 iterations rounds selection round0
# fit_window fit_weak (indices of the fitted points) fitted rms_ln id_check
# rows tables series. TABLES: paths of one model, length, corner and
# temperature (one or more widths). START (a dict n ispec_sq vt0 lambda_ck)
# and HOLD (names of parameters kept at START, forgenum::ekvfit -hold): for
# the per-width fits of the Ispec check.
proc forge::fit::fit_group {tables {start {}} {hold {}}} {
    if {[llength $tables] == 0} {
        forge::cli::fail FIT INPUT "fit_group: no tables given"
    }
    set slist {}
    foreach path $tables {
        lappend slist [series [forge::table::read $path]]
    }
    set m0 [dict get [lindex $slist 0] meta]
    foreach s $slist {
        foreach k {model l_um corner temp_c} {
            if {[dict get $s meta $k] != [dict get $m0 $k]} {
                forge::cli::fail FIT INPUT "fit_group: table \"[dict get $s path]\" has $k\
                    [dict get $s meta $k], expected [dict get $m0 $k] as in \"[dict get [lindex $slist 0] path]\""
            }
        }
    }
    set widths {}
    foreach s $slist { lappend widths [dict get $s meta w_um] }
    set label "[dict get $m0 model] L [dict get $m0 l_um] W [join $widths ,]\
        [dict get $m0 corner] [dict get $m0 temp_c] C"
    set fit [FitSeries $slist [dict get $m0 temp_c] $label $start $hold]
    foreach k {model polarity l_um corner temp_c} { dict set fit $k [dict get $m0 $k] }
    dict set fit widths $widths
    dict set fit vds [dict get [lindex $slist 0] vds]
    dict set fit lambda_c unidentified
    dict set fit k2 unidentified
    dict set fit tables $tables
    dict set fit series $slist
    dict set fit label $label
    return $fit
}

# fit_device -table FILE -> the fit dict of one table (see fit_group).
proc forge::fit::fit_device {args} {
    set o [forge::cli::parse fit_device $args {{-table required}}]
    return [fit_group [list [dict get $o table]]]
}

# --- the checks (pure: numbers in, verdict out) ------------------------------

proc forge::fit::Verdict {ok} { return [expr {$ok ? "PASS" : "FAIL"}] }

# id_error_check POINTS -> dict measured (signed error of largest magnitude),
# at (the point's tag), count, limit, verdict. POINTS: {ic err ?tag?} each;
# only those with fit_ic_lo <= ic <= fit_ic_hi count. No point in the window:
# FAIL with count 0.
proc forge::fit::id_error_check {points} {
    set lim [forge::spec::limit fit_id_rel]
    set lo [forge::spec::limit fit_ic_lo]
    set hi [forge::spec::limit fit_ic_hi]
    set worst 0.0
    set at {}
    set n 0
    foreach p $points {
        lassign $p ic err tag
        if {$ic < $lo || $ic > $hi} continue
        incr n
        if {$n == 1 || abs($err) > abs($worst)} {
            set worst $err
            set at $tag
        }
    }
    if {$n == 0} {
        return [dict create measured none at {} count 0 limit $lim verdict FAIL \
                    reason "no point with IC in $lo..$hi"]
    }
    return [dict create measured $worst at $at count $n limit $lim \
                verdict [Verdict [expr {abs($worst) <= $lim}]] reason ""]
}

# median of a list of numbers (mean of the two middle ones for an even count)
proc forge::fit::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n == 0} { forge::cli::fail FIT INPUT "median of no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# ispec_check ITEMS -> dict median, measured (signed Ispec_sq/median - 1 of
# largest magnitude), at (its label), devs (label dev ...), limit, verdict.
# ITEMS: {label ispec_sq} each; fewer than two: FAIL (nothing to compare).
proc forge::fit::ispec_check {items} {
    set lim [forge::spec::limit ispec_sq_spread]
    if {[llength $items] < 2} {
        return [dict create median none measured none at {} devs {} limit $lim verdict FAIL \
                    reason "[llength $items] width(s); the check needs two or more"]
    }
    set vals {}
    foreach it $items { lappend vals [lindex $it 1] }
    set med [median $vals]
    set worst 0.0
    set at {}
    set devs {}
    set first 1
    foreach it $items {
        lassign $it label v
        set d [expr {$v / $med - 1.0}]
        lappend devs $label $d
        if {$first || abs($d) > abs($worst)} {
            set worst $d
            set at $label
            set first 0
        }
    }
    return [dict create median $med measured $worst at $at devs $devs limit $lim \
                verdict [Verdict [expr {abs($worst) <= $lim}]] reason ""]
}

# weak_check POINTS N -> dict ic (lowest), gmut_id, inv_n, measured
# (n Gm UT/ID - 1), at (the point's tag), limit, verdict. POINTS: {ic gmut_id
# ?tag?} each; the one of lowest ic is used and must lie below weak_ic_max.
proc forge::fit::weak_check {points n} {
    set lim [forge::spec::limit weak_gmid_rel]
    set icmax [forge::spec::limit weak_ic_max]
    if {[llength $points] == 0} {
        return [dict create ic none gmut_id none inv_n [expr {1.0 / $n}] measured none at {} \
                    limit $lim verdict FAIL reason "no channel-dominated point"]
    }
    set low [lindex $points 0]
    foreach p $points {
        if {[lindex $p 0] < [lindex $low 0]} { set low $p }
    }
    lassign $low ic g tag
    set d [expr {$n * $g - 1.0}]
    set r [dict create ic $ic gmut_id $g inv_n [expr {1.0 / $n}] measured $d at $tag limit $lim]
    if {!($ic < $icmax)} {
        dict set r verdict FAIL
        dict set r reason "lowest swept IC [format %.4g $ic] is not below weak_ic_max $icmax"
        return $r
    }
    dict set r verdict [Verdict [expr {abs($d) <= $lim}]]
    dict set r reason ""
    return $r
}

# WeakPoints SERIES ISPEC_SQ UT -> {ic gmut_id vgs} of every channel-dominated
# point of the series (forge::fit::channel): ic = ich / Ispec, Gm UT/ID =
# gm UT / ich with gm the table's terminal d id/d vgs at the point itself.
proc forge::fit::WeakPoints {s isq ut} {
    set wl [expr {double([dict get $s meta w_um]) / [dict get $s meta l_um]}]
    set out {}
    foreach r [dict get $s rows] {
        lassign $r vgs id ich gm
        if {![channel $id $ich $gm]} continue
        lappend out [list [expr {$ich / ($isq * $wl)}] [expr {$gm * $ut / $ich}] $vgs]
    }
    return $out
}

# LeakBelow SERIES VGS -> the number of the series' points below VGS that are
# not channel-dominated (left out of the weak-inversion check)
proc forge::fit::LeakBelow {s vgs} {
    set k 0
    foreach r [dict get $s rows] {
        lassign $r v id ich gm
        if {$v < $vgs && ![channel $id $ich $gm]} { incr k }
    }
    return $k
}

# worst_weak CHECKS -> the weak_check dict to report of several (one per
# width): a FAIL before a PASS, then the larger |measured|; a check that
# could not measure (measured none) counts as the worst FAIL.
proc forge::fit::worst_weak {checks} {
    set worst {}
    foreach wc $checks {
        if {$worst eq ""} { set worst $wc; continue }
        set fw [expr {[dict get $worst verdict] eq "FAIL"}]
        set fc [expr {[dict get $wc verdict] eq "FAIL"}]
        if {$fc && !$fw} { set worst $wc; continue }
        if {$fw && !$fc} continue
        set mw [dict get $worst measured]
        set mc [dict get $wc measured]
        if {![string is double -strict $mw]} continue
        if {![string is double -strict $mc] || abs($mc) > abs($mw)} { set worst $wc }
    }
    return $worst
}

# class_check FITS -> list of {model corner temp dict} with the worst Id error
# over every fit of that model (device class).
proc forge::fit::class_check {fits} {
    set by [dict create]
    foreach f $fits {
        set key [list [dict get $f model] [dict get $f corner] [dict get $f temp_c]]
        foreach r [dict get $f rows] {
            lassign $r w vgs id ich gm ic m err
            if {$id > 0} {
                dict lappend by $key [list $ic $err "l[Um [dict get $f l_um]]:w$w:vgs$vgs"]
            }
        }
        if {![dict exists $by $key]} { dict set by $key {} }
    }
    set out {}
    dict for {key pts} $by {
        lappend out [concat $key [list [id_error_check $pts]]]
    }
    return $out
}

# --- writing ----------------------------------------------------------------

proc forge::fit::G {v} {
    if {![string is double -strict $v] || [string is alpha $v]} { return $v }
    return [format %.6g $v]
}

proc forge::fit::param_file {dir fit} {
    return [file join $dir [format "%s_l%s_%s_%s.fit" [dict get $fit model] \
                                [forge::fit::Um [dict get $fit l_um]] [dict get $fit corner] \
                                [dict get $fit temp_c]]]
}

proc forge::fit::Um {v} { return [format %.2f $v] }

# write_params PATH FIT ?WIDTHFITS? -> PATH. WIDTHFITS: w -> fit dict.
proc forge::fit::write_params {path fit {widthfits {}}} {
    set lo [forge::spec::limit fit_ic_lo]
    set hi [forge::spec::limit fit_ic_hi]
    set c [dict get $fit id_check]
    set t "# forge-inversion fit parameters 1\n"
    foreach {k v} [list model [dict get $fit model] polarity [dict get $fit polarity] \
                       l_um [dict get $fit l_um] widths [join [dict get $fit widths] " "] \
                       corner [dict get $fit corner] temp_c [dict get $fit temp_c] \
                       ut_v [G [dict get $fit ut]] sign n-type fit_vds_v [G [dict get $fit vds]] \
                       fit_vsb_v 0 ic_window "$lo $hi" n [G [dict get $fit n]] \
                       ispec_sq_a [G [dict get $fit ispec_sq]] vt0_v [G [dict get $fit vt0]] \
                       lambda_ck [G [dict get $fit lambda_ck]] lambda_c [dict get $fit lambda_c] \
                       k2 [dict get $fit k2] iterations [dict get $fit iterations] \
                       points [llength [dict get $fit rows]] \
                       fitted_points [dict get $fit fitted] \
                       fitted_window_points [llength [dict get $fit fit_window]] \
                       fitted_weak_points [llength [dict get $fit fit_weak]] \
                       leak_max [leak_max] selection_rounds [dict get $fit rounds] \
                       selection [dict get $fit selection] \
                       window_points [dict get $c count] \
                       rms_ln [G [dict get $fit rms_ln]] \
                       worst_id_err [G [dict get $c measured]] worst_at [dict get $c at] \
                       tables [join [lmap p [dict get $fit tables] {file tail $p}] " "]] {
        append t "$k $v\n"
    }
    dict for {w wf} $widthfits {
        foreach {k v} [list n [G [dict get $wf n]] ispec_sq_a [G [dict get $wf ispec_sq]] \
                           vt0_v [G [dict get $wf vt0]] lambda_ck [G [dict get $wf lambda_ck]]] {
            append t "width $w $k $v\n"
        }
    }
    append t "columns w_um vgs_v id_a ich_a gm_s ic model_a rel_err window channel fitted\ndata\n"
    foreach r [dict get $fit rows] {
        append t [join [lmap v $r {G $v}] " "] \n
    }
    append t "end\n"
    return [forge::cli::write_file $path $t]
}

# read_params PATH -> dict of the header keys (values as written), width
# (w -> dict), rows. Any garbled line is an error naming the file and line.
proc forge::fit::read_params {path} {
    if {![file exists $path]} {
        forge::cli::fail FIT MISSING "fit parameter file \"$path\" is missing"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    if {[lindex $lines 0] ne "# forge-inversion fit parameters 1"} {
        forge::cli::fail FIT FORMAT "fit file \"$path\": line 1 is not \"# forge-inversion fit parameters 1\""
    }
    set d [dict create width {} rows {}]
    set state head
    set ln 1
    set ended 0
    foreach line [lrange $lines 1 end] {
        incr ln
        if {$line eq ""} continue
        if {$state eq "head"} {
            if {$line eq "data"} { set state data; continue }
            if {[regexp {^width (\S+) (\S+) (\S+)$} $line -> w k v]} {
                dict set d width $w $k $v
            } elseif {[regexp {^columns } $line]} {
            } elseif {[regexp {^(\S+) (.*)$} $line -> k v]} {
                dict set d $k $v
            } else {
                forge::cli::fail FIT FORMAT "fit file \"$path\" line $ln: cannot read \"$line\""
            }
        } elseif {$state eq "data"} {
            if {$line eq "end"} { set ended 1; set state done; continue }
            if {[llength $line] != 11} {
                forge::cli::fail FIT FORMAT "fit file \"$path\" line $ln: [llength $line] fields, expected 11"
            }
            dict lappend d rows $line
        } else {
            forge::cli::fail FIT FORMAT "fit file \"$path\" line $ln: text after \"end\""
        }
    }
    if {!$ended} {
        forge::cli::fail FIT FORMAT "fit file \"$path\" ends before its \"end\" line"
    }
    foreach k {model l_um corner temp_c n ispec_sq_a vt0_v lambda_ck ut_v} {
        if {![dict exists $d $k]} {
            forge::cli::fail FIT FORMAT "fit file \"$path\" has no \"$k\" line"
        }
    }
    return $d
}

# --- the run over a set of tables --------------------------------------------

# Group table paths by (model, l, corner, temp): dict key -> paths (widths
# ascending).
proc forge::fit::Groups {tables} {
    set g [dict create]
    foreach p $tables {
        set t [forge::table::read $p]
        set m [dict get $t meta]
        dict lappend g [list [dict get $m model] [Um [dict get $m l_um]] [dict get $m corner] \
                            [dict get $m temp_c]] [list [dict get $m w_um] $p]
    }
    set out [dict create]
    dict for {k v} $g {
        dict set out $k [lmap x [lsort -real -index 0 $v] {lindex $x 1}]
    }
    return $out
}

# run TABLES OUTDIR -> dict fits (list), lines (text lines), checks (rows
# {name measured limit verdict detail}), files. A fit that fails to run
# (no convergence, too few window points) is a FAIL row naming the device.
proc forge::fit::run {tables outdir} {
    file mkdir $outdir
    set lines {}
    set checks {}
    set fits {}
    set files {}
    set weak_lim [forge::spec::limit weak_gmid_rel]
    set groups [Groups $tables]
    set gi 0
    dict for {key paths} $groups {
        lassign $key model l corner temp
        set head "$model $l $corner $temp"
        incr gi
        set t0 [clock milliseconds]
        if {[catch {fit_group $paths} fit opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "FORGE"} { return -options $opts $fit }
            forge::progress::item fit $gi [dict size $groups] "$model L $l um, $corner $temp C,\
                [llength $paths] table(s): failed" [expr {([clock milliseconds] - $t0) / 1000.0}]
            lappend lines "$head fit FAIL ($fit)"
            lappend checks [list "fit_id:$model:l$l:$corner:$temp" none [forge::spec::limit fit_id_rel] FAIL $fit]
            continue
        }
        lappend fits $fit
        set c [dict get $fit id_check]
        lappend lines [format "%s n=%s ispec_sq=%s vt0=%s lambda_c=%s lambda_ck=%s worst_id_err=%s %s" \
                           $head [G [dict get $fit n]] [G [dict get $fit ispec_sq]] \
                           [G [dict get $fit vt0]] [dict get $fit lambda_c] \
                           [G [dict get $fit lambda_ck]] [G [dict get $c measured]] \
                           [dict get $c verdict]]
        lappend lines [format "fitset %s window=%d weak=%d rounds=%d selection=%s round0_n=%s" $head \
                           [llength [dict get $fit fit_window]] [llength [dict get $fit fit_weak]] \
                           [dict get $fit rounds] [string map {" " _} [dict get $fit selection]] \
                           [G [dict get $fit round0 n]]]
        lappend checks [list "fit_id:$model:l$l:$corner:$temp" [G [dict get $c measured]] \
                            [dict get $c limit] [dict get $c verdict] \
                            "worst at [dict get $c at] over [dict get $c count] points with IC in window; [dict get $c reason]"]
        # Ispec scaling: each width on its own
        set wfits [dict create]
        if {[llength $paths] >= 2} {
            set items {}
            set bad {}
            foreach p $paths {
                if {[catch {fit_group [list $p] [Params $fit] {n lambda_ck}} wf wopts]} {
                    if {[lindex [dict get $wopts -errorcode] 0] ne "FORGE"} { return -options $wopts $wf }
                    lappend bad $wf
                    continue
                }
                dict set wfits [lindex [dict get $wf widths] 0] $wf
                lappend items [list w[lindex [dict get $wf widths] 0] [dict get $wf ispec_sq]]
            }
            set ic [ispec_check $items]
            if {[llength $bad] > 0} {
                dict set ic verdict FAIL
                dict set ic reason [join $bad "; "]
            }
            set devs [join [lmap {k v} [dict get $ic devs] {format %s:%s $k [G $v]}] " "]
            lappend lines [format "ispec_sq %s median=%s worst_dev=%s at=%s %s %s" $head \
                               [G [dict get $ic median]] [G [dict get $ic measured]] \
                               [dict get $ic at] $devs [dict get $ic verdict]]
            lappend checks [list "ispec_sq:$model:l$l:$corner:$temp" [G [dict get $ic measured]] \
                                [dict get $ic limit] [dict get $ic verdict] \
                                "widths $devs median [G [dict get $ic median]] A; [dict get $ic reason]"]
        } else {
            lappend lines "ispec_sq $head one width ([join [dict get $fit widths]]): not checked"
        }
        # weak inversion: every width, worst reported
        set wcs {}
        foreach s [dict get $fit series] {
            set wc [weak_check [WeakPoints $s [dict get $fit ispec_sq] [dict get $fit ut]] [dict get $fit n]]
            dict set wc w [dict get $s meta w_um]
            dict set wc left_out [expr {[dict get $wc at] eq "" ? 0 : [LeakBelow $s [dict get $wc at]]}]
            lappend wcs $wc
        }
        set worst [worst_weak $wcs]
        lappend lines [format "weak_gmid %s w=%s vgs=%s ic=%s gmut_id=%s inv_n=%s rel=%s left_out=%s %s" $head \
                           [dict get $worst w] [dict get $worst at] [G [dict get $worst ic]] \
                           [G [dict get $worst gmut_id]] [G [dict get $worst inv_n]] \
                           [G [dict get $worst measured]] [dict get $worst left_out] [dict get $worst verdict]]
        lappend checks [list "weak_gmid:$model:l$l:$corner:$temp" [G [dict get $worst measured]] \
                            $weak_lim [dict get $worst verdict] \
                            "W [dict get $worst w] at Vgs [dict get $worst at] V, IC [G [dict get $worst ic]]: Gm UT/ID [G [dict get $worst gmut_id]] vs 1/n [G [dict get $worst inv_n]]; [dict get $worst left_out] lower points left out as not channel-dominated (|id - ich| > [leak_max] ich or gm <= 0); [dict get $worst reason]"]
        lappend files [write_params [param_file $outdir $fit] $fit $wfits]
        forge::progress::item fit $gi [dict size $groups] "$model L $l um, $corner $temp C,\
            [llength $paths] table(s)" [expr {([clock milliseconds] - $t0) / 1000.0}]
    }
    foreach cc [class_check $fits] {
        lassign $cc model corner temp c
        lappend lines [format "class %s %s %s worst_id_err=%s at=%s %s" $model $corner $temp \
                           [G [dict get $c measured]] [dict get $c at] [dict get $c verdict]]
        lappend checks [list "fit_class:$model:$corner:$temp" [G [dict get $c measured]] \
                            [dict get $c limit] [dict get $c verdict] \
                            "worst at [dict get $c at] over [dict get $c count] points"]
    }
    # per-point Id errors inside the check window, for the histogram
    set lo [forge::spec::limit fit_ic_lo]
    set hi [forge::spec::limit fit_ic_hi]
    set etsv [file join $outdir fit_errors.tsv]
    set f [open $etsv.tmp[pid] w]
    puts $f "model\tl_um\tw_um\tcorner\ttemp_c\tvgs_v\tic\tid_a\tmodel_a\trel_err"
    foreach fit $fits {
        foreach r [dict get $fit rows] {
            lassign $r w vgs id ich gm ic m err in
            if {!$in} continue
            puts $f [join [list [dict get $fit model] [Um [dict get $fit l_um]] $w [dict get $fit corner] \
                               [dict get $fit temp_c] $vgs [G $ic] [G $id] [G $m] [G $err]] \t]
        }
    }
    close $f
    file rename -force $etsv.tmp[pid] $etsv
    lappend files $etsv
    if {[llength $fits] > 0} {
        set png [file join $outdir fit_errors.png]
        lappend files [Plot fit_errors.py $etsv $png \
                           --corner [join [lsort -unique [lmap f $fits {dict get $f corner}]] ,] \
                           --temp=[join [lsort -unique [lmap f $fits {dict get $f temp_c}]] ,] \
                           --limit fit_id_rel=[forge::spec::limit fit_id_rel] --limit fit_ic_lo=$lo --limit fit_ic_hi=$hi]
    }
    set tsv [file join $outdir fit_checks.tsv]
    set f [open $tsv.tmp[pid] w]
    puts $f "name\tmeasured\tlimit\tverdict\tdetail"
    foreach c $checks { puts $f [join $c \t] }
    close $f
    file rename -force $tsv.tmp[pid] $tsv
    lappend files $tsv
    return [dict create fits $fits lines $lines checks $checks files $files]
}

# Plot SCRIPT ARGS... -> the PNG (the second argument). python3 and
# matplotlib only draw; a plot that fails is an error.
proc forge::fit::Plot {script args} {
    variable plotdir
    package require forge::kit
    set path [file join $plotdir $script]
    if {[catch {exec [forge::kit::python] $path {*}$args 2>@1} msg]} {
        forge::cli::fail PLOT FAILED "$script [lindex $args 0] failed: $msg"
    }
    set png [lindex $args 1]
    if {![file exists $png]} {
        forge::cli::fail PLOT FAILED "$script wrote no \"$png\""
    }
    return $png
}

# The device list of the default run: the cell's own devices, the extra
# widths at L 0.15 and the other lengths at each model's smallest width.
proc forge::fit::default_devices {cell} {
    variable lengths
    variable extra_widths
    package require forge::netlist
    set devs [forge::netlist::devices $cell]
    set out $devs
    set minw [dict create]
    foreach d $devs {
        lassign $d model w l
        if {![dict exists $minw $model] || $w < [dict get $minw $model]} { dict set minw $model $w }
    }
    dict for {model w} $minw {
        if {[dict exists $extra_widths $model]} {
            foreach xw [dict get $extra_widths $model] { lappend out [list $model $xw 0.15] }
        }
        if {[dict exists $lengths $model]} {
            foreach l [dict get $lengths $model] { lappend out [list $model $w $l] }
        }
    }
    set uniq {}
    set seen [dict create]
    foreach d $out {
        lassign $d model w l
        set k [list $model [format %.3f $w] [format %.3f $l]]
        if {[dict exists $seen $k]} continue
        dict set seen $k 1
        lappend uniq $d
    }
    return $uniq
}

# Table paths of a -tables DIR (every *.tbl in it) or, without one, of the
# default sweep into OUT (cached by deck hash by forge::table::sweep).
proc forge::fit::Tables {cmd tabdir out corner temp} {
    set asked [expr {$corner ne "" || $temp ne ""}]
    if {$corner eq ""} { set corner tt }
    if {$temp eq ""} { set temp 25 }
    if {$asked} {
        set corner [forge::kit::check_section $corner]
        set temp [forge::kit::check_temp $temp]
    }
    set from $tabdir
    if {$tabdir ne ""} {
        if {![file isdirectory $tabdir]} {
            forge::cli::fail INPUT MISSING "$cmd: -tables \"$tabdir\" is not a directory"
        }
        set tables [lsort [glob -nocomplain -directory $tabdir *.tbl]]
        if {[llength $tables] == 0} {
            forge::cli::fail INPUT MISSING "$cmd: -tables \"$tabdir\" holds no .tbl file"
        }
    } else {
        set from [file join $out tables]
        set tables [lsort [glob -nocomplain -directory $from *.tbl]]
    }
    # the corners and temperatures the tables are of
    set by [dict create]
    foreach t $tables {
        set m [Table_corner $t]
        dict lappend by $m $t
    }
    if {[llength $tables] == 0} {
        # an empty folder: the default sweep, at the corner asked
        set devs [default_devices dfxtp_1]
        forge::progress::note "$cmd: no tables in $from; sweeping the [llength $devs] devices of\
            dfxtp_1 and the fits' lengths at $corner $temp C into it"
        set tables [forge::table::sweep $devs $corner $temp $out]
        set by [dict create "$corner $temp" $tables]
    } elseif {$asked} {
        # the tables' temperature as written (25 for an asked 25.0)
        foreach k [dict keys $by] {
            lassign $k s t
            if {$s eq $corner && $t == $temp} { set temp $t }
        }
        if {![dict exists $by "$corner $temp"]} {
            forge::cli::fail INPUT CORNER "$cmd: $from holds tables of\
                [join [lmap k [dict keys $by] {format "%s %s C" {*}$k}] {, }], none of $corner $temp C;\
                it is not swept into: give -corner and -temp of its tables, or another -out"
        }
        set tables [dict get $by "$corner $temp"]
        set by [dict create "$corner $temp" $tables]
    }
    return [list $tables $from $by]
}

# Table_corner PATH -> {section temperature} of a table, from its header
# (forge::table::header: read and checked without the data)
proc forge::fit::Table_corner {path} {
    set m [forge::table::header $path]
    return [list [dict get $m corner] [dict get $m temp_c]]
}

# What TABLES FROM BY -> the first line of fit's and gmid's output: what
# they fit
proc forge::fit::What {cmd from by} {
    set parts [lmap {k ts} $by {format "%d at %s %s C" [llength $ts] {*}$k}]
    return "$cmd: [llength [concat {*}[dict values $by]]] table(s) of $from: [join $parts {, }]"
}

proc forge::fit::cmd_fit {argv} {
    set o [forge::cli::parse fit $argv {{-out required_path} {-tables path ""}
        {-corner value ""} {-temp value ""}}]
    set out [forge::cli::check_out fit -out [dict get $o out]]
    lassign [Tables fit [dict get $o tables] $out [dict get $o corner] [dict get $o temp]] tables from by
    set r [run $tables [file join $out fit]]
    return [join [linsert [dict get $r lines] 0 [What fit $from $by]] \n]
}

# --- the seed's common-source example (section 3; specification section 6) ---

# paper -> dict of the recomputation: the printed figures, lambda_ck solved
# from (ICopt, wopt) and from (ICopt, idbopt), the optimum of idb at each of
# those and at lambda_ck = 0, and the consistency of the printed figures.
proc forge::fit::paper {} {
    set om [forge::spec::limit paper_omega]
    set ell [forge::spec::limit paper_ell]
    set ic [forge::spec::limit paper_icopt]
    set w [forge::spec::limit paper_wopt]
    set idb [forge::spec::limit paper_idbopt]
    # eq. 23: gms = Omega ell (1 + ell / w) ... written for w: gms = Omega ell + Omega ell / w
    set gms_w [expr {$om * $ell + $om * $ell / $w}]
    # eq. 24: gms = Omega ell + Omega IC / idb
    set gms_i [expr {$om * $ell + $om * $ic / $idb}]
    set l_w [forgenum::ekv solve_lck $ic $gms_w]
    set l_i [forgenum::ekv solve_lck $ic $gms_i]
    # eqs. 23 and 24 together: idb = w IC / ell
    set idb_from_w [expr {$w * $ic / $ell}]
    set r [dict create omega $om ell $ell icopt $ic wopt $w idbopt $idb \
               gms_from_w $gms_w gms_from_idb $gms_i lck_from_w $l_w lck_from_idb $l_i \
               idb_from_w $idb_from_w idb_mismatch [expr {$idb / $idb_from_w - 1.0}]]
    foreach {tag l} [list w $l_w idb $l_i zero 0.0] {
        dict set r opt_$tag [forgenum::ekv cs_opt $om $ell $l]
    }
    # the printed figures agree with each other if w IC / ell rounds to idb
    # (two decimals); "within rounding" if some values inside each printed
    # figure's rounding interval (half its last digit: w, idb 0.005; IC 0.05)
    # agree
    dict set r consistent [expr {abs($idb_from_w - $idb) < 0.005}]
    set lo [expr {($w - 0.005) * ($ic - 0.05) / $ell}]
    set hi [expr {($w + 0.005) * ($ic + 0.05) / $ell}]
    dict set r idb_from_w_range [list $lo $hi]
    dict set r consistent_in_rounding [expr {$lo <= $idb + 0.005 && $hi >= $idb - 0.005}]
    return $r
}

proc forge::fit::paper_lines {r} {
    set out {}
    lappend out [format "printed: Omega %s ell %s ICopt %s wopt %s idbopt %s" \
                     [dict get $r omega] [dict get $r ell] [dict get $r icopt] \
                     [dict get $r wopt] [dict get $r idbopt]]
    lappend out [format "eq. 23 at ICopt, wopt: gms %.4f -> lambda_ck %.4f (eq. 18)" \
                     [dict get $r gms_from_w] [dict get $r lck_from_w]]
    lappend out [format "eq. 24 at ICopt, idbopt: gms %.4f -> lambda_ck %.4f (eq. 18)" \
                     [dict get $r gms_from_idb] [dict get $r lck_from_idb]]
    lappend out [format "eqs. 23-24: idb = w IC / ell = %.4f against printed %s (%+.2f%%): %s" \
                     [dict get $r idb_from_w] [dict get $r idbopt] \
                     [expr {100.0 * [dict get $r idb_mismatch]}] \
                     [expr {[dict get $r consistent] ? "consistent" : "the printed figures disagree"}]]
    lassign [dict get $r idb_from_w_range] lo hi
    lappend out [format "with each printed figure's rounding (wopt, idbopt +-0.005, ICopt +-0.05): w IC / ell spans %.3f..%.3f, idbopt %.3f..%.3f: %s" \
                     $lo $hi [expr {[dict get $r idbopt] - 0.005}] [expr {[dict get $r idbopt] + 0.005}] \
                     [expr {[dict get $r consistent_in_rounding] ? "they overlap only where wopt and ICopt sit at the low ends of their rounding" : "no overlap"}]]
    foreach {tag what} {w "lambda_ck from wopt" idb "lambda_ck from idbopt" zero "lambda_ck 0"} {
        set o [dict get $r opt_$tag]
        set l [expr {$tag eq "w" ? [dict get $r lck_from_w] : ($tag eq "idb" ? [dict get $r lck_from_idb] : 0.0)}]
        lappend out [format "minimum of idb at %s (%.4f): ICopt %.3f wopt %.3f idbopt %.3f (printed ICopt %s: %s)" \
                         $what $l [dict get $o icopt] [dict get $o wopt] [dict get $o idbopt] \
                         [dict get $r icopt] \
                         [expr {abs([dict get $o icopt] - [dict get $r icopt]) < 0.05 ? "falls there" : "does not fall there"}]]
    }
    return $out
}

proc forge::fit::cmd_paper {argv} {
    forge::cli::parse paper $argv {}
    return [join [paper_lines [paper]] \n]
}

# Rows for the unmet list: {id what measured reason}, from a fit run's
# checks and the lambda_c of each fit.
proc forge::fit::unmet {result} {
    set out {}
    foreach c [dict get $result checks] {
        lassign $c name measured limit verdict detail
        if {$verdict ne "PASS"} { lappend out [list $name $measured "limit $limit: $detail"] }
    }
    foreach f [dict get $result fits] {
        lappend out [list "lambda_c:[dict get $f model]:l[Um [dict get $f l_um]]:[dict get $f corner]:[dict get $f temp_c]" \
                         unidentified "lambda_c = lambda_ck k2 (eq. 16); k2 (eq. 12c) needs theta and psip: the fitted eq. 15 has no k1 qi term, so Id and gm data fix lambda_ck and Ispec_sq but not theta, and psip = (gammab / (2 (n - 1)))^2 needs the body factor, which the Vsb = 0 fit does not determine; lambda_ck [G [dict get $f lambda_ck]] is fitted"]
    }
    return $out
}

forge::cli::register fit "fit -out DIR ?-tables DIR? ?-corner SECTION -temp C?" \
    "Fits n, Ispec_sq, VT0 and lambda_ck of the charge-based model (the seed\
     \"Design methodology for ultra low-power analog circuits using next\
     generation BSIM6 MOSFET compact model\", eqs. 1, 15, 18-19) to each\
     device model and length, at Vsb = 0 and |Vds| = the supply: Id (eqs. 1,\
     15) over the judged window IC fit_ic_lo..fit_ic_hi and Gm UT/ID (eq. 19)\
     at the channel-dominated points below IC weak_ic_max, each region\
     weighted equally.\
     Tables: every *.tbl of -tables DIR, else every *.tbl of DIR/tables,\
     grouped by corner and temperature; with -corner and -temp only the\
     tables of that corner (none there is an error: a folder that holds\
     tables of another corner is never swept into). Only when DIR/tables\
     holds no table are dfxtp_1's devices and the fits' other lengths swept\
     into it, at -corner and -temp (default tt, 25 C). The first line says\
     what is fitted (tables, folder, corners); then one line per fit\
     (<model> <L um> <corner> <temp> n= ispec_sq= vt0= lambda_c= lambda_ck=\
     worst_id_err= <verdict>), then the fitted-set, Ispec_sq-per-width,\
     weak-inversion and per-class lines. Writes DIR/fit/*.fit, fit_checks.tsv, fit_errors.tsv\
     and fit_errors.png." \
    forge::fit::cmd_fit

forge::cli::register paper "paper" \
    "Recomputes the seed's common-source example (section 3, eqs. 18, 23, 24;\
     the specification, section 6) from its printed figures: lambda_ck from\
     (ICopt, wopt) and from (ICopt, idbopt), the minimum of idb at each, and\
     whether the printed figures agree." \
    forge::fit::cmd_paper

package provide forge::fit 0.1

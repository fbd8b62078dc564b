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
# or more widths, the widths the cells asked use (forge::fit::default_devices).
# Its points are each table's forward-saturation series: Vsb = 0 and the Vds
# at the end of the table's Vds axis (|Vds| = the supply), over the whole Vgs
# axis. The model has no DIBL or channel-length-modulation term, so one Vds
# is fitted and VT0 is the pinch-off threshold at that Vds. pfet quantities
# are fitted in n-type sign: vgs, vt0 and currents are magnitudes.
#   reference  the group's smallest width (the width at which the other
#              lengths are swept): n, Ispec_sq (A; Ispec = Ispec_sq W/L),
#              VT0 (V) and lambda_ck, all four free;
#   widths     every other width: Ispec_sq and VT0 fitted, n and lambda_ck
#              held at the reference's (n and lambda_c are width-independent
#              by the seed's definitions, eqs. 5, 12; the kit's threshold
#              moves with width: BSIM4 technical notes, "Model parameters
#              for Vth", K3, W0, DVT0W, DVT1W).
# Each fit is a Levenberg-Marquardt fit (forgenum::ekvfit, UT = k T / q,
# T = temp_c + 273.15 K) over the points whose IC = id / Ispec (drain
# terminal, as judged) lies in points_ic_lo..fit_ic_hi, two residuals a
# point, equal weights: ln Id (eqs. 1, 15) and ln(Gm UT/ID) against
# gms/id (eq. 19) / n (Gm = Gms / n, eq. 6), Gm the table's gm. Both depend
# on Ispec_sq, so the selection is iterated: round 0 fits ln ich at every
# channel-dominated point (below); each further round selects the points
# with the last fit's Ispec_sq and refits, until a selection repeats the
# previous one (settled) or an earlier one (a cycle: one fit on the union of
# the cycle's selections). A free fit starts from the best of a profile:
# lambda_ck held at each of lck_profile, n, Ispec_sq and VT0 fitted; the
# least cost starts the free fit (the cost has more than one minimum in
# lambda_ck; see MEASURED).
# Why this point set: see MEASURED below.
#
# A FAILED FIT is never a result: a fit that does not converge
# ({FORGE FIT NOCONVERGE}), whose n or lambda_ck stops at a bound of the
# fitter (1 <= n <= 10, 0 <= lambda_ck <= 1000), or whose VT0 leaves the
# swept Vgs range it started in, is written with its reason and its last
# parameters; its rows FAIL, its Id error is reported as measured at those
# parameters. A fit that does not converge is told why where it can be: the
# cost with lambda_ck held at 1, 10, 100 and 1000; falling throughout, the
# points follow eq. 15's velocity-saturated limit (id -> 2 qs Ispec /
# lambda_ck), where Ispec_sq and lambda_ck are not told apart.
#
# CURRENTS. "id" is the drain-terminal current of the table (the gated Id);
# "ich" the channel current, taken at the source terminal (-is for an nfet);
# "gmch" = d ich / d vgs from the table's gmis column (same small-signal run
# as gm). At Vsb = 0 the source junction carries nothing, while the drain
# terminal adds junction leakage and gate-induced drain leakage (tt, 25 C:
# nfet_01v8 W 0.42 L 0.15 at Vgs -0.4 V id 1.18e-14 A against ich 5.9e-19 A;
# pfet_01v8_hvt W 0.42 L 0.15 at Vgs +0.4 V id 1.15e-11 A against ich
# 1.6e-20 A). A point is channel-dominated when ich > 0, gm > 0 and
# |id - ich| <= leak_max ich (leak_max = weak_gmid_rel / 10): round 0 and the
# gmid step's hollow points use it.
#
# THE CHECKS (limits from forge::spec::limit):
#   id error   per group: worst |model/id - 1| over every width's points with
#              IC in fit_ic_lo..fit_ic_hi (both ends in), each width at its
#              own Ispec_sq and VT0; <= fit_id_rel; a failed fit fails it;
#              per device class the worst over its groups.
#   ispec      per group with two or more widths: every width's Ispec_sq
#              within ispec_sq_spread of their median.
#   weak       per width (section 4.3): the plateau of Gm UT/ID = gmch UT /
#              ich, the lowest run of weak_plateau_points consecutive swept
#              points below IC weak_ic_max (IC = ich / Ispec) whose values
#              agree within weak_plateau_rel (largest / smallest - 1); its
#              mean against 1/n: |n Gm UT/ID - 1| <= weak_gmid_rel. No
#              plateau in the sweep fails. The plateau's n = 1 / Gm UT/ID is
#              reported beside the fitted n; the worst width is the group's.
#   lambda_c   (with forge::devparam's values) lambda_c of eq. 5 at the
#              reference width, k2 = lambda_c / lambda_ck; eq. 12c requires
#              k2 >= 1; a smaller k2 fails.
#
# PARAMETER FILE (one per fit group, DIR/<model>_l<L>_<corner>_<temp>.fit):
#   # forge-inversion fit parameters 2
#   key value           model polarity l_um widths reference_w corner temp_c
#                       ut_v sign fit_vds_v fit_vsb_v ic_window points_ic
#                       n ispec_sq_a vt0_v lambda_ck n_plateau
#                       plateau_holds_to_ic lambda_c
#                       lambda_c_inputs k2 failed iterations points
#                       fitted_points selection_rounds selection
#                       window_points rms_ln worst_id_err worst_at tables
#                       (sign: "n-type"; failed: "no" or the reason;
#                       lambda_c, k2: "not measured" without forge::devparam)
#   width W key value   each width's fit: ispec_sq_a vt0_v (fitted), n
#                       lambda_ck (the reference's), worst_id_err, failed,
#                       n_plateau plateau_holds_to_ic (or "none")
#   columns w_um vgs_v id_a ich_a gm_s gmch_s ic model_a rel_err window channel fitted
#   data                one row a series point (n-type sign): window 1/0 (in
#                       the judged window of its width), channel 1/0,
#                       fitted 1/0 (in the width's fitted point set)
#   ...
#   end
#
# MEASURED. The fit's own figures are those of the CI run of commit 0737cae
# (its main job, tt 25 C: `.ci/run` on a clean clone, build/run/fit); the
# alternatives were measured with `tclsh tools/fit_study.tcl DIR` at commit
# adecfdf on that run's tables (tt 25 C) and on the tables of `fit -corner ss
# -temp 100` and `-corner ff -temp -40` (the same sweep deck). "Alone": one
# table fitted on its own.
#   - The fit before this one (ln ich over IC 0.1..100 and Gm UT/ID below IC
#     0.01 at the channel-dominated points, each region weighted equally;
#     CI run of da31a4e) held n near the weak-inversion slope and missed the
#     Id limit at nfet_01v8 L 0.15 and 0.18 (11.0%, 13.0%),
#     special_nfet_01v8 L 0.17 (13.2%) and pfet_01v8_hvt at five of six
#     lengths (to 50.7% at L 0.15). This one: at most 6.3% (nfet_01v8 L 2),
#     5.7% (nfet_01v8 L 0.15 W 0.65), 4.5% (pfet_01v8_hvt L 0.15 W 1.00),
#     5.3% (special_nfet_01v8 L 0.15). Its cost: the fitted n is the slope
#     Id needs through moderate inversion (nfet 1.60-1.76, pfet 1.82-2.30),
#     not the plateau's (nfet 1.20-1.55, pfet 1.31-1.53), and the
#     weak-inversion check misses at every length (5.8% to 75%).
#   - The lower end of the points (ln Id only, W 0.42 alone): from IC 0.001
#     the worst error at nfet_01v8 L 0.15 is 5.2%, from 0.003 3.9%, from
#     0.01 2.7%, from 0.03 1.3% with lambda_ck 2.07 against 0.76 (nearer the
#     velocity-saturated limit), and from 0.03 special_nfet_01v8 W 0.36
#     L 0.15 does not converge. Points from 0.01 are used: a decade below the
#     judged window.
#   - The gm/ID rows (eq. 19) beside ln Id cost up to 1.8 points of the worst
#     Id error (W 0.42 alone: nfet_01v8 L 1 3.9% without them, 5.7% with);
#     they make the fit follow the slope as the seed writes it, and n
#     dropped from Gm = Gms / n (planted fault 2) moves the Id error to 40%.
#   - One parameter set for every width of L 0.15 misses by 23.8%
#     (pfet_01v8_hvt, five widths), 7.8% (nfet_01v8, three) and 5.8%
#     (special_nfet_01v8, two); the reference width's n and lambda_ck with
#     each width's own Ispec_sq and VT0 meet 5.7%, and Ispec_sq spreads by
#     at most 1.9%.
#   - The profile start: from the round-0 fit's parameters instead, these
#     stop at lambda_ck 0: at tt 25 C pfet_01v8_hvt W 0.42 L 0.25 (worst
#     16.5%, against 2.1% from the profile) and L 2.00 (4.8%, 2.0%), and W
#     0.64..1.00 L 0.15 alone (about 20%); at ss 100 C pfet_01v8_hvt W 0.42
#     L 1.00 (6.2%, 1.0%) and special_nfet_01v8 L 0.17 (12.7%, 3.8%).
#   - At ss 100 C and ff -40 C (tests/fit_corners.test, and etc/finds.tsv
#     for the whole device set): nfet_01v8 and special_nfet_01v8 at L 0.15
#     at ff -40 C do not converge (the velocity-saturated limit);
#     pfet_01v8_hvt W 0.42 L 0.5 at ss is a bin BSIM4's parameter check
#     refuses (Dsub and Pclm out of range): its fit stops at lambda_ck 0 and
#     its sweep has no weak-inversion plateau.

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
    # the lower end (IC) of the fitted points; the judged window is
    # fit_ic_lo..fit_ic_hi of the specification (see MEASURED)
    variable points_ic_lo 0.01
    # lambda_ck values of the profile that starts each free fit
    variable lck_profile {0 0.02 0.05 0.1 0.2 0.3 0.5 0.7 1 1.5 2 3 5 10}
    # held lambda_ck values that tell why a fit does not converge
    variable lck_trend {1 10 100 1000}
    # the fitter's bounds (forgenum::ekvfit)
    variable bounds {n {1 10} lambda_ck {0 1000}}
    variable maxiter 200
    # rounds of the point selection before a fit that has neither settled
    # nor cycled is an error
    variable maxrounds 30
    variable plotdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] plot]
}

# --- the fitted series of a table -------------------------------------------

# series T -> dict meta, sign, vds, path, rows: list of {vgs id ich gm gmch}
# in n-type sign at Vsb = 0 and the Vds of largest magnitude, Vgs ascending
# (gmch = d ich / d vgs_n = -gmis in either polarity).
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
    set gmis [dict get $t data gmis]
    set rows {}
    for {set i 0} {$i < [llength $vgs]} {incr i} {
        set k [expr {($i * $n1 + $jd) * $n2 + $js}]
        lappend rows [list [expr {$s * [lindex $vgs $i]}] [expr {$s * [lindex $id $k]}] \
                          [expr {-$s * [lindex $is $k]}] [lindex $gm $k] [expr {-[lindex $gmis $k]}]]
    }
    return [dict create meta $meta sign $s vds [expr {$s * [lindex $vds $jd]}] \
                rows [lsort -real -index 0 $rows] path $path]
}

# WL SERIES -> drawn W/L of a series
proc forge::fit::WL {s} {
    return [expr {double([dict get $s meta w_um]) / [dict get $s meta l_um]}]
}

# leak_max -> the largest |id - ich| / ich at which a point counts as
# channel-dominated: a tenth of weak_gmid_rel (a leakage shifts a measured
# Gm UT/ID by about its share of the current).
proc forge::fit::leak_max {} {
    return [expr {[forge::spec::limit weak_gmid_rel] / 10.0}]
}

# channel ID ICH GM -> 1 if the point is channel-dominated: ich > 0, gm > 0
# and |id - ich| <= leak_max * ich (both sides: drain leakage makes id the
# larger, source-side leakage ich).
proc forge::fit::channel {id ich gm} {
    return [expr {$ich > 0 && $gm > 0 && abs($id - $ich) <= [leak_max] * $ich}]
}

# --- the weak-inversion plateau (the specification, section 4.3) ------------

# plateau SERIES ISPEC_SQ UT -> dict found (1/0), gmut (the mean Gm UT/ID of
# the plateau's points), n (1 / gmut), points {{vgs ic gmut} ..}, vgs_lo,
# vgs_hi, ic_hi, ic_holds (the IC of the last point, going up the sweep from
# the plateau, whose Gm UT/ID is still within weak_gmid_rel of gmut), lowest (the series' lowest points below weak_ic_max, up to
# five {vgs ic gmut}, for the reason when none is found), reason.
# Gm UT/ID = gmch UT / ich of the channel current; IC = ich / (Ispec_sq W/L).
# The plateau is the lowest run of weak_plateau_points consecutive swept
# points, each with ich > 0, gmch > 0 and IC below weak_ic_max, whose values
# agree within weak_plateau_rel: largest / smallest - 1 <= weak_plateau_rel.
proc forge::fit::plateau {s isq ut} {
    set k [expr {int([forge::spec::limit weak_plateau_points])}]
    set rel [forge::spec::limit weak_plateau_rel]
    set icmax [forge::spec::limit weak_ic_max]
    set wl [WL $s]
    # the points usable, each with its index in the series
    set pts {}
    set i 0
    foreach r [dict get $s rows] {
        lassign $r vgs id ich gm gmch
        if {$ich > 0 && $gmch > 0} {
            set ic [expr {$ich / ($isq * $wl)}]
            if {$ic < $icmax} { lappend pts [list $i $vgs $ic [expr {$gmch * $ut / $ich}]] }
        }
        incr i
    }
    set lowest [lmap p [lrange $pts 0 4] {lrange $p 1 3}]
    for {set a 0} {$a + $k <= [llength $pts]} {incr a} {
        set run [lrange $pts $a [expr {$a + $k - 1}]]
        # consecutive swept points: indices follow each other
        if {[lindex $run end 0] - [lindex $run 0 0] != $k - 1} continue
        set gs [lmap p $run {lindex $p 3}]
        set lo [tcl::mathfunc::min {*}$gs]
        set hi [tcl::mathfunc::max {*}$gs]
        if {$hi / $lo - 1.0 > $rel} continue
        set sum 0.0
        foreach g $gs { set sum [expr {$sum + $g}] }
        set mean [expr {$sum / $k}]
        # how far up the sweep Gm UT/ID stays within weak_gmid_rel of it
        set holds [lindex $run end 2]
        set last [lindex $run end 0]
        set i 0
        foreach r [dict get $s rows] {
            if {$i > $last} {
                lassign $r vgs id ich gm gmch
                if {!($ich > 0 && $gmch > 0)} break
                if {abs($gmch * $ut / $ich / $mean - 1.0) > [forge::spec::limit weak_gmid_rel]} break
                set holds [expr {$ich / ($isq * $wl)}]
            }
            incr i
        }
        return [dict create found 1 gmut $mean n [expr {1.0 / $mean}] \
                    points [lmap p $run {lrange $p 1 3}] vgs_lo [lindex $run 0 1] \
                    vgs_hi [lindex $run end 1] ic_hi [lindex $run end 2] ic_holds $holds \
                    lowest $lowest reason ""]
    }
    set seen [join [lmap p $lowest {format "%s V %.4g" [lindex $p 0] [lindex $p 2]}] ", "]
    return [dict create found 0 gmut none n none points {} vgs_lo none vgs_hi none ic_hi none ic_holds none \
                lowest $lowest reason "no $k consecutive swept points below IC $icmax agree within\
                [expr {100.0 * $rel}]%: the lowest give Gm UT/ID [expr {$seen eq "" ? "nothing (no point with ich > 0 and gm > 0 below that IC)" : $seen}]"]
}

# --- the fit ----------------------------------------------------------------

# Params FIT -> dict n ispec_sq vt0 lambda_ck of a fit (a start for the next)
proc forge::fit::Params {fit} {
    return [dict create n [dict get $fit n] ispec_sq [dict get $fit ispec_sq] \
                vt0 [dict get $fit vt0] lambda_ck [dict get $fit lambda_ck]]
}

# Window SERIES ISPEC_SQ UT -> list of the indices of the series' points whose
# IC = id / (Ispec_sq W/L) lies in points_ic_lo..fit_ic_hi (id > 0, gm > 0)
proc forge::fit::Window {s isq} {
    variable points_ic_lo
    set hi [forge::spec::limit fit_ic_hi]
    set wl [WL $s]
    set out {}
    set i 0
    foreach r [dict get $s rows] {
        lassign $r vgs id ich gm
        if {$id > 0 && $gm > 0} {
            set ic [expr {$id / ($isq * $wl)}]
            if {$ic >= $points_ic_lo && $ic <= $hi} { lappend out $i }
        }
        incr i
    }
    return $out
}

# Rows SERIES INDICES UT -> {points gmid}: the forgenum::ekvfit rows of those
# points, ln Id and Gm UT/ID, equal weights
proc forge::fit::Rows {s idx ut} {
    set wl [WL $s]
    set vds [dict get $s vds]
    set rows [dict get $s rows]
    set pts {}
    set gms {}
    foreach i $idx {
        lassign [lindex $rows $i] vgs id ich gm
        lappend pts [list $vgs $vds 0 $id $wl]
        lappend gms [list $id $wl [expr {$gm * $ut / $id}]]
    }
    return [list $pts $gms]
}

# selection_step HIST KEY -> dict action sets length: what a selection round
# does with KEY (the point indices selected) after the selections HIST of
# the earlier rounds: "fixed" when KEY repeats the last one (the fit
# settled); "cycle" when it repeats an earlier one, sets = the union of the
# selections from that one to the last (length of them); else "fit".
proc forge::fit::selection_step {hist key} {
    if {[llength $hist] > 0 && [lindex $hist end] eq $key} {
        return [dict create action fixed sets $key length 0]
    }
    set at [lsearch -exact $hist $key]
    if {$at < 0} { return [dict create action fit sets $key length 0] }
    set u {}
    foreach h [lrange $hist $at end] { set u [lsort -integer -unique [concat $u $h]] }
    return [dict create action cycle sets $u length [expr {[llength $hist] - $at}]]
}

# Ekvfit ROWS START TEMP LABEL ?HOLD? -> forgenum::ekvfit's dict; ROWS
# {points gmid}. No convergence is {FORGE FIT NOCONVERGE} naming LABEL.
proc forge::fit::Ekvfit {rows start temp label {hold {}}} {
    variable maxiter
    lassign $rows pts gms
    set cmd [list forgenum::ekvfit -points $pts -temp $temp -maxiter $maxiter]
    if {[llength $gms] > 0} { lappend cmd -gmid $gms }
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

# Profile ROWS START TEMP LABEL -> the free fit started from the best of the
# profile (lambda_ck held at each of lck_profile); {FORGE FIT NOCONVERGE}
# when the free fit does not converge (its message names the profile's
# best), and then ::forge::fit::last holds the profile's best parameters.
proc forge::fit::Profile {rows start temp label} {
    variable lck_profile
    variable last
    set best {}
    foreach l $lck_profile {
        set st $start
        dict set st lambda_ck $l
        if {[catch {Ekvfit $rows $st $temp $label lambda_ck} f opts]} {
            if {[dict get $opts -errorcode] eq {FORGE FIT NOCONVERGE}} continue
            return -options $opts $f
        }
        if {$best eq "" || [dict get $f cost] < [dict get $best cost]} { set best $f }
    }
    if {$best eq ""} {
        set last $start
        forge::cli::fail FIT NOCONVERGE "$label: no fit with lambda_ck held at any of $lck_profile converged"
    }
    set last [Params $best]
    return [Ekvfit $rows [Params $best] $temp $label]
}

# Trend ROWS START TEMP LABEL -> {{lambda_ck cost} ..}: the cost with
# lambda_ck held at each of lck_trend (n, Ispec_sq, VT0 fitted), a value
# that did not converge left out
proc forge::fit::Trend {rows start temp label} {
    variable lck_trend
    set out {}
    foreach l $lck_trend {
        set st $start
        dict set st lambda_ck $l
        if {[catch {Ekvfit $rows $st $temp $label lambda_ck} f]} continue
        lappend out [list $l [dict get $f cost]]
    }
    return $out
}

# Noconverge_reason MSG TREND -> the reason of a fit that did not converge
proc forge::fit::Noconverge_reason {msg trend} {
    set costs [lmap t $trend {lindex $t 1}]
    set text [join [lmap t $trend {format "%.4g at %s" [lindex $t 1] [lindex $t 0]}] ", "]
    set falling [expr {[llength $trend] >= 2}]
    for {set i 1} {$i < [llength $costs]} {incr i} {
        if {!([lindex $costs $i] < [lindex $costs $i-1])} { set falling 0 }
    }
    set r "no convergence ($msg)"
    if {$falling} {
        append r "; with lambda_ck held the cost falls throughout ($text): the points follow\
            eq. 15's velocity-saturated limit, where Ispec_sq and lambda_ck are not told apart"
    } elseif {$text ne ""} {
        append r "; with lambda_ck held the cost is $text"
    }
    return $r
}

# Bound_reason FIT SERIES HOLD -> "" or why the fit is a failed one: n or
# lambda_ck (unless held) on a bound of the fitter, VT0 outside the swept
# Vgs range
proc forge::fit::Bound_reason {fit s hold} {
    variable bounds
    set why {}
    dict for {p b} $bounds {
        if {$p in $hold} continue
        lassign $b lo hi
        set v [dict get $fit $p]
        if {$v <= $lo + 1e-6 * max(1.0, abs($lo))} {
            lappend why "$p stopped at its lower bound $lo ([G $v])"
        } elseif {$v >= $hi - 1e-6 * max(1.0, abs($hi))} {
            lappend why "$p stopped at its upper bound $hi ([G $v])"
        }
    }
    set vg [lmap r [dict get $s rows] {lindex $r 0}]
    set vmin [tcl::mathfunc::min {*}$vg]
    set vmax [tcl::mathfunc::max {*}$vg]
    set vt0 [dict get $fit vt0]
    if {$vt0 < $vmin || $vt0 > $vmax} {
        lappend why "VT0 [G $vt0] V left the swept Vgs range $vmin..$vmax V it started in"
    }
    return [join $why "; "]
}

# FitSeries SERIES TEMP LABEL ?START? ?HOLD? -> fit dict: n ispec_sq vt0
# lambda_ck (the last parameters), failed ("" or the reason), iterations,
# cost, rms_ln, rounds, selection, round0, fitted (indices), rows, id_check,
# ut, w. START and HOLD (names kept at START): the widths' fits.
proc forge::fit::FitSeries {s temp label {start {}} {hold {}}} {
    variable maxrounds
    variable last
    set ut [forgenum::ekv ut $temp]
    set wl [WL $s]
    set rows [dict get $s rows]
    set failed ""
    if {[llength $start] == 0} {
        # round 0: ln ich at every channel-dominated point, equal weights
        set pts {}
        foreach r $rows {
            lassign $r vgs id ich gm
            if {[channel $id $ich $gm]} { lappend pts [list $vgs [dict get $s vds] 0 $ich $wl] }
        }
        if {[llength $pts] < 4} {
            forge::cli::fail FIT INPUT "$label: [llength $pts] channel-dominated points\
                (|id - ich| <= [leak_max] ich, gm > 0); the fit needs at least 4"
        }
        # the profile's start: the fit of ln ich with lambda_ck held at each
        # of lck_profile, from the extension's own start (forgenum::ekvfit)
        set r0 [list $pts {}]
        if {[catch {Params [Ekvfit $r0 {} $temp $label]} start opts]} {
            if {[dict get $opts -errorcode] ne {FORGE FIT NOCONVERGE}} { return -options $opts $start }
            set start {n 1.5 ispec_sq 1e-6 vt0 0.5 lambda_ck 0}
        }
        if {[catch {Params [Profile $r0 $start $temp $label]} start opts]} {
            if {[dict get $opts -errorcode] ne {FORGE FIT NOCONVERGE}} { return -options $opts $start }
            set start $last
        }
    }
    set r0 $start
    set p $start
    set fit [dict merge $start {iterations 0 cost nan rms_ln nan}]
    set hist {}
    set selection none
    set rounds 0
    set sel {}
    while {1} {
        set key [Window $s [dict get $p ispec_sq]]
        set step [selection_step $hist $key]
        switch -- [dict get $step action] {
            fixed { set selection settled; break }
            cycle {
                set key [dict get $step sets]
                set selection "cycle of [dict get $step length] rounds, union fitted"
            }
            fit {
                if {$rounds >= $maxrounds} {
                    set failed "the point selection did not settle within $maxrounds rounds"
                    break
                }
            }
        }
        if {[llength $key] < 4 - [llength $hold]} {
            set failed "[llength $key] point(s) with IC in $forge::fit::points_ic_lo..[forge::spec::limit fit_ic_hi]\
                at Ispec_sq [G [dict get $p ispec_sq]] A; the fit needs [expr {4 - [llength $hold]}]"
            break
        }
        set frows [Rows $s $key $ut]
        set code [catch {
            if {[llength $hold] > 0} {
                Ekvfit $frows $p $temp $label $hold
            } else {
                Profile $frows $p $temp $label
            }
        } f opts]
        if {$code} {
            if {[dict get $opts -errorcode] ne {FORGE FIT NOCONVERGE}} { return -options $opts $f }
            if {[llength $hold] == 0} { set p $last }
            set failed [Noconverge_reason $f [Trend $frows $p $temp $label]]
            set sel $key
            incr rounds
            break
        }
        set fit $f
        set p [Params $f]
        incr rounds
        set sel $key
        if {$selection ne "none"} break
        lappend hist $key
    }
    if {$failed eq ""} { set failed [Bound_reason $p $s $hold] }
    set fit [dict merge $fit $p]
    dict set fit failed $failed
    dict set fit rounds $rounds
    dict set fit selection $selection
    dict set fit round0 $r0
    dict set fit fitted $sel
    dict set fit ut $ut
    dict set fit w [dict get $s meta w_um]
    # per-point errors against the drain-terminal id
    set lo [forge::spec::limit fit_ic_lo]
    set hi [forge::spec::limit fit_ic_hi]
    set out {}
    set errs {}
    set i 0
    foreach r $rows {
        lassign $r vgs id ich gm gmch
        set m [forgenum::ekv id $vgs 0 $wl [dict get $p n] [dict get $p ispec_sq] \
                   [dict get $p vt0] [dict get $p lambda_ck] $ut]
        set ic [expr {$id / ([dict get $p ispec_sq] * $wl)}]
        set err nan
        if {$id > 0} { set err [expr {$m / $id - 1.0}] }
        set in [expr {$id > 0 && $ic >= $lo && $ic <= $hi}]
        lappend out [list [dict get $s meta w_um] $vgs $id $ich $gm $gmch $ic $m $err $in \
                         [channel $id $ich $gm] [expr {$i in $sel}]]
        if {$id > 0} { lappend errs [list $ic $err "w[dict get $s meta w_um]:vgs$vgs"] }
        incr i
    }
    dict set fit rows $out
    dict set fit id_check [id_error_check $errs]
    foreach k {rel gmid_rel initial max_abs_rel converged} { dict unset fit $k }
    return $fit
}

# fit_group TABLES -> dict: model polarity l_um corner temp_c widths
# reference_w ut vds label tables series, the reference width's fit (n
# ispec_sq vt0 lambda_ck failed iterations rounds selection round0 fitted
# rms_ln rows id_check), width (w -> that width's fit, the reference's
# included), plateau (w -> forge::fit::plateau at that width's Ispec_sq).
# TABLES: paths of one model, length, corner and temperature.
proc forge::fit::fit_group {tables} {
    if {[llength $tables] == 0} {
        forge::cli::fail FIT INPUT "fit_group: no tables given"
    }
    set slist {}
    foreach path $tables {
        lappend slist [series [forge::table::read $path]]
    }
    set slist [lmap x [lsort -real -index 0 [lmap s $slist {list [dict get $s meta w_um] $s}]] {lindex $x 1}]
    set m0 [dict get [lindex $slist 0] meta]
    set seen {}
    foreach s $slist {
        foreach k {model l_um corner temp_c} {
            if {[dict get $s meta $k] != [dict get $m0 $k]} {
                forge::cli::fail FIT INPUT "fit_group: table \"[dict get $s path]\" has $k\
                    [dict get $s meta $k], expected [dict get $m0 $k] as in \"[dict get [lindex $slist 0] path]\""
            }
        }
        set w [dict get $s meta w_um]
        if {$w in $seen} {
            forge::cli::fail FIT INPUT "fit_group: two tables of W $w: \"[dict get $s path]\" and another"
        }
        lappend seen $w
    }
    set widths [lmap s $slist {dict get $s meta w_um}]
    set base "[dict get $m0 model] L [dict get $m0 l_um] [dict get $m0 corner] [dict get $m0 temp_c] C"
    set temp [dict get $m0 temp_c]
    set ref [FitSeries [lindex $slist 0] $temp "$base W [lindex $widths 0]"]
    set fit $ref
    foreach k {model polarity l_um corner temp_c} { dict set fit $k [dict get $m0 $k] }
    dict set fit widths $widths
    dict set fit reference_w [lindex $widths 0]
    dict set fit vds [dict get [lindex $slist 0] vds]
    dict set fit tables [lmap s $slist {dict get $s path}]
    dict set fit series $slist
    dict set fit label "$base W [join $widths ,]"
    set wf [dict create [lindex $widths 0] $ref]
    foreach s [lrange $slist 1 end] {
        set w [dict get $s meta w_um]
        if {[dict get $ref failed] ne ""} {
            set f [dict merge [Params $ref] [dict create failed "the reference width's fit failed" \
                rows {} id_check [id_error_check {}] w $w fitted {} rounds 0 selection none]]
        } else {
            set f [FitSeries $s $temp "$base W $w" [Params $ref] {n lambda_ck}]
        }
        dict set wf $w $f
    }
    dict set fit width $wf
    set pl [dict create]
    foreach s $slist {
        set w [dict get $s meta w_um]
        dict set pl $w [plateau $s [dict get $wf $w ispec_sq] [dict get $fit ut]]
    }
    dict set fit plateau $pl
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
# at (the point's tag), count, limit, verdict, reason. POINTS: {ic err ?tag?}
# each; only those with fit_ic_lo <= ic <= fit_ic_hi count. No point in the
# window: FAIL with count 0.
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

# group_id_check FIT -> the id_error_check of a group: the worst over its
# widths' checks (each width at its own Ispec_sq and VT0); a failed fit of
# any width fails it, its reason named.
proc forge::fit::group_id_check {fit} {
    set pts {}
    set why {}
    dict for {w f} [dict get $fit width] {
        foreach r [dict get $f rows] {
            lassign $r ww vgs id ich gm gmch ic m err
            if {$id > 0} { lappend pts [list $ic $err "w$w:vgs$vgs"] }
        }
        if {[dict get $f failed] ne ""} { lappend why "W $w: failed fit: [dict get $f failed]" }
    }
    set c [id_error_check $pts]
    if {[llength $why] > 0} {
        dict set c verdict FAIL
        dict set c reason [join [concat [list [dict get $c reason]] $why] "; "]
        dict set c reason [string trimleft [dict get $c reason] "; "]
    }
    return $c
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

# weak_check PLATEAU N -> dict measured (n Gm UT/ID - 1 at the plateau, or
# none), gmut, n_plateau, n, vgs_lo, vgs_hi, ic_hi, limit, verdict, reason.
# PLATEAU: forge::fit::plateau's dict; none found: FAIL with its reason.
proc forge::fit::weak_check {pl n} {
    set lim [forge::spec::limit weak_gmid_rel]
    set r [dict create n $n limit $lim]
    foreach k {gmut vgs_lo vgs_hi ic_hi ic_holds} { dict set r $k [dict get $pl $k] }
    dict set r n_plateau [dict get $pl n]
    if {![dict get $pl found]} {
        return [dict merge $r [dict create measured none verdict FAIL reason [dict get $pl reason]]]
    }
    set d [expr {$n * [dict get $pl gmut] - 1.0}]
    return [dict merge $r [dict create measured $d verdict [Verdict [expr {abs($d) <= $lim}]] reason ""]]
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

# lambda_c_check LAMBDA_C LAMBDA_CK -> dict k2 (lambda_c / lambda_ck, or
# none), verdict, reason. eq. 12c requires k2 >= 1 (eq. 16: lambda_ck =
# lambda_c / k2); a lambda_ck of 0 or none cannot give k2: FAIL.
proc forge::fit::lambda_c_check {lc lck} {
    if {![string is double -strict $lck] || !($lck > 0)} {
        return [dict create k2 none verdict FAIL reason "no fitted lambda_ck > 0 to divide by ([G $lck])"]
    }
    set k2 [expr {$lc / $lck}]
    set r [dict create k2 $k2 verdict [Verdict [expr {$k2 >= 1.0}]]]
    if {$k2 < 1.0} {
        dict set r reason "k2 = lambda_c / lambda_ck = [G $k2] < 1, against eq. 12c (k2 >= 1): the fitted\
            lambda_ck holds more than velocity saturation"
    } else {
        dict set r reason ""
    }
    return $r
}

# class_check FITS -> list of {model corner temp dict}: the Id error check
# over every width of every fit of that model (device class); a failed fit
# in the class fails it, named.
proc forge::fit::class_check {fits} {
    set by [dict create]
    set bad [dict create]
    foreach f $fits {
        set key [list [dict get $f model] [dict get $f corner] [dict get $f temp_c]]
        if {![dict exists $by $key]} { dict set by $key {} }
        dict for {w wf} [dict get $f width] {
            foreach r [dict get $wf rows] {
                lassign $r ww vgs id ich gm gmch ic m err
                if {$id > 0} {
                    dict lappend by $key [list $ic $err "l[Um [dict get $f l_um]]:w$w:vgs$vgs"]
                }
            }
            if {[dict get $wf failed] ne ""} { dict lappend bad $key "L [Um [dict get $f l_um]] W $w" }
        }
    }
    set out {}
    dict for {key pts} $by {
        set c [id_error_check $pts]
        if {[dict exists $bad $key]} {
            dict set c verdict FAIL
            dict set c reason [string trimleft "[dict get $c reason]; failed fits: [join [dict get $bad $key] {, }]" "; "]
        }
        lappend out [concat $key [list $c]]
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

# Text V -> V with tabs and newlines made spaces (one header line a value)
proc forge::fit::Text {v} { return [string map {\t " " \n " "} $v] }

# write_params PATH FIT -> PATH. FIT: fit_group's dict, with lambda_c,
# lambda_c_inputs and k2 set by run (else "not measured").
proc forge::fit::write_params {path fit} {
    variable points_ic_lo
    set lo [forge::spec::limit fit_ic_lo]
    set hi [forge::spec::limit fit_ic_hi]
    set c [group_id_check $fit]
    set ref [dict get $fit reference_w]
    set pl [dict get $fit plateau $ref]
    set t "# forge-inversion fit parameters 2\n"
    foreach k {lambda_c lambda_c_inputs k2} {
        if {![dict exists $fit $k]} { dict set fit $k "not measured" }
    }
    foreach {k v} [list model [dict get $fit model] polarity [dict get $fit polarity] \
                       l_um [dict get $fit l_um] widths [join [dict get $fit widths] " "] \
                       reference_w $ref corner [dict get $fit corner] temp_c [dict get $fit temp_c] \
                       ut_v [format %.12g [dict get $fit ut]] sign n-type fit_vds_v [G [dict get $fit vds]] \
                       fit_vsb_v 0 ic_window "$lo $hi" points_ic "$points_ic_lo $hi" \
                       n [G [dict get $fit n]] ispec_sq_a [G [dict get $fit ispec_sq]] \
                       vt0_v [G [dict get $fit vt0]] lambda_ck [G [dict get $fit lambda_ck]] \
                       n_plateau [G [dict get $pl n]] plateau_holds_to_ic [G [dict get $pl ic_holds]] \
                       lambda_c [G [dict get $fit lambda_c]] lambda_c_inputs [dict get $fit lambda_c_inputs] \
                       k2 [G [dict get $fit k2]] \
                       failed [expr {[dict get $fit failed] eq "" ? "no" : [dict get $fit failed]}] \
                       iterations [dict get $fit iterations] \
                       points [llength [dict get $fit rows]] fitted_points [llength [dict get $fit fitted]] \
                       selection_rounds [dict get $fit rounds] selection [dict get $fit selection] \
                       window_points [dict get $c count] rms_ln [G [dict get $fit rms_ln]] \
                       worst_id_err [G [dict get $c measured]] worst_at [dict get $c at] \
                       tables [join [lmap p [dict get $fit tables] {file tail $p}] " "]] {
        append t "$k [Text $v]\n"
    }
    dict for {w wf} [dict get $fit width] {
        set wc [dict get $wf id_check]
        set wpl [dict get $fit plateau $w]
        foreach {k v} [list n [G [dict get $wf n]] ispec_sq_a [G [dict get $wf ispec_sq]] \
                           vt0_v [G [dict get $wf vt0]] lambda_ck [G [dict get $wf lambda_ck]] \
                           worst_id_err [G [dict get $wc measured]] n_plateau [G [dict get $wpl n]] \
                           plateau_holds_to_ic [G [dict get $wpl ic_holds]] \
                           failed [expr {[dict get $wf failed] eq "" ? "no" : [dict get $wf failed]}]] {
            append t "width $w $k [Text $v]\n"
        }
    }
    append t "columns w_um vgs_v id_a ich_a gm_s gmch_s ic model_a rel_err window channel fitted\ndata\n"
    dict for {w wf} [dict get $fit width] {
        foreach r [dict get $wf rows] {
            append t [join [lmap v $r {G $v}] " "] \n
        }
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
    if {[lindex $lines 0] ne "# forge-inversion fit parameters 2"} {
        forge::cli::fail FIT FORMAT "fit file \"$path\": line 1 is not \"# forge-inversion fit parameters 2\""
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
            if {[regexp {^width (\S+) (\S+) (.*)$} $line -> w k v]} {
                dict set d width $w $k $v
            } elseif {[regexp {^columns } $line]} {
            } elseif {[regexp {^(\S+) (.*)$} $line -> k v]} {
                dict set d $k $v
            } else {
                forge::cli::fail FIT FORMAT "fit file \"$path\" line $ln: cannot read \"$line\""
            }
        } elseif {$state eq "data"} {
            if {$line eq "end"} { set ended 1; set state done; continue }
            if {[llength $line] != 12} {
                forge::cli::fail FIT FORMAT "fit file \"$path\" line $ln: [llength $line] fields, expected 12"
            }
            dict lappend d rows $line
        } else {
            forge::cli::fail FIT FORMAT "fit file \"$path\" line $ln: text after \"end\""
        }
    }
    if {!$ended} {
        forge::cli::fail FIT FORMAT "fit file \"$path\" ends before its \"end\" line"
    }
    foreach k {model l_um corner temp_c n ispec_sq_a vt0_v lambda_ck ut_v failed} {
        if {![dict exists $d $k]} {
            forge::cli::fail FIT FORMAT "fit file \"$path\" has no \"$k\" line"
        }
    }
    return $d
}

# Write_tsv PATH HEADER ROWS -> PATH (tab-separated, written whole)
proc forge::fit::Write_tsv {path header rows} {
    set t [join $header \t]\n
    foreach r $rows { append t [join [lmap v $r {G $v}] \t] \n }
    return [forge::cli::write_file $path $t]
}

# --- the run over a set of tables --------------------------------------------

# Group table paths by (model, l, corner, temp): dict key -> paths (widths
# ascending).
proc forge::fit::Groups {tables} {
    set g [dict create]
    foreach p $tables {
        set m [forge::table::header $p]
        dict lappend g [list [dict get $m model] [Um [dict get $m l_um]] [dict get $m corner] \
                            [dict get $m temp_c]] [list [dict get $m w_um] $p]
    }
    set out [dict create]
    dict for {k v} $g {
        dict set out $k [lmap x [lsort -real -index 0 $v] {lindex $x 1}]
    }
    return $out
}

# Devparam DEVPARAM MODEL W L -> forge::devparam's dict of that device, ""
# when DEVPARAM has none
proc forge::fit::Devparam {devparam model w l} {
    dict for {k v} $devparam {
        lassign $k m dw dl
        if {$m eq $model && abs($dw - $w) < 1e-6 && abs($dl - $l) < 1e-6} { return $v }
    }
    return ""
}

# Lambda_c FIT DEVPARAM -> FIT with lambda_c, lambda_c_inputs, k2,
# lambda_c_check and kit_check set from forge::devparam's values (DEVPARAM:
# {model w l} -> dict; empty: none set, "not measured"). lambda_c is the
# reference width's; a lambda_c whose independent check (the bin altered to
# the computed u0 and vsat) disagrees fails its row. kit_check: "" or what
# BSIM4's parameter check says of a width's bin that it refuses.
proc forge::fit::Lambda_c {fit devparam} {
    if {[dict size $devparam] == 0} { return $fit }
    set model [dict get $fit model]
    set l [dict get $fit l_um]
    set found [Devparam $devparam $model [dict get $fit reference_w] $l]
    if {$found eq ""} {
        forge::cli::fail FIT INPUT "no ngspice values (forge::devparam) for $model [dict get $fit reference_w] $l"
    }
    set lc [dict get $found lambda_c]
    dict set fit lambda_c $lc
    dict set fit lambda_c_inputs [format "u0 %s m2/Vs, vsat %s m/s, Leff %s m (bin %s, %s %s C), UT %s V" \
        [G [dict get $found u0_t]] [G [dict get $found vsat_t]] [G [dict get $found leff]] \
        [dict get $found bin] [dict get $fit corner] [dict get $fit temp_c] [G [dict get $fit ut]]]
    set c [lambda_c_check $lc [expr {[dict get $fit failed] eq "" ? [dict get $fit lambda_ck] : "none"}]]
    if {[dict get $fit failed] ne ""} {
        dict set c reason "the fit failed: [dict get $fit failed]"
    }
    if {[dict exists $found check verdict] && [dict get $found check verdict] ne "agrees"} {
        dict set c verdict FAIL
        dict set c reason [string trimleft "[dict get $c reason]; the independent check of u0 and vsat\
            (the bin altered to them) disagrees: drain current off by [G [dict get $found check flat_err]]" "; "]
    }
    dict set fit k2 [dict get $c k2]
    dict set fit lambda_c_check $c
    set kit {}
    foreach w [dict get $fit widths] {
        set d [Devparam $devparam $model $w $l]
        if {$d eq "" || ![dict exists $d modcheck verdict]} continue
        if {[dict get $d modcheck verdict] eq "refused"} {
            lappend kit "W $w: BSIM4's parameter check refuses bin [dict get $d bin]\
                ([join [dict get $d modcheck messages] {; }]); the kit's .spiceinit (ng_nomodcheck) runs it anyway"
        }
    }
    dict set fit kit_check [join $kit "; "]
    return $fit
}

# run TABLES OUTDIR ?DEVPARAM? -> dict fits (list), lines (text lines),
# checks (rows {name measured limit verdict detail}), files. DEVPARAM:
# forge::devparam::measure's dict for the lambda_c rows (none without it).
proc forge::fit::run {tables outdir {devparam {}}} {
    file mkdir $outdir
    set lines {}
    set checks {}
    set fits {}
    set files {}
    set wrows {}
    set krows {}
    set weak_lim [forge::spec::limit weak_gmid_rel]
    set gfail [dict create]
    set groups [Groups $tables]
    set gi 0
    dict for {key paths} $groups {
        lassign $key model l corner temp
        set head "$model $l $corner $temp"
        incr gi
        set t0 [clock milliseconds]
        if {[catch {fit_group $paths} fit opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "FORGE"} { return -options $opts $fit }
            # a group that cannot be fitted at all: every row of it fails
            lappend lines "$head fit FAIL ($fit)"
            set names [list fit_id [forge::spec::limit fit_id_rel] weak_gmid $weak_lim]
            if {[llength $paths] >= 2} { lappend names ispec_sq [forge::spec::limit ispec_sq_spread] }
            if {[dict size $devparam] > 0} { lappend names lambda_c 1 }
            foreach {n lim} $names { lappend checks [list "$n:$model:l$l:$corner:$temp" none $lim FAIL $fit] }
            dict lappend gfail [list $model $corner $temp] "L $l: $fit"
            forge::progress::item fit $gi [dict size $groups] "$model L $l um, $corner $temp C,\
                [llength $paths] table(s): failed" [expr {([clock milliseconds] - $t0) / 1000.0}]
            continue
        }
        set fit [Lambda_c $fit $devparam]
        lappend fits $fit
        set c [group_id_check $fit]
        set ref [dict get $fit reference_w]
        set pref [dict get $fit plateau $ref]
        lappend lines [format "%s n=%s ispec_sq=%s vt0=%s lambda_ck=%s n_plateau=%s lambda_c=%s k2=%s worst_id_err=%s %s" \
                           $head [G [dict get $fit n]] [G [dict get $fit ispec_sq]] \
                           [G [dict get $fit vt0]] [G [dict get $fit lambda_ck]] [G [dict get $pref n]] \
                           [expr {[dict exists $fit lambda_c] ? [G [dict get $fit lambda_c]] : "not_measured"}] \
                           [expr {[dict exists $fit k2] ? [G [dict get $fit k2]] : "not_measured"}] \
                           [G [dict get $c measured]] [dict get $c verdict]]
        if {[dict get $fit failed] ne ""} {
            lappend lines "failed $head W $ref: [dict get $fit failed]"
        }
        set kit ""
        if {[dict exists $fit kit_check] && [dict get $fit kit_check] ne ""} {
            set kit "; the kit's model: [dict get $fit kit_check]"
            lappend lines "modcheck $head [dict get $fit kit_check]"
        }
        lappend lines [format "fitset %s W %s points=%d rounds=%d selection=%s iterations=%s" $head $ref \
                           [llength [dict get $fit fitted]] [dict get $fit rounds] \
                           [string map {" " _} [dict get $fit selection]] [dict get $fit iterations]]
        lappend checks [list "fit_id:$model:l$l:$corner:$temp" [G [dict get $c measured]] \
                            [dict get $c limit] [dict get $c verdict] \
                            [string trimright "worst at [dict get $c at] over [dict get $c count] points with IC in window, each width at its own Ispec_sq and VT0; [dict get $c reason]" "; "]$kit]
        # every width's own Ispec_sq and VT0
        set items {}
        dict for {w wf} [dict get $fit width] {
            set wc [dict get $wf id_check]
            lappend items [list w$w [dict get $wf ispec_sq]]
            if {$w ne $ref} {
                lappend lines [format "width %s W %s ispec_sq=%s vt0=%s worst_id_err=%s %s%s" $head $w \
                                   [G [dict get $wf ispec_sq]] [G [dict get $wf vt0]] [G [dict get $wc measured]] \
                                   [dict get $wc verdict] \
                                   [expr {[dict get $wf failed] eq "" ? "" : " (failed: [dict get $wf failed])"}]]
            }
        }
        if {[llength $items] >= 2} {
            set ic [ispec_check $items]
            set bad [lmap {w wf} [dict get $fit width] {
                expr {[dict get $wf failed] eq "" ? [continue] : "W $w: [dict get $wf failed]"}}]
            if {[llength $bad] > 0} {
                dict set ic verdict FAIL
                dict set ic reason "failed fits: [join $bad {; }]"
            }
            dict for {w wf} [dict get $fit width] {
                set dev [expr {[string is double -strict [dict get $ic median]] ? [dict get $wf ispec_sq] / [dict get $ic median] - 1.0 : "none"}]
                lappend wrows [list $model $l $w $corner $temp [dict get $wf ispec_sq] [dict get $ic median] \
                                   $dev [dict get $wf vt0] [dict get $wf id_check measured] \
                                   [Verdict [expr {[string is double -strict $dev] && abs($dev) <= [dict get $ic limit] && [dict get $wf failed] eq ""}]]]
            }
            set devs [join [lmap {k v} [dict get $ic devs] {format %s:%s $k [G $v]}] " "]
            lappend lines [format "ispec_sq %s median=%s worst_dev=%s at=%s %s %s" $head \
                               [G [dict get $ic median]] [G [dict get $ic measured]] \
                               [dict get $ic at] $devs [dict get $ic verdict]]
            lappend checks [list "ispec_sq:$model:l$l:$corner:$temp" [G [dict get $ic measured]] \
                                [dict get $ic limit] [dict get $ic verdict] \
                                [string trimright "widths $devs median [G [dict get $ic median]] A; [dict get $ic reason]" "; "]]
        } else {
            lappend lines "ispec_sq $head one width ([join [dict get $fit widths]]): not checked"
        }
        # weak inversion: every width's plateau against the length's n
        set wcs {}
        dict for {w pl} [dict get $fit plateau] {
            set wc [weak_check $pl [dict get $fit n]]
            dict set wc w $w
            lappend wcs $wc
            lappend krows [list $model $l $w $corner $temp [dict get $fit n] [dict get $wc n_plateau] \
                               [dict get $wc gmut] [dict get $wc measured] [dict get $wc vgs_lo] \
                               [dict get $wc vgs_hi] [dict get $wc ic_hi] [dict get $wc verdict] [dict get $wc ic_holds]]
        }
        set worst [worst_weak $wcs]
        lappend lines [format "weak_gmid %s w=%s n_fit=%s n_plateau=%s gmut_plateau=%s vgs=%s..%s ic_hi=%s holds_to_ic=%s rel=%s %s" \
                           $head [dict get $worst w] [G [dict get $fit n]] [G [dict get $worst n_plateau]] \
                           [G [dict get $worst gmut]] [dict get $worst vgs_lo] [dict get $worst vgs_hi] \
                           [G [dict get $worst ic_hi]] [G [dict get $worst ic_holds]] [G [dict get $worst measured]] \
                           [dict get $worst verdict]]
        if {[dict get $worst measured] eq "none"} {
            set detail "W [dict get $worst w]: [dict get $worst reason]"
        } else {
            set detail "W [dict get $worst w]: Gm UT/ID of the channel current [G [dict get $worst gmut]] at its plateau (Vgs [dict get $worst vgs_lo]..[dict get $worst vgs_hi] V, IC up to [G [dict get $worst ic_hi]]; within [forge::spec::limit weak_gmid_rel] of it up to IC [G [dict get $worst ic_holds]]), n_plateau [G [dict get $worst n_plateau]], against 1/n of the fitted n [G [dict get $fit n]]"
        }
        lappend checks [list "weak_gmid:$model:l$l:$corner:$temp" [G [dict get $worst measured]] \
                            $weak_lim [dict get $worst verdict] $detail$kit]
        if {[dict exists $fit lambda_c_check]} {
            set lc [dict get $fit lambda_c_check]
            lappend lines [format "lambda_c %s W %s lambda_c=%s lambda_ck=%s k2=%s %s (%s)" $head $ref \
                               [G [dict get $fit lambda_c]] [G [dict get $fit lambda_ck]] [G [dict get $lc k2]] \
                               [dict get $lc verdict] [dict get $fit lambda_c_inputs]]
            lappend checks [list "lambda_c:$model:l$l:$corner:$temp" [G [dict get $lc k2]] 1 \
                                [dict get $lc verdict] \
                                [string trimright "k2 = lambda_c / lambda_ck (eqs. 5, 16; eq. 12c requires k2 >= 1): lambda_c [G [dict get $fit lambda_c]] at W $ref from [dict get $fit lambda_c_inputs], lambda_ck [G [dict get $fit lambda_ck]] fitted; [dict get $lc reason]" "; "]]
        }
        lappend files [write_params [param_file $outdir $fit] $fit]
        forge::progress::item fit $gi [dict size $groups] "$model L $l um, $corner $temp C,\
            [llength $paths] table(s)[expr {[dict get $fit failed] eq "" ? "" : ": failed"}]" \
            [expr {([clock milliseconds] - $t0) / 1000.0}]
    }
    set classes [class_check $fits]
    dict for {key why} $gfail {
        if {[lsearch -exact [lmap cc $classes {lrange $cc 0 2}] $key] < 0} {
            lappend classes [concat $key [list [id_error_check {}]]]
        }
    }
    foreach cc $classes {
        lassign $cc model corner temp c
        if {[dict exists $gfail [list $model $corner $temp]]} {
            dict set c verdict FAIL
            dict set c reason [string trimleft "[dict get $c reason]; groups that could not be fitted:\
                [join [dict get $gfail [list $model $corner $temp]] {; }]" "; "]
        }
        lappend lines [format "class %s %s %s worst_id_err=%s at=%s %s" $model $corner $temp \
                           [G [dict get $c measured]] [dict get $c at] [dict get $c verdict]]
        lappend checks [list "fit_class:$model:$corner:$temp" [G [dict get $c measured]] \
                            [dict get $c limit] [dict get $c verdict] \
                            [string trimright "worst at [dict get $c at] over [dict get $c count] points; [dict get $c reason]" "; "]]
    }
    # per-point Id errors inside the check window, for the histogram
    set erows {}
    foreach fit $fits {
        dict for {w wf} [dict get $fit width] {
            foreach r [dict get $wf rows] {
                lassign $r ww vgs id ich gm gmch ic m err in
                if {!$in} continue
                lappend erows [list [dict get $fit model] [Um [dict get $fit l_um]] $w [dict get $fit corner] \
                                   [dict get $fit temp_c] $vgs $ic $id $m $err]
            }
        }
    }
    set etsv [Write_tsv [file join $outdir fit_errors.tsv] \
                  {model l_um w_um corner temp_c vgs_v ic id_a model_a rel_err} $erows]
    set wtsv [Write_tsv [file join $outdir fit_widths.tsv] \
                  {model l_um w_um corner temp_c ispec_sq_a median_a dev vt0_v worst_id_err verdict} $wrows]
    set ktsv [Write_tsv [file join $outdir fit_weak.tsv] \
                  {model l_um w_um corner temp_c n_fit n_plateau gmut_plateau rel vgs_lo vgs_hi ic_hi verdict ic_holds} $krows]
    lappend files $etsv $wtsv $ktsv
    if {[llength $fits] > 0} {
        set corners [join [lsort -unique [lmap f $fits {dict get $f corner}]] ,]
        set temps [join [lsort -unique [lmap f $fits {dict get $f temp_c}]] ,]
        set lo [forge::spec::limit fit_ic_lo]
        set hi [forge::spec::limit fit_ic_hi]
        lappend files [Plot fit_errors.py $etsv [file join $outdir fit_errors.png] \
                           --corner $corners --temp=$temps \
                           --limit fit_id_rel=[forge::spec::limit fit_id_rel] --limit fit_ic_lo=$lo --limit fit_ic_hi=$hi]
        lappend files [Plot fit_hist.py $wtsv $ktsv [file join $outdir fit_hist.png] \
                           --corner $corners --temp=$temps \
                           --limit ispec_sq_spread=[forge::spec::limit ispec_sq_spread] \
                           --limit weak_gmid_rel=$weak_lim]
    }
    set tsv [file join $outdir fit_checks.tsv]
    set t "name\tmeasured\tlimit\tverdict\tdetail\n"
    foreach c $checks { append t [join [lmap x $c {Text $x}] \t] \n }
    lappend files [forge::cli::write_file $tsv $t]
    return [dict create fits $fits lines $lines checks $checks files $files]
}

# Plot SCRIPT ARGS... -> the PNG (the first argument ending in .png).
# python3 and matplotlib only draw; a plot that fails is an error.
proc forge::fit::Plot {script args} {
    variable plotdir
    package require forge::kit
    set path [file join $plotdir $script]
    if {[catch {exec [forge::kit::python] $path {*}$args 2>@1} msg]} {
        forge::cli::fail PLOT FAILED "$script [lindex $args 0] failed: $msg"
    }
    set png [lsearch -inline -glob $args *.png]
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
    return [Unique $out]
}

# Unique DEVS -> the {model w l} of DEVS once each (to 1 nm), first seen first
proc forge::fit::Unique {devs} {
    set uniq {}
    set seen [dict create]
    foreach d $devs {
        lassign $d model w l
        set k [list $model [format %.3f $w] [format %.3f $l]]
        if {[dict exists $seen $k]} continue
        dict set seen $k 1
        lappend uniq $d
    }
    return $uniq
}

# cells_devices CELLS -> the fit's device set of several cells: each cell's
# default_devices, once each (first seen first)
proc forge::fit::cells_devices {cells} {
    return [Unique [concat {*}[lmap c $cells {default_devices $c}]]]
}

# Tables CMD CELLS TABDIR OUT CORNER TEMP -> {tables from devices}: the
# tables of the device set of CELLS (cells_devices) at CORNER and TEMP
# (default tt, 25 C). With -tables DIR each must be in DIR (one missing is
# an error naming it; other tables there are not fitted); without it they
# come from OUT/tables, swept there when missing or older than the deck
# (forge::table::sweep, cached by deck hash).
proc forge::fit::Tables {cmd cells tabdir out corner temp} {
    package require forge::kit
    if {$corner eq ""} { set corner tt }
    if {$temp eq ""} { set temp 25 }
    set corner [forge::kit::check_section $corner]
    set temp [forge::kit::check_temp $temp]
    set devs [cells_devices $cells]
    if {$tabdir eq ""} {
        set from [file join $out tables]
        return [list [forge::table::sweep $devs $corner $temp $out] $from $devs]
    }
    if {![file isdirectory $tabdir]} {
        forge::cli::fail INPUT MISSING "$cmd: -tables \"$tabdir\" is not a directory"
    }
    # the folder's tables by (model, w, l) at this corner and temperature
    set have [dict create]
    foreach p [glob -nocomplain -directory $tabdir *.tbl] {
        set m [forge::table::header $p]
        if {[dict get $m corner] ne $corner || [dict get $m temp_c] != $temp} continue
        dict set have [list [dict get $m model] [format %.3f [dict get $m w_um]] [format %.3f [dict get $m l_um]]] $p
    }
    set tables {}
    set missing {}
    foreach d $devs {
        lassign $d model w l
        set k [list $model [format %.3f $w] [format %.3f $l]]
        if {[dict exists $have $k]} {
            lappend tables [dict get $have $k]
        } else {
            lappend missing "$model W $w L $l"
        }
    }
    if {[llength $missing] > 0} {
        forge::cli::fail INPUT MISSING "$cmd: -tables \"$tabdir\" has no table at $corner $temp C of\
            [llength $missing] device(s) of [join $cells ,]: [join $missing {, }]; expected one a device\
            (forge-inversion tables, or fit without -tables)"
    }
    return [list $tables $tabdir $devs]
}

# What CMD CELLS FROM TABLES CORNER TEMP -> the first line of fit's and
# gmid's output: what they fit
proc forge::fit::What {cmd cells from tables corner temp} {
    return "$cmd: [llength $tables] table(s) of [join $cells ,] (their devices and the fits' lengths)\
        at $corner $temp C, from $from"
}

proc forge::fit::cmd_fit {argv} {
    set o [forge::cli::parse fit $argv {{-out required_path} {-tables path ""} {-cells value dfxtp_1}
        {-corner value ""} {-temp value ""}}]
    set out [forge::cli::check_out fit -out [dict get $o out]]
    package require forge::netlist
    set cells [forge::netlist::cells fit [dict get $o cells]]
    lassign [Tables fit $cells [dict get $o tables] $out [dict get $o corner] [dict get $o temp]] tables from devs
    set m [forge::table::header [lindex $tables 0]]
    package require forge::devparam
    set dp [forge::devparam::measure $devs [dict get $m corner] [dict get $m temp_c] $out]
    set r [run $tables [file join $out fit] $dp]
    return [join [linsert [dict get $r lines] 0 \
        [What fit $cells $from $tables [dict get $m corner] [dict get $m temp_c]]] \n]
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
    # at lambda_ck from (ICopt, wopt): idb at the printed ICopt against the
    # minimum, and the IC range where idb stays within 1% of the minimum
    set o [dict get $r opt_w]
    dict set r idb_at_icopt_w [forgenum::ekv cs_idb $ic $om $ell $l_w]
    dict set r flat_w [Flat $om $ell $l_w [dict get $o icopt] [dict get $o idbopt] 0.01]
    return $r
}

# Flat OMEGA ELL LCK ICMIN IDBMIN REL -> {lo hi}: the IC on each side of the
# minimum of idb (eq. 24) where idb = (1 + REL) IDBMIN: stepped out from
# ICMIN by 2% until idb passes it (below the IC where gms reaches Omega ell
# there is no idb: passed), then bisection in ln IC
proc forge::fit::Flat {om ell l icmin idbmin rel} {
    set target [expr {(1.0 + $rel) * $idbmin}]
    set out {}
    foreach f {0.98 1.02} {
        set a $icmin
        for {set i 0} {$i < 1000} {incr i} {
            set b [expr {$a * $f}]
            if {[Above $b $om $ell $l $target]} break
            set a $b
        }
        for {set i 0} {$i < 100} {incr i} {
            set m [expr {sqrt($a * $b)}]
            if {[Above $m $om $ell $l $target]} { set b $m } else { set a $m }
        }
        lappend out [expr {sqrt($a * $b)}]
    }
    return $out
}

# Above IC OMEGA ELL LCK TARGET -> 1 if idb at IC exceeds TARGET or is not
# defined there (gms <= Omega ell)
proc forge::fit::Above {ic om ell l target} {
    if {[catch {forgenum::ekv cs_idb $ic $om $ell $l} v]} { return 1 }
    return [expr {$v > $target}]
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
    set o [dict get $r opt_w]
    lassign [dict get $r flat_w] flo fhi
    lappend out [format "which printed figures agree with one lambda_ck: at lambda_ck %.4f (from ICopt %s and wopt %s) the minimum of idb is %.4f, the printed idbopt %s to its rounding, but at IC %.3f, not the printed ICopt %s; idb stays within 1%% of its minimum for IC %.2f..%.2f and is %.4f (%+.2f%%) at IC %s" \
                     [dict get $r lck_from_w] [dict get $r icopt] [dict get $r wopt] [dict get $o idbopt] \
                     [dict get $r idbopt] [dict get $o icopt] [dict get $r icopt] $flo $fhi \
                     [dict get $r idb_at_icopt_w] [expr {100.0 * ([dict get $r idb_at_icopt_w] / [dict get $o idbopt] - 1.0)}] \
                     [dict get $r icopt]]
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

# Rows for the unmet list: {id measured reason}, from a fit run's checks
# (the lambda_c rows among them).
proc forge::fit::unmet {result} {
    set out {}
    foreach c [dict get $result checks] {
        lassign $c name measured limit verdict detail
        if {$verdict ne "PASS"} { lappend out [list $name $measured "limit $limit: $detail"] }
    }
    return $out
}

forge::cli::register fit "fit -out DIR ?-cells LIST? ?-tables DIR? ?-corner SECTION? ?-temp C?" \
    "Fits n, Ispec_sq, VT0 and lambda_ck of the charge-based model (the seed\
     \"Design methodology for ultra low-power analog circuits using next\
     generation BSIM6 MOSFET compact model\", eqs. 1, 15, 19) to each device\
     model and length of the cells (default dfxtp_1: their devices, the\
     fits' other lengths at each model's smallest width and the extra widths\
     at L 0.15), at Vsb = 0 and |Vds| = the supply, on ln Id and ln(Gm UT/ID)\
     at the points with IC from 0.01 to fit_ic_hi: the smallest width with\
     all four free, every other width with n and lambda_ck held. A fit that\
     does not converge, stops at a bound of the fitter or whose VT0 leaves\
     the swept Vgs range is a failed fit with its reason. Tables: those of\
     the device set at -corner and -temp (default tt, 25 C) in -tables DIR\
     (a device without one is an error), else in DIR/tables, swept there\
     when missing. lambda_c (eq. 5) from the u0, vsat and Leff that ngspice\
     reports for each reference width's bin (forge::devparam). The first\
     line says what is fitted; then per length: the fit line (<model> <L um>\
     <corner> <temp> n= ispec_sq= vt0= lambda_ck= n_plateau= lambda_c= k2=\
     worst_id_err= <verdict>), a failed line where it failed, the fitted\
     set, each other width, the Ispec_sq spread, the weak-inversion plateau\
     against 1/n and lambda_c against lambda_ck; then the per-class lines.\
     Writes DIR/fit/*.fit, fit_checks.tsv, fit_errors.tsv, fit_widths.tsv,\
     fit_weak.tsv, fit_errors.png and fit_hist.png." \
    forge::fit::cmd_fit

forge::cli::register paper "paper" \
    "Recomputes the seed's common-source example (section 3, eqs. 18, 23, 24;\
     the specification, section 6) from its printed figures: lambda_ck from\
     (ICopt, wopt) and from (ICopt, idbopt), the minimum of idb at each, how\
     flat idb is around it, and which printed figures agree with one lambda_ck." \
    forge::fit::cmd_paper

package provide forge::fit 0.2

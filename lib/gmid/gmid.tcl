# forge::gmid -- gm/ID against the inversion coefficient IC = ID / Ispec per
# device (the specification, section 3.3), with the boundaries weak |
# moderate | strong at IC ic_weak_moderate (0.1) and ic_moderate_strong (10)
# of the seed "Design methodology for ultra low-power analog circuits using
# next generation BSIM6 MOSFET compact model", section 2.2: IC <= 0.1 weak,
# 0.1 < IC <= 10 moderate, 10 < IC strong.
#
# Data: each table's forward-saturation series (Vsb = 0, |Vds| = the supply,
# the whole Vgs axis; forge::fit::series), in n-type sign. Ispec =
# Ispec_sq W/L with the Ispec_sq of the device's (model, length) fit
# (forge::fit::fit_group over every width of that length). Per point:
#   ic            id / Ispec (drain-terminal id)
#   gm_over_id    gm / id, 1/V: the table's terminal gm and id, what a cell sees
#                 (at the off end it holds the drain leakage; see forge::fit)
#   gm_over_ich   d ln ich / d vgs of the channel current (source terminal),
#                 central difference (one-sided at the axis ends), 1/V
#   fit_gm_over_id  the fit's gm/ID at that IC: gms/id (eq. 19) / (n UT), 1/V
#   region        weak | moderate | strong by ic
#   channel       1 if the point is channel-dominated (forge::fit::channel:
#                 ich > 0, gm > 0, |id - ich| <= leak_max ich), else 0: there
#                 the terminal gm/ID holds the drain or source leakage
# A value that cannot be formed (id <= 0, gm <= 0) is written "nan" and not
# drawn.
#
# Device line: <model> <W> <L> <corner> <temp> ispec= ic=lo..hi weak= moderate=
# strong= (points per region) max_gm_over_id= (the largest terminal gm/ID
# over the channel-dominated points).
#
# Files (DIR/gmid/): gmid.tsv (the points), gmid_model.tsv (the fitted
# curve fit_gm_over_id per model and length, IC 1e-6..1e3, 181 points a curve), gmid.png
# (plot/gmid_plot.py draws them; python3 + matplotlib only draw).

package require forge::cli
package require forge::spec
package require forge::fit

namespace eval forge::gmid {
    variable plotdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] plot]
}

# region IC -> weak | moderate | strong
proc forge::gmid::region {ic} {
    set a [forge::spec::limit ic_weak_moderate]
    set b [forge::spec::limit ic_moderate_strong]
    if {$ic <= $a} { return weak }
    if {$ic <= $b} { return moderate }
    return strong
}

proc forge::gmid::G {v} {
    if {![string is double -strict $v] || [string is alpha $v]} { return $v }
    return [format %.6g $v]
}

# model_gmid FIT IC -> gm/ID (1/V) of the fitted model at IC
proc forge::gmid::model_gmid {fit ic} {
    return [expr {[forgenum::ekv gmsid $ic [dict get $fit lambda_ck]] / \
                      ([dict get $fit n] * [dict get $fit ut])}]
}

# rows FIT -> list of point dicts of every table of the fit group
proc forge::gmid::rows {fit} {
    set isq [dict get $fit ispec_sq]
    set out {}
    foreach s [dict get $fit series] {
        set w [dict get $s meta w_um]
        set wl [expr {double($w) / [dict get $s meta l_um]}]
        set rs [dict get $s rows]
        set n [llength $rs]
        for {set k 0} {$k < $n} {incr k} {
            lassign [lindex $rs $k] vgs id ich gm
            set ka [expr {$k > 0 ? $k - 1 : $k}]
            set kb [expr {$k + 1 < $n ? $k + 1 : $k}]
            lassign [lindex $rs $ka] va - ia
            lassign [lindex $rs $kb] vb - ib
            set gch nan
            if {$ia > 0 && $ib > 0 && $vb > $va} {
                set gch [expr {(log($ib) - log($ia)) / ($vb - $va)}]
            }
            if {$id > 0} {
                set ic [expr {$id / ($isq * $wl)}]
                set reg [region $ic]
                set mod [model_gmid $fit $ic]
                set goi nan
                if {$gm > 0} { set goi [expr {$gm / $id}] }
            } else {
                set ic nan
                set reg none
                set mod nan
                set goi nan
            }
            lappend out [dict create model [dict get $fit model] l_um [forge::fit::Um [dict get $fit l_um]] w_um $w \
                             corner [dict get $fit corner] temp_c [dict get $fit temp_c] \
                             vgs_v $vgs id_a $id ich_a $ich gm_s $gm ic $ic gm_over_id $goi \
                             gm_over_ich $gch fit_gm_over_id $mod region $reg \
                             channel [forge::fit::channel $id $ich $gm]]
        }
    }
    return $out
}

# max_channel_gmid ROWS -> the largest gm_over_id of the rows (point dicts)
# that are channel-dominated; "none" if there is none
proc forge::gmid::max_channel_gmid {rows} {
    set gmax none
    foreach r $rows {
        if {![dict get $r channel]} continue
        set g [dict get $r gm_over_id]
        if {$gmax eq "none" || $g > $gmax} { set gmax $g }
    }
    return $gmax
}

# curve FIT -> list of {ic gm_over_id} of the fitted model, IC 1e-6..1e3
proc forge::gmid::curve {fit} {
    set out {}
    for {set k 0} {$k <= 180} {incr k} {
        set ic [expr {10.0 ** (-6.0 + 9.0 * $k / 180.0)}]
        lappend out [list $ic [model_gmid $fit $ic]]
    }
    return $out
}

proc forge::gmid::WriteTsv {path head rows} {
    set f [open $path.tmp[pid] w]
    puts $f [join $head \t]
    foreach r $rows { puts $f [join $r \t] }
    close $f
    file rename -force $path.tmp[pid] $path
    return $path
}

# run TABLES OUTDIR -> dict lines files fits
proc forge::gmid::run {tables outdir} {
    variable plotdir
    file mkdir $outdir
    set cols {model l_um w_um corner temp_c vgs_v id_a ich_a gm_s ic gm_over_id gm_over_ich fit_gm_over_id region channel}
    set prow {}
    set crow {}
    set lines {}
    set fits {}
    set groups [forge::fit::Groups $tables]
    set gi 0
    dict for {key paths} $groups {
        incr gi
        set t0 [clock milliseconds]
        set fit [forge::fit::fit_group $paths]
        forge::progress::item gmid $gi [dict size $groups] "[lindex $key 0] L [lindex $key 1] um,\
            [lindex $key 2] [lindex $key 3] C, [llength $paths] table(s)" \
            [expr {([clock milliseconds] - $t0) / 1000.0}]
        lappend fits $fit
        foreach c [curve $fit] {
            lappend crow [list [dict get $fit model] [forge::fit::Um [dict get $fit l_um]] \
                              [dict get $fit corner] [dict get $fit temp_c] [G [lindex $c 0]] [G [lindex $c 1]]]
        }
        set byw [dict create]
        foreach r [rows $fit] {
            set row {}
            foreach c $cols {
                if {$c in {l_um w_um channel}} { lappend row [dict get $r $c] } else { lappend row [G [dict get $r $c]] }
            }
            lappend prow $row
            dict lappend byw [dict get $r w_um] $r
        }
        dict for {w rs} $byw {
            set cnt [dict create weak 0 moderate 0 strong 0 none 0]
            set ics {}
            foreach r $rs {
                dict incr cnt [dict get $r region]
                if {[dict get $r ic] ne "nan"} { lappend ics [dict get $r ic] }
            }
            set gmax [max_channel_gmid $rs]
            set ics [lsort -real $ics]
            lappend lines [format "%s %s %s %s %s ispec=%s ic=%s..%s weak=%d moderate=%d strong=%d max_gm_over_id=%s" \
                               [dict get $fit model] $w [forge::fit::Um [dict get $fit l_um]] \
                               [dict get $fit corner] [dict get $fit temp_c] \
                               [G [expr {[dict get $fit ispec_sq] * $w / [dict get $fit l_um]}]] \
                               [G [lindex $ics 0]] [G [lindex $ics end]] [dict get $cnt weak] \
                               [dict get $cnt moderate] [dict get $cnt strong] [G $gmax]]
        }
    }
    set pts [WriteTsv [file join $outdir gmid.tsv] $cols $prow]
    set cur [WriteTsv [file join $outdir gmid_model.tsv] {model l_um corner temp_c ic fit_gm_over_id} $crow]
    set png [file join $outdir gmid.png]
    package require forge::kit
    set script [file join $plotdir gmid_plot.py]
    if {[catch {exec [forge::kit::python] $script $pts $cur $png \
                    --corner [join [lsort -unique [lmap f $fits {dict get $f corner}]] ,] \
                    --temp=[join [lsort -unique [lmap f $fits {dict get $f temp_c}]] ,] \
                    --limit ic_weak_moderate=[forge::spec::limit ic_weak_moderate] \
                    --limit ic_moderate_strong=[forge::spec::limit ic_moderate_strong] 2>@1} msg]} {
        forge::cli::fail PLOT FAILED "gmid_plot.py $pts failed: $msg"
    }
    if {![file exists $png]} { forge::cli::fail PLOT FAILED "gmid_plot.py wrote no \"$png\"" }
    lappend lines "wrote $pts" "wrote $cur" "wrote $png"
    return [dict create lines $lines files [list $pts $cur $png] fits $fits]
}

proc forge::gmid::cmd_gmid {argv} {
    set o [forge::cli::parse gmid $argv {{-out required_path} {-tables path ""}
        {-corner value ""} {-temp value ""}}]
    set out [forge::cli::check_out gmid -out [dict get $o out]]
    lassign [forge::fit::Tables gmid [dict get $o tables] $out [dict get $o corner] [dict get $o temp]] \
        tables from by
    return [join [linsert [dict get [run $tables [file join $out gmid]] lines] 0 \
        [forge::fit::What gmid $from $by]] \n]
}

forge::cli::register gmid "gmid -out DIR ?-tables DIR? ?-corner SECTION -temp C?" \
    "gm/ID against IC = ID / Ispec per device (the specification, section 3.3),\
     Ispec from the charge-based fit of the device's model and length, with the\
     boundaries weak | moderate | strong at IC ic_weak_moderate and\
     ic_moderate_strong. Tables as for fit: -tables DIR, else DIR/tables (with\
     -corner and -temp, only that corner's), else the default sweep into\
     DIR/tables; the first line says what is fitted. Then one line per device (IC range, points per\
     region); writes DIR/gmid/gmid.tsv, gmid_model.tsv and gmid.png." \
    forge::gmid::cmd_gmid

package provide forge::gmid 0.1

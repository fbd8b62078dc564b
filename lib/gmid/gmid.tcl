# forge::gmid -- gm/ID against the inversion coefficient IC = ID / Ispec per
# device (the specification, section 3.3), with the boundaries weak |
# moderate | strong at IC ic_weak_moderate (0.1) and ic_moderate_strong (10)
# of the seed "Design methodology for ultra low-power analog circuits using
# next generation BSIM6 MOSFET compact model", section 2.2: IC <= 0.1 weak,
# 0.1 < IC <= 10 moderate, 10 < IC strong.
#
# Data: each table's forward-saturation series (Vsb = 0, |Vds| = the supply,
# the whole Vgs axis; forge::fit::series), in n-type sign. Ispec =
# Ispec_sq W/L with the Ispec_sq of the width's own fit (forge::fit::fit_group:
# the reference width's, or the width's with n and lambda_ck held). Per point:
#   ic            id / Ispec (drain-terminal id)
#   ic_ch         ich / Ispec (channel current, source terminal)
#   gm_over_id    gm / id, 1/V: the table's terminal gm and id, what a cell sees
#                 (at the off end it holds the drain leakage; see forge::fit)
#   gm_over_ich   gmch / ich of the channel current, 1/V (gmch = d ich / d vgs,
#                 the table's gmis column)
#   fit_gm_over_id  the fit's gm/ID at that IC: gms/id (eq. 19) / (n UT), 1/V
#   region        weak | moderate | strong by ic
#   channel       1 if the point is channel-dominated (forge::fit::channel:
#                 ich > 0, gm > 0, |id - ich| <= leak_max ich), else 0: there
#                 the terminal gm/ID holds the drain or source leakage
#   plateau       1 on the points of the width's weak-inversion plateau
#                 (forge::fit::plateau, the specification, section 4.3)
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

# rows FIT -> list of point dicts of every table of the fit group, each
# width at its own Ispec_sq (forge::fit::fit_group's width fits)
proc forge::gmid::rows {fit} {
    set out {}
    foreach s [dict get $fit series] {
        set w [dict get $s meta w_um]
        set isq [dict get $fit width $w ispec_sq]
        set wl [expr {double($w) / [dict get $s meta l_um]}]
        set pl [dict get $fit plateau $w]
        set pv [lmap p [dict get $pl points] {lindex $p 0}]
        foreach r [dict get $s rows] {
            lassign $r vgs id ich gm gmch
            set gch nan
            set icc nan
            if {$ich > 0} {
                set icc [expr {$ich / ($isq * $wl)}]
                if {$gmch > 0} { set gch [expr {$gmch / $ich}] }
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
            set onp 0
            foreach v $pv { if {abs($v - $vgs) < 1e-9} { set onp 1 } }
            lappend out [dict create model [dict get $fit model] l_um [forge::fit::Um [dict get $fit l_um]] w_um $w \
                             corner [dict get $fit corner] temp_c [dict get $fit temp_c] \
                             vgs_v $vgs id_a $id ich_a $ich gm_s $gm gmch_s $gmch ic $ic ic_ch $icc \
                             gm_over_id $goi gm_over_ich $gch fit_gm_over_id $mod region $reg \
                             channel [forge::fit::channel $id $ich $gm] plateau $onp]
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
    set cols {model l_um w_um corner temp_c vgs_v id_a ich_a gm_s gmch_s ic ic_ch gm_over_id gm_over_ich
        fit_gm_over_id region channel plateau}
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
                if {$c in {l_um w_um channel plateau}} { lappend row [dict get $r $c] } else { lappend row [G [dict get $r $c]] }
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
                               [G [expr {[dict get $fit width $w ispec_sq] * $w / [dict get $fit l_um]}]] \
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
    set o [forge::cli::parse gmid $argv {{-out required_path} {-tables path ""} {-cells value dfxtp_1}
        {-corner value ""} {-temp value ""}}]
    set out [forge::cli::check_out gmid -out [dict get $o out]]
    package require forge::netlist
    set cells [forge::netlist::cells gmid [dict get $o cells]]
    lassign [forge::fit::Tables gmid $cells [dict get $o tables] $out [dict get $o corner] [dict get $o temp]] \
        tables from devs
    set m [forge::table::header [lindex $tables 0]]
    return [join [linsert [dict get [run $tables [file join $out gmid]] lines] 0 \
        [forge::fit::What gmid $cells $from $tables [dict get $m corner] [dict get $m temp_c]]] \n]
}

forge::cli::register gmid "gmid -out DIR ?-cells LIST? ?-tables DIR? ?-corner SECTION? ?-temp C?" \
    "gm/ID against IC = ID / Ispec per device (the specification, section 3.3),\
     Ispec = Ispec_sq W/L of the charge-based fit of the device's model, length\
     and width, with the boundaries weak | moderate | strong at IC\
     ic_weak_moderate and ic_moderate_strong: the drain terminal's gm/ID\
     against IC = id / Ispec, and the channel's (source terminal: gmis and is\
     of the table) against ich / Ispec down to the weak-inversion plateau,\
     whose points are marked. Tables as for fit (the device set of -cells,\
     default dfxtp_1; -tables DIR, else DIR/tables, swept when missing); the\
     first line says what is fitted. Then one line per device (IC range,\
     points per region); writes DIR/gmid/gmid.tsv, gmid_model.tsv and gmid.png." \
    forge::gmid::cmd_gmid

package provide forge::gmid 0.1

# Study of the charge-based fit's choices (lib/fit/fit.tcl, MEASURED): the
# worst Id error over IC fit_ic_lo..fit_ic_hi and the fitted n and lambda_ck
# of other point sets, residuals, starts and width groupings than the fit's,
# on a folder of device tables. It prints numbers only; it judges nothing and
# no test or figure row reads it.
#
#   tclsh tools/fit_study.tcl TABLE_DIR
#
# Lines (one a table, "alone", or a length with two or more widths, "group"):
#   alone <table> lo=<IC> id-only: the fit on ln Id alone over IC lo..fit_ic_hi
#   alone <table> with-gmid: ln Id and gm/ID over IC points_ic_lo..fit_ic_hi
#   alone <table> no-profile: the same, started from the round-0 fit instead
#         of the lambda_ck profile
#   group <model> <L> one-set: one parameter set for every width of the length
# Each: n, lambda_ck, worst (the signed Id error of largest magnitude in the
# judged window, every width at the same parameters) or the error it met.
set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require forge::fit

# Study_fit SLIST TEMP LO GMID PROFILE -> parameters: the fit's selection
# loop over the points of every series in SLIST with IC in LO..fit_ic_hi,
# ln Id rows and (GMID) gm/ID rows, started from the profile (PROFILE) or
# from the round-0 fit
proc Study_fit {slist temp lo gmid profile} {
    set ut [forgenum::ekv ut $temp]
    set pts {}
    foreach s $slist {
        foreach r [dict get $s rows] {
            lassign $r vgs id ich gm
            if {[forge::fit::channel $id $ich $gm]} { lappend pts [list $vgs [dict get $s vds] 0 $ich [forge::fit::WL $s]] }
        }
    }
    set p [forge::fit::Params [forgenum::ekvfit -points $pts -temp $temp]]
    set hist {}
    for {set round 0} {$round < $forge::fit::maxrounds} {incr round} {
        set a {}
        set b {}
        set key {}
        foreach s $slist {
            set save $forge::fit::points_ic_lo
            set forge::fit::points_ic_lo $lo
            set idx [forge::fit::Window $s [dict get $p ispec_sq]]
            set forge::fit::points_ic_lo $save
            lassign [forge::fit::Rows $s $idx $ut] pa pb
            lappend a {*}$pa
            lappend b {*}$pb
            lappend key $idx
        }
        if {$key in $hist} break
        lappend hist $key
        set rows [list $a [expr {$gmid ? $b : {}}]]
        if {$profile} {
            set f [forge::fit::Profile $rows $p $temp study]
        } else {
            set f [forge::fit::Ekvfit $rows $p $temp study]
        }
        set p [forge::fit::Params $f]
    }
    return $p
}

# Worst SLIST P TEMP -> the signed Id error of largest magnitude over the
# judged window of every series at parameters P
proc Worst {slist p temp} {
    set ut [forgenum::ekv ut $temp]
    set pts {}
    foreach s $slist {
        set wl [forge::fit::WL $s]
        foreach r [dict get $s rows] {
            lassign $r vgs id
            if {$id <= 0} continue
            set m [forgenum::ekv id $vgs 0 $wl [dict get $p n] [dict get $p ispec_sq] [dict get $p vt0] \
                       [dict get $p lambda_ck] $ut]
            lappend pts [list [expr {$id / ([dict get $p ispec_sq] * $wl)}] [expr {$m / $id - 1.0}]]
        }
    }
    return [dict get [forge::fit::id_error_check $pts] measured]
}

proc Line {what slist temp lo gmid profile} {
    if {[catch {Study_fit $slist $temp $lo $gmid $profile} p]} {
        puts "$what: [lindex [split $p \n] 0]"
        return
    }
    puts [format "%s: n %.3f lambda_ck %.3g worst %s" $what [dict get $p n] [dict get $p lambda_ck] \
              [forge::fit::G [Worst $slist $p [dict get [lindex $slist 0] meta temp_c]]]]
}

set tables [lsort [glob -directory [lindex $argv 0] *.tbl]]
foreach path $tables {
    set s [forge::fit::series [forge::table::read $path]]
    set temp [dict get $s meta temp_c]
    set name [file rootname [file tail $path]]
    foreach lo {0.001 0.003 0.01 0.03} { Line "alone $name lo=$lo id-only" [list $s] $temp $lo 0 1 }
    Line "alone $name with-gmid" [list $s] $temp $forge::fit::points_ic_lo 1 1
    Line "alone $name no-profile" [list $s] $temp $forge::fit::points_ic_lo 1 0
}
dict for {key paths} [forge::fit::Groups $tables] {
    if {[llength $paths] < 2} continue
    lassign $key model l corner temp
    set slist [lmap p $paths {forge::fit::series [forge::table::read $p]}]
    Line "group $model $l $corner $temp one-set" $slist $temp $forge::fit::points_ic_lo 1 1
}

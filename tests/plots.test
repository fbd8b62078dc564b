# The plots (plot/*.py) say what they show. Each script is run on a small
# input of tests/cases/plots/ (made-up values for drawing, all different; not
# results of a run) at corner ff, -40 C, with the specification's limits from
# forge::spec::limit, as the Tcl callers pass them. The PNG's tEXt chunks
# (Title, Description: written by plot/forgeplot.py from the drawn artists)
# are read back here with binary scan and judged: the title names the corner,
# temperature, netlist, cell or devices and the limits with their values;
# axis labels carry units and W and L are in um; each limit line is drawn at
# its value and labelled with it in the legend; bars of two series never
# share x positions. A script that fails, or a PNG without the metadata,
# fails the test.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require forge::spec
package require forge::kit

set cases [file join $top tests cases plots]
set work [makeDirectory plots]
set cell sky130_fd_sc_hd__dfxtp_1

proc lim {name} { return [forge::spec::limit $name] }
proc limarg {args} { lmap n $args { string cat --limit= $n = [lim $n] } }

# the arguments of each plot, as its Tcl caller gives them; @PNG@ is the output
set plots [dict create \
    table_check [list histogram.py [file join $cases table_check.tsv] @PNG@ \
        --what "Device tables vs direct BSIM4 at bias points not stored" --ours table --reference BSIM4 \
        --corner ff --temp=-40 --devices device --column id_err_over_bound=Id:table_rel:table_abs_id:A \
        --column gm_err_over_bound=gm:table_rel:table_abs_gm:A/V \
        {*}[limarg table_rel table_abs_id table_abs_gm]] \
    fit_errors [list fit_errors.py [file join $cases fit_errors.tsv] @PNG@ --corner ff --temp=-40 \
        {*}[limarg fit_id_rel fit_ic_lo fit_ic_hi]] \
    gmid [list gmid_plot.py [file join $cases gmid.tsv] [file join $cases gmid_model.tsv] @PNG@ \
        --corner ff --temp=-40 {*}[limarg ic_weak_moderate ic_moderate_strong]] \
    replay_compare [list replay_compare.py [file join $cases replay_compare.tsv] @PNG@ \
        --cell $cell --netlist extracted --corner ff --temp=-40 {*}[limarg unseen_rel unseen_abs_s]] \
    kit [list replay_kit_errors.py [file join $cases kit_compare.tsv] @PNG@ --cell $cell \
        --corner ff --temp=-40 --liberty sky130_fd_sc_hd__ff_n40C_1v95.lib \
        {*}[limarg kit_median_plain kit_median_extracted] \
        --median=plain:bsim4=0.3245 --median=plain:tables=0.3312 \
        --median=extracted:bsim4=0.0550 --median=extracted:tables=0.0560] \
    table [list table_plot.py [file join $cases table.tbl] @PNG@]]

# run SCRIPT ARGS -> what the script printed; a failing script is an error
# carrying its message
proc run {script args} {
    exec [forge::kit::python] [file join $::top plot $script] {*}$args 2>@1
}

# png_text PATH -> dict keyword text of the PNG's tEXt chunks; a file that is
# not a PNG, a cut chunk or a missing Title or Description is an error
proc png_text {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path: not a PNG (the signature differs)"
    }
    set out [dict create]
    set pos 8
    set n [string length $data]
    while {1} {
        if {$pos + 12 > $n} { error "$path: ends inside a chunk at byte $pos (no IEND)" }
        binary scan $data @${pos}Iua4 len type
        if {$pos + 12 + $len > $n} { error "$path: chunk $type at byte $pos runs past the end" }
        if {$type eq "tEXt"} {
            set body [string range $data [expr {$pos + 8}] [expr {$pos + 7 + $len}]]
            set z [string first \x00 $body]
            if {$z < 1} { error "$path: tEXt chunk at byte $pos has no keyword" }
            dict set out [string range $body 0 [expr {$z - 1}]] \
                [encoding convertfrom iso8859-1 [string range $body [expr {$z + 1}] end]]
        }
        if {$type eq "IEND"} break
        incr pos [expr {12 + $len}]
    }
    foreach k {Title Description} {
        if {![dict exists $out $k]} {
            error "$path: no tEXt chunk \"$k\" (expected Title and Description, see plot/forgeplot.py)"
        }
    }
    return $out
}

# draw NAME -> the metadata of plot NAME (drawn once; a failure is an error)
set drawn [dict create]
proc draw {name} {
    global drawn plots work
    if {![dict exists $drawn $name]} {
        set png [file join $work $name.png]
        file delete $png
        set a [lmap x [dict get $plots $name] {expr {$x eq "@PNG@" ? $png : $x}}]
        run {*}$a
        dict set drawn $name [png_text $png]
    }
    return [dict get $drawn $name]
}

# facts META -> the Description's lines as lists of fields
proc facts {meta} {
    lmap l [split [dict get $meta Description] \n] { split $l \t }
}

# missing META WORDS -> the words the title lacks
proc missing {meta words} {
    set t [dict get $meta Title]
    lmap w $words { expr {[string first $w $t] >= 0 ? [continue] : $w} }
}

# panel_titles META -> the panels' titles
proc panel_titles {meta} {
    lmap f [facts $meta] { expr {[lrange $f 0 0] eq "axes" && [lindex $f 2] eq "title" ? [lindex $f 3] : [continue]} }
}

# unit_problems META -> axis labels without a unit in parentheses at their
# end, and W or L values without "um" (title and description)
proc unit_problems {meta} {
    set bad {}
    foreach f [facts $meta] {
        if {[lindex $f 0] eq "axes" && [lindex $f 2] in {xlabel ylabel}} {
            if {![regexp {\([^()]+\)$} [lindex $f 3]]} {
                lappend bad "axes [lindex $f 1] [lindex $f 2] \"[lindex $f 3]\" has no unit"
            }
        }
    }
    set text "[dict get $meta Title]\n[dict get $meta Description]"
    foreach {all wl v unit} [regexp -all -inline {\m([WL]) ([0-9][0-9.]*)( um)?} $text] {
        if {$unit eq ""} { lappend bad "\"$all\" has no um" }
    }
    return $bad
}

# wl_count META -> how many W or L values the title and description name
proc wl_count {meta} {
    llength [regexp -all -inline {\m[WL] [0-9][0-9.]* um} "[dict get $meta Title]\n[dict get $meta Description]"]
}

# line_problems META WANT -> for each panel and each {NAME VALUE X WORDS} of
# WANT: a line drawn for NAME = VALUE at x = X, in the legend, whose label
# holds every one of WORDS; what is not so
proc line_problems {meta want} {
    set lines [dict create]
    set panels {}
    foreach f [facts $meta] {
        if {[lindex $f 0] ne "axes"} continue
        set i [lindex $f 1]
        if {$i ni $panels} { lappend panels $i }
        if {[lindex $f 2] eq "line"} { dict lappend lines $i [lrange $f 3 end] }
    }
    set bad {}
    if {[llength $panels] == 0} { lappend bad "no panel described" }
    foreach i $panels {
        foreach w $want {
            lassign $w name value x words
            set ok 0
            foreach l [expr {[dict exists $lines $i] ? [dict get $lines $i] : {}}] {
                lassign $l n v lx inl label
                if {$n ne $name || $v ne $value || abs($lx - $x) > 1e-9 * max(1.0, abs($x))} continue
                set ok [expr {$inl == 1 ? 2 : 1}]
                foreach word $words { if {[string first $word $label] < 0} { set ok 3; set lack $word } }
                if {$ok == 2} break
            }
            switch $ok {
                0 { lappend bad "panel $i: no line for $name = $value at x $x" }
                1 { lappend bad "panel $i: the line for $name at x $x is not in the legend" }
                3 { lappend bad "panel $i: the label of the line for $name at x $x lacks \"$lack\"" }
            }
        }
    }
    return $bad
}

# bars META -> {panel series points bars_total overlaps} a series: the
# points binned, the sum of its bar counts, and how many of its bars
# overlap a bar of another series of the panel
proc bars {meta} {
    set by [dict create]
    foreach f [facts $meta] {
        if {[lindex $f 0] eq "axes" && [lindex $f 2] eq "bars"} {
            lassign $f - i - series n geo counts
            set iv [lmap g [split $geo ,] { split $g : }]
            set sum 0
            foreach c [split $counts ,] { set sum [expr {$sum + $c}] }
            dict lappend by $i [list $series $n $sum $iv]
        }
    }
    set out {}
    dict for {i ss} $by {
        foreach s $ss {
            lassign $s name n sum iv
            set over 0
            foreach o $ss {
                if {[lindex $o 0] eq $name} continue
                foreach a $iv {
                    foreach b [lindex $o 3] {
                        lassign $a al ar
                        lassign $b bl br
                        set eps [expr {1e-9 * max(abs($ar - $al), abs($br - $bl))}]
                        if {$al < $br - $eps && $bl < $ar - $eps} { incr over }
                    }
                }
            }
            lappend out [list $i $name $n [format %g $sum] $over]
        }
    }
    return $out
}

# --------------------------------------------------- table check (histogram.py)

test plots-1.1 {table check: the title names corner, temperature, devices with um and the bound's limits} -body {
    missing [draw table_check] [list "corner ff" "-40 C" "nfet_01v8 (2: W 0.42..0.65 um, L 0.15..0.50 um)" \
        "pfet_01v8_hvt (1: W 0.84 um, L 0.18 um)" "table_rel [lim table_rel]" \
        "table_abs_id [lim table_abs_id] A" "table_abs_gm [lim table_abs_gm] A/V"]
} -result {}
test plots-1.2 {table check: axis labels carry units; every W and L is in um} -body {
    list [unit_problems [draw table_check]] [expr {[wl_count [draw table_check]] >= 6}]
} -result {{} 1}
test plots-1.3 {table check: each panel draws the gate error = bound at 1, labelled with the limits' values} -body {
    set m [draw table_check]
    list [line_problems $m [list [list bound 1 1 [list "table_rel [lim table_rel]"]]]] \
         [lmap t [panel_titles $m] {lindex [regexp -inline {^\S+ \S+ of \d+} $t] 0}]
} -result {{} {{Id: 1 of 9} {gm: 0 of 9}}}
test plots-1.4 {table check: the Id bound names table_abs_id, the gm bound table_abs_gm} -body {
    list [line_problems [dict create Title - Description [join [lmap f [facts [draw table_check]] {
            expr {[lrange $f 0 1] eq {axes 1} ? [join $f \t] : [continue]}}] \n]] \
            [list [list bound 1 1 [list "Id max(" "table_abs_id [lim table_abs_id] A"]]]] \
         [line_problems [dict create Title - Description [join [lmap f [facts [draw table_check]] {
            expr {[lrange $f 0 1] eq {axes 2} ? [join $f \t] : [continue]}}] \n]] \
            [list [list bound 1 1 [list "gm max(" "table_abs_gm [lim table_abs_gm] A/V"]]]]
} -result {{} {}}
test plots-1.5 {table check: one series a model, side by side (no shared x), every point binned} -body {
    bars [draw table_check]
} -result {{1 {nfet_01v8 (6 points)} 6 6 0} {1 {pfet_01v8_hvt (3 points)} 3 3 0} {2 {nfet_01v8 (6 points)} 6 6 0} {2 {pfet_01v8_hvt (3 points)} 3 3 0}}

# ------------------------------------------------------------- fit errors

test plots-2.1 {fit errors: the title names corner, temperature, devices with um, the IC window and fit_id_rel} -body {
    missing [draw fit_errors] [list "corner ff" "-40 C" "nfet_01v8 (W 0.42 um, L 0.15..0.50 um)" \
        "pfet_01v8_hvt (W 0.84 um, L 0.18 um)" "fit_ic_lo [lim fit_ic_lo]" "fit_ic_hi [lim fit_ic_hi]" \
        "fit_id_rel [lim fit_id_rel]"]
} -result {}
test plots-2.2 {fit errors: axis labels carry units; W and L of the worst points in um} -body {
    list [unit_problems [draw fit_errors]] [panel_titles [draw fit_errors]]
} -result {{} {{nfet_01v8: 1 of 6 points beyond the limit; worst +12.3 % at W 0.42 um L 0.15 um, IC 9.37} {pfet_01v8_hvt: 1 of 4 points beyond the limit; worst -15.7 % at W 0.84 um L 0.18 um, IC 88.1}}}
test plots-2.3 {fit errors: lines at -fit_id_rel and +fit_id_rel (%) in each panel, labelled with the value} -body {
    set v [lim fit_id_rel]
    line_problems [draw fit_errors] [list [list fit_id_rel $v [expr {-100 * $v}] [list "fit_id_rel $v"]] \
                                          [list fit_id_rel $v [expr {100 * $v}] [list "fit_id_rel $v"]]]
} -result {}
test plots-2.4 {fit errors: one series a device class, every point binned} -body {
    bars [draw fit_errors]
} -result {{1 {nfet_01v8 (6 points)} 6 6 0} {2 {pfet_01v8_hvt (4 points)} 4 4 0}}

# ------------------------------------------------------------- gm/ID

test plots-3.1 {gm/ID: the title names corner, temperature, devices with um and both boundaries} -body {
    missing [draw gmid] [list "corner ff" "-40 C" "nfet_01v8 (W 0.42 um, L 0.15 um)" \
        "pfet_01v8_hvt (W 0.84 um, L 0.18 um)" "ic_weak_moderate [lim ic_weak_moderate]" \
        "ic_moderate_strong [lim ic_moderate_strong]"]
} -result {}
test plots-3.2 {gm/ID: axis labels carry units; series named by L and W in um} -body {
    list [unit_problems [draw gmid]] [lmap f [facts [draw gmid]] {
        expr {[lindex $f 2] eq "series" ? [list [lindex $f 1] {*}[lrange $f 3 end]] : [continue]}}]
} -result {{} {{1 {channel L 0.15 um W 0.42 um} curve 7} {1 {plateau L 0.15 um W 0.42 um} points 3} {1 {drain terminal L 0.15 um W 0.42 um, leakage-dominated} points 1} {1 {fit L 0.15 um (eq. 19)} curve 10} {2 {channel L 0.18 um W 0.84 um} curve 5} {2 {drain terminal L 0.18 um W 0.84 um, leakage-dominated} points 2} {2 {fit L 0.18 um (eq. 19)} curve 10}}}
test plots-3.3 {gm/ID: the boundaries drawn at their IC in each panel and labelled with their values} -body {
    line_problems [draw gmid] [list \
        [list ic_weak_moderate [lim ic_weak_moderate] [lim ic_weak_moderate] [list "ic_weak_moderate [lim ic_weak_moderate]"]] \
        [list ic_moderate_strong [lim ic_moderate_strong] [lim ic_moderate_strong] [list "ic_moderate_strong [lim ic_moderate_strong]"]]]
} -result {}

# ------------------------------------------------- replay vs transistor level

test plots-4.1 {replay vs transistor level: the title names cell, arc, netlist, corner, temperature and the bound} -body {
    missing [draw replay_compare] [list $cell CLK->Q "extracted netlist" "corner ff" "-40 C" \
        "unseen_rel [lim unseen_rel]" "unseen_abs_s [lim unseen_abs_s] s"]
} -result {}
test plots-4.2 {replay vs transistor level: axis labels carry units} -body {
    unit_problems [draw replay_compare]
} -result {}
test plots-4.3 {replay vs transistor level: the gate at error = bound (x 1), labelled with both limits} -body {
    line_problems [draw replay_compare] [list [list bound 1 1 \
        [list "unseen_rel [lim unseen_rel]" "unseen_abs_s [lim unseen_abs_s]"]]]
} -result {}
test plots-4.4 {replay vs transistor level: delay and transition bars side by side, every point binned} -body {
    bars [draw replay_compare]
} -result {{1 {delay (3 points)} 3 3 0} {1 {transition (3 points)} 3 3 0}}

# ---------------------------------------------------- replay vs the kit's tables

test plots-5.1 {kit: the title names cell, Liberty, corner, temperature, both netlists and their limits} -body {
    missing [draw kit] [list $cell sky130_fd_sc_hd__ff_n40C_1v95.lib "corner ff" "-40 C" \
        "kit_median_plain [lim kit_median_plain]" "plain netlists" \
        "kit_median_extracted [lim kit_median_extracted]" "extracted netlists"]
} -result {}
test plots-5.2 {kit: each panel's title names its netlist, models, median and limit} -body {
    panel_titles [draw kit]
} -result [list "plain netlist, transistor level (BSIM4): median |error| 32.5 %, limit kit_median_plain [lim kit_median_plain] (25 %)" \
    "plain netlist, table models: median |error| 33.1 %, limit kit_median_plain [lim kit_median_plain] (25 %)" \
    "extracted netlist, transistor level (BSIM4): median |error| 5.5 %, limit kit_median_extracted [lim kit_median_extracted] (10 %)" \
    "extracted netlist, table models: median |error| 5.6 %, limit kit_median_extracted [lim kit_median_extracted] (10 %)"]
test plots-5.3 {kit: axis labels carry units} -body {
    unit_problems [draw kit]
} -result {}
test plots-5.4 {kit: the limit of each panel's netlist at -limit and +limit (%), labelled with its value} -body {
    set m [draw kit]
    set p [lim kit_median_plain]
    set e [lim kit_median_extracted]
    set out {}
    foreach {panel name v} [list 1 kit_median_plain $p 2 kit_median_plain $p 3 kit_median_extracted $e 4 kit_median_extracted $e] {
        set one [dict create Title - Description [join [lmap f [facts $m] {
            expr {[lrange $f 0 1] eq [list axes $panel] ? [join $f \t] : [continue]}}] \n]]
        lappend out [line_problems $one [list [list $name $v [expr {-100 * $v}] [list "$name $v"]] \
                                              [list $name $v [expr {100 * $v}] [list "$name $v"]]]]
    }
    set out
} -result {{} {} {} {}}
test plots-5.5 {kit: the median of each panel drawn at -median and +median (%), labelled with its value} -body {
    set m [draw kit]
    set out {}
    foreach {panel v} {1 0.3245 2 0.3312 3 0.0550 4 0.0560} {
        set one [dict create Title - Description [join [lmap f [facts $m] {
            expr {[lrange $f 0 1] eq [list axes $panel] ? [join $f \t] : [continue]}}] \n]]
        lappend out [line_problems $one [list [list median $v [expr {-100 * $v}] [list "median |error| $v"]] \
                                              [list median $v [expr {100 * $v}] [list "median |error| $v"]]]]
    }
    set out
} -result {{} {} {} {}}
test plots-5.6 {kit: delay and transition bars side by side in every panel (the extracted panels too)} -body {
    bars [draw kit]
} -result {{1 {delay (2 points)} 2 2 0} {1 {transition (2 points)} 2 2 0} {2 {delay (2 points)} 2 2 0} {2 {transition (2 points)} 2 2 0} {3 {delay (2 points)} 2 2 0} {3 {transition (2 points)} 2 2 0} {4 {delay (2 points)} 2 2 0} {4 {transition (2 points)} 2 2 0}}

# ------------------------------------------------------------- a device table

test plots-6.1 {table: the title names model, W and L in um, corner, temperature and that no limit applies} -body {
    list [missing [draw table] [list synthetic_nfet "W 0.55 um" "L 0.18 um" "corner ff" "-40 C" "no limit applies"]] \
         [unit_problems [draw table]] \
         [lmap f [facts [draw table]] {expr {[lindex $f 0] eq "limit" || [lindex $f 2] eq "line" ? $f : [continue]}}]
} -result {{} {} {}}

# ------------------------------------------------------------- bad input

test plots-7.1 {a missing limit fails the plot, naming it} -body {
    catch {run replay_kit_errors.py [file join $cases kit_compare.tsv] [file join $work e1.png] --cell $cell \
        --corner ff --temp=-40 --liberty x.lib --limit=kit_median_plain=[lim kit_median_plain] \
        --median=plain:bsim4=0.3245 --median=plain:tables=0.3312 \
        --median=extracted:bsim4=0.0550 --median=extracted:tables=0.0560} msg
    list [regexp -inline {missing --limit [^\n]*} $msg] [file exists [file join $work e1.png]]
} -result {{{missing --limit kit_median_extracted (expected kit_median_plain kit_median_extracted)}} 0}
test plots-7.2 {a row at a corner other than --corner fails the plot, naming the line} -body {
    catch {run fit_errors.py [file join $cases fit_errors.tsv] [file join $work e2.png] --corner tt --temp=-40 \
        {*}[limarg fit_id_rel fit_ic_lo fit_ic_hi]} msg
    regexp -inline {line 2: corner [^\n]*} $msg
} -result {{line 2: corner "ff" is not among --corner tt}}
test plots-7.3 {a kit panel without its median fails the plot} -body {
    catch {run replay_kit_errors.py [file join $cases kit_compare.tsv] [file join $work e3.png] --cell $cell \
        --corner ff --temp=-40 --liberty x.lib {*}[limarg kit_median_plain kit_median_extracted] \
        --median=plain:bsim4=0.3245 --median=plain:tables=0.3312 --median=extracted:bsim4=0.0550} msg
    regexp -inline {no --median [^\n]*} $msg
} -result {{no --median extracted:tables for the panel of extracted netlist, tables models}}
test plots-7.4 {replay items of another netlist kind than --netlist fail the plot} -body {
    catch {run replay_compare.py [file join $cases replay_compare.tsv] [file join $work e4.png] --cell $cell \
        --netlist plain --corner ff --temp=-40 {*}[limarg unseen_rel unseen_abs_s]} msg
    regexp -inline {line 2: item [^\n]*} $msg
} -result {{line 2: item "sky130_fd_sc_hd__dfxtp_1 CLK->Q extracted rise delay slew=53.13ps load=3.435fF" is not of cell sky130_fd_sc_hd__dfxtp_1, plain netlist}}
test plots-7.5 {a limit that is not a number fails the plot} -body {
    catch {run gmid_plot.py [file join $cases gmid.tsv] [file join $cases gmid_model.tsv] [file join $work e5.png] \
        --corner ff --temp=-40 --limit=ic_weak_moderate=ten --limit=ic_moderate_strong=[lim ic_moderate_strong]} msg
    regexp -inline -- {--limit ic_weak_moderate [^\n]*} $msg
} -result {{--limit ic_weak_moderate value "ten" is not a number}}
test plots-7.6 {the reader: a PNG without the Title and Description chunks is an error} -body {
    set png [file join $work bare.png]
    exec [forge::kit::python] -c "import matplotlib; matplotlib.use('Agg'); import matplotlib.pyplot as p; p.plot(\[1,2\]); p.savefig('$png')"
    catch {png_text $png} msg
    set msg
} -match glob -result {*bare.png: no tEXt chunk "Title" (expected Title and Description, see plot/forgeplot.py)}

removeDirectory plots

# ------------------------------------------- the worst point, rows in either order

# reversed NAME -> the panel titles of plot NAME drawn from its case TSV with
# the data rows in reverse order (the worst point must not depend on it)
proc reversed {name} {
    global plots cases work
    set a [dict get $plots $name]
    set i [lsearch -glob $a *.tsv]
    set f [open [lindex $a $i]]; set lines [split [string trimright [read $f] \n] \n]; close $f
    file mkdir $work
    set copy [file join $work rev_[file tail [lindex $a $i]]]
    set f [open $copy w]; puts $f [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]; close $f
    set png [file join $work rev_$name.png]
    file delete $png
    run {*}[lmap x [lreplace $a $i $i $copy] {expr {$x eq "@PNG@" ? $png : $x}}]
    panel_titles [png_text $png]
}
test plots-8.1 {the worst point of each panel is the same with the rows in either order (table check, fit errors, replay)} -body {
    lmap name {table_check fit_errors replay_compare} {
        expr {[reversed $name] eq [panel_titles [draw $name]] ? "same" : [list $name [reversed $name]]}
    }
} -result {same same same}
test plots-8.2 {the worst point is the greatest error over bound (table check: Id 1.37 of 6.4e-12..1.37, gm 0.531 of 4.1e-07..0.531), and the greatest |error| for the fit, whichever its sign (nfet +12.3 % over -4.71 %, pfet -15.7 % over +3.95 %)} -body {
    list [lmap t [panel_titles [draw table_check]] {lindex [regexp -inline {worst error/bound \S+} $t] 0}] \
        [lmap t [panel_titles [draw fit_errors]] {lindex [regexp -inline {worst \S+ %} $t] 0}]
} -result {{{worst error/bound 1.37} {worst error/bound 0.531}} {{worst +12.3 %} {worst -15.7 %}}}

# ------------------------------------------- the fit's histograms (fit_hist.py)
# fit_widths.tsv and fit_weak.tsv of tests/cases/plots hold the worst width
# of each device class as the first row of that class (plots-9.6 checks it);
# the copies with the rows reversed hold it as the last. One width of
# nfet_01v8 (W 0.65 um, L 0.15 um) has no plateau ("none", FAIL).

file mkdir $work
dict set plots fit_hist [list fit_hist.py [file join $cases fit_widths.tsv] [file join $cases fit_weak.tsv] @PNG@ \
    --corner ff --temp=-40 {*}[limarg ispec_sq_spread weak_gmid_rel]]

# arglist NAME PNG FILES ARGMAP -> the arguments of plot NAME drawing PNG,
# each input whose file name is a key of the dict FILES replaced by its
# value, each argument that is a key of the dict ARGMAP by its value (a list:
# none, one or more arguments)
proc arglist {name png files argmap} {
    global plots
    set out {}
    foreach x [dict get $plots $name] {
        if {$x eq "@PNG@"} {
            lappend out $png
        } elseif {[dict exists $files [file tail $x]]} {
            lappend out [dict get $files [file tail $x]]
        } elseif {[dict exists $argmap $x]} {
            lappend out {*}[dict get $argmap $x]
        } else {
            lappend out $x
        }
    }
    return $out
}

# redraw NAME TAG ?FILES? ?ARGMAP? -> the metadata of plot NAME drawn to
# TAG.png (see arglist); a failure is an error
proc redraw {name tag {files {}} {argmap {}}} {
    global work
    set png [file join $work $tag.png]
    file delete $png
    run {*}[arglist $name $png $files $argmap]
    png_text $png
}

# refusal NAME TAG ?FILES? ?ARGMAP? -> {message png_written} of plot NAME that
# must fail: the last line of its message, folders left out, and whether it
# wrote its PNG
proc refusal {name tag {files {}} {argmap {}}} {
    global work cases
    set png [file join $work $tag.png]
    file delete $png
    if {![catch {run {*}[arglist $name $png $files $argmap]} msg]} {
        return [list "drawn, expected a failure" [file exists $png]]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $msg] \n] "child process exited abnormally"]
    list [string map [list $work/ "" $cases/ ""] [lindex $lines end]] [file exists $png]
}

# edited TAG SRC FROM TO ?FROM TO ...? -> a copy TAG-SRC (in the work folder)
# of the case file SRC (or the file at the absolute path SRC), each text FROM
# (which occurs in it once) replaced by TO
proc edited {tag src args} {
    global cases work
    set f [open [file join $cases $src]]; set text [read $f]; close $f
    set src [file tail $src]
    foreach {from to} $args {
        set i [string first $from $text]
        if {$i < 0 || [string first $from $text [expr {$i + 1}]] >= 0} {
            error "$src: \"$from\" does not occur once"
        }
        set text [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
    }
    set dst [file join $work $tag-$src]
    set f [open $dst w]; puts -nonewline $f $text; close $f
    return $dst
}

# rows_map TAG SRC LAMBDA -> a copy TAG-SRC of the case file SRC whose data
# rows (a list of lines) are passed through LAMBDA; the header is kept
proc rows_map {tag src fn} {
    global cases work
    set f [open [file join $cases $src]]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set dst [file join $work $tag-$src]
    set f [open $dst w]
    puts $f [join [concat [lrange $lines 0 0] [apply $fn [lrange $lines 1 end]]] \n]
    close $f
    return $dst
}

# first_last PATH COL ORDER -> per model of the TSV PATH: {P N}, P the place
# (1..N) among that model's N rows of the row of largest |COL| ("none" rows
# skipped), or, with ORDER "lowest", of the row of lowest COL
proc first_last {path col {order abs}} {
    set f [open $path]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set head [split [lindex $lines 0] \t]
    set ic [lsearch -exact $head $col]
    set out [dict create]
    foreach l [lrange $lines 1 end] {
        set r [split $l \t]
        dict lappend rows [lindex $r 0] [lindex $r $ic]
    }
    dict for {m vs} $rows {
        set best -1
        set i 0
        foreach v $vs {
            incr i
            if {$v eq "none"} continue
            set s [expr {$order eq "abs" ? abs($v) : -$v}]
            if {$best < 0 || $s > $bs} { set best $i; set bs $s }
        }
        dict set out [string map {sky130_fd_pr__ ""} $m] [list $best [llength $vs]]
    }
    lsort -stride 2 $out
}

# without TAG SRC COL -> a copy TAG-SRC of the case file SRC without its column COL
proc without {tag src col} {
    global cases work
    set f [open [file join $cases $src]]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set i [lsearch -exact [split [lindex $lines 0] \t] $col]
    if {$i < 0} { error "$src has no column $col" }
    set dst [file join $work $tag-$src]
    set f [open $dst w]
    foreach l $lines { puts $f [join [lreplace [split $l \t] $i $i] \t] }
    close $f
    return $dst
}

# reversed_files TAG NAMES -> dict file name -> a copy (TAG-NAME) of the case
# file with its data rows in reverse order
proc reversed_files {tag names} {
    set out [dict create]
    foreach n $names { dict set out $n [rows_map $tag $n {rows {lreverse $rows}}] }
    return $out
}

# legends NAME TAG ?FILES? -> {panel text} of each legend entry of plot NAME
# drawn to TAG.png: the script is run with forgeplot.save wrapped so that it
# prints the legends' texts before it saves (the script itself unchanged)
proc legends {name tag {files {}}} {
    global work top
    set a [arglist $name [file join $work $tag.png] $files {}]
    set code {
import runpy, sys
sys.dont_write_bytecode = True
sys.path.insert(0, sys.argv[1])
import forgeplot as fp
save = fp.save
def spy(fig, *rest):
    for i, ax in enumerate(fig.axes, start=1):
        legend = ax.get_legend()
        for t in (legend.get_texts() if legend else []):
            print(f"{i}\t{t.get_text()}")
    save(fig, *rest)
fp.save = spy
sys.argv = sys.argv[2:]
runpy.run_path(sys.argv[0], run_name="__main__")
}
    set out [exec [forge::kit::python] -c $code [file join $top plot] \
                 [file join $top plot [lindex $a 0]] {*}[lrange $a 1 end] 2>@1]
    lmap l [split $out \n] { split $l \t }
}

# panel META I -> the metadata of panel I alone (Title "-")
proc panel {meta i} {
    dict create Title - Description [join [lmap f [facts $meta] {
        expr {[lrange $f 0 1] eq [list axes $i] ? [join $f \t] : [continue]}}] \n]
}

# series_of META -> {panel name kind n} of each series of points or curve
proc series_of {meta} {
    lmap f [facts $meta] { expr {[lindex $f 2] eq "series" ? [list [lindex $f 1] {*}[lrange $f 3 end]] : [continue]} }
}

test plots-9.1 {fit histograms: the title names corner, temperature, devices with um and both limits with their values} -body {
    missing [draw fit_hist] [list "corner ff" "-40 C" "nfet_01v8 (W 0.42..1.00 um, L 0.15..0.50 um)" \
        "pfet_01v8_hvt (W 0.42..1.00 um, L 0.18 um)" "ispec_sq_spread [lim ispec_sq_spread]" \
        "weak_gmid_rel [lim weak_gmid_rel]" "without a plateau"]
} -result {}
test plots-9.2 {fit histograms: axis labels carry units; each panel counts its widths beyond the limit and those without a plateau, and names its worst (model, W, L)} -body {
    list [unit_problems [draw fit_hist]] [panel_titles [draw fit_hist]]
} -result {{} {{nfet_01v8: 1 of 5 beyond the limit; worst +12.37 % at nfet_01v8 (W 0.42 um, L 0.15 um)} {pfet_01v8_hvt: 1 of 4 beyond the limit; worst -12.35 % at pfet_01v8_hvt (W 0.42 um, L 0.18 um)} {nfet_01v8: 1 of 5 beyond the limit, 1 without a plateau (no bar); worst +7.36 % at nfet_01v8 (W 0.42 um, L 0.18 um)} {pfet_01v8_hvt: 1 of 4 beyond the limit, 0 without a plateau (no bar); worst -6.21 % at pfet_01v8_hvt (W 0.42 um, L 0.18 um)}}}
test plots-9.3 {fit histograms: the spread panels draw -ispec_sq_spread and +ispec_sq_spread (%), the plateau panels -weak_gmid_rel and +weak_gmid_rel, labelled with the values} -body {
    set m [draw fit_hist]
    set s [lim ispec_sq_spread]
    set w [lim weak_gmid_rel]
    set out {}
    foreach {i name v} [list 1 ispec_sq_spread $s 2 ispec_sq_spread $s 3 weak_gmid_rel $w 4 weak_gmid_rel $w] {
        lappend out [line_problems [panel $m $i] [list [list $name $v [expr {-100 * $v}] [list "$name $v"]] \
                                                     [list $name $v [expr {100 * $v}] [list "$name $v"]]]]
    }
    list $out [lmap f [facts $m] {expr {[lindex $f 2] eq "line" ? [lrange $f 1 3] : [continue]}}]
} -result {{{} {} {} {}} {{1 line ispec_sq_spread} {1 line ispec_sq_spread} {2 line ispec_sq_spread} {2 line ispec_sq_spread} {3 line weak_gmid_rel} {3 line weak_gmid_rel} {4 line weak_gmid_rel} {4 line weak_gmid_rel}}}
test plots-9.4 {fit histograms: one series a panel, every width binned; the width without a plateau counted in the label, not binned} -body {
    bars [draw fit_hist]
} -result {{1 {nfet_01v8 (5 widths)} 5 5 0} {2 {pfet_01v8_hvt (4 widths)} 4 4 0} {3 {nfet_01v8 (5 widths with a plateau); 1 without a plateau, not drawn} 5 5 0} {4 {pfet_01v8_hvt (4 widths with a plateau)} 4 4 0}}
test plots-9.5 {fit histograms: the worst of each panel marked (one point), in the legend with its model, W and L} -body {
    list [series_of [draw fit_hist]] \
        [lmap l [legends fit_hist legend_fit_hist] {expr {[string match worst* [lindex $l 1]] ? $l : [continue]}}]
} -result {{{1 {worst +12.37 %: nfet_01v8 (W 0.42 um, L 0.15 um)} points 1} {2 {worst -12.35 %: pfet_01v8_hvt (W 0.42 um, L 0.18 um)} points 1} {3 {worst +7.36 %: nfet_01v8 (W 0.42 um, L 0.18 um)} points 1} {4 {worst -6.21 %: pfet_01v8_hvt (W 0.42 um, L 0.18 um)} points 1}} {{1 {worst +12.37 %: nfet_01v8 (W 0.42 um, L 0.15 um)}} {2 {worst -12.35 %: pfet_01v8_hvt (W 0.42 um, L 0.18 um)}} {3 {worst +7.36 %: nfet_01v8 (W 0.42 um, L 0.18 um)}} {4 {worst -6.21 %: pfet_01v8_hvt (W 0.42 um, L 0.18 um)}}}}
test plots-9.6 {fit histograms: the worst of each class is its first row in the case files and its last with the rows reversed; both orders draw the same figure} -body {
    set rev [reversed_files rev9 {fit_widths.tsv fit_weak.tsv}]
    list [first_last [file join $cases fit_widths.tsv] dev] [first_last [file join $cases fit_weak.tsv] rel] \
        [first_last [dict get $rev fit_widths.tsv] dev] [first_last [dict get $rev fit_weak.tsv] rel] \
        [expr {[dict get [redraw fit_hist rev_fit_hist $rev] Description] eq [dict get [draw fit_hist] Description]}]
} -result {{nfet_01v8 {1 5} pfet_01v8_hvt {1 4}} {nfet_01v8 {1 6} pfet_01v8_hvt {1 4}} {nfet_01v8 {5 5} pfet_01v8_hvt {4 4}} {nfet_01v8 {6 6} pfet_01v8_hvt {4 4}} 1}
test plots-9.7 {fit histograms: a width without a plateau is counted in its class and not drawn; a class without any plateau gets no bar and says so} -body {
    set none "none\tnone\tnone\tnone\tnone\tnone\tFAIL"
    set one [edited none1 fit_weak.tsv "1.6247\t0.6155\t-0.0083064\t0.2\t0.3\t0.0089\tPASS" $none]
    set all [edited none4 fit_weak.tsv "1.6247\t0.6155\t-0.0083064\t0.2\t0.3\t0.0089\tPASS" $none \
        "1.71792\t0.5821\t-0.0621205\t0.15\t0.25\t0.0073\tFAIL" $none \
        "1.59591\t0.6266\t0.00957792\t0.1\t0.2\t0.0034\tPASS" $none \
        "1.60231\t0.6241\t0.00554992\t0.05\t0.15\t0.0019\tPASS" $none]
    set m1 [redraw fit_hist none1 [dict create fit_weak.tsv $one]]
    set m4 [redraw fit_hist none4 [dict create fit_weak.tsv $all]]
    list [lindex [panel_titles $m1] 3] [lindex [bars $m1] 3] [lindex [panel_titles $m4] 3] \
        [lmap b [bars $m4] {lindex $b 0}] [line_problems [panel $m4 4] [list \
            [list weak_gmid_rel [lim weak_gmid_rel] [expr {-100 * [lim weak_gmid_rel]}] {}]]]
} -result {{pfet_01v8_hvt: 1 of 3 beyond the limit, 1 without a plateau (no bar); worst -6.21 % at pfet_01v8_hvt (W 0.42 um, L 0.18 um)} {4 {pfet_01v8_hvt (3 widths with a plateau); 1 without a plateau, not drawn} 3 3 0} {pfet_01v8_hvt: no width with a plateau, 4 without a plateau (no bar)} {1 2 3} {}}
test plots-9.8 {fit histograms: several corners, two panels a device class, corner and temperature} -body {
    set f [dict create]
    foreach n {fit_widths.tsv fit_weak.tsv} {
        dict set f $n [rows_map ss $n {rows {lmap r $rows {expr {[string match *pfet* $r] ? [string map {\tff\t \tss\t} $r] : $r}}}}]
    }
    set m [redraw fit_hist ss_fit_hist $f [dict create ff ff,ss]]
    list [missing $m {"corners ff, ss" "-40 C"}] [lmap t [panel_titles $m] {lindex [split $t :] 0}]
} -result {{} {{nfet_01v8, ff -40 C} {pfet_01v8_hvt, ss -40 C} {nfet_01v8, ff -40 C} {pfet_01v8_hvt, ss -40 C}}}

test plots-9.9 {fit histograms: two widths of equal |dev| (+12.37 % and -12.37 %): the same one is marked in either row order (the positive)} -body {
    set tie [edited tie fit_widths.tsv "1.1812e-06\t-0.0202337" "1.1812e-06\t-0.123708"]
    set rev [rows_map tierev fit_widths.tsv {rows {lreverse $rows}}]
    set rev [edited tierev2 $rev "1.1812e-06\t-0.0202337" "1.1812e-06\t-0.123708"]
    lmap f [list $tie $rev] {
        lindex [series_of [redraw fit_hist [file rootname [file tail $f]] [dict create fit_widths.tsv $f]]] 0
    }
} -result {{1 {worst +12.37 %: nfet_01v8 (W 0.42 um, L 0.15 um)} points 1} {1 {worst +12.37 %: nfet_01v8 (W 0.42 um, L 0.15 um)} points 1}}

test plots-10.1 {fit histograms: a missing column fails the plot, naming the file, line and column} -body {
    list [refusal fit_hist e10 [dict create fit_widths.tsv [without nodev fit_widths.tsv dev]]] \
        [refusal fit_hist e10 [dict create fit_weak.tsv [without norel fit_weak.tsv rel]]]
} -result {{{fit_hist.py: nodev-fit_widths.tsv line 1: no column dev (expected model l_um w_um corner temp_c ispec_sq_a median_a dev vt0_v worst_id_err verdict)} 0} {{fit_hist.py: norel-fit_weak.tsv line 1: no column rel (expected model l_um w_um corner temp_c n_fit n_plateau gmut_plateau rel vgs_lo vgs_hi ic_hi verdict)} 0}}
test plots-10.2 {fit histograms: a garbled number fails the plot, naming the file, line and column} -body {
    list [refusal fit_hist e10 [dict create fit_widths.tsv [edited garbled fit_widths.tsv 0.6544 0.65.44]]] \
        [refusal fit_hist e10 [dict create fit_weak.tsv [edited garbled fit_weak.tsv 0.00957792 0.0095779z]]]
} -result {{{fit_hist.py: garbled-fit_widths.tsv line 6 column vt0_v: "0.65.44" is not a finite number} 0} {{fit_hist.py: garbled-fit_weak.tsv line 10 column rel: "0.0095779z" is neither a finite number nor "none"} 0}}
test plots-10.3 {fit histograms: a corner or temperature not asked fails the plot, naming the file, line and column} -body {
    list [refusal fit_hist e10 {} {ff tt}] [refusal fit_hist e10 {} {--temp=-40 --temp=25}] \
        [refusal fit_hist e10 [dict create fit_weak.tsv [edited ss fit_weak.tsv "0.15\t0.42\tff" "0.15\t0.42\tss"]]]
} -result {{{fit_hist.py: fit_widths.tsv line 2 column corner: "ff" is not among --corner tt} 0} {{fit_hist.py: fit_widths.tsv line 2 column temp_c: "-40" is not among --temp 25} 0} {{fit_hist.py: ss-fit_weak.tsv line 3 column corner: "ss" is not among --corner ff} 0}}
test plots-10.4 {fit histograms: "none" where no value may be missing, or beside a number of the same plateau, fails the plot} -body {
    list [refusal fit_hist e10 [dict create fit_widths.tsv [edited none fit_widths.tsv 0.123708 none]]] \
        [refusal fit_hist e10 [dict create fit_weak.tsv [edited none fit_weak.tsv "1.3895\t1.40805" "none\t1.40805"]]] \
        [refusal fit_hist e10 [dict create fit_weak.tsv [edited none fit_weak.tsv -0.0131771 none]]]
} -result {{{fit_hist.py: none-fit_widths.tsv line 2 column dev: "none" is not a finite number} 0} {{fit_hist.py: none-fit_weak.tsv line 6 column n_fit: "none" is not a finite number} 0} {{fit_hist.py: none-fit_weak.tsv line 6 column rel: "none" beside a number in column n_plateau (a width without a plateau has n_plateau gmut_plateau rel vgs_lo vgs_hi ic_hi all "none")} 0}}
test plots-10.5 {fit histograms: a width without a plateau that passes, or a verdict other than PASS or FAIL, fails the plot} -body {
    list [refusal fit_hist e10 [dict create fit_weak.tsv [edited pass fit_weak.tsv "none\tFAIL" "none\tPASS"]]] \
        [refusal fit_hist e10 [dict create fit_widths.tsv [edited ok fit_widths.tsv "0.0834\tFAIL" "0.0834\tfail"]]]
} -result {{{fit_hist.py: pass-fit_weak.tsv line 5 column verdict: "PASS" for a width without a plateau (expected FAIL: a check that cannot run fails)} 0} {{fit_hist.py: ok-fit_widths.tsv line 2 column verdict: "fail" is not PASS or FAIL} 0}}
test plots-10.6 {fit histograms: a missing --limit fails the plot, naming it} -body {
    refusal fit_hist e10 {} [dict create --limit=weak_gmid_rel=[lim weak_gmid_rel] {}]
} -result {{fit_hist.py: missing --limit weak_gmid_rel (expected ispec_sq_spread weak_gmid_rel)} 0}

# ------------------------------------------- gm/ID: the channel down to the plateau
# gmid.tsv of tests/cases/plots: nfet_01v8 W 0.42 um L 0.15 um, 7 swept
# points, its plateau the lowest 3, the lowest 2 leakage-dominated at the
# drain (the lowest without a drain-terminal gm/ID: "nan"); pfet_01v8_hvt W
# 0.84 um L 0.18 um, 6 swept points, no plateau, the lowest without a channel
# value (ich below 0), the lowest 2 leakage-dominated. Rows in sweep order.

test plots-11.1 {gm/ID: each panel counts the plateau's devices and points, names the lowest channel IC, the devices without a plateau and the points not drawn} -body {
    panel_titles [draw gmid]
} -result {{nfet_01v8: plateau on 1 of 1 devices (3 points); lowest IC_ch 2.23e-09; not drawn (no value or not positive): 0 channel, 1 drain-terminal point(s)} {pfet_01v8_hvt: plateau on 0 of 1 devices (0 points); lowest IC_ch 5.72e-07; no plateau: pfet_01v8_hvt (W 0.84 um, L 0.18 um); not drawn (no value or not positive): 1 channel, 0 drain-terminal point(s)}}
test plots-11.2 {gm/ID: the legend names the channel curves, the plateau and the leakage-dominated drain terminal} -body {
    legends gmid legend_gmid
} -result {{1 {channel L 0.15 um W 0.42 um}} {1 {fit L 0.15 um (eq. 19)}} {1 {ic_weak_moderate 0.1: weak | moderate}} {1 {ic_moderate_strong 10: moderate | strong}} {1 {weak-inversion plateau (channel)}} {1 {drain terminal: leakage-dominated}} {2 {channel L 0.18 um W 0.84 um}} {2 {fit L 0.18 um (eq. 19)}} {2 {ic_weak_moderate 0.1: weak | moderate}} {2 {ic_moderate_strong 10: moderate | strong}} {2 {drain terminal: leakage-dominated}}}
test plots-11.3 {gm/ID: the lowest swept point of each device is its first row in the case file and its last with the rows reversed; both orders draw the same figure} -body {
    set rev [reversed_files rev11 {gmid.tsv gmid_model.tsv}]
    list [first_last [file join $cases gmid.tsv] vgs_v lowest] [first_last [dict get $rev gmid.tsv] vgs_v lowest] \
        [expr {[dict get [redraw gmid rev_gmid $rev] Description] eq [dict get [draw gmid] Description]}]
} -result {{nfet_01v8 {1 7} pfet_01v8_hvt {1 6}} {nfet_01v8 {7 7} pfet_01v8_hvt {6 6}} 1}
test plots-11.4 {gm/ID: points without a value ("nan" or "none") are counted and not drawn, on the plateau too} -body {
    set f [edited nan gmid.tsv "6.8001\t6.8\tnan" "6.8001\tnone\tnan" "4.5924e-08" nan]
    set m [redraw gmid nan_gmid [dict create gmid.tsv $f]]
    list [lindex [panel_titles $m] 0] [lrange [series_of $m] 0 1]
} -result {{nfet_01v8: plateau on 1 of 1 devices (2 points); lowest IC_ch 2.23e-09; not drawn (no value or not positive): 2 channel, 1 drain-terminal point(s), 1 of them on the plateau} {{1 {channel L 0.15 um W 0.42 um} curve 5} {1 {plateau L 0.15 um W 0.42 um} points 2}}}
test plots-11.5 {gm/ID: a file of the old column set fails the plot, naming the first missing column} -body {
    refusal gmid e11 [dict create gmid.tsv [file join $cases gmid_old.tsv]]
} -result {{gmid_plot.py: gmid_old.tsv line 1: no column gmch_s (expected model l_um w_um corner temp_c vgs_v id_a ich_a gm_s gmch_s ic ic_ch gm_over_id gm_over_ich fit_gm_over_id region channel plateau)} 0}
test plots-11.6 {gm/ID: a garbled number, a channel or plateau flag other than 0 or 1, a corner not asked fail the plot, naming the file, line and column} -body {
    list [refusal gmid e11 [dict create gmid.tsv [edited garbled gmid.tsv 26.899 26.8g9]]] \
        [refusal gmid e11 [dict create gmid_model.tsv [edited garbled gmid_model.tsv 23.0860 x]]] \
        [refusal gmid e11 [dict create gmid.tsv [edited flag gmid.tsv "weak\t1\t1" "weak\t1\tyes"]]] \
        [refusal gmid e11 {} {ff tt}]
} -result {{{gmid_plot.py: garbled-gmid.tsv line 4 column gm_over_ich: "26.8g9" is neither a finite number nor "nan" nor "none"} 0} {{gmid_plot.py: garbled-gmid_model.tsv line 12 column fit_gm_over_id: "x" is not a finite number} 0} {{gmid_plot.py: flag-gmid.tsv line 4 column plateau: "yes" is not 0 or 1} 0} {{gmid_plot.py: gmid.tsv line 2 column corner: "ff" is not among --corner tt} 0}}

removeDirectory plots

cleanupTests

# forge::devparam -- lambda_c of a device from the values ngspice reports for
# its BSIM4 bin (the specification, section 3.2).
#
# The seed ("Design methodology for ultra low-power analog circuits using
# next generation BSIM6 MOSFET compact model", section 2.1, eq. 5) defines
#   lambda_c = 2 mu0 UT / (vsat L)
# with mu0 the low-field mobility, vsat the saturation velocity and L the
# effective channel length. Here they are those of the device's BSIM4 bin at
# the temperature, read from four ngspice runs of one device (one run folder
# each, cached by deck hash, templates/devparam/):
#   probe     the bin model's name and its BSIM4 code and version
#   params    the instance's Leff, Weff, stress inputs and drain current, and
#             the bin's parameters, printed at 17 digits
#   altered   the independent check: the bin altered to carry the computed
#             u0 and vsat with their size and temperature terms zero; the
#             drain current must not move, u0 x 2 and vsat x 2 must move it
#   modcheck  BSIM4's parameter check of the bin (ng_nomodcheck unset): a bin
#             it refuses is a finding with its "Fatal:" and "Warning:" lines,
#             its values are those measured with the check off
#
# BSIM4 as ngspice evaluates it (b4v5temp.c, BSIM4.5): a binnable parameter P
# of the bin is
#   P = P0 + PL Inv_L + PW Inv_W + PP Inv_LW
# with Inv_L = 1/Leff, Inv_W = 1/Weff, Inv_LW = 1/(Leff Weff) in metres, or
# 1e-6/Leff, 1e-6/Weff, 1e-12/(Leff Weff) when BINUNIT is 1. A binned u0
# above 1 is in cm2/Vs and is divided by 1e4. At temperature T (K) with
# TNOM the model's (K):
#   u0(T)   = u0 (1 - up exp(-Leff/lp)) (T/TNOM)^ute
#   vsat(T) = vsat - at (T/TNOM - 1)                  (TEMPMOD 0)
# with up, lp, ute and at binned the same way. The instance keeps these when
# it has no stress inputs (sa or sb not above 0), the model no well
# proximity (wpemod 0) and the instance's mulu0 is 1. A TEMPMOD other than 0,
# a MOBMOD other than 0, 1, 2, a BINUNIT that is not an integer, stress or
# well-proximity inputs or a mulu0 other than 1 are not covered: an error
# naming the device and the value, never a default.
#
# Found when this was written (ngspice 45, sky130A): ngspice recomputes a
# bin's size and temperature values at each operating point after altermod
# (b4v5temp.c rebuilds them at every call), so the altered run is a check:
# for the 20 devices of dfxtp_1 and the fits' lengths at tt 25 C the drain
# current with the computed values matched to 1e-15, u0 x 2 moved it by
# 24..91% and vsat x 2 by 1.0..36%. At a bin boundary the bin depends on
# ngspice's compatibility mode: pfet_01v8_hvt W 0.42 L 0.5 takes
# phighvt_model.45 (lmin 0.5 um) with the project's ngbehavior=hsa and .46
# (lmax 0.5 um) without it. The model check refuses that bin at ss (Dsub and
# Pclm negative) and passes the other 19 of those devices at ss, tt.

package require forge::cli
package require forge::kit
package require forge::deck
package require forge::ngspice
package require forge::spec
package require forge::netlist
package require forge::progress
package require forge::table

namespace eval forge::devparam {
    # k/q (V/K), CODATA 2018, as forge::table's look-ups; 0 C in K as ngspice
    variable k_over_q 8.617333262e-5
    variable c_to_k 273.15
    # the binnable parameters read, each with its L, W and P terms
    variable binnable {u0 vsat ute at ua up lp}
    # the bin model's other parameters read
    variable model_params {tnom tempmod binunit mobmod wpemod toxe lmin lmax wmin wmax}
    # the instance's values read
    variable instance_params {l w nf sa sb sd sc mulu0 delvto leff weff id}
    # the independent check (altered run): the drain current with the computed
    # u0 and vsat must match the kit's within flat_tol (relative); u0 x 2 and
    # vsat x 2 must each move it by more than moved_min (relative), 100 times
    # flat_tol: a factor of 2 in either stands out of the match
    variable flat_tol 1e-6
    variable moved_min 1e-4
    # the run kinds, in the order they run
    variable kinds {probe modcheck params altered}
}

# --- arithmetic (pure) ---------------------------------------------------

# Num WHAT V -> V, a finite number, else an error naming WHAT
proc forge::devparam::Num {what v} {
    if {![forge::cli::finite $v]} {
        forge::cli::fail DEVPARAM VALUE "$what \"$v\" is not a finite number"
    }
    return $v
}

# binned P0 PL PW PP LEFF WEFF BINUNIT -> P0 + PL Inv_L + PW Inv_W + PP Inv_LW
# (LEFF, WEFF in metres; BINUNIT 1 bins in micrometres, any other integer in
# metres, as BSIM4 does)
proc forge::devparam::binned {p0 pl pw pp leff weff binunit} {
    foreach {what v} [list P0 $p0 PL $pl PW $pw PP $pp Leff $leff Weff $weff binunit $binunit] {
        Num $what $v
    }
    foreach {what v} [list Leff $leff Weff $weff] {
        if {$v <= 0} {
            forge::cli::fail DEVPARAM VALUE "$what $v m is not above 0"
        }
    }
    if {$binunit != round($binunit)} {
        forge::cli::fail DEVPARAM MODEL "binunit $binunit is not an integer; expected 1\
            (micrometres) or another integer (metres)"
    }
    set s [expr {$binunit == 1 ? 1e-6 : 1.0}]
    return [expr {$p0 + $pl * $s / $leff + $pw * $s / $weff + $pp * $s * $s / ($leff * $weff)}]
}

# u0_si U0 UP LP LEFF -> the bin's low-field mobility in m2/Vs with its
# length term: U0 above 1 is in cm2/Vs (divided by 1e4), times
# 1 - UP exp(-LEFF/LP)
proc forge::devparam::u0_si {u0 up lp leff} {
    foreach {what v} [list u0 $u0 up $up lp $lp Leff $leff] { Num $what $v }
    if {$u0 > 1.0} { set u0 [expr {$u0 / 1.0e4}] }
    if {$up == 0} { return $u0 }
    if {$lp <= 0} {
        forge::cli::fail DEVPARAM VALUE "lp $lp is not above 0 (up is $up)"
    }
    return [expr {$u0 * (1.0 - $up * exp(-$leff / $lp))}]
}

# at_temp U0 VSAT UTE AT TNOM_K TEMP_C TEMPMOD -> dict u0_t vsat_t: the
# bin's u0 and vsat at TEMP_C, BSIM4 TEMPMOD 0 (the only one covered)
proc forge::devparam::at_temp {u0 vsat ute at tnom temp_c tempmod} {
    variable c_to_k
    foreach {what v} [list u0 $u0 vsat $vsat ute $ute at $at tnom $tnom \
                          temperature $temp_c tempmod $tempmod] {
        Num $what $v
    }
    if {$tempmod != 0} {
        forge::cli::fail DEVPARAM MODEL "tempmod $tempmod is not covered; expected 0\
            (u0 (T/Tnom)^ute, vsat - at (T/Tnom - 1))"
    }
    set t [expr {$temp_c + $c_to_k}]
    if {$tnom <= 0 || $t <= 0} {
        forge::cli::fail DEVPARAM VALUE "temperatures $t K and Tnom $tnom K must be above 0 K"
    }
    set r [expr {$t / $tnom}]
    set vsat_t [expr {$vsat - $at * ($r - 1.0)}]
    if {$u0 <= 0 || $vsat_t <= 0} {
        forge::cli::fail DEVPARAM VALUE "u0 $u0 m2/Vs and vsat(T) $vsat_t m/s must be above 0"
    }
    return [dict create u0_t [expr {$u0 * pow($r, $ute)}] vsat_t $vsat_t]
}

# ut TEMP_C -> kT/q (V)
proc forge::devparam::ut {temp_c} {
    variable k_over_q
    variable c_to_k
    Num temperature $temp_c
    return [expr {$k_over_q * ($temp_c + $c_to_k)}]
}

# lambda_c U0_T VSAT_T LEFF TEMP_C -> 2 u0 UT / (vsat Leff) (the seed's eq. 5)
proc forge::devparam::lambda_c {u0_t vsat_t leff temp_c} {
    foreach {what v} [list u0 $u0_t vsat $vsat_t Leff $leff] {
        Num $what $v
        if {$v <= 0} { forge::cli::fail DEVPARAM VALUE "$what $v is not above 0" }
    }
    return [expr {2.0 * $u0_t * [ut $temp_c] / ($vsat_t * $leff)}]
}

# in_bin L W LMIN LMAX WMIN WMAX: the drawn L and W (m) lie in the bin
# (LMIN <= L <= LMAX, WMIN <= W <= WMAX, to 1e-9 relative); else an error
# naming the bound. A bin whose minimum exceeds its maximum is an error too.
proc forge::devparam::in_bin {l w lmin lmax wmin wmax} {
    foreach {what v} [list L $l W $w lmin $lmin lmax $lmax wmin $wmin wmax $wmax] { Num $what $v }
    foreach {x lo hi what} [list $l $lmin $lmax L $w $wmin $wmax W] {
        set lw [string tolower $what]
        if {$lo > $hi} {
            forge::cli::fail DEVPARAM MODEL "the bin's ${lw}min $lo m exceeds its ${lw}max $hi m"
        }
        if {$x < $lo * (1 - 1e-9) || $x > $hi * (1 + 1e-9)} {
            forge::cli::fail DEVPARAM MODEL "$what $x m lies outside the bin's\
                ${lw}min..${lw}max $lo..$hi m"
        }
    }
    return 1
}

# --- ngspice output ------------------------------------------------------

# read_values PATH -> dict NAME -> value of a file of "print" lines: a first
# line "forge-inversion devparam values", then "NAME = VALUE" lines. A missing
# file, another first line, a line of another form, a value that is not a
# finite number or a name given twice is an error naming the file and line.
proc forge::devparam::read_values {path} {
    set text [forge::cli::read_text $path NGSPICE OUTPUT "ngspice output \"$path\" is missing"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "forge-inversion devparam values"} {
        forge::cli::fail NGSPICE OUTPUT "$path line 1: \"[lindex $lines 0]\"; expected\
            \"forge-inversion devparam values\""
    }
    set out [dict create]
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        if {![regexp {^(\S+) = (\S+)$} $line -> name v]} {
            forge::cli::fail NGSPICE OUTPUT "$path line $ln: \"$line\" is not a \"NAME = VALUE\"\
                line of ngspice's print"
        }
        if {![forge::cli::finite $v]} {
            forge::cli::fail NGSPICE OUTPUT "$path line $ln: the value of $name \"$v\" is not a\
                finite number"
        }
        if {[dict exists $out $name]} {
            forge::cli::fail NGSPICE OUTPUT "$path line $ln: $name is given twice"
        }
        dict set out $name $v
    }
    return $out
}

# read_probe PATH -> dict instance bin code version, from the probe run's
# "show INST : l" (altshow) and "showmod INST : version" listing. Any of the
# four missing is an error naming the file and what is missing.
proc forge::devparam::read_probe {path} {
    set text [forge::cli::read_text $path NGSPICE OUTPUT "ngspice output \"$path\" is missing"]
    set out [dict create]
    foreach {key re} {
        instance {(?n)^(\S+):\s*$}
        bin      {(?n)^\s*model\s+=\s+(\S+)\s*$}
        code     {(?n)^\s*(\S+) models \(}
        version  {(?n)^\s*version\s+(\S+)\s*$}
    } {
        if {![regexp $re $text -> v]} {
            forge::cli::fail NGSPICE OUTPUT "$path names no $key of the device (expected the\
                listing of \"show INST : l\" with altshow and \"showmod INST : version\")"
        }
        dict set out $key $v
    }
    if {![string match -nocase bsim4* [dict get $out code]]} {
        forge::cli::fail DEVPARAM MODEL "$path: the bin [dict get $out bin] is a\
            [dict get $out code] model; expected a BSIM4 one"
    }
    return $out
}

# read_modcheck LOG -> dict verdict refused|passed bin NAME messages LINES:
# the "Fatal:" and "Warning:" lines of BSIM4's parameter check in an ngspice
# log. "refused" when the check stopped the analysis ("Fatal error: detected
# during BSIM4... parameter checking for model NAME"); BIN is "" when it did
# not. Whether a run that was not refused passed is forge::ngspice::check's
# to say.
proc forge::devparam::read_modcheck {path} {
    set text [forge::cli::read_text $path NGSPICE NORUN "ngspice left no log \"$path\""]
    set msgs [regexp -all -inline -line {^(?:Fatal|Warning): .*$} $text]
    set msgs [lmap m $msgs {string trimright $m}]
    if {[regexp {Fatal error: detected during BSIM4\S* parameter checking for\s+model (\S+) of device instance (\S+)} \
             $text -> bin inst]} {
        if {[lsearch -glob $msgs {Fatal: *}] < 0} {
            forge::cli::fail NGSPICE OUTPUT "$path: BSIM4's parameter check refused the bin $bin\
                but no \"Fatal:\" line names why"
        }
        return [dict create verdict refused bin $bin messages $msgs]
    }
    return [dict create verdict passed bin "" messages $msgs]
}

# --- decks and runs ------------------------------------------------------

# Name DEV CORNER TEMP -> "MODEL W W_UM L L_UM at CORNER TEMP C" (errors)
proc forge::devparam::Name {dev corner temp} {
    lassign $dev model w l
    return "$model W [forge::netlist::um $w] L [forge::netlist::um $l] at $corner $temp C"
}

proc forge::devparam::Fmt {v} {
    return [format %.6g $v]
}

# Check_dev DEV -> DEV: {model w_um l_um}, a kit transistor name and two
# positive numbers
proc forge::devparam::Check_dev {dev} {
    if {[llength $dev] != 3} {
        forge::cli::fail INPUT DEVICE "device \"$dev\" is not {model w_um l_um}"
    }
    lassign $dev model w l
    forge::table::polarity $model
    foreach {what v} [list W $w L $l] {
        if {![forge::cli::finite $v] || $v <= 0} {
            forge::cli::fail INPUT DEVICE "device \"$dev\": $what \"$v\" um is not a number above 0"
        }
    }
    return $dev
}

# Instance MODEL -> the BSIM4 instance of the kit subcircuit X1 (the kit's
# subcircuit names its transistor m<model>)
proc forge::devparam::Instance {model} {
    return [string tolower "m.x1.m$model"]
}

# Base DEV CORNER TEMP LIB -> the placeholder values every deck shares
proc forge::devparam::Base {dev corner temp lib} {
    lassign $dev model w l
    set vdd [forge::spec::vdd $corner]
    set v [expr {[forge::table::polarity $model] eq "p" ? -$vdd : $vdd}]
    return [dict create MODEL $model W_UM [Fmt $w] L_UM [Fmt $l] CORNER $corner TEMP $temp \
                LIB $lib VGS [Fmt $v] VDS [Fmt $v] INST [Instance $model]]
}

# Prints INST BIN -> the print lines of the params deck
proc forge::devparam::Prints {inst bin} {
    variable binnable
    variable model_params
    variable instance_params
    set out {}
    foreach p $instance_params { lappend out "print @$inst\[$p\] >> params.txt" }
    foreach p $binnable {
        foreach pre {"" l w p} { lappend out "print @$bin\[$pre$p\] >> params.txt" }
    }
    foreach p $model_params { lappend out "print @$bin\[$p\] >> params.txt" }
    return [join $out \n]
}

# Alters INST U0_T VSAT_T -> the altermod lines of the altered deck
proc forge::devparam::Alters {inst u0_t vsat_t} {
    set out {}
    foreach {p v} [list u0 $u0_t vsat $vsat_t ute 0 at 0 up 0] {
        lappend out "altermod $inst $p = [format %.17g $v]"
        foreach pre {l w p} { lappend out "altermod $inst $pre$p = 0" }
    }
    return [join $out \n]
}

# Prepare KIND DEV BASE RUNDIR ?EXTRA? -> run folder of one deck
proc forge::devparam::Prepare {kind dev corner temp base rundir {extra {}}} {
    lassign $dev model w l
    set deck [forge::deck::render devparam/$kind.sp [dict merge $base $extra]]
    set label "devparam $kind $model w[forge::netlist::um $w] l[forge::netlist::um $l] $corner $temp C"
    return [forge::ngspice::prepare $rundir $deck -label $label -values [list $kind.txt]]
}

# Run_modchecks DIRS: runs the model-check folders. A run whose bin the check
# refuses exits with status 1 and "Fatal" lines, which forge::ngspice::check
# calls a failure: such runs are read here (read_modcheck) and keep no done
# mark (they run again next time). Any other failure is raised as
# forge::ngspice raised it: a run that did not happen (no log) with
# run_many's own error, one that failed otherwise with check's.
proc forge::devparam::Run_modchecks {dirs} {
    set rc [catch {forge::ngspice::run_many $dirs} msg opts]
    foreach d $dirs {
        if {[forge::ngspice::is_done $d]} continue
        if {$rc && ![file exists [file join $d ngspice.out]]} {
            return -options $opts $msg
        }
        set m [read_modcheck [file join $d ngspice.out]]
        if {[dict get $m verdict] ne "refused"} { forge::ngspice::check $d }
    }
}

# Value VALS KEY NAME PATH -> the value ngspice printed for KEY, else an error
# naming the device (NAME) and the value
proc forge::devparam::Value {vals key name path} {
    if {![dict exists $vals $key]} {
        forge::cli::fail DEVPARAM VALUE "devparam: $name: ngspice printed no value of $key\
            in $path"
    }
    return [dict get $vals $key]
}

# raw_values VALS INST BIN NAME PATH -> dict parameter -> value: the
# instance's values and the bin's parameters out of a params run's print
# lines (read_values), each one ngspice must have printed; NAME (the device)
# and PATH are named in the error of one it did not print
proc forge::devparam::raw_values {vals inst bin name path} {
    variable binnable
    variable model_params
    variable instance_params
    set raw [dict create]
    foreach p $instance_params { dict set raw $p [Value $vals "@$inst\[$p\]" $name $path] }
    foreach p $binnable {
        foreach pre {"" l w p} {
            dict set raw $pre$p [Value $vals "@$bin\[$pre$p\]" $name $path]
        }
    }
    foreach p $model_params { dict set raw $p [Value $vals "@$bin\[$p\]" $name $path] }
    return $raw
}

# figures NAME RAW TEMP -> dict of the binned values, the values at TEMP and
# lambda_c, from RAW (dict parameter -> value, instance and bin). A value
# outside what the formulas cover is an error naming NAME.
proc forge::devparam::figures {name raw temp} {
    variable binnable
    try {
        set mulu0 [dict get $raw mulu0]
        if {$mulu0 != 1} {
            forge::cli::fail DEVPARAM MODEL "mulu0 $mulu0 is not covered; expected 1"
        }
        set wpemod [dict get $raw wpemod]
        if {$wpemod != 0} {
            forge::cli::fail DEVPARAM MODEL "wpemod $wpemod is not covered; expected 0 (no well\
                proximity effect)"
        }
        set mobmod [dict get $raw mobmod]
        if {$mobmod != 0 && $mobmod != 1 && $mobmod != 2} {
            forge::cli::fail DEVPARAM MODEL "mobmod $mobmod is not covered; expected 0, 1 or 2\
                (BSIM4.5's, each with u0(T) as its low-field mobility)"
        }
        if {[dict get $raw sa] > 0 && [dict get $raw sb] > 0} {
            forge::cli::fail DEVPARAM MODEL "stress inputs sa [dict get $raw sa] and sb\
                [dict get $raw sb] are not covered; expected sa or sb 0 (no stress effect)"
        }
        in_bin [dict get $raw l] [dict get $raw w] [dict get $raw lmin] [dict get $raw lmax] \
            [dict get $raw wmin] [dict get $raw wmax]
        set leff [dict get $raw leff]
        set weff [dict get $raw weff]
        set out [dict create leff $leff weff $weff]
        foreach p $binnable {
            dict set out $p [binned [dict get $raw $p] [dict get $raw l$p] [dict get $raw w$p] \
                [dict get $raw p$p] $leff $weff [dict get $raw binunit]]
        }
        set u0 [u0_si [dict get $out u0] [dict get $out up] [dict get $out lp] $leff]
        dict set out u0_si $u0
        set t [at_temp $u0 [dict get $out vsat] [dict get $out ute] [dict get $out at] \
                   [dict get $raw tnom] $temp [dict get $raw tempmod]]
        set out [dict merge $out $t]
        dict set out ut [ut $temp]
        dict set out lambda_c [lambda_c [dict get $t u0_t] [dict get $t vsat_t] $leff $temp]
    } trap {FORGE DEVPARAM} {msg opts} {
        return -options $opts "devparam: $name: $msg"
    }
    return $out
}

# Check_verdict VALS -> dict id_kit id_flat id_u0x2 id_vsatx2 flat_err
# u0x2_moved vsatx2_moved verdict (agrees or disagrees) of the altered run
proc forge::devparam::Check_verdict {vals name path} {
    variable flat_tol
    variable moved_min
    foreach k {id_kit id_flat id_u0x2 id_vsatx2} { set $k [Value $vals $k $name $path] }
    if {$id_kit == 0} {
        forge::cli::fail DEVPARAM VALUE "devparam: $name: the drain current at the supply is 0\
            in $path; expected a conducting device"
    }
    set flat [expr {abs($id_flat / $id_kit - 1.0)}]
    set mu [expr {$id_u0x2 / $id_kit - 1.0}]
    set mv [expr {$id_vsatx2 / $id_kit - 1.0}]
    set ok [expr {$flat <= $flat_tol && abs($mu) > $moved_min && abs($mv) > $moved_min}]
    return [dict create id_kit $id_kit id_flat $id_flat id_u0x2 $id_u0x2 id_vsatx2 $id_vsatx2 \
                flat_err $flat u0x2_moved $mu vsatx2_moved $mv \
                verdict [expr {$ok ? "agrees" : "disagrees"}]]
}

# measure DEVS CORNER TEMP OUT -> dict {model w l} -> dict of one device:
#   model w_um l_um corner temp_c vgs vds
#   instance bin code version   the BSIM4 instance and its bin model
#   raw                         every value read (instance and bin), by name
#   leff weff                   m, as ngspice reports them
#   u0 vsat ute at ua up lp     binned at the bin (u0 as given: m2/Vs or cm2/Vs)
#   u0_si                       the bin's u0 in m2/Vs with its up term
#   u0_t vsat_t                 at TEMP (m2/Vs, m/s)
#   ut lambda_c                 kT/q (V) and 2 u0_t UT / (vsat_t Leff)
#   id                          drain current at Vgs = Vds = the supply (A)
#   check                       the altered run (Check_verdict)
#   modcheck                    BSIM4's parameter check (read_modcheck)
#   runs                        kind -> run folder
# DEVS is a list of {model w_um l_um}; the runs go to OUT/runs, the flat
# model library to OUT/kit (as the sweeps').
proc forge::devparam::measure {devs corner temp out} {
    variable kinds
    forge::kit::check_section $corner
    forge::kit::check_temp $temp
    forge::spec::vdd $corner
    foreach dev $devs { Check_dev $dev }
    set rundir [file join $out runs]
    file mkdir $rundir
    set lib [forge::kit::flat_lib $corner [file join $out kit]]
    set res [dict create]
    # probe and model check
    set probes {}
    set checks {}
    foreach dev $devs {
        set base($dev) [Base $dev $corner $temp $lib]
        set dir(probe,$dev) [Prepare probe $dev $corner $temp $base($dev) $rundir]
        set dir(modcheck,$dev) [Prepare modcheck $dev $corner $temp $base($dev) $rundir]
        lappend probes $dir(probe,$dev)
        lappend checks $dir(modcheck,$dev)
    }
    forge::ngspice::run_many $probes
    Run_modchecks $checks
    # the bin's values
    set dirs {}
    foreach dev $devs {
        set name [Name $dev $corner $temp]
        set probe($dev) [read_probe [file join $dir(probe,$dev) probe.txt]]
        set inst [dict get $base($dev) INST]
        if {[dict get $probe($dev) instance] ne $inst} {
            forge::cli::fail NGSPICE OUTPUT "devparam: $name: the probe in $dir(probe,$dev) shows\
                instance [dict get $probe($dev) instance]; expected $inst"
        }
        set bin [dict get $probe($dev) bin]
        set dir(params,$dev) [Prepare params $dev $corner $temp $base($dev) $rundir \
            [dict create BIN $bin PRINTS [Prints $inst $bin]]]
        lappend dirs $dir(params,$dev)
    }
    forge::ngspice::run_many $dirs
    set dirs {}
    foreach dev $devs {
        set name [Name $dev $corner $temp]
        set inst [dict get $base($dev) INST]
        set bin [dict get $probe($dev) bin]
        set path [file join $dir(params,$dev) params.txt]
        set raw [raw_values [read_values $path] $inst $bin $name $path]
        set fig($dev) [figures $name $raw $temp]
        set raws($dev) $raw
        set u0_t [dict get $fig($dev) u0_t]
        set vsat_t [dict get $fig($dev) vsat_t]
        set dir(altered,$dev) [Prepare altered $dev $corner $temp $base($dev) $rundir \
            [dict create ALTER [Alters $inst $u0_t $vsat_t] U0_T [format %.17g $u0_t] \
                 VSAT_T [format %.17g $vsat_t] U0_X2 [format %.17g [expr {2.0 * $u0_t}]] \
                 VSAT_X2 [format %.17g [expr {2.0 * $vsat_t}]]]]
        lappend dirs $dir(altered,$dev)
    }
    forge::ngspice::run_many $dirs
    foreach dev $devs {
        set name [Name $dev $corner $temp]
        lassign $dev model w l
        set path [file join $dir(altered,$dev) altered.txt]
        set check [Check_verdict [read_values $path] $name $path]
        set mc [read_modcheck [file join $dir(modcheck,$dev) ngspice.out]]
        set bin [dict get $probe($dev) bin]
        if {[dict get $mc verdict] eq "refused" && [dict get $mc bin] ne $bin} {
            forge::cli::fail NGSPICE OUTPUT "devparam: $name: the model check in\
                $dir(modcheck,$dev) refused bin [dict get $mc bin]; the probe names $bin"
        }
        set runs [dict create]
        foreach k $kinds { dict set runs $k $dir($k,$dev) }
        set d [dict create model $model w_um [forge::netlist::um $w] l_um [forge::netlist::um $l] \
                   corner $corner temp_c $temp vgs [dict get $base($dev) VGS] \
                   vds [dict get $base($dev) VDS]]
        set d [dict merge $d $probe($dev) [dict create raw $raws($dev)] $fig($dev)]
        dict set d id [dict get $raws($dev) id]
        dict set d check $check
        dict set d modcheck [dict create verdict [dict get $mc verdict] \
                                 messages [dict get $mc messages]]
        dict set d runs $runs
        dict set res $dev $d
    }
    return $res
}

# --- the command ---------------------------------------------------------

# Line R -> one line of the command's output for a device's result
proc forge::devparam::Line {r} {
    set mc [dict get $r modcheck]
    set v [dict get $mc verdict]
    set fatal [lsearch -all -inline -glob [dict get $mc messages] {Fatal: *}]
    set nwarn [llength [lsearch -all -glob [dict get $mc messages] {Warning: *}]]
    set mtext $v
    if {$v eq "refused"} {
        append mtext " ([join [lmap m $fatal {string range $m 7 end}] {; }])"
    }
    if {$nwarn > 0} { append mtext ", $nwarn warning(s)" }
    set c [dict get $r check]
    return [format "%s W %s L %s %s %s C bin %s leff %.6g u0_t %.6g vsat_t %.6g lambda_c %.6g altermod %s (flat %.1e, u0x2 %+.1f%%, vsatx2 %+.1f%%) modcheck %s" \
                [dict get $r model] [dict get $r w_um] [dict get $r l_um] [dict get $r corner] \
                [dict get $r temp_c] [dict get $r bin] [dict get $r leff] [dict get $r u0_t] \
                [dict get $r vsat_t] [dict get $r lambda_c] [dict get $c verdict] \
                [dict get $c flat_err] [expr {100 * [dict get $c u0x2_moved]}] \
                [expr {100 * [dict get $c vsatx2_moved]}] $mtext]
}

# write_tsv PATH RESULT -> PATH: one row a device, every figure and the
# model check's messages
proc forge::devparam::write_tsv {path result} {
    set cols {model w_um l_um corner temp_c vgs vds bin code version leff weff u0 vsat ute at ua
        u0_si u0_t vsat_t ut lambda_c id}
    set ccols {id_flat id_u0x2 id_vsatx2 flat_err u0x2_moved vsatx2_moved verdict}
    set rows [list [join [concat $cols [lmap c $ccols {expr {"check_$c"}}] modcheck modcheck_messages] \t]]
    dict for {k r} $result {
        set row [lmap c $cols {dict get $r $c}]
        foreach c $ccols { lappend row [dict get $r check $c] }
        lappend row [dict get $r modcheck verdict] [join [dict get $r modcheck messages] { | }]
        lappend rows [join $row \t]
    }
    return [forge::cli::write_file $path [join $rows \n]\n]
}

proc forge::devparam::cmd_devparam {argv} {
    set o [forge::cli::parse devparam $argv {
        {-out required_path} {-cells value dfxtp_1} {-corner value tt} {-temp value 25}}]
    set cells [forge::netlist::cells devparam [dict get $o cells]]
    set corner [forge::kit::check_section [dict get $o corner]]
    set temp [forge::kit::check_temp [dict get $o temp]]
    forge::spec::vdd $corner
    set out [forge::cli::check_out devparam -out [dict get $o out]]
    package require forge::fit
    set devs [forge::fit::cells_devices $cells]
    set result [measure $devs $corner $temp $out]
    set dir [file join $out devparam]
    file mkdir $dir
    set tsv [write_tsv [file join $dir devparam_${corner}_$temp.tsv] $result]
    set lines {}
    dict for {k r} $result { lappend lines [Line $r] }
    lappend lines "devparam: [dict size $result] device(s) of [join $cells {, }] at $corner $temp C;\
        every figure in $tsv"
    return [join $lines \n]
}

forge::cli::register devparam "devparam -out DIR ?-cells LIST? ?-corner SECTION? ?-temp C?" \
    "Reports lambda_c = 2 u0 UT / (vsat Leff) (the seed \"Design methodology for\
     ultra low-power analog circuits using next generation BSIM6 MOSFET compact\
     model\", section 2.1, eq. 5) of each device of the cells (default dfxtp_1)\
     and the fits' other lengths and widths (forge::fit::default_devices), from\
     the values ngspice reports for the device's BSIM4 bin: the bin model's\
     name, Leff and Weff of the instance, and u0, vsat, ute and at with their\
     L, W and P terms, binned and taken to the temperature (BSIM4 TEMPMOD 0).\
     Each device's figures are checked by an independent simulation: the bin\
     altered (altermod) to the computed u0 and vsat with their size and\
     temperature terms zero must give the same drain current (to 1e-6), and u0\
     x 2 and vsat x 2 must change it. BSIM4's parameter check, which the\
     project's .spiceinit turns off, is run on each bin: a bin it refuses is\
     reported with its Fatal and Warning lines, its figures measured with the\
     check off. One line per device (model W L corner temp bin leff u0_t\
     vsat_t lambda_c, the altermod verdict, the model-check verdict); every\
     figure in DIR/devparam/devparam_<corner>_<temp>.tsv. Runs in DIR/runs\
     (cached by deck hash), the flat model library in DIR/kit.\
     -corner: a section of the kit's model library (default tt); -temp: C\
     (default 25)." \
    forge::devparam::cmd_devparam

package provide forge::devparam 0.1

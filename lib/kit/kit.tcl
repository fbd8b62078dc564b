# forge::kit -- where the kit's files lie, and what they hold by name:
# cell names, corner sections, temperatures, and a flat copy of one model
# section for fast ngspice starts (made at run time outside the repository).

package require forge::cli
package require forge::spec

namespace eval forge::kit {
    variable prefix sky130_fd_sc_hd__
}

proc forge::kit::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        forge::cli::fail KIT MISSING "PDK_ROOT is not set; expected the folder that holds sky130A"
    }
    set root [::file join $env(PDK_ROOT) sky130A]
    if {![::file isdirectory $root]} {
        forge::cli::fail KIT MISSING "kit folder \"$root\" is missing"
    }
    return $root
}

# Path of a kit file below sky130A; fails naming the file if it is missing.
proc forge::kit::path {args} {
    set path [::file join [pdk_root] {*}$args]
    if {![::file exists $path]} {
        forge::cli::fail KIT MISSING "kit file \"$path\" is missing"
    }
    return $path
}

# The kit's combined model library. The table check's direct BSIM4 runs load
# it with a section (.lib FILE SECTION), as a user would; the sweeps and the
# transistor-level replay load flat_lib's copy of one section.
proc forge::kit::model_lib {} {
    return [path libs.tech combined sky130.lib.spice]
}

proc forge::kit::cell_netlist {} {
    return [path libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc forge::kit::cell_gds {} {
    return [path libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
}

proc forge::kit::liberty_file {name} {
    return [path libs.ref sky130_fd_sc_hd lib $name.lib]
}

# Full cell name from a name with or without the library prefix.
proc forge::kit::cell_name {name} {
    variable prefix
    if {[string match ${prefix}* $name]} { return $name }
    return $prefix$name
}

# Corner sections of the model library, as read from that file.
proc forge::kit::sections {} {
    set f [open [model_lib]]
    set text [read $f]
    close $f
    set out {}
    foreach {- name} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} $text] {
        lappend out $name
    }
    return $out
}

# The sections a command can use: those of the model library that have a
# corner pair (a supply) in the specification, in the library's order.
proc forge::kit::usable_sections {} {
    set paired {}
    foreach row [forge::spec::corners] {
        lassign $row k s
        if {$k eq "sky130A"} { lappend paired $s }
    }
    return [lmap s [sections] {expr {$s in $paired ? $s : [continue]}}]
}

# liberty_pairs -> {{section temp liberty-name} ...}: the specification's
# sky130A corner pairs that name a kit Liberty present in the kit, in the
# order of corners.tsv.
proc forge::kit::liberty_pairs {} {
    set dir [::file join [pdk_root] libs.ref sky130_fd_sc_hd lib]
    set out {}
    foreach row [forge::spec::corners] {
        lassign $row k s v t lib
        if {$k eq "sky130A" && $lib ne "-" && [::file exists [::file join $dir $lib.lib]]} {
            lappend out [list $s $t $lib]
        }
    }
    return $out
}

# "tt:25, tt:100, ...": the pairs of liberty_pairs as section:temperature
proc forge::kit::Pair_names {} {
    return [join [lmap p [liberty_pairs] {expr {"[lindex $p 0]:[lindex $p 1]"}}] {, }]
}

# "CMD: " for the command dispatch runs, "" outside one
proc forge::kit::Pre {} {
    set cmd [forge::cli::running]
    return [expr {$cmd eq "" ? "" : "$cmd: "}]
}

proc forge::kit::check_section {section} {
    set have [usable_sections]
    if {$section in $have} { return $section }
    set what "[Pre]corner \"$section\" is not a section of [model_lib]"
    if {$section in [sections]} {
        set what "[Pre]corner \"$section\" is a section of [model_lib] without a corner pair\
            in the specification"
    }
    forge::cli::fail INPUT CORNER "$what; expected one of [join $have {, }]"
}

proc forge::kit::check_temp {temp} {
    set lo [forge::spec::limit temp_min_c]
    set hi [forge::spec::limit temp_max_c]
    if {![forge::cli::finite $temp]} {
        forge::cli::fail INPUT TEMP "[Pre]temperature \"$temp\" is not a number; expected $lo..$hi C"
    }
    if {$temp < $lo || $temp > $hi} {
        forge::cli::fail INPUT TEMP "[Pre]temperature $temp C is outside $lo..$hi C"
    }
    return $temp
}

# check_liberty_pair SECTION TEMP ?CMD? -> the kit Liberty file of the pair;
# a section and temperature that are not a pair with a kit Liberty present
# (a section the library lacks, a temperature that is not a number among
# them) are an error listing the pairs that are.
proc forge::kit::check_liberty_pair {section temp {cmd ""}} {
    set pre [expr {$cmd eq "" ? "" : "$cmd: "}]
    set choices "a corner pair with a kit Liberty (section:temperature C): [Pair_names]"
    if {$section ni [sections]} {
        forge::cli::fail INPUT CORNER "${pre}corner \"$section\" is not a section of [model_lib];\
            expected the section of $choices"
    }
    if {![forge::cli::finite $temp]} {
        forge::cli::fail INPUT TEMP "${pre}temperature \"$temp\" is not a number; expected the\
            temperature of $choices"
    }
    foreach p [liberty_pairs] {
        lassign $p s t lib
        if {$s eq $section && [forge::cli::finite $temp] && $t == $temp} {
            return [liberty_file $lib]
        }
    }
    forge::cli::fail INPUT CORNER "${pre}corner $section at $temp C has no kit Liberty; expected\
        a corner pair with one (section:temperature C): [Pair_names]"
}

# Write a flat copy of one section of the model library into dir and return
# its path. Includes below continuous/ are inlined; the rest stay includes
# with absolute paths. The copy is rewritten only when missing.
proc forge::kit::flat_lib {section dir} {
    check_section $section
    set lib [model_lib]
    set base [::file dirname $lib]
    set out [::file join $dir flat_$section.lib]
    if {[::file exists $out]} { return $out }
    ::file mkdir $dir
    set f [open $lib]
    set text [read $f]
    close $f
    set body {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        if {!$inside && [regexp "^\\.lib\\s+[list $section]\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp "^\\.endl\\s+[list $section]\\s*\$" $line]} {
            set closed 1
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$closed} {
        forge::cli::fail KIT PARSE "section \"$section\" of $lib has no .endl"
    }
    set body [join $body \n]
    set flat "* flat copy of section $section of $lib, made by forge-inversion\n"
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            set path [::file join $base $inc]
            if {![::file exists $path]} {
                forge::cli::fail KIT MISSING "kit file \"$path\" (included by $lib) is missing"
            }
            if {[string match continuous/* $inc]} {
                set g [open $path]
                append flat "* from $inc\n" [read $g] "\n"
                close $g
            } else {
                append flat ".include \"$path\"\n"
            }
        } else {
            append flat $line "\n"
        }
    }
    return [forge::cli::write_file $out $flat]
}

# The Python that draws the plots: FORGE_PYTHON, else Debian's python3 (where
# python3-matplotlib installs), else python3 on PATH. It must import
# matplotlib; a plot that cannot be drawn is an error, never skipped.
proc forge::kit::python {} {
    global env
    variable python
    if {[info exists python]} { return $python }
    set cands {}
    if {[info exists env(FORGE_PYTHON)]} { lappend cands $env(FORGE_PYTHON) }
    lappend cands /usr/bin/python3 python3
    foreach c $cands {
        if {![catch {exec $c -c "import matplotlib" 2>@1}]} {
            set python $c
            return $c
        }
    }
    forge::cli::fail TOOL MISSING "no python3 that imports matplotlib (tried [join $cands {, }]);\
        install python3-matplotlib"
}

package provide forge::kit 0.1

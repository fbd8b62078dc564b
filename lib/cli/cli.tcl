# forge::cli -- the shared flag parser, argument checks and command registry.
# After OpenSTA's tcl/ layer: each command registers its synopsis and help
# once; every command parses its flags with forge::cli::parse.

namespace eval forge::cli {
    variable commands [dict create]
    # flags that name a folder in every command (an output or a table folder)
    variable folder_flags {-out -tables}
    # the command dispatch runs ("" outside it): the corner and temperature
    # checks name it in their errors
    variable running ""
    namespace export parse check_float check_positive check_range \
        register fail
}

# Raise an error with a machine-readable errorcode {FORGE AREA KIND}.
proc forge::cli::fail {area kind msg} {
    return -code error -errorcode [list FORGE $area $kind] $msg
}

# parse cmd argv spec -- spec is a list of {-key kind default} where kind is
# "value" (takes one argument), "flag" (boolean), "required", or "path" and
# "required_path": a file or folder, made absolute against the working folder
# here, so that a relative one still names the same place once ngspice runs
# in its own run folder. A folder flag (-out, -tables) that names a file, or
# a place below a file, is refused here. Returns a dict without the leading
# dashes.
proc forge::cli::parse {cmd argv spec} {
    variable folder_flags
    set out [dict create]
    set kinds [dict create]
    foreach item $spec {
        lassign $item key kind default
        dict set kinds $key $kind
        switch -- $kind {
            flag     { dict set out [string range $key 1 end] 0 }
            value    { dict set out [string range $key 1 end] $default }
            path     { dict set out [string range $key 1 end] [Path $default] }
            required - required_path {}
            default  { error "bad flag kind $kind for $key" }
        }
    }
    set i 0
    set n [llength $argv]
    while {$i < $n} {
        set key [lindex $argv $i]
        if {![dict exists $kinds $key]} {
            fail INPUT FLAG "$cmd: unknown flag \"$key\"; expected one of\
                [join [lsort [dict keys $kinds]] {, }]"
        }
        set kind [dict get $kinds $key]
        if {$kind eq "flag"} {
            dict set out [string range $key 1 end] 1
            incr i
            continue
        }
        if {$i + 1 >= $n} {
            fail INPUT FLAG "$cmd: flag \"$key\" needs a value"
        }
        set v [lindex $argv [expr {$i + 1}]]
        if {$kind in {path required_path}} {
            if {$v eq ""} { fail INPUT FLAG "$cmd: flag \"$key\" needs a file or folder, not an empty string" }
            set v [Path $v]
            if {$key in $folder_flags} { Folder_flag $cmd $key $v }
        }
        dict set out [string range $key 1 end] $v
        incr i 2
    }
    foreach item $spec {
        lassign $item key kind
        if {$kind in {required required_path} && ![dict exists $out [string range $key 1 end]]} {
            fail INPUT FLAG "$cmd: flag \"$key\" is required"
        }
    }
    return $out
}

# Folder_flag CMD KEY PATH: PATH (absolute) must be a folder or a place where
# one can be made: neither it nor a folder above it may be a file.
proc forge::cli::Folder_flag {cmd key path} {
    if {[file exists $path] && ![file isdirectory $path]} {
        fail INPUT PATH "$cmd: $key \"$path\" is a file; expected a folder"
    }
    set up [Existing_above $path]
    if {![file isdirectory $up]} {
        fail INPUT PATH "$cmd: $key \"$path\" lies below \"$up\", which is a file;\
            expected a folder"
    }
    return $path
}

# the path itself when it exists, else the nearest folder above it that does
proc forge::cli::Existing_above {path} {
    set up $path
    while {![file exists $up] && [file dirname $up] ne $up} {
        set up [file dirname $up]
    }
    return $up
}

# check_out CMD KEY DIR: DIR (absolute) is a folder the command may write
# into: it is a folder this user can write to, or it can be made in one.
# Nothing is written; call it after every other check of the command.
proc forge::cli::check_out {cmd key dir} {
    Folder_flag $cmd $key $dir
    set up [Existing_above $dir]
    if {![file writable $up]} {
        if {$up eq $dir} {
            fail INPUT PATH "$cmd: $key \"$dir\" is a read-only folder; expected a folder\
                this user can write to"
        }
        fail INPUT PATH "$cmd: $key \"$dir\" cannot be made: \"$up\" is a read-only\
            folder; expected a folder this user can write to"
    }
    return $dir
}

# running -> the command dispatch runs now ("" when none)
proc forge::cli::running {} {
    variable running
    return $running
}

# an absolute path, or "" for none
proc forge::cli::Path {p} {
    return [expr {$p eq "" ? "" : [file normalize $p]}]
}

# finite V -> 1 when V is a finite number, else 0 (Tcl reads "NaN" and
# "Inf" as doubles; neither is a value to judge)
proc forge::cli::finite {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[catch {expr {abs($v) < Inf}} ok]} { return 0 }
    return $ok
}

proc forge::cli::check_float {cmd key value} {
    if {![string is double -strict $value]} {
        fail INPUT NUMBER "$cmd: $key \"$value\" is not a number"
    }
    return $value
}

proc forge::cli::check_positive {cmd key value} {
    check_float $cmd $key $value
    if {$value <= 0} {
        fail INPUT NUMBER "$cmd: $key \"$value\" must be greater than 0"
    }
    return $value
}

proc forge::cli::check_range {cmd key value lo hi} {
    check_float $cmd $key $value
    if {$value < $lo || $value > $hi} {
        fail INPUT RANGE "$cmd: $key \"$value\" is outside $lo..$hi"
    }
    return $value
}

# register name synopsis help body-proc
proc forge::cli::register {name synopsis help procname} {
    variable commands
    dict set commands $name [dict create synopsis $synopsis help $help proc $procname]
}

proc forge::cli::names {} {
    variable commands
    return [lsort [dict keys $commands]]
}

proc forge::cli::help {{name ""}} {
    variable commands
    if {$name eq ""} {
        set out "usage: forge-inversion COMMAND ?flags?\ncommands:\n"
        foreach c [names] {
            append out "  [dict get $commands $c synopsis]\n"
        }
        return $out
    }
    if {![dict exists $commands $name]} {
        fail INPUT COMMAND "help: unknown command \"$name\"; expected one of [join [names] {, }]"
    }
    return "[dict get $commands $name synopsis]\n\n[dict get $commands $name help]"
}

proc forge::cli::dispatch {argv} {
    variable commands
    set name [lindex $argv 0]
    if {$name eq "" || $name eq "help"} {
        return [help [lindex $argv 1]]
    }
    if {![dict exists $commands $name]} {
        fail INPUT COMMAND "unknown command \"$name\"; expected one of [join [names] {, }]"
    }
    variable running
    set outer $running
    set running $name
    try {
        return [[dict get $commands $name proc] [lrange $argv 1 end]]
    } finally {
        set running $outer
    }
}

# write_file PATH TEXT: write the whole text through a temporary file renamed
# into place, so a failed run never leaves a half-written file. Returns PATH.
proc forge::cli::write_file {path text} {
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
    return $path
}

# read_text PATH AREA KIND WHAT -> the whole text of the file PATH; a file
# that is not there is {FORGE AREA KIND} with the message WHAT.
proc forge::cli::read_text {path area kind what} {
    if {![file isfile $path]} { fail $area $kind $what }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

package provide forge::cli 0.1

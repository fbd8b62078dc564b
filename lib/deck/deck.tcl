# forge::deck -- SPICE and Verilog-A templates with named placeholders.
# A placeholder is written {{NAME}}; fill replaces each from a dict. A name
# in the template missing from the dict, or a dict key the template never
# uses, is an error: a deck is never written half filled.

namespace eval forge::deck {
    variable dir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] templates]
}

proc forge::deck::template_dir {} {
    variable dir
    return $dir
}

# Read a template by its path below templates/.
proc forge::deck::template {name} {
    set path [file join [template_dir] $name]
    if {![file exists $path]} {
        return -code error -errorcode {FORGE DECK TEMPLATE} \
            "template \"$name\" is missing from [template_dir]"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc forge::deck::fill {text values {what template}} {
    set names [lsort -unique [regexp -all -inline {\{\{[A-Z0-9_]+\}\}} $text]]
    set map {}
    foreach ph $names {
        set key [string range $ph 2 end-2]
        if {![dict exists $values $key]} {
            return -code error -errorcode {FORGE DECK PLACEHOLDER} \
                "$what: placeholder $ph has no value"
        }
        lappend map $ph [dict get $values $key]
    }
    foreach key [dict keys $values] {
        if {"\{\{$key\}\}" ni $names} {
            return -code error -errorcode {FORGE DECK PLACEHOLDER} \
                "$what: value \"$key\" fills no placeholder"
        }
    }
    return [string map $map $text]
}

# Fill the template file NAME (below templates/).
proc forge::deck::render {name values} {
    return [fill [template $name] $values $name]
}

package provide forge::deck 0.1

# The limits and corner pairs the code uses against the specification's
# tables (limits.tsv, corners.tsv beside SPEC.md). A missing specification is
# a failure.
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require forge::spec
package require forge::unmet

set specdir [forge::unmet::spec_dir]
proc tsv {name} {
    set f [open [file join $::specdir $name]]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set head [split [lindex $lines 0] \t]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set d [dict create]
        foreach h $head v [split $l \t] { dict set d $h $v }
        lappend rows $d
    }
    return $rows
}

test spec-1.1 {every limit of limits.tsv is in the code with the same value} -body {
    set bad {}
    foreach r [tsv limits.tsv] {
        set n [dict get $r name]
        if {![dict exists [forge::spec::limits] $n]} { lappend bad "$n missing"; continue }
        if {[dict get [forge::spec::limits] $n] != [dict get $r value]} {
            lappend bad "$n [dict get [forge::spec::limits] $n] != [dict get $r value]"
        }
    }
    set bad
} -result {}
test spec-1.2 {the code holds no limit that limits.tsv lacks} -body {
    set names [lmap r [tsv limits.tsv] {dict get $r name}]
    set extra {}
    foreach n [dict keys [forge::spec::limits]] { if {$n ni $names} { lappend extra $n } }
    set extra
} -result {}
test spec-1.3 {corner pairs (kit, section, supply, temperature, Liberty) equal corners.tsv} -body {
    set want [lmap r [tsv corners.tsv] {list [dict get $r kit] [dict get $r section] \
        [format %.2f [dict get $r vdd_v]] [dict get $r temp_c] [dict get $r liberty]}]
    set have [lmap r [forge::spec::corners] {lassign $r k s v t l; list $k $s [format %.2f $v] $t $l}]
    expr {$want eq $have ? "equal" : "differ: $have vs $want"}
} -result equal
test spec-1.4 {limit: unknown name is an error naming it} -body {
    forge::spec::limit nokit_limit
} -returnCodes error -result {no limit named "nokit_limit" in the specification's limits}
test spec-1.5 {vdd and Liberty of the first corner} -body {
    list [forge::spec::vdd tt] [forge::spec::liberty tt 25] [forge::spec::liberty tt 125]
} -result {1.80 sky130_fd_sc_hd__tt_025C_1v80 -}
test spec-1.6 {vdd of a section with no corner pair} -body {
    forge::spec::vdd nokit
} -returnCodes error -result {corner section "nokit" has no corner pair in the specification for sky130A}
cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::deck

test deck-1.1 {fill: every placeholder replaced} -body {
    forge::deck::fill "V1 {{A}} 0 {{B}}\n.tran {{A}}" {A n1 B 1.8}
} -result "V1 n1 0 1.8\n.tran n1"
test deck-1.2 {fill: a placeholder without a value is an error naming it} -body {
    forge::deck::fill "V1 {{A}} 0 {{B}}" {A n1}
} -returnCodes error -result {template: placeholder {{B}} has no value}
test deck-1.3 {fill: a value that fills nothing is an error naming it} -body {
    forge::deck::fill "V1 {{A}} 0" {A n1 C 3}
} -returnCodes error -result {template: value "C" fills no placeholder}
test deck-1.4 {template: a missing template names it} -body {
    catch {forge::deck::template nokit/none.sp} m o
    list [dict get $o -errorcode] [string match {template "nokit/none.sp" is missing from *} $m]
} -result {{FORGE DECK TEMPLATE} 1}
test deck-1.5 {render: the sweep templates (the deck, a vsb block of copies) fill with their own placeholders} -body {
    lmap t {sweep/device.sp sweep/device_vsb.sp} {
        lsort -unique [lmap {- n} [regexp -all -inline {\{\{([A-Z0-9_]+)\}\}} [forge::deck::template $t]] {set n}]
    }
} -result {{CORNER DC_VECTORS FREQ JA JPD JQD JVG LIB L_UM MODEL NJPOINTS RELTOL TEMP VDS_LIST VGS_LIST VJ_LIST VSB_BLOCKS W_UM} {K L_UM MODEL VB VSB W_UM}}
cleanupTests

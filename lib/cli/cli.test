package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require forge::cli

test cli-1.1 {parse: flags, values and defaults} -body {
    forge::cli::parse t {-out d -v} {{-out value x} {-v flag} {-n value 3}}
} -result {out d v 1 n 3}
test cli-1.2 {parse: unknown flag names the flag and the choices} -body {
    forge::cli::parse t {-bad 1} {{-out value x}}
} -returnCodes error -result {t: unknown flag "-bad"; expected one of -out}
test cli-1.3 {parse: unknown flag has errorcode FORGE INPUT FLAG} -body {
    catch {forge::cli::parse t {-bad 1} {{-out value x}}} m o
    dict get $o -errorcode
} -result {FORGE INPUT FLAG}
test cli-1.4 {parse: missing value} -body {
    forge::cli::parse t {-out} {{-out value x}}
} -returnCodes error -result {t: flag "-out" needs a value}
test cli-1.5 {parse: required flag} -body {
    forge::cli::parse t {} {{-table required}}
} -returnCodes error -result {t: flag "-table" is required}
test cli-2.1 {check_range: just past the upper end fails} -body {
    forge::cli::check_range t -temp 125.001 -40 125
} -returnCodes error -result {t: -temp "125.001" is outside -40..125}
test cli-2.2 {check_range: ends pass} -body {
    list [forge::cli::check_range t -temp 125 -40 125] [forge::cli::check_range t -temp -40 -40 125]
} -result {125 -40}
test cli-2.3 {check_float: garbled number} -body {
    forge::cli::check_float t -vgs 1.2x
} -returnCodes error -result {t: -vgs "1.2x" is not a number}
test cli-3.1 {write_file: the whole text, no temporary file left, path returned} -body {
    set p [file join [::tcltest::temporaryDirectory] w31.txt]
    set r [forge::cli::write_file $p "a\nb"]
    set f [open $p]; set t [read $f]; close $f
    list [expr {$r eq $p}] $t [llength [glob -nocomplain $p.tmp*]]
} -result [list 1 "a\nb" 0]
test cli-3.2 {write_file: a folder that does not exist is an error, nothing written} -body {
    set p [file join [::tcltest::temporaryDirectory] nokit w32.txt]
    list [catch {forge::cli::write_file $p x}] [file exists $p]
} -result {1 0}
test cli-4.1 {parse: a path flag given relative is made absolute against the working folder; its default too} -body {
    set o [forge::cli::parse t {-out a/b -tables x} {{-out required_path} {-tables path ""} {-listed path etc/l.tsv}}]
    list [expr {[dict get $o out] eq [file join [pwd] a b]}] [expr {[dict get $o tables] eq [file join [pwd] x]}] \
        [expr {[dict get $o listed] eq [file join [pwd] etc l.tsv]}]
} -result {1 1 1}
test cli-4.2 {parse: an absolute path is kept; an unset optional path with no default stays empty} -body {
    set o [forge::cli::parse t {-out /nokit/b} {{-out required_path} {-tables path ""}}]
    list [dict get $o out] [dict get $o tables]
} -result {/nokit/b {}}
test cli-4.3 {parse: a required path that is missing, or given as an empty string, is an error naming the flag} -body {
    list [catch {forge::cli::parse t {} {{-out required_path}}} m1] $m1 \
         [catch {forge::cli::parse t {-out {}} {{-out required_path}}} m2] $m2
} -result {1 {t: flag "-out" is required} 1 {t: flag "-out" needs a file or folder, not an empty string}}
test cli-5.1 {finite: numbers yes; NaN, Inf, -Inf, text and empty no} -body {
    lmap v {1 -2.5e-12 0 NaN nan Inf -Inf inf 1.0x {}} {forge::cli::finite $v}
} -result {1 1 1 0 0 0 0 0 0 0}
test cli-6.1 {read_text: the whole text of a file; a missing file, or a folder, is the error given} -body {
    set d [makeDirectory readtext]
    set p [makeFile "two\nlines" rt.txt $d]
    list [forge::cli::read_text $p T X "no $p"] \
        [catch {forge::cli::read_text [file join $d none] T MISSING "no such file"} m o] $m [dict get $o -errorcode] \
        [catch {forge::cli::read_text $d T MISSING "a folder"} m2] $m2
} -result {{two
lines
} 1 {no such file} {FORGE T MISSING} 1 {a folder}}
cleanupTests

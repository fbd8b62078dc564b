# forge::main -- loads every command package; each registers its own commands.
package require forge::cli
foreach pkg {
    forge::table forge::netlist forge::fit forge::gmid forge::veriloga
    forge::replay forge::liberty forge::checks forge::unmet forge::flow forge::devparam
} {
    package require $pkg
}
package provide forge::main 0.1

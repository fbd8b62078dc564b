# convert.tcl MODEL W L CORNER TEMP HASH -- run by a sweep's job in its run
# folder after ngspice exited 0 (forge::ngspice::prepare -post): the table
# file run_table.tbl from the run's points.txt and junction.txt
# (forge::table::convert), so that the tables of a sweep are written by the
# workers in parallel. The sweeping process copies it to the tables folder
# when its deck hash is the job's, and converts the run itself otherwise.
set auto_path [linsert $auto_path 0 [file dirname [file dirname [file normalize [info script]]]]]
package require forge::table
forge::table::convert [pwd] [file join [pwd] run_table.tbl] {*}$argv

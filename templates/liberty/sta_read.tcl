# OpenSTA script filled by forge::liberty::sta_read: read one Liberty file
# and report every cell it holds (pins and timing arcs). The completion
# marker is printed last; a run that does not print it is not ok.
puts "FORGE-STA-BEGIN"
read_liberty {{LIBERTY}}
foreach lib [get_libs *] {
    puts "FORGE-STA-LIBRARY [get_name $lib]"
}
foreach cell [get_lib_cells */*] {
    report_lib_cell [get_full_name $cell]
}
puts "FORGE-STA-DONE"

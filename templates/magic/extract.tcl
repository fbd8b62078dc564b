# Magic batch script: extract one standard cell with parasitic capacitance.
# Filled by forge::netlist::extract (named placeholders) and run with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# in the output folder, where Magic writes the .ext file and the netlist.
# Units: the kit's magicrc sets "ext2spice scale off", so w, l, pd, ps come
# out as plain numbers in um and ad, as in um^2, to be scaled by the model
# library's ".option scale=1.0u", the convention of the kit's hd netlist.
load {{MAG}}
select top cell
extract style ngspice()
extract do capacitance
extract do coupling
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice merge none
ext2spice cthresh 0
ext2spice extresist off
ext2spice -o {{RAW}}
quit -noprompt

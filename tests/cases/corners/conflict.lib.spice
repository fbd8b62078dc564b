* two lines of one section that name different devices
* sf  --- Slow N/Fast P device, nominal resistance, nominal capacitance
* fs  --- Fast N/Slow P device, nominal resistance, nominal capacitance
* sf  --- Fast N/Slow P device, nominal resistance, nominal capacitance
.lib sf
.endl sf

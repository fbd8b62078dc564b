* a model library header with some lines garbled
*
* tt  Typical N/P device, nominal resistance (no "---": not read)
* ss  --- Slow  N/P device, nominal resistance, nominal capacitance
* sf  --- Slo N/Fast P device, nominal resistance (a misspelt word: not read)
* fs  --- Fast N/Slow P device, nominal resistance, nominal capacitance
* hh  --- Slow N/Fast resistance (names no P device: not read)
*
.lib tt
* ff  --- Fast N/P device, nominal resistance (after the first .lib: not read)
.endl tt

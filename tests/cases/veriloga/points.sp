* forge-inversion veriloga.test: one device at a list of bias points.
* At each point an operating point (the drain current i(vdn)) and a
* small-signal run at 1 kHz with the unit source on {{AC_ON}} (real part:
* terminal conductance; imaginary part over 2 pi f: capacitance).
* vgs = V(g) - V(s), vds = V(d) - V(s), vsb = V(s) - V(b), source at 0 V.
{{MODELS}}
.temp {{TEMP}}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15
{{OPTIONS}}
{{DEVICE}}
vdn d dn 0
vd d 0 dc 0 ac {{AC_D}}
vg g 0 dc 0 ac {{AC_G}}
vs s 0 dc 0
vb b 0 dc 0 ac {{AC_B}}
.control
set numdgt=15
{{POINTS}}
.endc
.end

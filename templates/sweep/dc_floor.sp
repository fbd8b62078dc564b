* forge-inversion DC floor of the device sweep: {{MODEL}} W={{W_UM}}um L={{L_UM}}um, section {{CORNER}}, {{TEMP}} C
* What a bias point costs ngspice at the least, against which the sweep
* deck (sweep/device.sp) is measured by tools/bench-tables: the device alone,
* the sweep deck's copy of the model library and its options, plain DC
* sweeps ({{WHAT}}), no small-signal run, nothing written; the log counts the
* points of every sweep ("No. of Data Rows").
.include "{{LIB}}"
.temp {{TEMP}}
.option reltol={{RELTOL}} abstol=1e-15 vntol=1e-9 gmin=1e-15 numdgt=12 keepopinfo
X1 d g s b {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd d 0 dc 0
vg g 0 dc 0
vs s 0 dc 0
vb b 0 dc 0
.control
{{SWEEPS}}
.endc
.end

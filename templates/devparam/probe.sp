* forge-inversion devparam probe: {{MODEL}} W={{W_UM}}um L={{L_UM}}um, section {{CORNER}}, {{TEMP}} C
* Names the BSIM4 bin model ngspice chose for the device and the model's
* BSIM4 code and version. "show" with altshow prints the whole model name
* (the plain listing cuts it at 21 characters).
.include "{{LIB}}"
.temp {{TEMP}}
X1 d g 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd d 0 dc {{VDS}}
vg g 0 dc {{VGS}}
.control
set altshow
op
show {{INST}} : l > probe.txt
showmod {{INST}} : version >> probe.txt
.endc
.end

* forge-inversion devparam values: {{MODEL}} W={{W_UM}}um L={{L_UM}}um, section {{CORNER}}, {{TEMP}} C
* One operating point at Vgs = Vds = {{VGS}} V (source and bulk at 0), then
* the values of the instance {{INST}} (effective length and width, stress
* and well proximity inputs, drain current) and the parameters of its bin
* model {{BIN}}, one "print" a value at 17 digits.
.include "{{LIB}}"
.temp {{TEMP}}
X1 d g 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd d 0 dc {{VDS}}
vg g 0 dc {{VGS}}
.control
set numdgt=17
echo forge-inversion devparam values > params.txt
op
{{PRINTS}}
.endc
.end

* forge-inversion devparam check: {{MODEL}} W={{W_UM}}um L={{L_UM}}um, section {{CORNER}}, {{TEMP}} C
* An independent check of forge::devparam's binning and temperature
* arithmetic. The bin model is altered (altermod on the instance) so that u0
* and vsat carry the values forge::devparam computed for this device at this
* temperature ({{U0_T}} m2/Vs, {{VSAT_T}} m/s), with their L, W and P terms,
* their temperature coefficients (ute, at) and the length term up set to 0;
* ngspice recomputes the size and temperature values of the bin at each
* operating point. The drain current at Vgs = Vds = {{VGS}} V must not
* change; u0 x 2, then vsat x 2, must change it.
.include "{{LIB}}"
.temp {{TEMP}}
X1 d g 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd d 0 dc {{VDS}}
vg g 0 dc {{VGS}}
.control
set numdgt=17
echo forge-inversion devparam values > altered.txt
op
let id_kit = @{{INST}}[id]
print id_kit >> altered.txt
{{ALTER}}
op
let id_flat = @{{INST}}[id]
print id_flat >> altered.txt
altermod {{INST}} u0 = {{U0_X2}}
op
let id_u0x2 = @{{INST}}[id]
print id_u0x2 >> altered.txt
altermod {{INST}} u0 = {{U0_T}}
altermod {{INST}} vsat = {{VSAT_X2}}
op
let id_vsatx2 = @{{INST}}[id]
print id_vsatx2 >> altered.txt
.endc
.end

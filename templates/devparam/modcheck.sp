* forge-inversion devparam model check: {{MODEL}} W={{W_UM}}um L={{L_UM}}um, section {{CORNER}}, {{TEMP}} C
* BSIM4's parameter check of the device's bin. The project's .spiceinit turns
* it off (set ng_nomodcheck); this deck turns it on again before its one
* operating point. A bin the check refuses stops the operating point: its
* "Fatal:" lines, and the "Warning:" lines of any bin, are in the log.
.include "{{LIB}}"
.temp {{TEMP}}
X1 d g 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd d 0 dc {{VDS}}
vg g 0 dc {{VGS}}
.control
set numdgt=17
unset ng_nomodcheck
op
echo forge-inversion devparam values > modcheck.txt
print @{{INST}}[id] >> modcheck.txt
.endc
.end

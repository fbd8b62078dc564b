* forge-inversion veriloga.test: a chain of {{NSTAGES}} inverters (nfet and
* pfet of one table each) driven by a {{RAMP}} s rail-to-rail ramp, the last
* stage loaded with {{LOAD}} F. Delays 50% to 50% from the input to node
* n{{NMEAS}}, transitions 20% to 80% at node n{{NMEAS}}. Maximum time step
* {{MAXSTEP}} s: at most a tenth of the fastest transition.
{{MODELS}}
.subckt inv a y vdd vss
{{INVERTER}}
.ends
.temp {{TEMP}}
.option chgtol=1e-16
vdd vdd 0 {{VDD}}
vin n0 0 PWL(0 0 {{T1}} 0 {{T1E}} {{VDD}} {{T2}} {{VDD}} {{T2E}} 0)
{{STAGES}}
cload n{{NSTAGES}} 0 {{LOAD}}
.tran {{TSTEP}} {{TSTOP}} 0 {{MAXSTEP}}
.meas tran delay_in_rise trig v(n0) val={{VMID}} rise=1 targ v(n{{NMEAS}}) val={{VMID}} rise=1
.meas tran delay_in_fall trig v(n0) val={{VMID}} fall=1 targ v(n{{NMEAS}}) val={{VMID}} fall=1
.meas tran rise_transition trig v(n{{NMEAS}}) val={{VLO}} rise=1 targ v(n{{NMEAS}}) val={{VHI}} rise=1
.meas tran fall_transition trig v(n{{NMEAS}}) val={{VHI}} fall=1 targ v(n{{NMEAS}}) val={{VLO}} fall=1
.end

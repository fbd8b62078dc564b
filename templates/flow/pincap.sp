* forge-inversion input capacitance of {{CELL}} pin {{PIN}} ({{MODELS_NAME}} models, {{NETLIST}} netlist)
* The pin is ramped 0 -> {{VDD}} V -> 0 in {{RAMP}} s while the other inputs are
* held at 0 V; the charge the source delivers over each ramp and its settling,
* divided by the supply, is the rise and the fall capacitance.
.temp {{TEMP}}
.option chgtol=1e-16 numdgt=12
{{MODELS_BLOCK}}
{{SUBCKT}}
{{DUT}}
vvdd vdd 0 dc {{VDD}}
{{HOLDS}}
vin {{NODE}} 0 pwl(0 0 {{T0}} 0 {{T1}} {{VDD}} {{T2}} {{VDD}} {{T3}} 0 {{T4}} 0)
.control
tran {{STEP}} {{T4}} 0 {{STEP}}
meas tran q_rise integ i(vin) from={{T0}} to={{T2}}
meas tran q_fall integ i(vin) from={{T2}} to={{T4}}
echo "q_rise $&q_rise" > pincap.txt
echo "q_fall $&q_fall" >> pincap.txt
.endc
.end

* forge-inversion replay testbench: {{CELL}} {{ARC_LABEL}} (rising clock edge)
* netlist {{NETLIST}}, models {{MODELS_NAME}}, section {{CORNER}}, {{TEMP}} C, {{VDD}} V
* clock transition {{SLEW}} s and load {{LOAD}} F in the Liberty's sense
* (time between the slew thresholds divided by slew_derate_from_library)
* Three rising clock edges: the first stores 0 (D low since t=0), the second
* stores 1 (Q rises), the third stores 0 (Q falls). D moves in the middle of
* each low clock phase, {{SETUP}} s before the next edge starts.
* Measurement names: <liberty table>__<related pin>_to_<pin>; check__* are the
* settle and ramp checks the code reads back.
{{MODELS}}
{{CELL_SUBCKT}}
.option chgtol=1e-16
.temp {{TEMP}}
VSUPPLY vdd 0 {{VDD}}
VCLOCK {{CLOCK}} 0 PWL({{CLOCK_PWL}})
VDATA {{DATA}} 0 PWL({{DATA_PWL}})
{{DUT}}
CLOAD {{OUTPUT}} 0 {{LOAD}}
.tran {{TSTEP}} {{TSTOP}} 0 {{MAXSTEP}}
.meas tran cell_rise__{{ARC}} trig v({{CLOCK}}) val={{V_IN_RISE}} td={{T_RISE_EDGE}} rise=1 targ v({{OUTPUT}}) val={{V_OUT_RISE}} td={{T_RISE_EDGE}} rise=1
.meas tran rise_transition__{{ARC}} trig v({{OUTPUT}}) val={{V_SLEW_LO_RISE}} td={{T_RISE_EDGE}} rise=1 targ v({{OUTPUT}}) val={{V_SLEW_HI_RISE}} td={{T_RISE_EDGE}} rise=1
.meas tran cell_fall__{{ARC}} trig v({{CLOCK}}) val={{V_IN_RISE}} td={{T_FALL_EDGE}} rise=1 targ v({{OUTPUT}}) val={{V_OUT_FALL}} td={{T_FALL_EDGE}} fall=1
.meas tran fall_transition__{{ARC}} trig v({{OUTPUT}}) val={{V_SLEW_HI_FALL}} td={{T_FALL_EDGE}} fall=1 targ v({{OUTPUT}}) val={{V_SLEW_LO_FALL}} td={{T_FALL_EDGE}} fall=1
.meas tran check__clock_slew_for_rise trig v({{CLOCK}}) val={{V_SLEW_LO_RISE}} td={{T_RISE_EDGE}} rise=1 targ v({{CLOCK}}) val={{V_SLEW_HI_RISE}} td={{T_RISE_EDGE}} rise=1
.meas tran check__clock_slew_for_fall trig v({{CLOCK}}) val={{V_SLEW_LO_RISE}} td={{T_FALL_EDGE}} rise=1 targ v({{CLOCK}}) val={{V_SLEW_HI_RISE}} td={{T_FALL_EDGE}} rise=1
.meas tran check__output_before_rise find v({{OUTPUT}}) at={{T_RISE_EDGE}}
.meas tran check__output_before_fall find v({{OUTPUT}}) at={{T_FALL_EDGE}}
.meas tran check__output_end find v({{OUTPUT}}) at={{T_END}}
.end

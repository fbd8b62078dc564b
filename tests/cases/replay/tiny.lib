/* Made up by forge-inversion for lib/replay/replay.test: a small Liberty with
   the structure of the kit's (header units and thresholds, one flop, one
   CLK->Q arc). Its numbers are invented; none comes from the kit. Slew
   thresholds 30/70 and slew_derate_from_library 0.5 differ from the kit's on
   purpose. Every table's four corners differ. */
library ("tiny_made_up") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 70.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.30, 0.40, 1.20", \
                           "0.35, 0.47, 1.30", \
                           "0.50, 0.66, 1.62");
                }
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.28, 0.36, 0.90", \
                           "0.33, 0.42, 0.97", \
                           "0.45, 0.57, 1.21");
                }
                rise_transition ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.03, 0.10, 0.95", \
                           "0.031, 0.102, 0.96", \
                           "0.036, 0.108, 0.98");
                }
                fall_transition ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.02, 0.06, 0.50", \
                           "0.021, 0.062, 0.51", \
                           "0.025, 0.066, 0.53");
                }
            }
        }
    }
}

/* One-cell Liberty written by forge-inversion (package forge::liberty).
   Units, thresholds, operating conditions, voltage map and table templates
   are those of the kit library sky130_fd_sc_hd__tt_025C_1v80 as read by
   forge::liberty::header. The timing tables are the values given to
   forge::liberty::write_cell; arcs not given are not written. */
library ("forge_inversion_sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("forge_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0531329, 0.122474, 0.282311");
        index_2 ("0.00343455, 0.00900162, 0.0235923");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.002036891667;
            rise_capacitance : 0.002036516667;
            fall_capacitance : 0.002037266667;
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001828727778;
            rise_capacitance : 0.001828177778;
            fall_capacitance : 0.001829277778;
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_fall ("forge_3x3") {
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00343455, 0.00900162, 0.0235923");
                    values ("0.3184435, 0.3410219, 0.3906256", \
                        "0.3431736, 0.3657325, 0.4153354", \
                        "0.3874156, 0.4099776, 0.4595967");
                }
                cell_rise ("forge_3x3") {
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00343455, 0.00900162, 0.0235923");
                    values ("0.3117556, 0.3541153, 0.4628337", \
                        "0.3369922, 0.3793527, 0.4880723", \
                        "0.3825009, 0.4248598, 0.5335771");
                }
                fall_transition ("forge_3x3") {
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00343455, 0.00900162, 0.0235923");
                    values ("0.0307044, 0.05241141, 0.1102445", \
                        "0.03071218, 0.05242142, 0.1102398", \
                        "0.0307082, 0.05241545, 0.1102449");
                }
                rise_transition ("forge_3x3") {
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00343455, 0.00900162, 0.0235923");
                    values ("0.05388762, 0.1108928, 0.2633675", \
                        "0.0538893, 0.1108935, 0.2633677", \
                        "0.05388404, 0.1108948, 0.26337");
                }
            }
        }
    }
}

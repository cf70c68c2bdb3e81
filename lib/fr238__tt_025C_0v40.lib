/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr238__tt_025C_0v40") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.4;
    operating_conditions ("tt_025C_0v40") {
        process : 1;
        temperature : 25;
        voltage : 0.4;
    }
    default_operating_conditions : "tt_025C_0v40";
    voltage_map ("VPWR", 0.4);
    voltage_map ("VPB", 0.4);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    default_max_transition : 26042.8;
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }

    cell ("fr238__inv_1") {
        area : 3.2844;
        cell_leakage_power : 0.00121788;
        leakage_power () {
            when : "!A";
            value : 3.83308e-06;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.00243193;
            related_pg_pin : "VPWR";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00150133;
            rise_capacitance : 0.0015014;
            fall_capacitance : 0.00150126;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("299.744, 350.712, 429.25, 564.539, 899.102", \
                        "429.439, 561.605, 768.64, 1059.44, 1435.37", \
                        "179.651, 514.35, 1045.58, 1805.04, 2743.48", \
                        "-1433.47, -736.87, 408.19, 2098.09, 4241.11", \
                        "-6716.08, -5456.16, -3266.71, 163.888, 4717.99");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("196.008, 208.764, 237.643, 378.936, 846.09", \
                        "521.511, 553.077, 596.2, 645.615, 921.327", \
                        "1359.45, 1446.55, 1567.24, 1711.35, 1850.65", \
                        "2945.32, 3194.84, 3531.99, 3921.06, 4308.14", \
                        "5737.43, 6368.78, 7294.67, 8398.32, 9455.95");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1209.72, 1574.46, 2432.61, 4583.24, 9928.74", \
                        "1862.87, 2223.56, 3077.01, 5223.17, 10569.2", \
                        "3801.45, 4153.52, 4996.18, 7131.41, 12468.9", \
                        "8072.45, 8603.25, 9482.89, 11591.2, 16905.7", \
                        "16723.1, 17770.6, 19511.3, 22086.3, 27335.8");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1128.3, 1665.73, 2941.74, 6165.6, 14225.1", \
                        "1128.33, 1665.62, 2941.77, 6165.6, 14225.1", \
                        "1252.7, 1702.91, 2941.76, 6165.59, 14225.1", \
                        "2277.71, 2474.63, 3286.57, 6168.88, 14225.1", \
                        "4768.31, 5153.52, 5650.28, 7311.61, 14253.8");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00023138, 0.00023063, 0.000229804, 0.000228607, 0.000223831", \
                        "0.000231479, 0.000231296, 0.000231356, 0.000230052, 0.000225775", \
                        "0.00023624, 0.000235343, 0.000234351, 0.000232729, 0.000227416", \
                        "0.000256817, 0.000253285, 0.000248254, 0.000242112, 0.000234938", \
                        "0.000319142, 0.000310638, 0.000297378, 0.000279627, 0.000260407");
                }
                fall_power ("energy_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-2.63849e-05, -2.5096e-05, -2.37927e-05, -2.42652e-05, -3.20907e-05", \
                        "-3.2827e-05, -3.22846e-05, -3.18999e-05, -3.32405e-05, -4.08961e-05", \
                        "-4.05991e-05, -4.15886e-05, -4.32396e-05, -4.67326e-05, -5.61183e-05", \
                        "-4.77011e-05, -5.13793e-05, -5.70441e-05, -6.55285e-05, -7.94954e-05", \
                        "-4.927e-05, -5.83094e-05, -7.21547e-05, -9.16099e-05, -0.00011765");
                }
            }
        }
    }

    cell ("fr238__tap_1") {
        area : 1.0948;
        cell_leakage_power : 0;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }
}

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
        cell_leakage_power : 0.00121804;
        leakage_power () {
            when : "!A";
            value : 3.9924e-06;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.00243209;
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
            capacitance : 0.0015013;
            rise_capacitance : 0.00150134;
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
                    values ("299.761, 350.753, 429.249, 564.526, 899.074", \
                        "429.439, 561.604, 768.64, 1059.44, 1435.37", \
                        "179.649, 514.349, 1045.57, 1805.04, 2743.48", \
                        "-1433.47, -736.876, 408.186, 2098.09, 4241.1", \
                        "-6716.09, -5456.17, -3266.73, 163.876, 4717.98");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("195.964, 208.789, 237.657, 378.925, 846.151", \
                        "521.512, 553.077, 596.201, 645.615, 921.327", \
                        "1359.45, 1446.55, 1567.24, 1711.35, 1850.66", \
                        "2945.33, 3194.85, 3532, 3921.07, 4308.14", \
                        "5737.45, 6368.8, 7294.69, 8398.34, 9455.97");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1209.72, 1574.46, 2432.61, 4583.24, 9928.74", \
                        "1862.87, 2223.56, 3077.01, 5223.17, 10569.2", \
                        "3801.45, 4153.52, 4996.17, 7131.41, 12468.9", \
                        "8072.45, 8603.25, 9482.88, 11591.2, 16905.7", \
                        "16723.1, 17770.6, 19511.3, 22086.3, 27335.8");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1128.3, 1665.73, 2941.74, 6165.6, 14225.1", \
                        "1128.33, 1665.62, 2941.77, 6165.6, 14225.1", \
                        "1252.7, 1702.91, 2941.76, 6165.59, 14225.1", \
                        "2277.72, 2474.64, 3286.58, 6168.89, 14225.1", \
                        "4768.33, 5153.54, 5650.29, 7311.62, 14253.8");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000231402, 0.000230627, 0.000229787, 0.000228572, 0.0002238", \
                        "0.00023148, 0.000231296, 0.000231356, 0.000230053, 0.000225775", \
                        "0.00023624, 0.000235343, 0.00023435, 0.000232729, 0.000227415", \
                        "0.000256816, 0.000253284, 0.000248254, 0.000242112, 0.000234937", \
                        "0.000319142, 0.000310637, 0.000297377, 0.000279626, 0.000260404");
                }
                fall_power ("energy_5x5") {
                    index_1 ("542.557, 1519.16, 4340.46, 10851.1, 26042.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-2.62248e-05, -2.49416e-05, -2.36432e-05, -2.41204e-05, -3.19484e-05", \
                        "-3.28179e-05, -3.22759e-05, -3.18917e-05, -3.32334e-05, -4.08897e-05", \
                        "-4.05941e-05, -4.15836e-05, -4.32351e-05, -4.67292e-05, -5.61156e-05", \
                        "-4.7697e-05, -5.13759e-05, -5.70406e-05, -6.5526e-05, -7.9494e-05", \
                        "-4.9271e-05, -5.83106e-05, -7.21561e-05, -9.16123e-05, -0.000117654");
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

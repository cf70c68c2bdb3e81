/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr272__ss_n40C_0v40") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 0.4;
    operating_conditions ("ss_n40C_0v40") {
        process : 1;
        temperature : -40;
        voltage : 0.4;
    }
    default_operating_conditions : "ss_n40C_0v40";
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
    default_max_transition : 8.75118e+06;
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

    cell ("fr272__inv_1") {
        area : 3.7536;
        cell_leakage_power : 7.57727e-08;
        leakage_power () {
            when : "!A";
            value : 7.11237e-10;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 1.50834e-07;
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
            capacitance : 0.0014889;
            rise_capacitance : 0.00148895;
            fall_capacitance : 0.00148884;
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
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("110068, 120350, 137010, 161847, 217542", \
                        "225052, 251713, 293872, 353962, 429252", \
                        "419374, 491561, 603148, 759561, 952780", \
                        "589183, 763052, 1.02915e+06, 1.39638e+06, 1.84237e+06", \
                        "415347, 817129, 1.43132e+06, 2.27255e+06, 3.27971e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("41863.9, 44827.6, 49422.9, 69178.7, 143913", \
                        "111547, 117657, 127069, 138642, 173791", \
                        "308794, 321698, 340512, 365484, 395858", \
                        "763073, 786990, 821120, 866596, 923821", \
                        "1.80075e+06, 1.85387e+06, 1.92198e+06, 2.00456e+06, 2.10531e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("412293, 529195, 804793, 1.49732e+06, 3.22304e+06", \
                        "645913, 762537, 1.03781e+06, 1.72995e+06, 3.4556e+06", \
                        "1.32901e+06, 1.44511e+06, 1.71984e+06, 2.41152e+06, 4.13676e+06", \
                        "2.8817e+06, 3.0255e+06, 3.29942e+06, 3.99015e+06, 5.71476e+06", \
                        "6.06793e+06, 6.41165e+06, 6.92898e+06, 7.67983e+06, 9.40266e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("374831, 549318, 963709, 2.01052e+06, 4.62751e+06", \
                        "374887, 549356, 963705, 2.01052e+06, 4.62751e+06", \
                        "385412, 549567, 963709, 2.01052e+06, 4.62751e+06", \
                        "616419, 697316, 1.00459e+06, 2.01052e+06, 4.62751e+06", \
                        "1.47728e+06, 1.50887e+06, 1.5696e+06, 2.18975e+06, 4.62751e+06");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000231573, 0.000230992, 0.000230346, 0.000229509, 0.000227994", \
                        "0.000230616, 0.000230497, 0.000230802, 0.000229901, 0.000229202", \
                        "0.000228989, 0.000229548, 0.000230719, 0.000231608, 0.000234976", \
                        "0.000228123, 0.00022861, 0.000229536, 0.000230776, 0.000231661", \
                        "0.000230131, 0.000229871, 0.000229885, 0.000230348, 0.000231219");
                }
                fall_power ("energy_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-1.36458e-05, -1.22573e-05, -1.04174e-05, -7.91122e-06, -5.45761e-06", \
                        "-1.64686e-05, -1.51829e-05, -1.34417e-05, -1.11575e-05, -8.70541e-06", \
                        "-1.91269e-05, -1.81229e-05, -1.65695e-05, -1.44474e-05, -1.22436e-05", \
                        "-2.09787e-05, -2.0246e-05, -1.90505e-05, -1.71164e-05, -1.53032e-05", \
                        "-2.0889e-05, -2.08586e-05, -2.06227e-05, -1.97501e-05, -1.83618e-05");
                }
            }
        }
    }

    cell ("fr272__tap_1") {
        area : 1.2512;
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

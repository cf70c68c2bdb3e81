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
        cell_leakage_power : 2.362e-07;
        leakage_power () {
            when : "!A";
            value : 1.61329e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 3.11071e-07;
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
            rise_capacitance : 0.00148896;
            fall_capacitance : 0.00148883;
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
                    index_1 ("182288, 510407, 1.45831e+06, 3.64576e+06, 8.74986e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("110056, 120340, 136990, 161826, 217518", \
                        "225017, 251678, 293819, 353907, 429191", \
                        "419151, 491365, 602980, 759407, 952625", \
                        "588302, 762310, 1.02857e+06, 1.39592e+06, 1.84198e+06", \
                        "411992, 814321, 1.42918e+06, 2.27104e+06, 3.27861e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("182288, 510407, 1.45831e+06, 3.64576e+06, 8.74986e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("41848, 44808.9, 49433.5, 69176.7, 143913", \
                        "111594, 117650, 127093, 138655, 173794", \
                        "309095, 321938, 340671, 365568, 395889", \
                        "764590, 788248, 821994, 867104, 924064", \
                        "1.80707e+06, 1.85921e+06, 1.92594e+06, 2.00704e+06, 2.10663e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("182288, 510407, 1.45831e+06, 3.64576e+06, 8.74986e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("412193, 529076, 804636, 1.49707e+06, 3.22257e+06", \
                        "645722, 762323, 1.03755e+06, 1.72959e+06, 3.45501e+06", \
                        "1.32858e+06, 1.44464e+06, 1.71931e+06, 2.41086e+06, 4.13584e+06", \
                        "2.88057e+06, 3.02448e+06, 3.29832e+06, 3.98886e+06, 5.71316e+06", \
                        "6.06403e+06, 6.40827e+06, 6.92623e+06, 7.67727e+06, 9.39964e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("182288, 510407, 1.45831e+06, 3.64576e+06, 8.74986e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("374848, 549342, 963753, 2.01061e+06, 4.62772e+06", \
                        "374901, 549378, 963748, 2.01061e+06, 4.62772e+06", \
                        "385540, 549603, 963752, 2.01061e+06, 4.62772e+06", \
                        "617691, 698218, 1.00502e+06, 2.01061e+06, 4.62772e+06", \
                        "1.48292e+06, 1.5136e+06, 1.57289e+06, 2.19119e+06, 4.62772e+06");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("182288, 510407, 1.45831e+06, 3.64576e+06, 8.74986e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000231381, 0.000230915, 0.000230078, 0.000229592, 0.00022785", \
                        "0.000230372, 0.000230416, 0.000230684, 0.000229798, 0.000228982", \
                        "0.000228616, 0.000229503, 0.000230284, 0.00023131, 0.00023473", \
                        "0.000227788, 0.00022828, 0.000229233, 0.000230202, 0.000230975", \
                        "0.000229522, 0.00022922, 0.000229019, 0.000229372, 0.000229866");
                }
                fall_power ("energy_5x5") {
                    index_1 ("182288, 510407, 1.45831e+06, 3.64576e+06, 8.74986e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-1.36909e-05, -1.23554e-05, -1.03991e-05, -8.19241e-06, -6.03937e-06", \
                        "-1.67193e-05, -1.5491e-05, -1.36871e-05, -1.16348e-05, -9.52035e-06", \
                        "-1.93932e-05, -1.8359e-05, -1.6767e-05, -1.48462e-05, -1.30292e-05", \
                        "-2.1415e-05, -2.07008e-05, -1.95096e-05, -1.81361e-05, -1.64148e-05", \
                        "-2.15625e-05, -2.17139e-05, -2.14751e-05, -2.08762e-05, -2.01286e-05");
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

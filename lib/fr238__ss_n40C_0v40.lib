/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr238__ss_n40C_0v40") {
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
    default_max_transition : 8.7378e+06;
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
        cell_leakage_power : 7.57987e-08;
        leakage_power () {
            when : "!A";
            value : 7.63278e-10;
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
            capacitance : 0.00145713;
            rise_capacitance : 0.00145714;
            fall_capacitance : 0.00145711;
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
                    index_1 ("182037, 509704, 1.4563e+06, 3.64075e+06, 8.7378e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("110044, 120342, 136789, 161615, 217305", \
                        "224538, 251328, 293451, 353486, 428708", \
                        "418807, 490900, 602369, 758592, 951608", \
                        "588795, 762361, 1.02808e+06, 1.39484e+06, 1.84028e+06", \
                        "416503, 817454, 1.4306e+06, 2.2706e+06, 3.2764e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("182037, 509704, 1.4563e+06, 3.64075e+06, 8.7378e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("42044.9, 44986, 49445.7, 69330.1, 143943", \
                        "111749, 118051, 127071, 138822, 173745", \
                        "309324, 322057, 340592, 365352, 395443", \
                        "763839, 787417, 821069, 866063, 922903", \
                        "1.80133e+06, 1.85385e+06, 1.92119e+06, 2.00295e+06, 2.10304e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("182037, 509704, 1.4563e+06, 3.64075e+06, 8.7378e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("411607, 528424, 803910, 1.49631e+06, 3.22189e+06", \
                        "645042, 761588, 1.03675e+06, 1.72877e+06, 3.45428e+06", \
                        "1.32715e+06, 1.4432e+06, 1.71786e+06, 2.40942e+06, 4.13454e+06", \
                        "2.87772e+06, 3.02125e+06, 3.29511e+06, 3.98574e+06, 5.71025e+06", \
                        "6.06021e+06, 6.40319e+06, 6.91961e+06, 7.66986e+06, 9.39261e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("182037, 509704, 1.4563e+06, 3.64075e+06, 8.7378e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375729, 550226, 964611, 2.01141e+06, 4.62841e+06", \
                        "375727, 550243, 964600, 2.01141e+06, 4.62841e+06", \
                        "386420, 550518, 964601, 2.01141e+06, 4.6284e+06", \
                        "617347, 698274, 1.00552e+06, 2.01142e+06, 4.62841e+06", \
                        "1.47795e+06, 1.509e+06, 1.56947e+06, 2.19012e+06, 4.62841e+06");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("182037, 509704, 1.4563e+06, 3.64075e+06, 8.7378e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000230248, 0.000229583, 0.000228728, 0.000227876, 0.000226328", \
                        "0.000229174, 0.000229091, 0.000229459, 0.000228585, 0.000227682", \
                        "0.000227633, 0.000228415, 0.000229432, 0.000230187, 0.000233786", \
                        "0.000226662, 0.000227199, 0.000228044, 0.000229136, 0.000230148", \
                        "0.00022884, 0.000228601, 0.000228628, 0.000229029, 0.000229937");
                }
                fall_power ("energy_5x5") {
                    index_1 ("182037, 509704, 1.4563e+06, 3.64075e+06, 8.7378e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-1.2145e-05, -1.07679e-05, -9.00731e-06, -6.57166e-06, -4.24884e-06", \
                        "-1.50092e-05, -1.37989e-05, -1.21124e-05, -9.91738e-06, -7.54125e-06", \
                        "-1.76586e-05, -1.66216e-05, -1.51841e-05, -1.30857e-05, -1.10093e-05", \
                        "-1.92777e-05, -1.87446e-05, -1.74573e-05, -1.57627e-05, -1.38497e-05", \
                        "-1.9115e-05, -1.92166e-05, -1.91707e-05, -1.81884e-05, -1.70752e-05");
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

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
    default_max_transition : 8.72592e+06;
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
            capacitance : 0.00144332;
            rise_capacitance : 0.00144333;
            fall_capacitance : 0.00144331;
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
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("109620, 119918, 136592, 161422, 217118", \
                        "224091, 250810, 293010, 353040, 428216", \
                        "417748, 489934, 601466, 757653, 950563", \
                        "587098, 760828, 1.02661e+06, 1.39323e+06, 1.83832e+06", \
                        "414249, 815482, 1.42868e+06, 2.26827e+06, 3.27321e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("42065.1, 44975.5, 49469.5, 69193.3, 143923", \
                        "111833, 118035, 127076, 138635, 173653", \
                        "309481, 321989, 340434, 365141, 395124", \
                        "763778, 787211, 820616, 865346, 921955", \
                        "1.80047e+06, 1.85279e+06, 1.91976e+06, 2.00108e+06, 2.10075e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("410317, 527099, 802532, 1.49486e+06, 3.22036e+06", \
                        "643568, 760073, 1.03518e+06, 1.72713e+06, 3.45257e+06", \
                        "1.32478e+06, 1.4408e+06, 1.71542e+06, 2.40693e+06, 4.13197e+06", \
                        "2.87306e+06, 3.01673e+06, 3.29057e+06, 3.98115e+06, 5.70561e+06", \
                        "6.05054e+06, 6.39376e+06, 6.91022e+06, 7.66032e+06, 9.38302e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375139, 549615, 963948, 2.01077e+06, 4.62777e+06", \
                        "375082, 549595, 963965, 2.01077e+06, 4.62777e+06", \
                        "385939, 549927, 963952, 2.01077e+06, 4.62777e+06", \
                        "617297, 697971, 1.00498e+06, 2.01078e+06, 4.62777e+06", \
                        "1.47741e+06, 1.50826e+06, 1.56845e+06, 2.18914e+06, 4.62777e+06");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000229574, 0.000229036, 0.000228486, 0.000227672, 0.000226066", \
                        "0.000228635, 0.000228511, 0.000228904, 0.000227949, 0.00022691", \
                        "0.000226874, 0.000227503, 0.000228575, 0.000229436, 0.000232889", \
                        "0.000226373, 0.000226933, 0.000227818, 0.000228891, 0.000229765", \
                        "0.000228424, 0.000228216, 0.000228189, 0.000228581, 0.000229347");
                }
                fall_power ("energy_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-1.23519e-05, -1.09621e-05, -9.14767e-06, -6.96389e-06, -4.47753e-06", \
                        "-1.51359e-05, -1.40646e-05, -1.22594e-05, -1.00873e-05, -7.78048e-06", \
                        "-1.76431e-05, -1.65963e-05, -1.50455e-05, -1.30609e-05, -1.09556e-05", \
                        "-1.92967e-05, -1.86041e-05, -1.74992e-05, -1.58089e-05, -1.39735e-05", \
                        "-1.90919e-05, -1.9132e-05, -1.88858e-05, -1.80878e-05, -1.68653e-05");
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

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
        cell_leakage_power : 2.36148e-07;
        leakage_power () {
            when : "!A";
            value : 1.61399e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 3.10897e-07;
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
            capacitance : 0.00145707;
            rise_capacitance : 0.00145707;
            fall_capacitance : 0.00145708;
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
                    index_1 ("182009, 509627, 1.45607e+06, 3.64019e+06, 8.73648e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("110022, 120319, 136768, 161592, 217278", \
                        "224485, 251280, 293398, 353433, 428647", \
                        "418602, 490727, 602194, 758455, 951461", \
                        "587913, 761619, 1.0275e+06, 1.39439e+06, 1.83989e+06", \
                        "413157, 814646, 1.42846e+06, 2.2691e+06, 3.27531e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("182009, 509627, 1.45607e+06, 3.64019e+06, 8.73648e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("42052.3, 44991.3, 49444.7, 69335.9, 143942", \
                        "111802, 118076, 127098, 138827, 173743", \
                        "309650, 322301, 340770, 365396, 395512", \
                        "765368, 788676, 821942, 866574, 923149", \
                        "1.80765e+06, 1.85918e+06, 1.92514e+06, 2.00542e+06, 2.10435e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("182009, 509627, 1.45607e+06, 3.64019e+06, 8.73648e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("411507, 528307, 803754, 1.49606e+06, 3.22142e+06", \
                        "644848, 761372, 1.03649e+06, 1.72841e+06, 3.45369e+06", \
                        "1.32672e+06, 1.44273e+06, 1.71733e+06, 2.40876e+06, 4.13363e+06", \
                        "2.87658e+06, 3.02024e+06, 3.29401e+06, 3.98446e+06, 5.70866e+06", \
                        "6.05632e+06, 6.39982e+06, 6.91687e+06, 7.66731e+06, 9.3896e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("182009, 509627, 1.45607e+06, 3.64019e+06, 8.73648e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375746, 550250, 964655, 2.0115e+06, 4.62862e+06", \
                        "375746, 550268, 964643, 2.0115e+06, 4.62862e+06", \
                        "386546, 550567, 964645, 2.01151e+06, 4.62861e+06", \
                        "618608, 699167, 1.00594e+06, 2.01151e+06, 4.62862e+06", \
                        "1.48358e+06, 1.51371e+06, 1.57275e+06, 2.19155e+06, 4.62862e+06");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("182009, 509627, 1.45607e+06, 3.64019e+06, 8.73648e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00023009, 0.000229466, 0.000228572, 0.000227757, 0.000226009", \
                        "0.000229161, 0.000229083, 0.000229408, 0.000228477, 0.000227405", \
                        "0.000227504, 0.000228125, 0.000229136, 0.000230002, 0.000233263", \
                        "0.000226325, 0.000226866, 0.000227676, 0.000228606, 0.000229429", \
                        "0.000228119, 0.000227864, 0.00022761, 0.000227826, 0.000228308");
                }
                fall_power ("energy_5x5") {
                    index_1 ("182009, 509627, 1.45607e+06, 3.64019e+06, 8.73648e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-1.23025e-05, -1.09255e-05, -9.19917e-06, -6.9052e-06, -4.91865e-06", \
                        "-1.51514e-05, -1.39362e-05, -1.22596e-05, -1.02469e-05, -8.17988e-06", \
                        "-1.77483e-05, -1.67558e-05, -1.51475e-05, -1.34362e-05, -1.14995e-05", \
                        "-1.96467e-05, -1.89624e-05, -1.79748e-05, -1.64278e-05, -1.49694e-05", \
                        "-1.99541e-05, -2.0002e-05, -1.99634e-05, -1.9413e-05, -1.86528e-05");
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

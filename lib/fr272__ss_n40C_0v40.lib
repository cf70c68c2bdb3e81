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
    default_max_transition : 3.4255e+07;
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
        cell_leakage_power : 7.58074e-08;
        leakage_power () {
            when : "!A";
            value : 7.80626e-10;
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
            capacitance : 0.00148892;
            rise_capacitance : 0.00148895;
            fall_capacitance : 0.00148888;
            max_transition : 8.75118e+06;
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
                    values ("110059, 120339, 137010, 161846, 217540", \
                        "225023, 251776, 293870, 353959, 429251", \
                        "419371, 491559, 603147, 759524, 952761", \
                        "589183, 763052, 1.02915e+06, 1.39638e+06, 1.84237e+06", \
                        "415347, 817129, 1.43132e+06, 2.27255e+06, 3.27971e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("41893, 44859.1, 49403.8, 69183.1, 143913", \
                        "111557, 117681, 127078, 138696, 173789", \
                        "308793, 321698, 340501, 365499, 395789", \
                        "763073, 786990, 821120, 866596, 923821", \
                        "1.80075e+06, 1.85387e+06, 1.92198e+06, 2.00456e+06, 2.10531e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("412293, 529194, 804793, 1.49732e+06, 3.22304e+06", \
                        "645921, 762543, 1.03782e+06, 1.72995e+06, 3.4556e+06", \
                        "1.32901e+06, 1.44511e+06, 1.71984e+06, 2.41151e+06, 4.13676e+06", \
                        "2.8817e+06, 3.0255e+06, 3.29942e+06, 3.99015e+06, 5.71476e+06", \
                        "6.06793e+06, 6.41165e+06, 6.92898e+06, 7.67983e+06, 9.40266e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("374833, 549314, 963709, 2.01052e+06, 4.62751e+06", \
                        "374881, 549351, 963706, 2.01052e+06, 4.62751e+06", \
                        "385412, 549567, 963708, 2.01052e+06, 4.62751e+06", \
                        "616419, 697315, 1.00459e+06, 2.01052e+06, 4.62751e+06", \
                        "1.47728e+06, 1.50887e+06, 1.5696e+06, 2.18975e+06, 4.62751e+06");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000231534, 0.000230943, 0.000230202, 0.000229447, 0.000227987", \
                        "0.000230599, 0.000230498, 0.000230908, 0.000230049, 0.000228931", \
                        "0.000229008, 0.000229593, 0.000230728, 0.000231468, 0.000234971", \
                        "0.000228054, 0.000228532, 0.000229515, 0.000230629, 0.000231578", \
                        "0.000230152, 0.000229901, 0.000229946, 0.000230353, 0.000231224");
                }
                fall_power ("energy_5x5") {
                    index_1 ("182316, 510485, 1.45853e+06, 3.64633e+06, 8.75118e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-1.36493e-05, -1.22919e-05, -1.03846e-05, -7.8243e-06, -5.49171e-06", \
                        "-1.66006e-05, -1.52835e-05, -1.35938e-05, -1.11639e-05, -8.80681e-06", \
                        "-1.9127e-05, -1.80306e-05, -1.65082e-05, -1.42872e-05, -1.21517e-05", \
                        "-2.09854e-05, -2.02479e-05, -1.90568e-05, -1.71237e-05, -1.53073e-05", \
                        "-2.08839e-05, -2.08535e-05, -2.06173e-05, -1.97452e-05, -1.83568e-05");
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

    cell ("fr272__mux2_1") {
        area : 11.2608;
        cell_leakage_power : 3.04628e-07;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 1.73906e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 3.44256e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 1.74253e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 4.96825e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 3.26475e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 3.44603e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 2.03136e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 3.73573e-07;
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
        pin ("A0") {
            direction : input;
            capacitance : 0.00127605;
            rise_capacitance : 0.00127902;
            fall_capacitance : 0.00127309;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.0013341;
            rise_capacitance : 0.00133703;
            fall_capacitance : 0.00133117;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00361059;
            rise_capacitance : 0.00361051;
            fall_capacitance : 0.00361067;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("3.04834e+06, 3.15534e+06, 3.31962e+06, 3.55056e+06, 3.84131e+06", \
                        "3.97432e+06, 4.08104e+06, 4.2454e+06, 4.47675e+06, 4.76744e+06", \
                        "6.58849e+06, 6.69513e+06, 6.8596e+06, 7.09094e+06, 7.38178e+06", \
                        "1.2555e+07, 1.2663e+07, 1.28285e+07, 1.30608e+07, 1.33524e+07", \
                        "2.55456e+07, 2.57441e+07, 2.603e+07, 2.63974e+07, 2.68153e+07");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("541180, 559894, 589066, 632632, 696754", \
                        "541177, 559411, 589090, 632375, 696763", \
                        "541579, 560446, 589594, 632533, 696781", \
                        "553749, 569197, 595219, 636072, 698230", \
                        "1.09173e+06, 1.06664e+06, 1.03249e+06, 1.00018e+06, 991440");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("785688, 902513, 1.17813e+06, 1.87067e+06, 3.59648e+06", \
                        "1.32169e+06, 1.43807e+06, 1.71257e+06, 2.40407e+06, 4.1293e+06", \
                        "2.32556e+06, 2.44284e+06, 2.71762e+06, 3.40716e+06, 5.12844e+06", \
                        "3.48499e+06, 3.61832e+06, 3.90482e+06, 4.59897e+06, 6.31846e+06", \
                        "3.72492e+06, 3.92893e+06, 4.29777e+06, 5.04685e+06, 6.78286e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375154, 549556, 964088, 2.01108e+06, 4.62819e+06", \
                        "378880, 552334, 965405, 2.01117e+06, 4.62827e+06", \
                        "407855, 574280, 980188, 2.01952e+06, 4.63051e+06", \
                        "530053, 675025, 1.04907e+06, 2.06044e+06, 4.65327e+06", \
                        "930667, 1.04226e+06, 1.34445e+06, 2.24605e+06, 4.75407e+06");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000382523, 0.000384046, 0.000384239, 0.000384126, 0.000385299", \
                        "0.000379975, 0.000380543, 0.000384063, 0.000382828, 0.000381884", \
                        "0.000382763, 0.000377015, 0.0003768, 0.000377188, 0.00037841", \
                        "0.000372037, 0.00037209, 0.000371729, 0.000371638, 0.000373153", \
                        "0.000372649, 0.000372798, 0.000372806, 0.000373264, 0.000373726");
                }
                fall_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000575341, 0.000575558, 0.000577446, 0.000579047, 0.000580145", \
                        "0.000576115, 0.000580625, 0.000578096, 0.000580377, 0.000583782", \
                        "0.000569492, 0.000572388, 0.000572018, 0.000575091, 0.000576407", \
                        "0.000565761, 0.00056696, 0.00056739, 0.00057286, 0.000570604", \
                        "0.000565579, 0.000568764, 0.000569081, 0.000571054, 0.000571221");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("3.07366e+06, 3.17827e+06, 3.33983e+06, 3.56769e+06, 3.85478e+06", \
                        "3.99775e+06, 4.10262e+06, 4.2644e+06, 4.4918e+06, 4.77903e+06", \
                        "6.62853e+06, 6.73326e+06, 6.89494e+06, 7.12265e+06, 7.40994e+06", \
                        "1.26069e+07, 1.27123e+07, 1.28747e+07, 1.31037e+07, 1.33915e+07", \
                        "2.56282e+07, 2.58198e+07, 2.60969e+07, 2.64558e+07, 2.68668e+07");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("529455, 548596, 578927, 623237, 688752", \
                        "528781, 549000, 578532, 623649, 688693", \
                        "529382, 549181, 579208, 623697, 688815", \
                        "539636, 556556, 584259, 626381, 690016", \
                        "1.04499e+06, 1.02685e+06, 1.00113e+06, 978123, 975661");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("791126, 908130, 1.18426e+06, 1.87712e+06, 3.60347e+06", \
                        "1.32266e+06, 1.4392e+06, 1.71403e+06, 2.40579e+06, 4.13144e+06", \
                        "2.32013e+06, 2.43783e+06, 2.71329e+06, 3.40396e+06, 5.12603e+06", \
                        "3.47001e+06, 3.60233e+06, 3.88899e+06, 4.58529e+06, 6.30762e+06", \
                        "3.70501e+06, 3.90337e+06, 4.26599e+06, 5.01304e+06, 6.75423e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375843, 550388, 964812, 2.01193e+06, 4.62917e+06", \
                        "380438, 553371, 966232, 2.01198e+06, 4.62917e+06", \
                        "408563, 575917, 982663, 2.02192e+06, 4.63201e+06", \
                        "524628, 672424, 1.05096e+06, 2.06604e+06, 4.65877e+06", \
                        "905735, 1.02048e+06, 1.33138e+06, 2.24709e+06, 4.76685e+06");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000312068, 0.000314395, 0.000316016, 0.000315992, 0.000317943", \
                        "0.000307355, 0.000307984, 0.000308309, 0.000310448, 0.000312558", \
                        "0.000306592, 0.00030725, 0.000307679, 0.000309421, 0.000309215", \
                        "0.000302557, 0.000303295, 0.000303539, 0.000303395, 0.000306528", \
                        "0.000300553, 0.000300796, 0.000300799, 0.000300952, 0.0003027");
                }
                fall_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000646567, 0.000645946, 0.000650273, 0.000652911, 0.000652015", \
                        "0.000641676, 0.000643234, 0.000643642, 0.000642509, 0.000645221", \
                        "0.000640686, 0.000641716, 0.000642109, 0.000642544, 0.000643458", \
                        "0.000636499, 0.000635774, 0.000635954, 0.000638295, 0.00064313", \
                        "0.00063812, 0.000637723, 0.000637022, 0.000641967, 0.000644569");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2.58992e+06, 2.69404e+06, 2.85488e+06, 3.08219e+06, 3.36891e+06", \
                        "3.40395e+06, 3.50798e+06, 3.66886e+06, 3.89632e+06, 4.18324e+06", \
                        "5.79573e+06, 5.90168e+06, 6.06468e+06, 6.29417e+06, 6.5828e+06", \
                        "1.12694e+07, 1.14096e+07, 1.16167e+07, 1.18889e+07, 1.22036e+07", \
                        "2.2363e+07, 2.2652e+07, 2.30744e+07, 2.36234e+07, 2.425e+07");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("523868, 544410, 575492, 621647, 687883", \
                        "524478, 545082, 576511, 622167, 688186", \
                        "537992, 556831, 585462, 628389, 691825", \
                        "745089, 743951, 740092, 734853, 750518", \
                        "1.57919e+06, 1.564e+06, 1.53594e+06, 1.50373e+06, 1.48592e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("734336, 850933, 1.12644e+06, 1.81852e+06, 3.54394e+06", \
                        "1.18818e+06, 1.30469e+06, 1.57931e+06, 2.26991e+06, 3.9942e+06", \
                        "1.97155e+06, 2.08964e+06, 2.36436e+06, 3.05325e+06, 4.77348e+06", \
                        "2.65945e+06, 2.80005e+06, 3.09335e+06, 3.78952e+06, 5.5071e+06", \
                        "1.91032e+06, 2.13352e+06, 2.5278e+06, 3.29989e+06, 5.04278e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("374525, 548800, 962848, 2.00973e+06, 4.62692e+06", \
                        "382201, 555205, 966473, 2.01091e+06, 4.62691e+06", \
                        "426530, 588923, 989924, 2.02573e+06, 4.63257e+06", \
                        "590658, 729528, 1.09178e+06, 2.0868e+06, 4.6679e+06", \
                        "1.07083e+06, 1.17892e+06, 1.46985e+06, 2.34382e+06, 4.81456e+06");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00032549, 0.000326195, 0.000327394, 0.000324972, 0.000326777", \
                        "0.000311015, 0.000312083, 0.000312965, 0.00031328, 0.00031487", \
                        "0.000306816, 0.000308504, 0.000308941, 0.00030865, 0.000311143", \
                        "0.000302888, 0.000307574, 0.000305232, 0.000305969, 0.000307385", \
                        "0.000329636, 0.000328755, 0.000328601, 0.000328322, 0.000329893");
                }
                fall_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000946736, 0.000948181, 0.000948007, 0.000949434, 0.00095294", \
                        "0.000947615, 0.000950217, 0.000950776, 0.000951587, 0.000954018", \
                        "0.000935939, 0.000937116, 0.00093665, 0.000937948, 0.000942913", \
                        "0.000939035, 0.00093993, 0.000938619, 0.000939923, 0.000944215", \
                        "0.000976477, 0.00097622, 0.000975332, 0.00097622, 0.000979611");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2.79217e+06, 2.89921e+06, 3.06342e+06, 3.29435e+06, 3.58514e+06", \
                        "3.188e+06, 3.29479e+06, 3.45916e+06, 3.69031e+06, 3.98098e+06", \
                        "3.81331e+06, 3.91717e+06, 4.07845e+06, 4.30748e+06, 4.59753e+06", \
                        "4.27823e+06, 4.38157e+06, 4.54212e+06, 4.77005e+06, 5.05858e+06", \
                        "3.31363e+06, 3.42082e+06, 3.58687e+06, 3.82193e+06, 4.11864e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("541214, 559883, 588705, 633044, 697095", \
                        "540191, 559308, 588703, 632186, 696911", \
                        "525070, 546293, 579373, 627325, 697068", \
                        "521356, 542368, 575796, 622834, 691480", \
                        "539954, 561414, 593426, 640168, 707808");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1.77115e+06, 1.88783e+06, 2.163e+06, 2.85549e+06, 4.58148e+06", \
                        "2.69834e+06, 2.81497e+06, 3.09012e+06, 3.7826e+06, 5.50859e+06", \
                        "5.38075e+06, 5.49744e+06, 5.77267e+06, 6.46492e+06, 8.19079e+06", \
                        "1.12316e+07, 1.13475e+07, 1.16216e+07, 1.23124e+07, 1.40376e+07", \
                        "2.28027e+07, 2.29202e+07, 2.31946e+07, 2.38826e+07, 2.5603e+07");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("376592, 550947, 964839, 2.01177e+06, 4.62909e+06", \
                        "376353, 550771, 964850, 2.01176e+06, 4.62909e+06", \
                        "376793, 551000, 964811, 2.01177e+06, 4.62909e+06", \
                        "382530, 554264, 966756, 2.01212e+06, 4.62927e+06", \
                        "420807, 583107, 983867, 2.01968e+06, 4.63055e+06");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00101156, 0.00101112, 0.00101255, 0.00101097, 0.00101168", \
                        "0.00100561, 0.00100682, 0.00100628, 0.00100945, 0.00100789", \
                        "0.000992254, 0.000993073, 0.000993549, 0.00099993, 0.000993134", \
                        "0.000990162, 0.000990317, 0.000990613, 0.000990105, 0.000994016", \
                        "0.000997519, 0.000994719, 0.000995051, 0.000995418, 0.000996172");
                }
                fall_power ("energy_5x5") {
                    index_1 ("713646, 1.9982e+06, 5.70916e+06, 1.42729e+07, 3.4255e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00050547, 0.000505903, 0.000505984, 0.000508189, 0.000512401", \
                        "0.000502126, 0.000503387, 0.000503733, 0.000507529, 0.000509587", \
                        "0.000498681, 0.000499361, 0.000499731, 0.00050179, 0.000505485", \
                        "0.000497383, 0.000496352, 0.000498579, 0.000500423, 0.000504419", \
                        "0.00050366, 0.000502342, 0.000502409, 0.000506902, 0.000508096");
                }
            }
        }
    }

    cell ("fr272__tie_1") {
        area : 5.0048;
        cell_leakage_power : 6.07153e-10;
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
        pin ("HI") {
            direction : output;
            function : "1";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("LO") {
            direction : output;
            function : "0";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("fr272__fill_1") {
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

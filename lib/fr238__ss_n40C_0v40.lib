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
    default_max_transition : 3.42817e+07;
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
            capacitance : 0.00144335;
            rise_capacitance : 0.00144331;
            fall_capacitance : 0.0014434;
            max_transition : 8.72592e+06;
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
                    values ("109636, 119938, 136592, 161424, 217120", \
                        "224041, 250873, 293010, 353045, 428212", \
                        "417810, 489985, 601494, 757683, 950549", \
                        "587098, 760828, 1.02661e+06, 1.39323e+06, 1.83832e+06", \
                        "414249, 815482, 1.42868e+06, 2.26827e+06, 3.27321e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("42024.6, 44929.7, 49490.5, 69186, 143921", \
                        "111858, 118076, 127066, 138731, 173731", \
                        "309433, 322066, 340487, 365051, 395097", \
                        "763778, 787211, 820616, 865346, 921955", \
                        "1.80047e+06, 1.85279e+06, 1.91976e+06, 2.00108e+06, 2.10075e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("410316, 527098, 802532, 1.49486e+06, 3.22036e+06", \
                        "643577, 760081, 1.03519e+06, 1.72713e+06, 3.45257e+06", \
                        "1.3248e+06, 1.44081e+06, 1.71542e+06, 2.40692e+06, 4.13197e+06", \
                        "2.87306e+06, 3.01673e+06, 3.29057e+06, 3.98115e+06, 5.70561e+06", \
                        "6.05054e+06, 6.39376e+06, 6.91022e+06, 7.66032e+06, 9.38302e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375142, 549614, 963946, 2.01077e+06, 4.62777e+06", \
                        "375091, 549577, 963974, 2.01077e+06, 4.62777e+06", \
                        "385957, 549917, 963959, 2.01077e+06, 4.62777e+06", \
                        "617299, 697971, 1.00497e+06, 2.01078e+06, 4.62777e+06", \
                        "1.47741e+06, 1.50826e+06, 1.56845e+06, 2.18914e+06, 4.62777e+06");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000229297, 0.000228883, 0.000228191, 0.000227392, 0.000225876", \
                        "0.000228743, 0.000228688, 0.00022888, 0.000228024, 0.000227385", \
                        "0.000227146, 0.00022784, 0.000228922, 0.000229831, 0.000233136", \
                        "0.000226342, 0.000226834, 0.00022771, 0.000228784, 0.000229674", \
                        "0.00022848, 0.000228312, 0.000228275, 0.000228546, 0.000229428");
                }
                fall_power ("energy_5x5") {
                    index_1 ("181789, 509011, 1.45432e+06, 3.63579e+06, 8.72592e+06");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-1.23031e-05, -1.10099e-05, -9.2914e-06, -6.86768e-06, -4.62607e-06", \
                        "-1.50339e-05, -1.38414e-05, -1.23471e-05, -1.00044e-05, -7.8686e-06", \
                        "-1.75531e-05, -1.66346e-05, -1.51112e-05, -1.32218e-05, -1.1024e-05", \
                        "-1.93004e-05, -1.86079e-05, -1.75022e-05, -1.58118e-05, -1.39758e-05", \
                        "-1.9092e-05, -1.9127e-05, -1.88859e-05, -1.80877e-05, -1.68653e-05");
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

    cell ("fr238__mux2_1") {
        area : 9.8532;
        cell_leakage_power : 3.0478e-07;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 1.74166e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 3.44863e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 1.74513e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 4.96825e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 3.26562e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 3.4469e-07;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 2.03049e-07;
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
            capacitance : 0.00125303;
            rise_capacitance : 0.00125598;
            fall_capacitance : 0.00125007;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00131487;
            rise_capacitance : 0.00131779;
            fall_capacitance : 0.00131195;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00353393;
            rise_capacitance : 0.00353422;
            fall_capacitance : 0.00353365;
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
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("3.05091e+06, 3.15795e+06, 3.32267e+06, 3.55389e+06, 3.84494e+06", \
                        "3.97779e+06, 4.08489e+06, 4.2494e+06, 4.48059e+06, 4.77168e+06", \
                        "6.59391e+06, 6.70068e+06, 6.86523e+06, 7.09691e+06, 7.38801e+06", \
                        "1.2565e+07, 1.26731e+07, 1.28388e+07, 1.30714e+07, 1.33632e+07", \
                        "2.55658e+07, 2.57645e+07, 2.60507e+07, 2.64184e+07, 2.68368e+07");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("541656, 560838, 589510, 633479, 697696", \
                        "541945, 560735, 589302, 633548, 697612", \
                        "542317, 561168, 590426, 633349, 697760", \
                        "554515, 569980, 596020, 636917, 699111", \
                        "1.09307e+06, 1.06797e+06, 1.03379e+06, 1.00144e+06, 992642");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("786259, 903147, 1.1788e+06, 1.87132e+06, 3.59717e+06", \
                        "1.3226e+06, 1.43894e+06, 1.71356e+06, 2.40513e+06, 4.13036e+06", \
                        "2.32749e+06, 2.44476e+06, 2.71956e+06, 3.40911e+06, 5.1304e+06", \
                        "3.48802e+06, 3.62137e+06, 3.90788e+06, 4.60204e+06, 6.32155e+06", \
                        "3.72855e+06, 3.93262e+06, 4.30156e+06, 5.05072e+06, 6.78675e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375425, 549644, 964237, 2.01115e+06, 4.62833e+06", \
                        "379452, 552295, 965272, 2.01139e+06, 4.6284e+06", \
                        "407970, 574393, 980300, 2.01962e+06, 4.63063e+06", \
                        "530225, 675162, 1.04917e+06, 2.06054e+06, 4.65336e+06", \
                        "931052, 1.04263e+06, 1.34471e+06, 2.24617e+06, 4.75411e+06");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000377514, 0.000376703, 0.000377339, 0.000377066, 0.000381328", \
                        "0.000377048, 0.000377088, 0.000377527, 0.000377619, 0.000380715", \
                        "0.000377507, 0.000378801, 0.000382605, 0.000380048, 0.000382029", \
                        "0.000370514, 0.000371313, 0.000371351, 0.000371364, 0.000371608", \
                        "0.000371642, 0.000374222, 0.000373574, 0.000373995, 0.000374361");
                }
                fall_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000568819, 0.000569614, 0.000571032, 0.000574132, 0.00057475", \
                        "0.000565001, 0.000566767, 0.000568554, 0.000570533, 0.000573299", \
                        "0.000562261, 0.000564793, 0.000566551, 0.000567142, 0.00056911", \
                        "0.00055906, 0.000560253, 0.00056172, 0.000563486, 0.000565044", \
                        "0.000561437, 0.000561191, 0.000564771, 0.000566148, 0.000565267");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("3.07469e+06, 3.17928e+06, 3.34085e+06, 3.56888e+06, 3.85627e+06", \
                        "3.9995e+06, 4.10437e+06, 4.26621e+06, 4.49402e+06, 4.78149e+06", \
                        "6.63273e+06, 6.73756e+06, 6.89939e+06, 7.12726e+06, 7.41479e+06", \
                        "1.26158e+07, 1.27213e+07, 1.28839e+07, 1.31131e+07, 1.34011e+07", \
                        "2.56475e+07, 2.58392e+07, 2.61165e+07, 2.64757e+07, 2.68871e+07");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("530424, 549549, 579988, 624239, 689861", \
                        "529999, 549950, 579785, 624644, 689876", \
                        "530240, 550257, 580152, 624847, 689978", \
                        "540618, 557516, 585329, 627428, 691148", \
                        "1.04714e+06, 1.02885e+06, 1.00321e+06, 979899, 977350");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("792263, 909292, 1.18508e+06, 1.87806e+06, 3.60439e+06", \
                        "1.32366e+06, 1.4402e+06, 1.71503e+06, 2.4068e+06, 4.13246e+06", \
                        "2.32179e+06, 2.43948e+06, 2.71495e+06, 3.40556e+06, 5.12763e+06", \
                        "3.47257e+06, 3.60492e+06, 3.89159e+06, 4.58782e+06, 6.31005e+06", \
                        "3.70792e+06, 3.90639e+06, 4.26913e+06, 5.01625e+06, 6.75728e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("375470, 550196, 965030, 2.0121e+06, 4.62933e+06", \
                        "380582, 553509, 966381, 2.01213e+06, 4.62934e+06", \
                        "408759, 576117, 982823, 2.02204e+06, 4.63215e+06", \
                        "525069, 672834, 1.05128e+06, 2.06625e+06, 4.65891e+06", \
                        "906840, 1.02156e+06, 1.33236e+06, 2.24778e+06, 4.76713e+06");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000312437, 0.000313255, 0.000312871, 0.000313297, 0.000314403", \
                        "0.000309875, 0.000311001, 0.000311414, 0.000310439, 0.000311309", \
                        "0.000310771, 0.000309858, 0.000310162, 0.000310517, 0.000309556", \
                        "0.000306444, 0.000305604, 0.000305937, 0.000306151, 0.000307586", \
                        "0.000299493, 0.000297718, 0.000297939, 0.000298416, 0.000299475");
                }
                fall_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000643656, 0.000645294, 0.000647041, 0.00064745, 0.000652136", \
                        "0.000641446, 0.000643755, 0.000645875, 0.00064738, 0.000650742", \
                        "0.000635467, 0.000638498, 0.000640025, 0.000642009, 0.000639814", \
                        "0.000631501, 0.000631769, 0.000633764, 0.000635508, 0.000635081", \
                        "0.000632282, 0.000635044, 0.000636108, 0.00064021, 0.000635398");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2.58358e+06, 2.68809e+06, 2.84941e+06, 3.07643e+06, 3.36346e+06", \
                        "3.39898e+06, 3.50309e+06, 3.66408e+06, 3.89173e+06, 4.17885e+06", \
                        "5.79252e+06, 5.89857e+06, 6.06194e+06, 6.29163e+06, 6.58058e+06", \
                        "1.12705e+07, 1.14103e+07, 1.16179e+07, 1.18904e+07, 1.2206e+07", \
                        "2.23686e+07, 2.26575e+07, 2.30798e+07, 2.36292e+07, 2.42564e+07");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("524220, 545055, 576205, 622723, 688890", \
                        "525085, 545685, 577386, 623033, 689259", \
                        "537940, 557546, 586455, 629148, 692813", \
                        "745082, 744729, 741213, 736361, 752333", \
                        "1.5797e+06, 1.56479e+06, 1.53699e+06, 1.50551e+06, 1.48862e+06");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("734765, 851392, 1.12693e+06, 1.81907e+06, 3.54451e+06", \
                        "1.18902e+06, 1.3054e+06, 1.5801e+06, 2.27046e+06, 3.99481e+06", \
                        "1.97138e+06, 2.08951e+06, 2.36422e+06, 3.05312e+06, 4.77339e+06", \
                        "2.65744e+06, 2.79817e+06, 3.0916e+06, 3.78773e+06, 5.50522e+06", \
                        "1.90238e+06, 2.12587e+06, 2.52056e+06, 3.29304e+06, 5.03599e+06");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("374703, 548919, 962964, 2.00982e+06, 4.62705e+06", \
                        "382985, 555061, 966812, 2.01094e+06, 4.62705e+06", \
                        "426973, 589236, 990134, 2.02596e+06, 4.63276e+06", \
                        "591357, 730444, 1.09248e+06, 2.0873e+06, 4.66818e+06", \
                        "1.07252e+06, 1.18092e+06, 1.47196e+06, 2.34551e+06, 4.81544e+06");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000323598, 0.000323155, 0.000324032, 0.000324489, 0.000325891", \
                        "0.000317877, 0.000317222, 0.000317992, 0.000318208, 0.000321543", \
                        "0.000314401, 0.000311244, 0.00031173, 0.000312008, 0.000313866", \
                        "0.00031524, 0.000314332, 0.000314237, 0.000314878, 0.000315967", \
                        "0.000335454, 0.000334209, 0.000333991, 0.000334147, 0.00033451");
                }
                fall_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000932935, 0.000935376, 0.000937191, 0.000939304, 0.000939401", \
                        "0.000932362, 0.000932894, 0.000934792, 0.000938061, 0.000939615", \
                        "0.000921057, 0.000922145, 0.000923813, 0.000926006, 0.000927396", \
                        "0.000927387, 0.000928548, 0.000930039, 0.000930676, 0.000933742", \
                        "0.000962004, 0.000962735, 0.000963655, 0.00096507, 0.000967707");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2.80236e+06, 2.90942e+06, 3.0741e+06, 3.30528e+06, 3.59634e+06", \
                        "3.19704e+06, 3.304e+06, 3.46861e+06, 3.69982e+06, 3.99087e+06", \
                        "3.82191e+06, 3.92623e+06, 4.08765e+06, 4.31689e+06, 4.6075e+06", \
                        "4.28629e+06, 4.38971e+06, 4.55042e+06, 4.77869e+06, 5.06762e+06", \
                        "3.32326e+06, 3.43061e+06, 3.59697e+06, 3.83255e+06, 4.12986e+06");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("541490, 560806, 589399, 633830, 698084", \
                        "540702, 560360, 589284, 633426, 697725", \
                        "525866, 547683, 580116, 628891, 698421", \
                        "522178, 543470, 576702, 624071, 692569", \
                        "541441, 562443, 594862, 641180, 709249");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1.77297e+06, 1.88965e+06, 2.1648e+06, 2.8573e+06, 4.5833e+06", \
                        "2.70083e+06, 2.81755e+06, 3.09282e+06, 3.78528e+06, 5.51133e+06", \
                        "5.38574e+06, 5.50242e+06, 5.77766e+06, 6.4699e+06, 8.19578e+06", \
                        "1.12424e+07, 1.13583e+07, 1.16323e+07, 1.23232e+07, 1.40484e+07", \
                        "2.28278e+07, 2.29455e+07, 2.32197e+07, 2.39078e+07, 2.56281e+07");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("376737, 551094, 965005, 2.01193e+06, 4.62927e+06", \
                        "376882, 551209, 965002, 2.01196e+06, 4.62927e+06", \
                        "376967, 551167, 964973, 2.01193e+06, 4.62926e+06", \
                        "382760, 554446, 966865, 2.01231e+06, 4.62944e+06", \
                        "421495, 583637, 984242, 2.01998e+06, 4.63069e+06");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00100723, 0.00100525, 0.00100548, 0.00100493, 0.00100564", \
                        "0.000998595, 0.00100234, 0.00100302, 0.00100269, 0.000999347", \
                        "0.000987493, 0.000989551, 0.000989975, 0.000992096, 0.000990618", \
                        "0.000982086, 0.000981514, 0.000982042, 0.00098156, 0.000983108", \
                        "0.000988831, 0.000988096, 0.000988585, 0.00098838, 0.000988603");
                }
                fall_power ("energy_5x5") {
                    index_1 ("714204, 1.99977e+06, 5.71362e+06, 1.4284e+07, 3.42817e+07");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000510151, 0.000511509, 0.00051333, 0.000515381, 0.000517875", \
                        "0.000509019, 0.000511791, 0.000513649, 0.000515821, 0.000518229", \
                        "0.000505305, 0.000505273, 0.000507113, 0.000508975, 0.000512917", \
                        "0.000499029, 0.000502234, 0.000503929, 0.000505864, 0.000506282", \
                        "0.000506424, 0.000508332, 0.000509945, 0.000511597, 0.000512072");
                }
            }
        }
    }

    cell ("fr238__tie_1") {
        area : 4.3792;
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

    cell ("fr238__fill_1") {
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

/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr272__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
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
    default_max_transition : 2.99887;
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
        cell_leakage_power : 0.951574;
        leakage_power () {
            when : "!A";
            value : 0.00241278;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 1.90074;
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
            capacitance : 0.0019886;
            rise_capacitance : 0.00198863;
            fall_capacitance : 0.00198856;
            max_transition : 0.608202;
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
                    index_1 ("0.0126709, 0.0354784, 0.101367, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0276611, 0.0357936, 0.0543481, 0.10012, 0.213639", \
                        "0.0363864, 0.0444082, 0.0630666, 0.109135, 0.222914", \
                        "0.0575183, 0.0692383, 0.0899843, 0.135898, 0.249903", \
                        "0.0818128, 0.102039, 0.137904, 0.198808, 0.313067", \
                        "0.106387, 0.138771, 0.197978, 0.300144, 0.459667");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0126709, 0.0354784, 0.101367, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0234631, 0.0346466, 0.0612009, 0.128288, 0.295989", \
                        "0.0241981, 0.0346481, 0.0612026, 0.128288, 0.295989", \
                        "0.0404118, 0.0477679, 0.0672705, 0.128459, 0.295989", \
                        "0.0702551, 0.0830866, 0.105915, 0.151871, 0.298239", \
                        "0.118436, 0.140685, 0.179263, 0.243326, 0.358779");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0126709, 0.0354784, 0.101367, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0239424, 0.0300842, 0.0440947, 0.0787025, 0.164612", \
                        "0.032969, 0.039187, 0.0534258, 0.0883195, 0.174422", \
                        "0.0540195, 0.0637505, 0.0813189, 0.116494, 0.202858", \
                        "0.0832617, 0.0994624, 0.128774, 0.179844, 0.26907", \
                        "0.125811, 0.151836, 0.199217, 0.282192, 0.415668");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0126709, 0.0354784, 0.101367, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0155361, 0.0231284, 0.0411818, 0.0868054, 0.200892", \
                        "0.0163517, 0.023262, 0.041181, 0.0868046, 0.200892", \
                        "0.0286485, 0.0348653, 0.0476241, 0.0876111, 0.200892", \
                        "0.0512381, 0.0610369, 0.0788414, 0.111624, 0.205661", \
                        "0.0914528, 0.107025, 0.135001, 0.184228, 0.267729");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0126709, 0.0354784, 0.101367, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00453079, 0.00460928, 0.00469041, 0.00474883, 0.00477917", \
                        "0.00437446, 0.00444873, 0.00455775, 0.00466865, 0.00474104", \
                        "0.00432053, 0.00435034, 0.00441699, 0.00453361, 0.00465525", \
                        "0.00446902, 0.00445418, 0.00444575, 0.00447419, 0.00456404", \
                        "0.00502934, 0.00495829, 0.00485295, 0.00472766, 0.0046443");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0126709, 0.0354784, 0.101367, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000464901, -0.000392649, -0.000321535, -0.000273222, -0.000249367", \
                        "-0.00066889, -0.000573033, -0.000450405, -0.000343545, -0.000281658", \
                        "-0.000840679, -0.000772528, -0.000649157, -0.000487749, -0.000359334", \
                        "-0.00081701, -0.000805523, -0.000756662, -0.000636036, -0.000474583", \
                        "-0.000390747, -0.000467626, -0.000553026, -0.000594847, -0.000537141");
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
        cell_leakage_power : 2.59712;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 1.90669;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 3.36798;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 1.90684;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 3.92263;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 2.46488;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 3.36831;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 1.19049;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 2.64913;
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
            capacitance : 0.0017614;
            rise_capacitance : 0.00177083;
            fall_capacitance : 0.00175197;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00182116;
            rise_capacitance : 0.00183014;
            fall_capacitance : 0.00181219;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00452825;
            rise_capacitance : 0.00452827;
            fall_capacitance : 0.00452823;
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
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.16117, 0.172854, 0.196081, 0.246087, 0.361748", \
                        "0.198554, 0.210202, 0.233359, 0.283299, 0.398991", \
                        "0.290688, 0.303367, 0.327847, 0.378938, 0.495115", \
                        "0.433178, 0.448651, 0.476921, 0.531684, 0.649444", \
                        "0.639071, 0.660218, 0.6976, 0.762621, 0.885945");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0387318, 0.0492438, 0.0735523, 0.136223, 0.3001", \
                        "0.0387774, 0.0492889, 0.0736006, 0.136259, 0.300106", \
                        "0.0437133, 0.0541917, 0.0778285, 0.138918, 0.300958", \
                        "0.0564888, 0.0669822, 0.0894871, 0.146995, 0.304449", \
                        "0.0803183, 0.0932832, 0.116934, 0.16914, 0.315105");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.233282, 0.246335, 0.271236, 0.319686, 0.416841", \
                        "0.269132, 0.282179, 0.307041, 0.355457, 0.452643", \
                        "0.35786, 0.371669, 0.3977, 0.447559, 0.545777", \
                        "0.482447, 0.498769, 0.5291, 0.58547, 0.691123", \
                        "0.643426, 0.663957, 0.701514, 0.768739, 0.886943");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0408675, 0.0503817, 0.070002, 0.114045, 0.220153", \
                        "0.0408659, 0.0504081, 0.0700327, 0.1141, 0.220172", \
                        "0.044778, 0.05443, 0.0740278, 0.117292, 0.221802", \
                        "0.0564956, 0.0671453, 0.0881385, 0.132418, 0.234893", \
                        "0.0773872, 0.0897693, 0.112984, 0.158685, 0.258742");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00711145, 0.00715239, 0.00723557, 0.00736681, 0.00748778", \
                        "0.0070082, 0.00704443, 0.00711799, 0.00723913, 0.00736461", \
                        "0.00695882, 0.00697744, 0.00702299, 0.00711152, 0.00723412", \
                        "0.00732525, 0.00731874, 0.00732262, 0.00736036, 0.00744767", \
                        "0.00901391, 0.00897568, 0.00892723, 0.00888908, 0.00889916");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0117229, 0.0117705, 0.0118769, 0.0120452, 0.0121955", \
                        "0.0116414, 0.0116864, 0.0117856, 0.0119465, 0.0120999", \
                        "0.0115871, 0.0116127, 0.0116822, 0.0118179, 0.0119804", \
                        "0.0119356, 0.011928, 0.0119502, 0.0120344, 0.0121778", \
                        "0.0138206, 0.0137608, 0.0137113, 0.0137164, 0.0138015");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.162017, 0.173648, 0.196787, 0.246637, 0.362053", \
                        "0.201034, 0.212625, 0.235694, 0.285485, 0.400945", \
                        "0.294287, 0.306964, 0.331477, 0.382611, 0.498725", \
                        "0.436393, 0.452114, 0.480798, 0.53601, 0.653926", \
                        "0.638045, 0.659586, 0.697952, 0.76466, 0.88912");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0383379, 0.048873, 0.0731451, 0.135775, 0.299708", \
                        "0.038379, 0.0489264, 0.073217, 0.135827, 0.299712", \
                        "0.0435735, 0.0540698, 0.0777525, 0.138846, 0.300754", \
                        "0.0569411, 0.0676508, 0.0903426, 0.147623, 0.304611", \
                        "0.081216, 0.0948007, 0.119479, 0.172078, 0.316598");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.243464, 0.256581, 0.281572, 0.330168, 0.427541", \
                        "0.277235, 0.290327, 0.315268, 0.36383, 0.461228", \
                        "0.36578, 0.379594, 0.405611, 0.45546, 0.553723", \
                        "0.494196, 0.510366, 0.540411, 0.59637, 0.70167", \
                        "0.66394, 0.684051, 0.72082, 0.786791, 0.903594");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0412281, 0.0507501, 0.0703967, 0.114439, 0.220598", \
                        "0.0412182, 0.0507486, 0.0704137, 0.114458, 0.22061", \
                        "0.0448638, 0.0545509, 0.0741452, 0.117379, 0.221997", \
                        "0.0558991, 0.0664865, 0.0873733, 0.131663, 0.234524", \
                        "0.0756555, 0.0877959, 0.110603, 0.156023, 0.256421");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00552722, 0.00557124, 0.00566003, 0.00579576, 0.00591437", \
                        "0.00538747, 0.00542626, 0.00550709, 0.00562926, 0.0057545", \
                        "0.00529043, 0.00531369, 0.00536023, 0.00545302, 0.00557843", \
                        "0.00560274, 0.00559746, 0.00560151, 0.00564323, 0.0057353", \
                        "0.00720282, 0.00716592, 0.00711782, 0.00708215, 0.00709597");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0136383, 0.0136828, 0.0137843, 0.0139508, 0.0141036", \
                        "0.0135061, 0.0135522, 0.0136471, 0.0138053, 0.0139606", \
                        "0.0134283, 0.0134523, 0.013519, 0.0136509, 0.0138128", \
                        "0.0137991, 0.0137918, 0.0138139, 0.0138966, 0.014038", \
                        "0.0156878, 0.0156309, 0.0155847, 0.0155919, 0.0156776");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.131716, 0.143469, 0.166778, 0.21674, 0.332134", \
                        "0.174533, 0.186202, 0.209407, 0.259324, 0.374893", \
                        "0.263221, 0.276857, 0.30232, 0.354242, 0.471248", \
                        "0.382427, 0.401222, 0.433572, 0.490867, 0.609177", \
                        "0.545818, 0.571741, 0.617341, 0.692377, 0.819792");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0378947, 0.0484939, 0.0729032, 0.135694, 0.29971", \
                        "0.03843, 0.0490604, 0.073356, 0.13596, 0.299756", \
                        "0.0495945, 0.0590085, 0.0812212, 0.141185, 0.302031", \
                        "0.0711207, 0.0817858, 0.101668, 0.153361, 0.306767", \
                        "0.102134, 0.117801, 0.14368, 0.19071, 0.324316");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.179815, 0.192723, 0.217344, 0.265215, 0.361595", \
                        "0.217922, 0.230696, 0.255135, 0.302944, 0.399441", \
                        "0.310477, 0.3245, 0.350911, 0.401785, 0.501272", \
                        "0.421764, 0.439096, 0.470494, 0.527225, 0.632745", \
                        "0.548761, 0.570818, 0.610781, 0.680407, 0.798109");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0394439, 0.0488581, 0.0684664, 0.112633, 0.218929", \
                        "0.0393179, 0.0488685, 0.0685312, 0.112721, 0.218944", \
                        "0.0466957, 0.0562547, 0.0760254, 0.120018, 0.223523", \
                        "0.063671, 0.0737765, 0.093181, 0.135083, 0.236518", \
                        "0.0880755, 0.100791, 0.123753, 0.166264, 0.260413");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00517038, 0.00523465, 0.00535075, 0.00550409, 0.00561563", \
                        "0.00473664, 0.00478003, 0.00486425, 0.00499773, 0.00513296", \
                        "0.00487715, 0.00488946, 0.00492903, 0.00501471, 0.0051404", \
                        "0.00657347, 0.0065552, 0.00654215, 0.00656185, 0.00663824", \
                        "0.0119852, 0.0119265, 0.0118519, 0.0117818, 0.0117633");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0167544, 0.0168227, 0.0169567, 0.0171356, 0.0172675", \
                        "0.0165427, 0.0165979, 0.0167077, 0.0168735, 0.0170245", \
                        "0.017017, 0.017038, 0.0171026, 0.0172342, 0.0173998", \
                        "0.0190346, 0.0190116, 0.0190181, 0.0190912, 0.0192309", \
                        "0.0246408, 0.0245545, 0.0244749, 0.0244571, 0.0245319");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.20945, 0.221124, 0.244256, 0.294041, 0.409536", \
                        "0.25695, 0.268626, 0.291772, 0.341595, 0.457099", \
                        "0.344264, 0.355959, 0.379165, 0.429113, 0.545141", \
                        "0.445663, 0.457514, 0.480908, 0.531045, 0.646854", \
                        "0.560565, 0.573025, 0.5971, 0.647858, 0.76417");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0389807, 0.0494983, 0.0737679, 0.136348, 0.300135", \
                        "0.038952, 0.0494956, 0.0737385, 0.136346, 0.300131", \
                        "0.0390433, 0.0495985, 0.0738424, 0.136782, 0.300743", \
                        "0.0400933, 0.0505148, 0.0746034, 0.136955, 0.300491", \
                        "0.0435286, 0.0534949, 0.0770018, 0.138539, 0.301297");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.26405, 0.277165, 0.302135, 0.350655, 0.447999", \
                        "0.303472, 0.316583, 0.341553, 0.390105, 0.487459", \
                        "0.374452, 0.387593, 0.412643, 0.461605, 0.559634", \
                        "0.478842, 0.491898, 0.516794, 0.565365, 0.663051", \
                        "0.642014, 0.655175, 0.680265, 0.729216, 0.827563");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.041177, 0.0507366, 0.0704101, 0.11453, 0.220695", \
                        "0.0412072, 0.0507027, 0.0703989, 0.114487, 0.220689", \
                        "0.0410135, 0.0506691, 0.0706344, 0.115395, 0.221792", \
                        "0.0407436, 0.0503822, 0.0702373, 0.114691, 0.221375", \
                        "0.0418362, 0.0514545, 0.0712995, 0.115745, 0.222603");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0172317, 0.0172655, 0.0173297, 0.0174217, 0.0175175", \
                        "0.0172954, 0.0173292, 0.0173954, 0.0174942, 0.0175911", \
                        "0.0177726, 0.0178078, 0.0178743, 0.0179787, 0.0180826", \
                        "0.0190322, 0.0190622, 0.0191229, 0.0192264, 0.0193404", \
                        "0.0220648, 0.022082, 0.0221294, 0.0222207, 0.0223387");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0624762, 0.174934, 0.499812, 1.24953, 2.99887");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0103036, 0.0103476, 0.0104448, 0.0105946, 0.0107326", \
                        "0.00991745, 0.00996153, 0.01006, 0.0102146, 0.0103543", \
                        "0.0098263, 0.00987378, 0.00997559, 0.0101308, 0.0102682", \
                        "0.0105397, 0.0105865, 0.0106838, 0.0108338, 0.0109743", \
                        "0.0132773, 0.0133133, 0.0133946, 0.0135329, 0.0136824");
                }
            }
        }
    }

    cell ("fr272__tie_1") {
        area : 5.0048;
        cell_leakage_power : 2.08167e-08;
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

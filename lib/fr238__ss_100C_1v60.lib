/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr238__ss_100C_1v60") {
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
    default_max_transition : 3.00073;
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
        cell_leakage_power : 0.951574;
        leakage_power () {
            when : "!A";
            value : 0.0024128;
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
            capacitance : 0.00194304;
            rise_capacitance : 0.00194311;
            fall_capacitance : 0.00194297;
            max_transition : 0.606084;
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
                    index_1 ("0.0126268, 0.0353551, 0.101014, 0.252536, 0.606084");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0275204, 0.0356352, 0.0541703, 0.099927, 0.213439", \
                        "0.0362276, 0.0442368, 0.0628747, 0.108923, 0.222688", \
                        "0.0573061, 0.069001, 0.0897118, 0.13561, 0.249595", \
                        "0.081585, 0.101767, 0.137557, 0.198336, 0.312555", \
                        "0.106184, 0.138502, 0.197587, 0.299541, 0.458739");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0126268, 0.0353551, 0.101014, 0.252536, 0.606084");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0234784, 0.034663, 0.0612182, 0.128304, 0.296005", \
                        "0.0242317, 0.0346629, 0.0612195, 0.128304, 0.296006", \
                        "0.0403636, 0.0477253, 0.0672543, 0.128473, 0.296006", \
                        "0.0701433, 0.0829528, 0.10574, 0.151722, 0.298209", \
                        "0.118229, 0.140431, 0.178927, 0.242866, 0.358333");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0126268, 0.0353551, 0.101014, 0.252536, 0.606084");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0238139, 0.0299441, 0.0439423, 0.0785419, 0.164447", \
                        "0.0328225, 0.0390288, 0.0532521, 0.0881323, 0.174226", \
                        "0.0538311, 0.0635394, 0.0810673, 0.116221, 0.20257", \
                        "0.0830319, 0.0991959, 0.128444, 0.179408, 0.268563", \
                        "0.125522, 0.151491, 0.198774, 0.281581, 0.414793");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0126268, 0.0353551, 0.101014, 0.252536, 0.606084");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0155527, 0.0231382, 0.0411927, 0.086816, 0.200902", \
                        "0.0163635, 0.0232762, 0.041189, 0.0868163, 0.200902", \
                        "0.0286284, 0.034832, 0.0476005, 0.0876132, 0.200903", \
                        "0.0511701, 0.0609498, 0.0787223, 0.111481, 0.205608", \
                        "0.0912957, 0.106837, 0.134758, 0.183899, 0.267301");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0126268, 0.0353551, 0.101014, 0.252536, 0.606084");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00450205, 0.00457804, 0.00465658, 0.00471322, 0.00474268", \
                        "0.00434844, 0.00442094, 0.0045272, 0.00463515, 0.0047056", \
                        "0.0042955, 0.00432459, 0.0043897, 0.00450352, 0.00462206", \
                        "0.00444356, 0.00442849, 0.0044195, 0.00444655, 0.00453374", \
                        "0.00500175, 0.00493077, 0.00482545, 0.00469995, 0.00461564");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0126268, 0.0353551, 0.101014, 0.252536, 0.606084");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000449725, -0.000379502, -0.000310359, -0.000263291, -0.000240008", \
                        "-0.00064913, -0.000555323, -0.000435505, -0.000331168, -0.000270704", \
                        "-0.000817984, -0.000750997, -0.000629932, -0.000471815, -0.000346172", \
                        "-0.000793867, -0.000782841, -0.000735071, -0.000616839, -0.000458737", \
                        "-0.00036938, -0.000446134, -0.000531575, -0.000574143, -0.000518606");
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
            capacitance : 0.00173842;
            rise_capacitance : 0.00174788;
            fall_capacitance : 0.00172895;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00180192;
            rise_capacitance : 0.00181094;
            fall_capacitance : 0.00179289;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.004451;
            rise_capacitance : 0.00445086;
            fall_capacitance : 0.00445114;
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
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.161373, 0.173061, 0.196296, 0.24631, 0.361977", \
                        "0.19875, 0.210403, 0.233568, 0.283518, 0.399215", \
                        "0.290904, 0.30358, 0.328071, 0.379168, 0.495352", \
                        "0.433469, 0.448952, 0.477228, 0.532004, 0.649772", \
                        "0.639536, 0.660673, 0.698059, 0.763101, 0.886446");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0386779, 0.0492581, 0.0735528, 0.13626, 0.30011", \
                        "0.0388004, 0.0493413, 0.0736153, 0.13629, 0.300123", \
                        "0.0437487, 0.0541045, 0.0778108, 0.138922, 0.300987", \
                        "0.0565273, 0.0670142, 0.0895373, 0.147031, 0.304476", \
                        "0.0803246, 0.0933452, 0.117, 0.169202, 0.31516");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.233432, 0.246501, 0.271413, 0.319878, 0.41705", \
                        "0.269315, 0.282369, 0.307231, 0.355663, 0.452865", \
                        "0.358092, 0.371903, 0.397942, 0.447818, 0.546054", \
                        "0.48276, 0.499102, 0.529436, 0.585822, 0.691501", \
                        "0.643881, 0.664421, 0.701985, 0.769234, 0.887471");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0408907, 0.0504152, 0.0700243, 0.114086, 0.220189", \
                        "0.0409256, 0.0504492, 0.0700972, 0.114139, 0.220218", \
                        "0.0448212, 0.0544709, 0.0740746, 0.117339, 0.221842", \
                        "0.0565474, 0.0672076, 0.0881805, 0.132463, 0.234944", \
                        "0.0774349, 0.0898212, 0.113014, 0.158756, 0.258806");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.007178, 0.00721885, 0.00730176, 0.00743295, 0.00755406", \
                        "0.00707095, 0.00710712, 0.00718045, 0.00730157, 0.00742717", \
                        "0.00702227, 0.00704094, 0.0070864, 0.0071749, 0.00729751", \
                        "0.00738919, 0.00738264, 0.00738644, 0.00742409, 0.00751133", \
                        "0.00907942, 0.00904113, 0.00899261, 0.00895432, 0.00896424");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0116723, 0.0117199, 0.0118264, 0.0119947, 0.0121447", \
                        "0.0115909, 0.0116357, 0.011735, 0.0118958, 0.012049", \
                        "0.0115361, 0.0115617, 0.0116311, 0.0117669, 0.0119293", \
                        "0.011885, 0.0118771, 0.0118993, 0.0119835, 0.012127", \
                        "0.0137713, 0.0137112, 0.0136618, 0.0136668, 0.0137519");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.162033, 0.173668, 0.196814, 0.246674, 0.362101", \
                        "0.201089, 0.212682, 0.235759, 0.285556, 0.401025", \
                        "0.294407, 0.307098, 0.331623, 0.382755, 0.498873", \
                        "0.436643, 0.452364, 0.481059, 0.53628, 0.654198", \
                        "0.638463, 0.66002, 0.698385, 0.765109, 0.889576");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0383598, 0.0489048, 0.0731716, 0.135819, 0.299733", \
                        "0.0383831, 0.0489628, 0.0732372, 0.135864, 0.299739", \
                        "0.0436043, 0.054047, 0.0777434, 0.138882, 0.30078", \
                        "0.0569976, 0.0676624, 0.0903817, 0.147667, 0.304639", \
                        "0.0813143, 0.0949096, 0.119594, 0.172159, 0.316652");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.243503, 0.25662, 0.281614, 0.33023, 0.427621", \
                        "0.277315, 0.290419, 0.315369, 0.363944, 0.461361", \
                        "0.36595, 0.379743, 0.405777, 0.455636, 0.553914", \
                        "0.494444, 0.510615, 0.540671, 0.596646, 0.701962", \
                        "0.664304, 0.684421, 0.721196, 0.787188, 0.904022");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0412388, 0.0507895, 0.0704178, 0.114488, 0.220644", \
                        "0.0412637, 0.0508216, 0.0704909, 0.114521, 0.220668", \
                        "0.0449078, 0.0545928, 0.07419, 0.117426, 0.222041", \
                        "0.0559316, 0.0665314, 0.0874259, 0.131716, 0.234576", \
                        "0.0757697, 0.0878874, 0.110697, 0.156115, 0.256505");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00555756, 0.00560171, 0.00569399, 0.00582682, 0.00594628", \
                        "0.00542131, 0.00545823, 0.00553802, 0.00566172, 0.00578763", \
                        "0.00532478, 0.00534562, 0.00539467, 0.00548776, 0.00561353", \
                        "0.00563638, 0.00563105, 0.00563725, 0.00567903, 0.00577131", \
                        "0.00724025, 0.00720348, 0.00715517, 0.00711951, 0.00713341");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.013617, 0.0136614, 0.0137632, 0.01393, 0.0140834", \
                        "0.0134904, 0.0135329, 0.0136279, 0.0137865, 0.0139423", \
                        "0.0134103, 0.0134299, 0.0135008, 0.0136331, 0.0137955", \
                        "0.0137808, 0.0137736, 0.0137958, 0.0138787, 0.0140205", \
                        "0.015671, 0.0156136, 0.0155676, 0.0155748, 0.0156608");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.131544, 0.1433, 0.166618, 0.216591, 0.331999", \
                        "0.174387, 0.18606, 0.209272, 0.259212, 0.374788", \
                        "0.262994, 0.27665, 0.302128, 0.354069, 0.471083", \
                        "0.382066, 0.400882, 0.43327, 0.490609, 0.608939", \
                        "0.545278, 0.571209, 0.616848, 0.691977, 0.819464");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.037838, 0.048454, 0.0729011, 0.135735, 0.299726", \
                        "0.0385552, 0.0491346, 0.0733991, 0.135972, 0.299784", \
                        "0.0497152, 0.0591809, 0.081281, 0.141248, 0.302061", \
                        "0.071187, 0.0818899, 0.101805, 0.153468, 0.306818", \
                        "0.102207, 0.117883, 0.143846, 0.19093, 0.324458");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.1794, 0.192317, 0.216951, 0.264843, 0.361247", \
                        "0.217568, 0.230345, 0.254788, 0.302618, 0.399137", \
                        "0.310043, 0.324071, 0.350495, 0.401385, 0.500906", \
                        "0.421153, 0.438516, 0.469925, 0.526689, 0.632248", \
                        "0.548002, 0.570053, 0.610026, 0.6797, 0.797471");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0394096, 0.0488649, 0.0684872, 0.112636, 0.218944", \
                        "0.0392762, 0.0488578, 0.0685486, 0.112725, 0.218958", \
                        "0.0467344, 0.0562887, 0.0760639, 0.120029, 0.223572", \
                        "0.0637524, 0.0738291, 0.0932633, 0.135152, 0.236577", \
                        "0.0880962, 0.100824, 0.123834, 0.166393, 0.260552");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0053046, 0.0053692, 0.005486, 0.00564039, 0.00575317", \
                        "0.00487526, 0.00491903, 0.00500403, 0.00513847, 0.00527483", \
                        "0.00502505, 0.00503822, 0.00507771, 0.00516406, 0.00529065", \
                        "0.00672551, 0.00670739, 0.00669467, 0.00671501, 0.00679224", \
                        "0.0121422, 0.0120836, 0.0120093, 0.0119397, 0.011922");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0165878, 0.0166567, 0.0167916, 0.0169719, 0.0171056", \
                        "0.0163801, 0.0164361, 0.0165468, 0.0167139, 0.0168665", \
                        "0.0168592, 0.0168803, 0.0169455, 0.017078, 0.0172448", \
                        "0.0188803, 0.0188573, 0.0188641, 0.0189379, 0.0190785", \
                        "0.0244915, 0.0244052, 0.0243258, 0.0243084, 0.024384");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.209622, 0.221301, 0.244442, 0.294233, 0.40973", \
                        "0.257133, 0.268812, 0.291966, 0.341805, 0.457309", \
                        "0.344533, 0.356241, 0.379451, 0.429419, 0.545447", \
                        "0.446178, 0.458056, 0.481459, 0.531615, 0.64744", \
                        "0.561589, 0.574064, 0.598161, 0.648947, 0.765277");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0390001, 0.049539, 0.0737939, 0.13639, 0.300154", \
                        "0.0390216, 0.0495381, 0.0738046, 0.136371, 0.300151", \
                        "0.0390937, 0.0496124, 0.073872, 0.136809, 0.300774", \
                        "0.0401113, 0.0504954, 0.0746523, 0.137014, 0.300518", \
                        "0.0436242, 0.053606, 0.0771026, 0.138586, 0.301347");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.264308, 0.277428, 0.302406, 0.350939, 0.448292", \
                        "0.303792, 0.316909, 0.341889, 0.390453, 0.487819", \
                        "0.374891, 0.388038, 0.4131, 0.46208, 0.560121", \
                        "0.479474, 0.492538, 0.51744, 0.566025, 0.663732", \
                        "0.642977, 0.656161, 0.68127, 0.730238, 0.828608");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.04123, 0.0507779, 0.0704432, 0.114586, 0.220752", \
                        "0.0412433, 0.0507515, 0.0704445, 0.114547, 0.220735", \
                        "0.0410612, 0.0507201, 0.0706966, 0.115447, 0.221835", \
                        "0.0408333, 0.0504537, 0.0703085, 0.114765, 0.221452", \
                        "0.0418573, 0.0515053, 0.0713506, 0.115822, 0.222658");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0171661, 0.0171999, 0.0172641, 0.017356, 0.0174513", \
                        "0.017235, 0.0172687, 0.0173344, 0.017433, 0.0175294", \
                        "0.0177164, 0.0177512, 0.0178174, 0.0179217, 0.0180253", \
                        "0.0189802, 0.0190095, 0.0190703, 0.0191738, 0.0192876", \
                        "0.0220174, 0.0220343, 0.0220814, 0.0221726, 0.0222905");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0625152, 0.175043, 0.500122, 1.2503, 3.00073");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.010404, 0.0104483, 0.0105457, 0.0106954, 0.0108323", \
                        "0.0100301, 0.0100744, 0.010173, 0.0103276, 0.0104662", \
                        "0.00993545, 0.00998295, 0.0100849, 0.01024, 0.0103768", \
                        "0.0106504, 0.0106974, 0.0107946, 0.0109446, 0.0110848", \
                        "0.0133892, 0.0134251, 0.0135064, 0.0136447, 0.0137941");
                }
            }
        }
    }

    cell ("fr238__tie_1") {
        area : 4.3792;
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

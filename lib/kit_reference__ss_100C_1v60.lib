/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("kit_reference__ss_100C_1v60") {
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
    default_max_transition : 9.15276;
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

    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
        cell_leakage_power : 0.0167165;
        leakage_power () {
            when : "!A&!B&!CIN";
            value : 0.0131062;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&!B&CIN";
            value : 0.0177214;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B&!CIN";
            value : 0.0160483;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B&CIN";
            value : 0.0172648;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B&!CIN";
            value : 0.0160127;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B&CIN";
            value : 0.0160282;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B&!CIN";
            value : 0.0168469;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B&CIN";
            value : 0.0207038;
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
            capacitance : 0.00740906;
            rise_capacitance : 0.00742742;
            fall_capacitance : 0.0073907;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00630743;
            rise_capacitance : 0.00630301;
            fall_capacitance : 0.00631185;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.00496094;
            rise_capacitance : 0.00494305;
            fall_capacitance : 0.00497883;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : output;
            function : "(A&B) | (A&CIN) | (B&CIN)";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.311035, 0.324877, 0.352523, 0.410504, 0.539082", \
                        "0.426262, 0.440732, 0.469166, 0.52766, 0.656282", \
                        "0.660255, 0.677403, 0.710001, 0.773961, 0.907037", \
                        "0.973832, 0.997377, 1.04079, 1.11795, 1.26061", \
                        "1.30613, 1.34092, 1.4037, 1.51102, 1.68353");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.052897, 0.0644262, 0.0901722, 0.154172, 0.319941", \
                        "0.0559482, 0.0675657, 0.0929342, 0.155671, 0.320378", \
                        "0.069851, 0.0815814, 0.10708, 0.168325, 0.329249", \
                        "0.101888, 0.116554, 0.142079, 0.19867, 0.346772", \
                        "0.159101, 0.177529, 0.210678, 0.271039, 0.401101");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.761626, 0.781508, 0.818322, 0.8841, 0.996991", \
                        "0.891984, 0.911945, 0.948676, 1.01444, 1.12725", \
                        "1.28897, 1.30944, 1.34667, 1.41292, 1.52602", \
                        "2.03249, 2.05765, 2.10325, 2.18263, 2.31314", \
                        "3.34199, 3.37607, 3.43746, 3.54249, 3.70766");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0939806, 0.10437, 0.124896, 0.166184, 0.250505", \
                        "0.0939468, 0.104425, 0.124817, 0.166175, 0.250572", \
                        "0.0988051, 0.108849, 0.128194, 0.168343, 0.251869", \
                        "0.128436, 0.140257, 0.162458, 0.205781, 0.290846", \
                        "0.191328, 0.206598, 0.23401, 0.28326, 0.372294");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0138159, 0.0138816, 0.0140293, 0.0143344, 0.0147783", \
                        "0.0134031, 0.0134597, 0.0135933, 0.0138696, 0.0142844", \
                        "0.0129911, 0.01303, 0.0131298, 0.0133616, 0.0137261", \
                        "0.0126892, 0.0129132, 0.0129686, 0.0131396, 0.0134359", \
                        "0.0132988, 0.0132766, 0.0132748, 0.013368, 0.013562");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0303039, 0.0303261, 0.0304033, 0.0306128, 0.0310003", \
                        "0.0300124, 0.0300338, 0.03011, 0.0303173, 0.0306934", \
                        "0.0297864, 0.0298, 0.0298592, 0.0300332, 0.0303634", \
                        "0.0298545, 0.0298313, 0.0298323, 0.0299252, 0.0301687", \
                        "0.0307325, 0.0306451, 0.0305373, 0.030472, 0.0305528");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.2957, 0.30962, 0.337348, 0.395446, 0.524362", \
                        "0.429256, 0.443649, 0.471818, 0.530117, 0.658889", \
                        "0.672929, 0.691141, 0.724646, 0.788575, 0.920773", \
                        "0.962905, 0.989352, 1.03652, 1.11726, 1.26002", \
                        "1.22228, 1.2611, 1.33094, 1.4491, 1.63287");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0531779, 0.0648291, 0.0906015, 0.154727, 0.320841", \
                        "0.0562863, 0.067584, 0.0928661, 0.155856, 0.321091", \
                        "0.0776869, 0.0882123, 0.111356, 0.169764, 0.328812", \
                        "0.118951, 0.132254, 0.15686, 0.208526, 0.349264", \
                        "0.184166, 0.204497, 0.239751, 0.301359, 0.42293");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.708388, 0.728236, 0.765039, 0.830804, 0.943723", \
                        "0.855806, 0.875664, 0.912459, 0.9782, 1.09104", \
                        "1.3139, 1.33394, 1.37083, 1.43666, 1.54953", \
                        "2.16139, 2.18916, 2.23899, 2.32424, 2.45899", \
                        "3.52588, 3.5648, 3.63532, 3.75558, 3.94085");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0938263, 0.1043, 0.124889, 0.166245, 0.250622", \
                        "0.0937449, 0.104263, 0.124897, 0.166206, 0.25068", \
                        "0.0960833, 0.106274, 0.126447, 0.167385, 0.251538", \
                        "0.146404, 0.158675, 0.181504, 0.222687, 0.300697", \
                        "0.227699, 0.245471, 0.276959, 0.330862, 0.419809");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0141274, 0.0142011, 0.0143574, 0.0146748, 0.0151018", \
                        "0.0138317, 0.0138886, 0.0140241, 0.014304, 0.0146969", \
                        "0.0135993, 0.0136318, 0.0137259, 0.0139523, 0.0142912", \
                        "0.0137678, 0.0137727, 0.0138191, 0.0139758, 0.0142411", \
                        "0.014825, 0.0147839, 0.0147538, 0.0148047, 0.0149558");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0297103, 0.0297315, 0.0298078, 0.0300166, 0.0303994", \
                        "0.0294185, 0.0294411, 0.0295175, 0.0297232, 0.0300932", \
                        "0.0292733, 0.0292869, 0.0293453, 0.0295135, 0.0298317", \
                        "0.0296761, 0.0296359, 0.0296035, 0.0296514, 0.0298493", \
                        "0.0310305, 0.0309088, 0.0307417, 0.0305932, 0.0305905");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.285876, 0.299785, 0.328263, 0.388541, 0.518512", \
                        "0.417792, 0.43227, 0.460562, 0.520858, 0.651033", \
                        "0.65261, 0.671075, 0.704774, 0.770509, 0.906143", \
                        "0.927138, 0.95405, 1.00196, 1.08399, 1.2361", \
                        "1.15882, 1.19851, 1.26983, 1.39043, 1.58938");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0529197, 0.0644682, 0.0954187, 0.158423, 0.321696", \
                        "0.0569226, 0.0680858, 0.0934072, 0.160933, 0.322534", \
                        "0.0790564, 0.0896019, 0.112632, 0.180127, 0.333759", \
                        "0.121512, 0.134762, 0.159727, 0.231761, 0.364106", \
                        "0.1892, 0.209754, 0.245737, 0.308071, 0.462797");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.660269, 0.679874, 0.716184, 0.781237, 0.893906", \
                        "0.811509, 0.831171, 0.867432, 0.932454, 1.04504", \
                        "1.27067, 1.2908, 1.32745, 1.39284, 1.50568", \
                        "2.09077, 2.11889, 2.16937, 2.2557, 2.39292", \
                        "3.40794, 3.44745, 3.51883, 3.64104, 3.8312");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0920594, 0.102586, 0.122888, 0.16434, 0.250609", \
                        "0.092167, 0.102571, 0.12289, 0.164339, 0.250679", \
                        "0.0969527, 0.10685, 0.126297, 0.166642, 0.25207", \
                        "0.148901, 0.161336, 0.184339, 0.226338, 0.306402", \
                        "0.231096, 0.249373, 0.281699, 0.337749, 0.431488");
                }
            }
            internal_power () {
                related_pin : "CIN";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0152972, 0.0153631, 0.0161673, 0.0164467, 0.0168617", \
                        "0.0148429, 0.0148847, 0.0150046, 0.0159377, 0.0163216", \
                        "0.0144727, 0.0145022, 0.0145865, 0.0155306, 0.0158577", \
                        "0.0145719, 0.0145753, 0.0146179, 0.0155755, 0.0158172", \
                        "0.015588, 0.0155428, 0.0155083, 0.0155576, 0.0165737");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0277314, 0.027758, 0.027838, 0.0280497, 0.0284301", \
                        "0.0275223, 0.0275488, 0.0276284, 0.0278359, 0.0282005", \
                        "0.0273312, 0.0273452, 0.0273995, 0.0275607, 0.0278689", \
                        "0.0276127, 0.0275692, 0.0275398, 0.0275836, 0.0277743", \
                        "0.02884, 0.0287193, 0.0285545, 0.0284089, 0.0284037");
                }
            }
        }
        pin ("SUM") {
            direction : output;
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1.04447, 1.05651, 1.07943, 1.12676, 1.24389", \
                        "1.1747, 1.18674, 1.20968, 1.25699, 1.37411", \
                        "1.57259, 1.58458, 1.60743, 1.65465, 1.77172", \
                        "2.36428, 2.37605, 2.39776, 2.44196, 2.55559", \
                        "3.77041, 3.78227, 3.8022, 3.84009, 3.946");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0641398, 0.0744738, 0.0988059, 0.159742, 0.321312", \
                        "0.0641365, 0.0745993, 0.0987333, 0.159821, 0.321211", \
                        "0.064412, 0.0747219, 0.0990393, 0.159913, 0.321363", \
                        "0.0697674, 0.0799722, 0.103622, 0.1632, 0.322409", \
                        "0.0833405, 0.0935228, 0.116463, 0.172462, 0.32602");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.85881, 0.878585, 0.914944, 0.980068, 1.09209", \
                        "0.982745, 1.00249, 1.03884, 1.10397, 1.21595", \
                        "1.32431, 1.34418, 1.38072, 1.44603, 1.55819", \
                        "1.96773, 1.99071, 2.03274, 2.10667, 2.23055", \
                        "3.12565, 3.1547, 3.20723, 3.29795, 3.44518");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.106592, 0.116416, 0.135482, 0.17521, 0.25683", \
                        "0.106745, 0.116299, 0.135603, 0.175148, 0.256806", \
                        "0.108844, 0.1182, 0.137026, 0.17623, 0.257762", \
                        "0.133124, 0.143286, 0.163381, 0.20392, 0.286427", \
                        "0.184092, 0.195969, 0.21781, 0.261066, 0.346605");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0303039, 0.0303261, 0.0304033, 0.0306128, 0.0310003", \
                        "0.0300124, 0.0300338, 0.03011, 0.0303173, 0.0306934", \
                        "0.0297864, 0.0298, 0.0298592, 0.0300332, 0.0303634", \
                        "0.0298545, 0.0298313, 0.0298323, 0.0299252, 0.0301687", \
                        "0.0307325, 0.0306451, 0.0305373, 0.030472, 0.0305528");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0190683, 0.0190503, 0.0190497, 0.0191133, 0.0192854", \
                        "0.0189567, 0.0189384, 0.0189381, 0.0190013, 0.0191681", \
                        "0.0189189, 0.0188966, 0.0188869, 0.0189314, 0.0190699", \
                        "0.0190371, 0.018991, 0.0189435, 0.0189357, 0.0190162", \
                        "0.0196662, 0.0195713, 0.0194471, 0.0193356, 0.0193048");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.988329, 1.00026, 1.02305, 1.07028, 1.18756", \
                        "1.13556, 1.14744, 1.1702, 1.21743, 1.33472", \
                        "1.59337, 1.60523, 1.62796, 1.67517, 1.79245", \
                        "2.51229, 2.52364, 2.54415, 2.5859, 2.69749", \
                        "4.00745, 4.01974, 4.03911, 4.07298, 4.17357");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0634942, 0.074197, 0.0985064, 0.159746, 0.321175", \
                        "0.063326, 0.0740885, 0.0986263, 0.159796, 0.321229", \
                        "0.0634569, 0.0741333, 0.0986715, 0.159854, 0.321273", \
                        "0.070388, 0.0809808, 0.104769, 0.164066, 0.322784", \
                        "0.0902695, 0.10126, 0.125097, 0.179317, 0.328451");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.820845, 0.840571, 0.87695, 0.942085, 1.0541", \
                        "0.953163, 0.972881, 1.00925, 1.07438, 1.18635", \
                        "1.34186, 1.36168, 1.39817, 1.46338, 1.57542", \
                        "2.08958, 2.11338, 2.15664, 2.23211, 2.35698", \
                        "3.37609, 3.40811, 3.46584, 3.56429, 3.71982");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.106613, 0.116384, 0.13556, 0.17514, 0.256785", \
                        "0.106701, 0.116336, 0.1356, 0.175089, 0.256812", \
                        "0.108454, 0.117892, 0.136822, 0.176166, 0.257604", \
                        "0.140556, 0.150799, 0.170231, 0.20966, 0.289673", \
                        "0.211456, 0.223793, 0.246493, 0.288881, 0.368949");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0297103, 0.0297315, 0.0298078, 0.0300166, 0.0303994", \
                        "0.0294185, 0.0294411, 0.0295175, 0.0297232, 0.0300932", \
                        "0.0292733, 0.0292869, 0.0293453, 0.0295135, 0.0298317", \
                        "0.0296761, 0.0296359, 0.0296035, 0.0296514, 0.0298493", \
                        "0.0310305, 0.0309088, 0.0307417, 0.0305932, 0.0305905");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0176835, 0.0176657, 0.0176653, 0.0177287, 0.0178989", \
                        "0.0175957, 0.0175776, 0.0175772, 0.0176399, 0.0178038", \
                        "0.0175653, 0.0175423, 0.0175313, 0.0175717, 0.0177015", \
                        "0.0177734, 0.0177181, 0.0176566, 0.0176284, 0.0176832", \
                        "0.0187125, 0.0185929, 0.0184296, 0.018267, 0.0181839");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.945268, 0.955722, 0.976343, 1.02073, 1.13634", \
                        "1.09639, 1.10688, 1.12748, 1.17186, 1.28748", \
                        "1.55458, 1.56499, 1.58549, 1.62972, 1.74533", \
                        "2.44838, 2.45794, 2.47563, 2.51308, 2.62228", \
                        "3.89609, 3.9059, 3.92114, 3.9485, 4.0455");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0557747, 0.0666528, 0.0914097, 0.15426, 0.319285", \
                        "0.0559415, 0.0666232, 0.0913978, 0.154234, 0.31925", \
                        "0.0561887, 0.0667513, 0.0915359, 0.154392, 0.319292", \
                        "0.0620939, 0.0726144, 0.0967791, 0.157825, 0.320403", \
                        "0.0790719, 0.0900044, 0.113836, 0.169937, 0.324374");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.801868, 0.82166, 0.857984, 0.923124, 1.03516", \
                        "0.934561, 0.954345, 0.990665, 1.05579, 1.16775", \
                        "1.36309, 1.38274, 1.41908, 1.48415, 1.59608", \
                        "2.18988, 2.21536, 2.26128, 2.33954, 2.46394", \
                        "3.51271, 3.54773, 3.61086, 3.71752, 3.88083");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.106621, 0.116421, 0.135512, 0.175209, 0.256816", \
                        "0.106672, 0.116415, 0.135565, 0.175196, 0.256855", \
                        "0.106913, 0.11663, 0.135999, 0.175584, 0.25738", \
                        "0.155504, 0.165759, 0.184479, 0.219723, 0.292065", \
                        "0.238858, 0.25246, 0.276517, 0.318606, 0.391599");
                }
            }
            internal_power () {
                related_pin : "CIN";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0277314, 0.027758, 0.027838, 0.0280497, 0.0284301", \
                        "0.0275223, 0.0275488, 0.0276284, 0.0278359, 0.0282005", \
                        "0.0273312, 0.0273452, 0.0273995, 0.0275607, 0.0278689", \
                        "0.0276127, 0.0275692, 0.0275398, 0.0275836, 0.0277743", \
                        "0.02884, 0.0287193, 0.0285545, 0.0284089, 0.0284037");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.190682, 0.533911, 1.52546, 3.81365, 9.15276");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0162436, 0.0162255, 0.0162251, 0.0162889, 0.0164617", \
                        "0.0160077, 0.0159895, 0.0159891, 0.0160519, 0.0162161", \
                        "0.0159544, 0.0159319, 0.0159206, 0.0159586, 0.0160819", \
                        "0.0163996, 0.0163304, 0.0162467, 0.01619, 0.0162169", \
                        "0.0176508, 0.0175083, 0.0173071, 0.0170949, 0.0169639");
                }
            }
        }
    }
}

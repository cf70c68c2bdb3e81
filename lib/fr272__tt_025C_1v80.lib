/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr272__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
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
    default_max_transition : 1.99715;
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
        cell_leakage_power : 0.150418;
        leakage_power () {
            when : "!A";
            value : 9.4259e-05;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.300742;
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
            capacitance : 0.0020227;
            rise_capacitance : 0.00202273;
            fall_capacitance : 0.00202266;
            max_transition : 0.451156;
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
                    index_1 ("0.00939906, 0.0263174, 0.0751926, 0.187981, 0.451156");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0198053, 0.026046, 0.0402215, 0.0749889, 0.160973", \
                        "0.0260975, 0.0321318, 0.046278, 0.0812659, 0.167505", \
                        "0.0409354, 0.0498188, 0.0656862, 0.100327, 0.186664", \
                        "0.0593504, 0.0739006, 0.10014, 0.145683, 0.231975", \
                        "0.0843524, 0.105968, 0.146744, 0.219804, 0.337844");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.00939906, 0.0263174, 0.0751926, 0.187981, 0.451156");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0170319, 0.0255807, 0.0458809, 0.0971588, 0.225339", \
                        "0.017898, 0.025633, 0.0458816, 0.0971586, 0.225339", \
                        "0.029859, 0.0359406, 0.0508606, 0.0974053, 0.225339", \
                        "0.049702, 0.0600703, 0.0785231, 0.115029, 0.227312", \
                        "0.0809304, 0.0976491, 0.127911, 0.179338, 0.271721");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.00939906, 0.0263174, 0.0751926, 0.187981, 0.451156");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0148149, 0.0186696, 0.0274551, 0.0491452, 0.102983", \
                        "0.0206236, 0.0246321, 0.0335231, 0.0553695, 0.109318", \
                        "0.0302922, 0.0374336, 0.0503537, 0.073693, 0.127722", \
                        "0.0403287, 0.0517754, 0.0727199, 0.109709, 0.170776", \
                        "0.0487565, 0.0663109, 0.0986937, 0.156819, 0.252706");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.00939906, 0.0263174, 0.0751926, 0.187981, 0.451156");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00929642, 0.0140078, 0.0252366, 0.0536207, 0.124598", \
                        "0.0109756, 0.0148253, 0.0252461, 0.0536205, 0.124599", \
                        "0.0202927, 0.0249203, 0.0334872, 0.0561438, 0.124599", \
                        "0.0357834, 0.0430716, 0.0563359, 0.0802526, 0.133934", \
                        "0.0638618, 0.0748129, 0.0950076, 0.131456, 0.192818");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.00939906, 0.0263174, 0.0751926, 0.187981, 0.451156");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00553962, 0.00566291, 0.00580093, 0.00590693, 0.00596415", \
                        "0.00534618, 0.00543736, 0.00558832, 0.00576436, 0.00589184", \
                        "0.00535172, 0.00537155, 0.00543179, 0.00556889, 0.0057473", \
                        "0.00570742, 0.00566104, 0.00560528, 0.00557948, 0.00564768", \
                        "0.00684347, 0.00670211, 0.00649034, 0.00621398, 0.00596148");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.00939906, 0.0263174, 0.0751926, 0.187981, 0.451156");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000729726, -0.000638586, -0.000549455, -0.000489598, -0.000460203", \
                        "-0.000974247, -0.000856677, -0.000706453, -0.0005754, -0.000499509", \
                        "-0.00116074, -0.00108345, -0.0009389, -0.000746546, -0.00059225", \
                        "-0.00103709, -0.00105503, -0.00102584, -0.000901961, -0.00071972", \
                        "-0.000108304, -0.000316625, -0.000566001, -0.0007336, -0.000732044");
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
        cell_leakage_power : 0.359387;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 0.300916;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 0.505292;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 0.301001;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 0.516402;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 0.312027;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 0.505378;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 0.114854;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 0.319229;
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
            capacitance : 0.00179483;
            rise_capacitance : 0.00180527;
            fall_capacitance : 0.0017844;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00185612;
            rise_capacitance : 0.00186733;
            fall_capacitance : 0.00184492;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00459563;
            rise_capacitance : 0.00459559;
            fall_capacitance : 0.00459567;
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
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0957065, 0.10379, 0.120231, 0.15691, 0.243918", \
                        "0.116365, 0.12442, 0.140798, 0.177408, 0.264435", \
                        "0.16056, 0.16935, 0.186599, 0.223833, 0.311129", \
                        "0.213795, 0.224533, 0.244221, 0.283341, 0.370999", \
                        "0.261621, 0.275874, 0.30144, 0.346855, 0.437087");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.025542, 0.0334822, 0.0520886, 0.100766, 0.227175", \
                        "0.025685, 0.0335944, 0.052178, 0.100817, 0.227176", \
                        "0.0293275, 0.0371086, 0.0551083, 0.102509, 0.227748", \
                        "0.0381032, 0.0458669, 0.0626905, 0.107033, 0.229302", \
                        "0.0524834, 0.0623931, 0.0804148, 0.120691, 0.235125");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.154257, 0.163104, 0.179798, 0.211803, 0.274634", \
                        "0.177679, 0.186515, 0.203182, 0.235169, 0.298018", \
                        "0.236679, 0.245972, 0.26337, 0.296312, 0.359874", \
                        "0.328509, 0.339313, 0.359333, 0.396311, 0.464599", \
                        "0.47491, 0.488065, 0.512342, 0.556136, 0.632481");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0273597, 0.033635, 0.0463925, 0.0743304, 0.140171", \
                        "0.0273462, 0.033654, 0.0464241, 0.0743664, 0.140185", \
                        "0.0299279, 0.0362788, 0.0490615, 0.0765266, 0.141356", \
                        "0.0375262, 0.0444575, 0.0580721, 0.0862242, 0.149964", \
                        "0.0505542, 0.0585018, 0.0736904, 0.1032, 0.165612");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00857563, 0.00863046, 0.00874338, 0.00892667, 0.00910219", \
                        "0.00844659, 0.00849163, 0.00858673, 0.00875097, 0.00893191", \
                        "0.00843396, 0.00845022, 0.00849908, 0.00861086, 0.00877906", \
                        "0.00910408, 0.00908332, 0.00907068, 0.00910185, 0.00920949", \
                        "0.0119286, 0.0118613, 0.0117731, 0.0116916, 0.0116793");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0145664, 0.0146097, 0.0147285, 0.014926, 0.0151033", \
                        "0.0144565, 0.0144964, 0.0146062, 0.0147952, 0.0149767", \
                        "0.014435, 0.014446, 0.0145148, 0.0146712, 0.0148628", \
                        "0.0151881, 0.0151386, 0.0151343, 0.0152198, 0.0153859", \
                        "0.0183131, 0.0181623, 0.018031, 0.0180002, 0.0180887");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0962375, 0.104288, 0.120667, 0.157223, 0.244087", \
                        "0.117843, 0.125864, 0.142182, 0.178676, 0.265573", \
                        "0.162647, 0.171472, 0.188766, 0.226005, 0.313292", \
                        "0.215337, 0.226298, 0.24632, 0.285707, 0.373395", \
                        "0.260786, 0.275364, 0.301634, 0.348114, 0.438827");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0252702, 0.0332225, 0.0518256, 0.100476, 0.226954", \
                        "0.0254455, 0.0333709, 0.0519294, 0.100526, 0.226955", \
                        "0.0294172, 0.0371711, 0.0550889, 0.102457, 0.227667", \
                        "0.0386547, 0.0465572, 0.0634017, 0.107402, 0.229347", \
                        "0.0534264, 0.063722, 0.082267, 0.122497, 0.235799");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.161178, 0.17004, 0.18677, 0.218843, 0.281762", \
                        "0.183289, 0.192143, 0.208837, 0.240888, 0.303823", \
                        "0.242263, 0.251547, 0.268938, 0.301866, 0.365416", \
                        "0.336548, 0.347246, 0.367086, 0.403801, 0.47184", \
                        "0.487127, 0.500094, 0.524, 0.567111, 0.64261");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.027516, 0.0338149, 0.0465888, 0.0745183, 0.140358", \
                        "0.0275254, 0.0338306, 0.0466173, 0.0745553, 0.140372", \
                        "0.0299691, 0.036339, 0.0491231, 0.0765724, 0.141405", \
                        "0.0371338, 0.0440369, 0.057591, 0.0857252, 0.149643", \
                        "0.0498404, 0.0575991, 0.0725216, 0.101728, 0.164175");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00655014, 0.00660893, 0.00673007, 0.00691508, 0.00709216", \
                        "0.00637794, 0.00642609, 0.00652626, 0.00669594, 0.00687743", \
                        "0.006304, 0.00632167, 0.00637432, 0.00649094, 0.00666315", \
                        "0.00690851, 0.00688419, 0.00687325, 0.00691236, 0.00702063", \
                        "0.00964993, 0.00957752, 0.00949349, 0.00941281, 0.00940287");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0169635, 0.0170022, 0.0171149, 0.0173104, 0.0174908", \
                        "0.0167868, 0.0168272, 0.0169266, 0.0171125, 0.0172963", \
                        "0.0167448, 0.0167484, 0.016818, 0.0169653, 0.0171612", \
                        "0.0175238, 0.0174754, 0.017466, 0.0175539, 0.0177137", \
                        "0.0206233, 0.0204718, 0.0203494, 0.0203196, 0.0204076");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0795251, 0.0876689, 0.10418, 0.140847, 0.227707", \
                        "0.103683, 0.111843, 0.128319, 0.164935, 0.251906", \
                        "0.142839, 0.152256, 0.170073, 0.207685, 0.295572", \
                        "0.181784, 0.194399, 0.216474, 0.256896, 0.344737", \
                        "0.206173, 0.222905, 0.253187, 0.304704, 0.397296");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0250012, 0.0330119, 0.0516681, 0.100437, 0.226954", \
                        "0.0261267, 0.0339899, 0.0522705, 0.100677, 0.226984", \
                        "0.0332532, 0.0403766, 0.0572427, 0.103781, 0.228545", \
                        "0.0462803, 0.054448, 0.06985, 0.11063, 0.230606", \
                        "0.0649418, 0.0766382, 0.096559, 0.134098, 0.241161");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.115879, 0.124524, 0.140877, 0.172331, 0.234528", \
                        "0.141352, 0.149912, 0.166156, 0.197582, 0.259859", \
                        "0.204236, 0.213702, 0.231325, 0.264795, 0.329169", \
                        "0.288167, 0.299818, 0.321098, 0.359023, 0.42755", \
                        "0.415955, 0.430105, 0.456237, 0.502812, 0.580433");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0257067, 0.0320362, 0.0448602, 0.0730281, 0.139171", \
                        "0.0256588, 0.0320062, 0.0449088, 0.0730573, 0.139164", \
                        "0.0312844, 0.0375409, 0.0502828, 0.0781891, 0.142539", \
                        "0.0424328, 0.0495465, 0.0627631, 0.0893088, 0.15163", \
                        "0.0573941, 0.0659252, 0.0819244, 0.110886, 0.169243");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00610614, 0.00619048, 0.0063468, 0.0065609, 0.00672731", \
                        "0.00561729, 0.00566669, 0.00577307, 0.00595314, 0.00615037", \
                        "0.00598484, 0.00598951, 0.00602545, 0.00612903, 0.00630069", \
                        "0.00889815, 0.00885852, 0.00881949, 0.00882109, 0.00890957", \
                        "0.0180835, 0.0179816, 0.0178514, 0.0177161, 0.0176511");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0207628, 0.0208409, 0.0209991, 0.0212082, 0.0213596", \
                        "0.0205995, 0.0206593, 0.0207892, 0.0209876, 0.0211652", \
                        "0.0215702, 0.0215748, 0.0216402, 0.021794, 0.0219891", \
                        "0.025031, 0.0249492, 0.0249173, 0.0249891, 0.0251498", \
                        "0.0344105, 0.0342065, 0.0340078, 0.0339349, 0.034007");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.134411, 0.142484, 0.158863, 0.19538, 0.282247", \
                        "0.165188, 0.17326, 0.189644, 0.226191, 0.313073", \
                        "0.223781, 0.231878, 0.248286, 0.284922, 0.37213", \
                        "0.301777, 0.309996, 0.326541, 0.363296, 0.450396", \
                        "0.419972, 0.428611, 0.445597, 0.482691, 0.570136");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.025806, 0.0337015, 0.0522759, 0.100883, 0.227187", \
                        "0.0258019, 0.033712, 0.0522768, 0.10088, 0.227186", \
                        "0.0258442, 0.0337339, 0.0523785, 0.101148, 0.227551", \
                        "0.0267085, 0.0345274, 0.0529658, 0.101348, 0.22745", \
                        "0.0293268, 0.0367945, 0.0546425, 0.102409, 0.228021");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.170361, 0.179221, 0.195934, 0.227953, 0.290841", \
                        "0.188779, 0.197642, 0.214364, 0.246404, 0.309296", \
                        "0.215664, 0.224435, 0.241053, 0.273054, 0.336328", \
                        "0.245747, 0.254473, 0.27099, 0.302854, 0.365775", \
                        "0.272267, 0.281076, 0.297733, 0.329855, 0.393257");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.027516, 0.0338085, 0.0466091, 0.074566, 0.140403", \
                        "0.0275044, 0.0338155, 0.0465931, 0.0745436, 0.140393", \
                        "0.0268288, 0.03322, 0.0461878, 0.0745842, 0.141053", \
                        "0.0266904, 0.0330631, 0.0459839, 0.0742433, 0.140505", \
                        "0.0275336, 0.033875, 0.046762, 0.0750141, 0.141449");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0212335, 0.0212767, 0.0213628, 0.0214947, 0.021635", \
                        "0.0213497, 0.0213926, 0.0214793, 0.0216188, 0.021763", \
                        "0.0221503, 0.0221883, 0.0222746, 0.0224201, 0.0225739", \
                        "0.0242836, 0.0243154, 0.0243906, 0.0245293, 0.0246944", \
                        "0.0294916, 0.029505, 0.0295576, 0.0296736, 0.02984");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416072, 0.1165, 0.332858, 0.832146, 1.99715");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0127059, 0.0127444, 0.0128512, 0.0130263, 0.0131904", \
                        "0.0121589, 0.0121978, 0.012308, 0.0124903, 0.0126552", \
                        "0.0120589, 0.012107, 0.0122252, 0.0124092, 0.0125704", \
                        "0.0133942, 0.0134412, 0.0135535, 0.0137324, 0.0138974", \
                        "0.0182454, 0.0182761, 0.0183662, 0.0185298, 0.018706");
                }
            }
        }
    }

    cell ("fr272__tie_1") {
        area : 5.0048;
        cell_leakage_power : 7.65013e-08;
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

/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr238__tt_025C_1v80") {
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
    default_max_transition : 1.99832;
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
        cell_leakage_power : 0.150418;
        leakage_power () {
            when : "!A";
            value : 9.42886e-05;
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
            capacitance : 0.0019771;
            rise_capacitance : 0.00197712;
            fall_capacitance : 0.00197707;
            max_transition : 0.449579;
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
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0197128, 0.025937, 0.0400961, 0.0748495, 0.160826", \
                        "0.0259882, 0.0320145, 0.0461463, 0.0811159, 0.167341", \
                        "0.0407912, 0.0496554, 0.0654936, 0.100125, 0.186446", \
                        "0.0591937, 0.0737116, 0.0998966, 0.145349, 0.23161", \
                        "0.084175, 0.10575, 0.14645, 0.219367, 0.337178");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0170438, 0.0255932, 0.0458931, 0.0971713, 0.225351", \
                        "0.0179128, 0.0256519, 0.0458949, 0.097171, 0.225352", \
                        "0.0298097, 0.0358914, 0.050839, 0.097415, 0.225351", \
                        "0.0496172, 0.0599624, 0.0783853, 0.11491, 0.227284", \
                        "0.0807851, 0.0974704, 0.127673, 0.179002, 0.271386");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.014735, 0.0185824, 0.0273594, 0.0490442, 0.10288", \
                        "0.0205275, 0.0245309, 0.0334127, 0.0552507, 0.109195", \
                        "0.0301927, 0.0373177, 0.050208, 0.0735168, 0.127538", \
                        "0.040236, 0.0516577, 0.072557, 0.109471, 0.170446", \
                        "0.048692, 0.0662102, 0.0985292, 0.156543, 0.252246");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00929999, 0.0140187, 0.0252447, 0.0536283, 0.124606", \
                        "0.010978, 0.0148346, 0.0252552, 0.0536284, 0.124606", \
                        "0.0202797, 0.0248907, 0.0334493, 0.0561281, 0.124606", \
                        "0.03573, 0.0430055, 0.0562482, 0.0801262, 0.133852", \
                        "0.0637406, 0.0746718, 0.0948315, 0.131218, 0.19248");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00550584, 0.00562569, 0.00575975, 0.00586275, 0.0059184", \
                        "0.00531529, 0.00540456, 0.00555207, 0.00572375, 0.00584794", \
                        "0.00532122, 0.00534041, 0.00539918, 0.00553311, 0.00570716", \
                        "0.00567553, 0.00562902, 0.0055729, 0.00554597, 0.00561136", \
                        "0.00680708, 0.00666601, 0.00645459, 0.00617852, 0.00592574");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000708775, -0.00062014, -0.000533471, -0.000475177, -0.00044649", \
                        "-0.000949212, -0.000834097, -0.00068723, -0.000559188, -0.00048502", \
                        "-0.0011331, -0.00105709, -0.000915178, -0.00072667, -0.000575668", \
                        "-0.00100955, -0.00102779, -0.000999652, -0.000878418, -0.000700068", \
                        "-8.51574e-05, -0.000292856, -0.000541483, -0.000709148, -0.000709691");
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
            capacitance : 0.0017719;
            rise_capacitance : 0.00178245;
            fall_capacitance : 0.00176135;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00183665;
            rise_capacitance : 0.00184764;
            fall_capacitance : 0.00182566;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00451868;
            rise_capacitance : 0.00451871;
            fall_capacitance : 0.00451866;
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
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0958244, 0.103914, 0.120358, 0.157037, 0.244052", \
                        "0.116472, 0.124532, 0.140917, 0.177531, 0.264558", \
                        "0.160672, 0.169464, 0.186718, 0.223955, 0.311256", \
                        "0.213945, 0.224685, 0.244378, 0.283505, 0.371166", \
                        "0.261824, 0.27608, 0.301648, 0.347072, 0.437315");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0255694, 0.0335055, 0.0521292, 0.100798, 0.227185", \
                        "0.0257181, 0.0336182, 0.0521918, 0.100824, 0.227187", \
                        "0.0293361, 0.0371106, 0.0551278, 0.102532, 0.227762", \
                        "0.0381283, 0.0458924, 0.062714, 0.107058, 0.229317", \
                        "0.052486, 0.0624128, 0.0804161, 0.120712, 0.235154");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.154353, 0.163203, 0.179906, 0.211924, 0.274767", \
                        "0.177794, 0.186628, 0.203302, 0.235302, 0.298164", \
                        "0.236814, 0.246116, 0.263525, 0.296478, 0.360055", \
                        "0.328722, 0.339517, 0.359553, 0.396543, 0.464851", \
                        "0.475226, 0.488384, 0.512668, 0.556478, 0.632848");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0273859, 0.0336629, 0.046419, 0.0743599, 0.140202", \
                        "0.0273882, 0.0336694, 0.0464519, 0.0743942, 0.140216", \
                        "0.0299571, 0.0363288, 0.0490938, 0.0765737, 0.14139", \
                        "0.0375616, 0.044482, 0.0580994, 0.0862641, 0.149998", \
                        "0.0506026, 0.0585388, 0.0737316, 0.103254, 0.165662");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00864474, 0.00869929, 0.00881197, 0.00899527, 0.00917107", \
                        "0.00852852, 0.00857387, 0.00866858, 0.00883273, 0.0090138", \
                        "0.00851353, 0.00852979, 0.0085786, 0.00869036, 0.0088586", \
                        "0.00918489, 0.00916408, 0.00915136, 0.00918239, 0.00928992", \
                        "0.0120116, 0.0119442, 0.0118559, 0.0117742, 0.0117616");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0144998, 0.0145431, 0.0146651, 0.0148625, 0.0150396", \
                        "0.0143928, 0.0144326, 0.0145424, 0.0147313, 0.0149126", \
                        "0.0143707, 0.014382, 0.0144506, 0.014607, 0.0147984", \
                        "0.0151249, 0.0150751, 0.0150705, 0.0151561, 0.0153221", \
                        "0.0182515, 0.0181005, 0.0179691, 0.0179381, 0.0180266");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0962491, 0.104301, 0.120685, 0.157243, 0.244117", \
                        "0.117871, 0.125897, 0.142221, 0.178717, 0.265619", \
                        "0.16272, 0.171551, 0.188845, 0.226083, 0.313373", \
                        "0.215467, 0.226426, 0.246451, 0.285842, 0.37353", \
                        "0.260971, 0.27555, 0.301826, 0.348313, 0.439028");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0252827, 0.0332403, 0.0518469, 0.100495, 0.226969", \
                        "0.0254676, 0.0333919, 0.0519603, 0.100544, 0.226975", \
                        "0.0293994, 0.0372087, 0.0551595, 0.102477, 0.227675", \
                        "0.0386957, 0.0466023, 0.0634397, 0.10743, 0.229359", \
                        "0.0534853, 0.0637577, 0.0823172, 0.122529, 0.235829");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.161195, 0.170056, 0.186791, 0.218875, 0.281807", \
                        "0.18334, 0.192197, 0.208897, 0.240959, 0.303907", \
                        "0.24236, 0.251645, 0.269041, 0.301976, 0.365539", \
                        "0.336712, 0.347412, 0.36726, 0.403985, 0.472035", \
                        "0.487394, 0.500365, 0.524276, 0.567402, 0.642921");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0275381, 0.0338299, 0.0466199, 0.074553, 0.140394", \
                        "0.0275503, 0.0338598, 0.046636, 0.0745903, 0.140408", \
                        "0.0299929, 0.0363774, 0.0491599, 0.076603, 0.141439", \
                        "0.0371815, 0.0440713, 0.057633, 0.0857635, 0.149681", \
                        "0.0498971, 0.0576589, 0.072587, 0.101784, 0.164239");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00658877, 0.00664761, 0.00676887, 0.00695154, 0.00713254", \
                        "0.00642416, 0.00646829, 0.00656894, 0.00674277, 0.00692511", \
                        "0.00634793, 0.00637053, 0.00642308, 0.00653993, 0.00671264", \
                        "0.00695374, 0.00692904, 0.0069181, 0.0069575, 0.0070704", \
                        "0.00969757, 0.00962945, 0.00954095, 0.0094557, 0.00944582");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.016932, 0.0169708, 0.0170837, 0.0172798, 0.0174608", \
                        "0.0167625, 0.0167986, 0.0169076, 0.017094, 0.0172736", \
                        "0.016722, 0.0167302, 0.0167953, 0.0169477, 0.0171396", \
                        "0.0174972, 0.0174528, 0.017448, 0.0175317, 0.0176918", \
                        "0.0206033, 0.020456, 0.0203287, 0.020299, 0.0203873");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0794227, 0.0875735, 0.104094, 0.140764, 0.227635", \
                        "0.103583, 0.111749, 0.128234, 0.164854, 0.251835", \
                        "0.142677, 0.152107, 0.169935, 0.207561, 0.29545", \
                        "0.181525, 0.194155, 0.216245, 0.256698, 0.344549", \
                        "0.205772, 0.222507, 0.252809, 0.304386, 0.397018");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0249827, 0.0329972, 0.0517044, 0.100458, 0.226971", \
                        "0.0261228, 0.0339951, 0.0523166, 0.100698, 0.227001", \
                        "0.0333402, 0.0404324, 0.0572682, 0.103797, 0.228557", \
                        "0.0463859, 0.0545233, 0.0699636, 0.110707, 0.230631", \
                        "0.0650053, 0.0766831, 0.096659, 0.134229, 0.24124");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.115604, 0.12425, 0.140609, 0.172074, 0.234288", \
                        "0.141099, 0.149661, 0.165907, 0.197342, 0.259633", \
                        "0.203946, 0.213406, 0.231026, 0.264507, 0.328903", \
                        "0.287783, 0.299435, 0.320723, 0.358668, 0.427219", \
                        "0.415539, 0.429677, 0.455814, 0.502406, 0.580073");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0257205, 0.0320494, 0.0448809, 0.0730583, 0.139195", \
                        "0.025645, 0.0320137, 0.0449213, 0.0730859, 0.139175", \
                        "0.0312954, 0.0375489, 0.0502743, 0.0782122, 0.142585", \
                        "0.042449, 0.0495689, 0.0627991, 0.0893582, 0.151675", \
                        "0.0574103, 0.065955, 0.0819541, 0.110971, 0.169321");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00627195, 0.00635691, 0.00651417, 0.00672971, 0.00689787", \
                        "0.00579268, 0.00584254, 0.00594977, 0.00613109, 0.0063299", \
                        "0.00616837, 0.00617365, 0.00620992, 0.00631437, 0.00648721", \
                        "0.00908715, 0.00904788, 0.0090094, 0.00901191, 0.00910163", \
                        "0.0182801, 0.0181784, 0.0180485, 0.0179139, 0.0178501");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0205586, 0.020637, 0.0207964, 0.0210074, 0.021161", \
                        "0.020399, 0.0204594, 0.0205903, 0.0207905, 0.0209699", \
                        "0.0213746, 0.0213795, 0.0214456, 0.0216008, 0.0217972", \
                        "0.0248397, 0.024758, 0.0247265, 0.0247993, 0.0249612", \
                        "0.0342272, 0.0340232, 0.0338245, 0.0337522, 0.0338254");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.134504, 0.14258, 0.158962, 0.195484, 0.282352", \
                        "0.165283, 0.173359, 0.189746, 0.226299, 0.313182", \
                        "0.223956, 0.232057, 0.248472, 0.285114, 0.372329", \
                        "0.302154, 0.310377, 0.326931, 0.363693, 0.450801", \
                        "0.420676, 0.429324, 0.446322, 0.483434, 0.57089");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0258147, 0.0337386, 0.052294, 0.100906, 0.227196", \
                        "0.0258388, 0.0337392, 0.0523047, 0.1009, 0.227198", \
                        "0.025878, 0.033785, 0.0524032, 0.101187, 0.227559", \
                        "0.0268145, 0.0345827, 0.053011, 0.101384, 0.227469", \
                        "0.0293632, 0.0368331, 0.054675, 0.102451, 0.228048");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.170528, 0.1794, 0.196114, 0.228142, 0.291037", \
                        "0.189003, 0.197874, 0.214596, 0.246645, 0.309545", \
                        "0.215963, 0.224734, 0.24136, 0.273374, 0.336663", \
                        "0.246132, 0.254865, 0.271387, 0.303261, 0.366197", \
                        "0.272817, 0.281635, 0.298302, 0.330437, 0.393855");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0275373, 0.0338485, 0.0466208, 0.0745973, 0.14044", \
                        "0.027536, 0.0338431, 0.0466055, 0.0745772, 0.14043", \
                        "0.0268616, 0.0332586, 0.0462309, 0.0746437, 0.141106", \
                        "0.0267165, 0.0330976, 0.0460125, 0.0742798, 0.14055", \
                        "0.027556, 0.0339202, 0.0468216, 0.0750599, 0.1415");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0211546, 0.0211973, 0.0212832, 0.021415, 0.0215548", \
                        "0.0212771, 0.0213196, 0.0214062, 0.0215456, 0.0216894", \
                        "0.0220831, 0.0221211, 0.0222075, 0.0223528, 0.0225065", \
                        "0.0242227, 0.024255, 0.0243292, 0.0244677, 0.0246327", \
                        "0.0294362, 0.0294489, 0.0295014, 0.0296171, 0.0297834");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0416317, 0.116569, 0.333054, 0.832632, 1.99832");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0127919, 0.0128304, 0.0129375, 0.0131123, 0.0132748", \
                        "0.0122878, 0.0123268, 0.0124371, 0.0126192, 0.0127826", \
                        "0.0121941, 0.0122423, 0.0123605, 0.0125444, 0.0127047", \
                        "0.0135306, 0.0135774, 0.0136896, 0.0138684, 0.014033", \
                        "0.0183838, 0.0184141, 0.0185041, 0.0186675, 0.0188436");
                }
            }
        }
    }

    cell ("fr238__tie_1") {
        area : 4.3792;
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

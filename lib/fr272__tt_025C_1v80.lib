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
    default_max_transition : 0.451156;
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
            value : 9.4248e-05;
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
}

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
    default_max_transition : 0.606084;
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
            value : 0.00241279;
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
}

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
    default_max_transition : 0.607266;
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
            capacitance : 0.00195675;
            rise_capacitance : 0.00195685;
            fall_capacitance : 0.00195666;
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
                    index_1 ("0.0126514, 0.035424, 0.101212, 0.253028, 0.607266");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0276129, 0.0357324, 0.054273, 0.100035, 0.213549", \
                        "0.0363298, 0.0443428, 0.062989, 0.109044, 0.222814", \
                        "0.057457, 0.0691547, 0.0898736, 0.135777, 0.24977", \
                        "0.0817848, 0.101971, 0.137781, 0.198611, 0.312847", \
                        "0.106429, 0.138754, 0.197872, 0.299912, 0.459269");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0126514, 0.035424, 0.101212, 0.253028, 0.607266");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0235228, 0.0347026, 0.0612604, 0.128345, 0.296047", \
                        "0.0242553, 0.034707, 0.0612586, 0.128345, 0.296046", \
                        "0.0404373, 0.0477913, 0.0673127, 0.128517, 0.296046", \
                        "0.0702756, 0.0830851, 0.10588, 0.151851, 0.298276", \
                        "0.118457, 0.140663, 0.179179, 0.243168, 0.358626");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0126514, 0.035424, 0.101212, 0.253028, 0.607266");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0238909, 0.0300245, 0.0440274, 0.0786298, 0.164536", \
                        "0.0329143, 0.0391242, 0.0533523, 0.0882364, 0.174334", \
                        "0.0539642, 0.0636752, 0.0812148, 0.116376, 0.202731", \
                        "0.0832194, 0.0993881, 0.128654, 0.179661, 0.268848", \
                        "0.125791, 0.151767, 0.199076, 0.281951, 0.415291");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0126514, 0.035424, 0.101212, 0.253028, 0.607266");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0155849, 0.023173, 0.041219, 0.0868453, 0.20093", \
                        "0.0163895, 0.0232985, 0.0412206, 0.0868456, 0.200931", \
                        "0.0286781, 0.0348813, 0.0476481, 0.0876474, 0.200931", \
                        "0.0512641, 0.0610447, 0.0788266, 0.111593, 0.205673", \
                        "0.0914677, 0.107012, 0.134946, 0.184122, 0.26757");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0126514, 0.035424, 0.101212, 0.253028, 0.607266");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00451121, 0.00458794, 0.00466731, 0.00472457, 0.00475436", \
                        "0.00435644, 0.0044295, 0.00453666, 0.00464566, 0.00471684", \
                        "0.004303, 0.00433233, 0.00439796, 0.00451276, 0.00463244", \
                        "0.00445117, 0.00443619, 0.00442741, 0.00445492, 0.00454303", \
                        "0.00501042, 0.00493947, 0.00483416, 0.00470869, 0.0046246");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0126514, 0.035424, 0.101212, 0.253028, 0.607266");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000443447, -0.000372655, -0.000302907, -0.000255398, -0.000231902", \
                        "-0.000645505, -0.000551085, -0.000430361, -0.000325135, -0.000264142", \
                        "-0.000815629, -0.000748273, -0.000626457, -0.00046719, -0.000340516", \
                        "-0.000791717, -0.000780502, -0.000732372, -0.000613329, -0.000454033", \
                        "-0.000366529, -0.000443242, -0.000528633, -0.000571004, -0.000514782");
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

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
        cell_leakage_power : 0.951577;
        leakage_power () {
            when : "!A";
            value : 0.00241536;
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
            capacitance : 0.00195678;
            rise_capacitance : 0.0019569;
            fall_capacitance : 0.00195665;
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
                    index_1 ("0.0126513, 0.0354236, 0.10121, 0.253025, 0.60726");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0276097, 0.0357301, 0.0542721, 0.100034, 0.213549", \
                        "0.0363309, 0.044343, 0.0629889, 0.109044, 0.222814", \
                        "0.0574567, 0.0691546, 0.0898735, 0.135776, 0.249769", \
                        "0.0817845, 0.10197, 0.13778, 0.19861, 0.312846", \
                        "0.106429, 0.138754, 0.197871, 0.29991, 0.459267");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0126513, 0.0354236, 0.10121, 0.253025, 0.60726");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.023519, 0.0347043, 0.0612583, 0.128345, 0.296047", \
                        "0.0242613, 0.0347075, 0.0612584, 0.128345, 0.296046", \
                        "0.040439, 0.0477882, 0.0673105, 0.128517, 0.296046", \
                        "0.0702752, 0.0830846, 0.105879, 0.15185, 0.298276", \
                        "0.118459, 0.140662, 0.179177, 0.243167, 0.358625");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0126513, 0.0354236, 0.10121, 0.253025, 0.60726");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0238916, 0.0300251, 0.0440275, 0.0786299, 0.164536", \
                        "0.032914, 0.039124, 0.0533521, 0.0882363, 0.174334", \
                        "0.0539639, 0.063675, 0.0812143, 0.116375, 0.20273", \
                        "0.08322, 0.0993886, 0.128654, 0.17966, 0.268847", \
                        "0.12579, 0.151766, 0.199075, 0.28195, 0.415288");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0126513, 0.0354236, 0.10121, 0.253025, 0.60726");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.015578, 0.02317, 0.0412206, 0.0868443, 0.200931", \
                        "0.0163921, 0.0233002, 0.0412207, 0.0868453, 0.20093", \
                        "0.0286779, 0.0348812, 0.0476478, 0.0876476, 0.200931", \
                        "0.0512638, 0.0610429, 0.0788236, 0.111593, 0.205672", \
                        "0.0914671, 0.107011, 0.134945, 0.184121, 0.267569");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0126513, 0.0354236, 0.10121, 0.253025, 0.60726");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00451102, 0.00458778, 0.00466721, 0.0047245, 0.0047543", \
                        "0.00435643, 0.00442949, 0.00453666, 0.00464565, 0.00471683", \
                        "0.00430299, 0.00433233, 0.00439795, 0.00451276, 0.00463244", \
                        "0.00445117, 0.00443619, 0.00442741, 0.00445492, 0.00454304", \
                        "0.00501037, 0.00493942, 0.00483412, 0.00470865, 0.00462457");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0126513, 0.0354236, 0.10121, 0.253025, 0.60726");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000443709, -0.000372911, -0.000303159, -0.000255649, -0.000232154", \
                        "-0.00064515, -0.00055074, -0.000430034, -0.000324798, -0.000263809", \
                        "-0.000815673, -0.000748315, -0.000626498, -0.000467232, -0.00034056", \
                        "-0.000791698, -0.000780482, -0.000732351, -0.000613307, -0.000454013", \
                        "-0.000366545, -0.000443255, -0.000528645, -0.000571013, -0.000514789");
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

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
            capacitance : 0.00198862;
            rise_capacitance : 0.00198867;
            fall_capacitance : 0.00198857;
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
                    index_1 ("0.0126708, 0.0354783, 0.101366, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0276616, 0.0357939, 0.0543477, 0.10012, 0.213639", \
                        "0.0363884, 0.0444093, 0.063066, 0.109135, 0.222914", \
                        "0.0575186, 0.0692379, 0.0899839, 0.135897, 0.249903", \
                        "0.0818124, 0.102038, 0.137904, 0.198808, 0.313067", \
                        "0.106387, 0.138771, 0.197978, 0.300144, 0.459667");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0126708, 0.0354783, 0.101366, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0234644, 0.0346433, 0.0612038, 0.128287, 0.295989", \
                        "0.0242009, 0.0346447, 0.0612037, 0.128288, 0.295989", \
                        "0.0404197, 0.0477699, 0.0672704, 0.128461, 0.295989", \
                        "0.0702563, 0.0830885, 0.105914, 0.15187, 0.298239", \
                        "0.118436, 0.140685, 0.179263, 0.243326, 0.358779");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0126708, 0.0354783, 0.101366, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0239421, 0.030084, 0.0440947, 0.0787024, 0.164612", \
                        "0.0329699, 0.0391871, 0.0534257, 0.0883194, 0.174422", \
                        "0.0540189, 0.0637506, 0.0813183, 0.116493, 0.202858", \
                        "0.0832624, 0.099463, 0.128774, 0.179844, 0.26907", \
                        "0.125811, 0.151836, 0.199217, 0.282192, 0.415668");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0126708, 0.0354783, 0.101366, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0155388, 0.0231307, 0.0411818, 0.0868047, 0.200892", \
                        "0.016346, 0.023251, 0.0411812, 0.0868065, 0.200891", \
                        "0.0286515, 0.0348658, 0.0476257, 0.0876118, 0.200892", \
                        "0.0512382, 0.0610344, 0.078839, 0.111626, 0.205661", \
                        "0.0914528, 0.107025, 0.135001, 0.184228, 0.267729");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.0126708, 0.0354783, 0.101366, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00453085, 0.00460933, 0.00469046, 0.00474887, 0.0047792", \
                        "0.00437445, 0.00444873, 0.00455775, 0.00466865, 0.00474104", \
                        "0.00432053, 0.00435034, 0.00441699, 0.00453361, 0.00465525", \
                        "0.00446901, 0.00445416, 0.00444574, 0.00447418, 0.00456403", \
                        "0.00502934, 0.00495829, 0.00485295, 0.00472766, 0.0046443");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0126708, 0.0354783, 0.101366, 0.253417, 0.608202");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.00046642, -0.000394129, -0.000322996, -0.000274662, -0.00025081", \
                        "-0.000669001, -0.000573143, -0.000450518, -0.000343651, -0.000281775", \
                        "-0.000840721, -0.000772569, -0.000649197, -0.000487792, -0.000359371", \
                        "-0.000816969, -0.000805483, -0.000756622, -0.000636, -0.000474551", \
                        "-0.000390754, -0.000467633, -0.000553032, -0.000594854, -0.000537148");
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

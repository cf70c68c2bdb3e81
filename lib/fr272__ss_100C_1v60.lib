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
    default_max_transition : 0.608202;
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
}

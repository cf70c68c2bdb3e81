/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr238__tt_025C_0v40") {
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
    nom_voltage : 0.4;
    operating_conditions ("tt_025C_0v40") {
        process : 1;
        temperature : 25;
        voltage : 0.4;
    }
    default_operating_conditions : "tt_025C_0v40";
    voltage_map ("VPWR", 0.4);
    voltage_map ("VPB", 0.4);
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
    default_max_transition : 25995;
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
        cell_leakage_power : 0.00121788;
        leakage_power () {
            when : "!A";
            value : 3.83308e-06;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.00243193;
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
            capacitance : 0.0014876;
            rise_capacitance : 0.00148766;
            fall_capacitance : 0.00148755;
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
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("299.434, 349.277, 428.423, 563.716, 898.287", \
                        "427.893, 560.159, 767.215, 1057.82, 1433.55", \
                        "178.046, 512.866, 1043.87, 1802.82, 2740.07", \
                        "-1432.69, -736.07, 408.51, 2096.91, 4237.29", \
                        "-6705.91, -5446.14, -3257.8, 169.695, 4718.17");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("196.606, 208.778, 237.451, 378.822, 846.078", \
                        "521.343, 552.82, 595.733, 644.911, 920.823", \
                        "1358.1, 1445.24, 1565.46, 1709.19, 1847.93", \
                        "2941.03, 3190.58, 3527.39, 3915.68, 4301.72", \
                        "5727.69, 6359.01, 7284.23, 8386.23, 9441.64");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1206.3, 1570.78, 2428.69, 4578.94, 9924.1", \
                        "1858.38, 2218.96, 3072.18, 5218.04, 10563.7", \
                        "3793.51, 4145.57, 4988.09, 7123.1, 12460.3", \
                        "8056.38, 8587.25, 9466.72, 11574.9, 16889.2", \
                        "16690.8, 17738.2, 19477.9, 22050.7, 27300.3");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1126.33, 1663.69, 2939.8, 6163.62, 14223.1", \
                        "1126.35, 1663.68, 2939.79, 6163.63, 14223.1", \
                        "1251.05, 1701.08, 2939.8, 6163.63, 14223.1", \
                        "2274.74, 2471.68, 3283.84, 6166.83, 14223.1", \
                        "4760.67, 5145.84, 5642.08, 7305.38, 14251.1");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000230588, 0.000229893, 0.000229078, 0.000227909, 0.000223137", \
                        "0.000230786, 0.00023059, 0.000230626, 0.000229329, 0.000225036", \
                        "0.000235571, 0.00023465, 0.000233644, 0.000232004, 0.000226609", \
                        "0.000256126, 0.000252587, 0.000247544, 0.000241388, 0.0002342", \
                        "0.00031835, 0.000309843, 0.000296584, 0.000278838, 0.000259625");
                }
                fall_power ("energy_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-2.62209e-05, -2.4977e-05, -2.37363e-05, -2.42881e-05, -3.2191e-05", \
                        "-3.28314e-05, -3.23168e-05, -3.19767e-05, -3.33817e-05, -4.11154e-05", \
                        "-4.05309e-05, -4.15381e-05, -4.32198e-05, -4.67619e-05, -5.62129e-05", \
                        "-4.75955e-05, -5.12835e-05, -5.69643e-05, -6.54762e-05, -7.94885e-05", \
                        "-4.91518e-05, -5.81948e-05, -7.20409e-05, -9.14973e-05, -0.000117547");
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

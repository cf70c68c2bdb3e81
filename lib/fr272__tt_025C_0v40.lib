/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr272__tt_025C_0v40") {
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
    default_max_transition : 26073.1;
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
        cell_leakage_power : 0.00121788;
        leakage_power () {
            when : "!A";
            value : 3.83331e-06;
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
            capacitance : 0.00153345;
            rise_capacitance : 0.0015337;
            fall_capacitance : 0.00153319;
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
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("300.416, 351.113, 429.76, 565.04, 899.579", \
                        "430.349, 562.584, 769.559, 1060.51, 1436.57", \
                        "179.36, 514.449, 1046.22, 1806.4, 2745.66", \
                        "-1437.75, -739.936, 406.671, 2098.39, 4243.46", \
                        "-6730.47, -5468.4, -3275.89, 158.635, 4717.39");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("195.512, 208.392, 237.34, 378.725, 845.933", \
                        "520.316, 552.318, 595.909, 645.445, 921.352", \
                        "1357.98, 1445.83, 1566.96, 1711.71, 1851.87", \
                        "2944.51, 3194.74, 3532.81, 3923, 4311.27", \
                        "5737.25, 6370.09, 7297.89, 8403.71, 9463.51");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1210.65, 1575.7, 2434.33, 4585.59, 9931.69", \
                        "1864.35, 2225.41, 3079.18, 5225.93, 10572.5", \
                        "3805.02, 4157.22, 5000.01, 7135.62, 12473.6", \
                        "8079.62, 8611.37, 9491.79, 11600.3, 16915.1", \
                        "16736.8, 17786.3, 19529.6, 22107.5, 27357.1");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1125.58, 1662.96, 2938.99, 6162.83, 14222.4", \
                        "1125.59, 1662.96, 2939.03, 6162.84, 14222.3", \
                        "1249.77, 1700.16, 2939.04, 6162.83, 14222.4", \
                        "2277.05, 2473.36, 3284.59, 6166.21, 14222.3", \
                        "4768.34, 5154.76, 5653, 7311.89, 14251.4");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000232987, 0.000232135, 0.000231276, 0.000230027, 0.000225227", \
                        "0.000232934, 0.000232802, 0.000232923, 0.000231583, 0.000227433", \
                        "0.000237682, 0.000236813, 0.000235835, 0.000234259, 0.000228915", \
                        "0.000258263, 0.000254737, 0.000249723, 0.000243611, 0.000236469", \
                        "0.00032069, 0.000312174, 0.000298905, 0.000281156, 0.000261952");
                }
                fall_power ("energy_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-2.81623e-05, -2.68e-05, -2.53909e-05, -2.5732e-05, -3.34299e-05", \
                        "-3.46369e-05, -3.4044e-05, -3.35796e-05, -3.48088e-05, -4.23302e-05", \
                        "-4.24811e-05, -4.34404e-05, -4.50373e-05, -4.84435e-05, -5.77141e-05", \
                        "-4.95772e-05, -5.32467e-05, -5.88873e-05, -6.73187e-05, -8.11997e-05", \
                        "-5.11316e-05, -6.01836e-05, -7.40364e-05, -9.34798e-05, -0.000119478");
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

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
    default_max_transition : 86537.4;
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
            value : 3.83226e-06;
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
            capacitance : 0.00153327;
            rise_capacitance : 0.00153332;
            fall_capacitance : 0.00153322;
            max_transition : 26073.1;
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
                    values ("300.3, 350.931, 429.828, 565.152, 899.726", \
                        "430.443, 562.737, 769.564, 1060.51, 1436.56", \
                        "179.326, 514.534, 1046.35, 1806.45, 2745.65", \
                        "-1437.75, -739.934, 406.671, 2098.39, 4243.46", \
                        "-6730.47, -5468.4, -3275.89, 158.635, 4717.39");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("195.561, 208.083, 237.131, 378.681, 845.904", \
                        "520.471, 552.238, 595.868, 645.346, 921.289", \
                        "1358.17, 1445.69, 1566.97, 1711.86, 1851.83", \
                        "2944.51, 3194.73, 3532.8, 3923, 4311.27", \
                        "5737.25, 6370.09, 7297.89, 8403.71, 9463.51");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1210.69, 1575.69, 2434.31, 4585.59, 9931.69", \
                        "1864.35, 2225.41, 3079.17, 5225.92, 10572.5", \
                        "3805.02, 4157.22, 5000.01, 7135.62, 12473.6", \
                        "8079.62, 8611.37, 9491.79, 11600.3, 16915.1", \
                        "16736.8, 17786.3, 19529.6, 22107.5, 27357.1");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1125.58, 1662.9, 2939.03, 6162.85, 14222.3", \
                        "1125.59, 1662.96, 2939.03, 6162.84, 14222.3", \
                        "1249.75, 1700.15, 2939.04, 6162.83, 14222.4", \
                        "2277.05, 2473.35, 3284.6, 6166.21, 14222.3", \
                        "4768.34, 5154.76, 5653, 7311.89, 14251.4");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000232826, 0.000232179, 0.000231391, 0.000230242, 0.000225492", \
                        "0.000232919, 0.000232804, 0.000232883, 0.000231619, 0.000227356", \
                        "0.000237689, 0.00023681, 0.000235847, 0.000234263, 0.000228894", \
                        "0.000258264, 0.000254737, 0.000249723, 0.000243612, 0.000236469", \
                        "0.00032069, 0.000312174, 0.000298906, 0.000281156, 0.000261952");
                }
                fall_power ("energy_5x5") {
                    index_1 ("543.19, 1520.93, 4345.52, 10863.8, 26073.1");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-2.79295e-05, -2.65754e-05, -2.51746e-05, -2.55211e-05, -3.32216e-05", \
                        "-3.46235e-05, -3.40311e-05, -3.35671e-05, -3.47967e-05, -4.23182e-05", \
                        "-4.24524e-05, -4.34126e-05, -4.50104e-05, -4.84174e-05, -5.76883e-05", \
                        "-4.95776e-05, -5.32475e-05, -5.88877e-05, -6.73193e-05, -8.12004e-05", \
                        "-5.11317e-05, -6.01838e-05, -7.40366e-05, -9.34795e-05, -0.000119478");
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
        cell_leakage_power : 0.00401522;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 0.00244025;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 0.00472674;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 0.00244265;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 0.0063747;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 0.00409067;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 0.00472933;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 0.00251668;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 0.00480075;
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
            capacitance : 0.00133502;
            rise_capacitance : 0.0013448;
            fall_capacitance : 0.00132524;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.0013933;
            rise_capacitance : 0.00140489;
            fall_capacitance : 0.00138171;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00368579;
            rise_capacitance : 0.00368601;
            fall_capacitance : 0.00368556;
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
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("7053.12, 7533.6, 8307.78, 9437.1, 10876.3", \
                        "9247.71, 9727.23, 10501.8, 11631.1, 13070.3", \
                        "15412.2, 15891.2, 16665.6, 17795.7, 19236.6", \
                        "29351.6, 29917, 30785.8, 31992.6, 33483.9", \
                        "58390.1, 59360.4, 60924.9, 63094.3, 65562.6");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2138.55, 2295.62, 2513.7, 2792.7, 3128.55", \
                        "2139.81, 2294.85, 2514.91, 2792.31, 3128.6", \
                        "2147.86, 2305.23, 2525.46, 2801.37, 3134.01", \
                        "2796.7, 2872.75, 2945.84, 3041.36, 3254.5", \
                        "5141, 5393.48, 5613.2, 5602.16, 5346.15");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2212.62, 2578.9, 3438.98, 5591.77, 10941.3", \
                        "3079.99, 3444.22, 4299.75, 6446.79, 11793.5", \
                        "3414.71, 3792.39, 4653.71, 6798.39, 12133", \
                        "132.443, 607.78, 1560.78, 3746.42, 9092.54", \
                        "-14180.3, -13478.6, -12212.1, -9742.93, -4247.86");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1140.89, 1678.29, 2955.63, 6180.81, 14240.8", \
                        "1166.79, 1694.33, 2963.22, 6182.99, 14241.5", \
                        "1369.72, 1844.01, 3053.84, 6232.97, 14260.1", \
                        "2021.58, 2418.36, 3466.71, 6460.56, 14388.3", \
                        "3358.17, 3748.93, 4670.91, 7330.08, 14915.1");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000373265, 0.000371195, 0.000368755, 0.000366241, 0.000363373", \
                        "0.000364073, 0.000361964, 0.000359503, 0.000356855, 0.000354225", \
                        "0.000344341, 0.000341837, 0.000338686, 0.000335273, 0.000331761", \
                        "0.000331585, 0.000326693, 0.000319601, 0.000310703, 0.000301896", \
                        "0.000367684, 0.000358411, 0.000344173, 0.000324799, 0.000302266");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000574399, 0.000575506, 0.000576519, 0.000575373, 0.000567112", \
                        "0.00056466, 0.000565285, 0.000565785, 0.000564244, 0.000555865", \
                        "0.000560128, 0.000559558, 0.000558671, 0.000555905, 0.00054675", \
                        "0.000588646, 0.000586077, 0.000582432, 0.000576661, 0.000565145", \
                        "0.000709126, 0.000703261, 0.000694654, 0.000682796, 0.00066561");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("7228.34, 7688.14, 8431.1, 9518, 10913.2", \
                        "9414.49, 9874.17, 10617.1, 11703.9, 13099.1", \
                        "15640.2, 16099.6, 16841.6, 17928.8, 19324.9", \
                        "29598.6, 30130, 30949.6, 32101, 33540", \
                        "58356.4, 59299.9, 60819.9, 62930, 65347.6");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2050.79, 2200.51, 2414.06, 2694.35, 3042.58", \
                        "2050.6, 2200.78, 2414.66, 2694.52, 3042.78", \
                        "2054.89, 2204.48, 2420.53, 2700.05, 3045.95", \
                        "2606.93, 2684.6, 2771.94, 2899.27, 3146.53", \
                        "5004.72, 5246.43, 5457.13, 5460.02, 5251.56");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2232.87, 2600.12, 3462.07, 5617.19, 10970.2", \
                        "3082.45, 3448.35, 4306.4, 6455.37, 11805.1", \
                        "3394.48, 3773.88, 4639.67, 6791.64, 12133.7", \
                        "89.8506, 559.684, 1510.61, 3706.07, 9071.13", \
                        "-14280.4, -13593.9, -12346.3, -9883.24, -4358.53");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1145.62, 1683.54, 2960.78, 6187.03, 14248.4", \
                        "1173.76, 1701.66, 2969.71, 6188.89, 14248.5", \
                        "1367.74, 1848.72, 3066.81, 6249.35, 14272.5", \
                        "1991.64, 2395.62, 3464.03, 6485.59, 14424.5", \
                        "3287.26, 3681.16, 4621.42, 7329.65, 14975.5");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000295912, 0.00029398, 0.000291851, 0.000289728, 0.000287255", \
                        "0.000285111, 0.000283168, 0.00028099, 0.000278704, 0.000276539", \
                        "0.000262132, 0.000259962, 0.000257341, 0.000254583, 0.000251655", \
                        "0.000239317, 0.000234918, 0.000228716, 0.00022131, 0.000214329", \
                        "0.00026095, 0.00025196, 0.000238196, 0.00021965, 0.000198573");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000655902, 0.000656982, 0.000657971, 0.000656809, 0.000648528", \
                        "0.000645569, 0.000646193, 0.000646673, 0.000645101, 0.000636675", \
                        "0.000640303, 0.00063979, 0.000638962, 0.00063622, 0.000627046", \
                        "0.000667959, 0.000665512, 0.000662026, 0.000656417, 0.000644986", \
                        "0.000786373, 0.000780727, 0.000772443, 0.000760981, 0.000744123");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("5540.26, 5980.44, 6700.88, 7767.62, 9149.21", \
                        "7450.56, 7884.4, 8597.78, 9660.32, 11040.3", \
                        "13237.2, 13666.8, 14376.1, 15440, 16824.7", \
                        "25753.3, 26399.3, 27410.1, 28808.9, 30463.5", \
                        "51448, 52467.8, 54149.5, 56569.8, 59489.8");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1897.39, 2071.41, 2321.8, 2639.67, 3014.42", \
                        "1878.65, 2053.73, 2309.38, 2634.05, 3012.03", \
                        "1973.59, 2117.15, 2345.83, 2658.14, 3028.62", \
                        "3253.76, 3368.86, 3472.34, 3528.26, 3566.95", \
                        "5476.36, 5795.16, 6146.42, 6368.54, 6440.92");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2029.43, 2395.03, 3253.24, 5404.79, 10756.1", \
                        "2618.89, 2984.65, 3844.3, 5989.68, 11335.5", \
                        "2281.39, 2665.02, 3533.23, 5687.17, 11035.1", \
                        "-2097.43, -1613.82, -642.983, 1575.56, 6963.77", \
                        "-17801.1, -17092.9, -15799.6, -13237.8, -7549.72");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1136.79, 1673.1, 2950.16, 6177.94, 14245.3", \
                        "1185.77, 1713.93, 2975.85, 6187, 14244.9", \
                        "1418.33, 1896.19, 3103.96, 6279.38, 14293.6", \
                        "2087.4, 2496.89, 3571.87, 6591.65, 14512.6", \
                        "3421, 3840.13, 4839.26, 7659.97, 15352.2");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000275425, 0.000274236, 0.000273094, 0.000271879, 0.000270017", \
                        "0.000255653, 0.000254157, 0.000252445, 0.000250706, 0.000248394", \
                        "0.000247705, 0.000244884, 0.00024109, 0.000236697, 0.000232177", \
                        "0.000280708, 0.000275173, 0.000267147, 0.000256932, 0.000246235", \
                        "0.000418545, 0.00040885, 0.000394099, 0.000374182, 0.000350783");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000943638, 0.00094475, 0.000945845, 0.000944871, 0.000936876", \
                        "0.000940972, 0.000941476, 0.00094195, 0.000940481, 0.000932268", \
                        "0.000977212, 0.000976533, 0.000975502, 0.000972585, 0.000963409", \
                        "0.0011243, 0.00112162, 0.00111779, 0.00111181, 0.00110007", \
                        "0.00155292, 0.00154686, 0.00153797, 0.00152565, 0.00150785");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("6220.08, 6700.23, 7474.56, 8603.54, 10042.9", \
                        "6490.92, 6968.9, 7739.72, 8865.32, 10302", \
                        "5858.92, 6305.35, 7024.92, 8078.11, 9441.45", \
                        "1038.81, 1477.59, 2185.58, 3224.66, 4573.73", \
                        "-14753.3, -14284.6, -13531.2, -12432.2, -11015.5");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2139.19, 2295.03, 2514.77, 2794.03, 3130.44", \
                        "2110.8, 2271.15, 2497.36, 2783.22, 3124.65", \
                        "2010.2, 2152.21, 2355.79, 2630.43, 2994.71", \
                        "1996.03, 2132.39, 2330.66, 2601.91, 2963.95", \
                        "2182.07, 2312.17, 2501.15, 2756.7, 3105.42");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("4955.13, 5320.75, 6180.63, 8334.62, 13690.8", \
                        "7169.54, 7535.01, 8394.88, 10549, 15904.9", \
                        "13598.8, 13964.1, 14822.3, 16973.9, 22327.6", \
                        "26981.3, 27347.5, 28204.8, 30350, 35697.8", \
                        "53618.4, 54004.7, 54877.6, 57034.7, 62373.8");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1154.46, 1689.84, 2964.3, 6191.58, 14261.2", \
                        "1154.29, 1689.98, 2964.06, 6191.24, 14260.4", \
                        "1156.06, 1690.16, 2963.96, 6190.15, 14258.4", \
                        "1212.19, 1731.4, 2988.05, 6199.07, 14256.9", \
                        "1433.37, 1906.52, 3109.63, 6272.15, 14277.4");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00100155, 0.00099947, 0.000996942, 0.000994089, 0.000990613", \
                        "0.000985266, 0.000983427, 0.000981258, 0.00097874, 0.000975519", \
                        "0.000987629, 0.000985613, 0.000983156, 0.000980479, 0.000977387", \
                        "0.00103842, 0.0010361, 0.00103315, 0.0010299, 0.00102628", \
                        "0.00121346, 0.00121034, 0.00120615, 0.00120122, 0.00119626");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1802.86, 5048.02, 14422.9, 36057.2, 86537.4");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000491407, 0.000492329, 0.000493119, 0.000491816, 0.000483408", \
                        "0.000484814, 0.000485739, 0.000486546, 0.000485254, 0.000476874", \
                        "0.000476746, 0.00047751, 0.000478065, 0.00047645, 0.000467791", \
                        "0.00049296, 0.000493041, 0.000492903, 0.000490751, 0.000481878", \
                        "0.000612235, 0.00061128, 0.000609828, 0.000606411, 0.000596707");
                }
            }
        }
    }

    cell ("fr272__tie_1") {
        area : 5.0048;
        cell_leakage_power : 2.08167e-09;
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

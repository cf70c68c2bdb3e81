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
    default_max_transition : 86590.8;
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
            value : 3.83452e-06;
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
            capacitance : 0.00148762;
            rise_capacitance : 0.00148768;
            fall_capacitance : 0.00148757;
            max_transition : 25995;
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
                    values ("299.425, 349.276, 428.423, 563.715, 898.286", \
                        "427.89, 560.157, 767.217, 1057.81, 1433.52", \
                        "178.057, 512.849, 1043.93, 1802.76, 2740.11", \
                        "-1432.71, -736.081, 408.528, 2096.93, 4237.27", \
                        "-6705.91, -5446.14, -3257.8, 169.695, 4718.17");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("196.606, 208.764, 237.445, 378.823, 846.08", \
                        "521.355, 552.814, 595.726, 644.915, 920.905", \
                        "1358.09, 1445.26, 1565.44, 1709.17, 1847.95", \
                        "2941.05, 3190.61, 3527.4, 3915.7, 4301.69", \
                        "5727.69, 6359.01, 7284.23, 8386.23, 9441.64");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1206.24, 1570.79, 2428.68, 4578.94, 9924.1", \
                        "1858.37, 2218.96, 3072.18, 5218.04, 10563.7", \
                        "3793.5, 4145.58, 4988.09, 7123.1, 12460.3", \
                        "8056.38, 8587.25, 9466.72, 11574.9, 16889.2", \
                        "16690.8, 17738.2, 19477.9, 22050.7, 27300.3");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1126.32, 1663.75, 2939.78, 6163.63, 14223.1", \
                        "1126.35, 1663.68, 2939.79, 6163.63, 14223.1", \
                        "1251.04, 1701.08, 2939.8, 6163.63, 14223.1", \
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
                    values ("0.000230589, 0.000229895, 0.00022908, 0.00022791, 0.000223139", \
                        "0.000230787, 0.000230593, 0.000230637, 0.000229276, 0.000225108", \
                        "0.000235563, 0.000234655, 0.000233646, 0.000232006, 0.000226682", \
                        "0.000256128, 0.000252588, 0.000247546, 0.000241389, 0.000234202", \
                        "0.00031835, 0.000309842, 0.000296583, 0.000278837, 0.000259624");
                }
                fall_power ("energy_5x5") {
                    index_1 ("541.562, 1516.37, 4332.5, 10831.3, 25995");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-2.61818e-05, -2.49389e-05, -2.36994e-05, -2.42522e-05, -3.21555e-05", \
                        "-3.27939e-05, -3.22805e-05, -3.19414e-05, -3.33469e-05, -4.10814e-05", \
                        "-4.05324e-05, -4.15396e-05, -4.32212e-05, -4.6763e-05, -5.62143e-05", \
                        "-4.75959e-05, -5.12838e-05, -5.69645e-05, -6.54768e-05, -7.94887e-05", \
                        "-4.91524e-05, -5.81951e-05, -7.20417e-05, -9.1498e-05, -0.000117548");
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
        cell_leakage_power : 0.00401522;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 0.00244025;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 0.00472673;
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
            value : 0.00472932;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 0.00251668;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 0.00480076;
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
            capacitance : 0.00131194;
            rise_capacitance : 0.0013217;
            fall_capacitance : 0.00130218;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00137391;
            rise_capacitance : 0.0013854;
            fall_capacitance : 0.00136243;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00360915;
            rise_capacitance : 0.00360935;
            fall_capacitance : 0.00360895;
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
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("7057.17, 7537.93, 8312.77, 9443.2, 10883.9", \
                        "9253.16, 9733.36, 10508.4, 11638.9, 13079.6", \
                        "15421.6, 15901.1, 16675.9, 17807.2, 19249.6", \
                        "29369.9, 29935.7, 30805, 32013, 33505.9", \
                        "58426.7, 59397.5, 60963, 63134.2, 65604.7");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2140.77, 2297.56, 2516.4, 2795.44, 3131.85", \
                        "2141.4, 2297.28, 2517.08, 2795.4, 3131.9", \
                        "2149.55, 2307.44, 2527.73, 2804.35, 3137.3", \
                        "2798.81, 2875.51, 2948.56, 3044.45, 3257.95", \
                        "5144.05, 5396.87, 5617.11, 5606.64, 5350.95");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2214.32, 2579.85, 3440.4, 5593.19, 10942.8", \
                        "3082.16, 3446.75, 4302.09, 6449.08, 11795.9", \
                        "3417.84, 3795.54, 4656.89, 6801.61, 12136.3", \
                        "134.864, 610.286, 1563.4, 3749.08, 9095.27", \
                        "-14184.5, -13482.6, -12215.8, -9746.25, -4251.07");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1140.6, 1678.73, 2955.72, 6181.14, 14241.3", \
                        "1167.53, 1694.49, 2963.49, 6183.36, 14241.8", \
                        "1369.17, 1845.76, 3054.2, 6233.31, 14260.5", \
                        "2021.14, 2418.22, 3466.68, 6460.92, 14388.7", \
                        "3359.59, 3750.66, 4672.57, 7330.67, 14915.3");
                }
            }
            internal_power () {
                related_pin : "A0";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000377241, 0.000375156, 0.000372724, 0.000370205, 0.000367334", \
                        "0.000368017, 0.000365922, 0.000363448, 0.000360849, 0.000358146", \
                        "0.000348303, 0.000345804, 0.000342645, 0.000339225, 0.000335721", \
                        "0.000335555, 0.000330657, 0.000323562, 0.000314573, 0.000306015", \
                        "0.000371706, 0.000362447, 0.000348199, 0.000328808, 0.000306259");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000571186, 0.000572281, 0.000573295, 0.000572162, 0.000563902", \
                        "0.000561443, 0.000562074, 0.000562579, 0.000561039, 0.000552667", \
                        "0.000556883, 0.000556312, 0.000555439, 0.000552672, 0.000543517", \
                        "0.000585417, 0.000582847, 0.000579205, 0.000573429, 0.000561908", \
                        "0.000705977, 0.000700117, 0.000691507, 0.000679642, 0.000662443");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("7229.45, 7689.8, 8433.2, 9521.16, 10917.8", \
                        "9418.2, 9878.08, 10621.7, 11709.6, 13106.3", \
                        "15649.1, 16108.3, 16851.4, 17939.7, 19337.3", \
                        "29617.4, 30149, 30969.3, 32121.6, 33562.2", \
                        "58395.4, 59339.2, 60859.8, 62971.1, 65390.3");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2054.36, 2203.45, 2417.93, 2698.65, 3046.98", \
                        "2053.18, 2204.44, 2418.89, 2697.98, 3047.1", \
                        "2057.09, 2209.34, 2424.82, 2703.21, 3050.3", \
                        "2610.4, 2688.19, 2775.79, 2903.14, 3151.05", \
                        "5011.47, 5253.17, 5463.98, 5466.84, 5257.97");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2234.76, 2602.8, 3464.42, 5619.36, 10972.4", \
                        "3084.3, 3450.23, 4308.21, 6457.19, 11807.2", \
                        "3396.59, 3775.94, 4641.69, 6793.67, 12135.6", \
                        "91.126, 561.109, 1512.2, 3707.5, 9072.16", \
                        "-14285.5, -13598.8, -12350.8, -9887.46, -4363.08");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1147.2, 1683.9, 2961.6, 6188.02, 14249", \
                        "1174.19, 1702.1, 2970.14, 6189.37, 14249", \
                        "1368.1, 1849.08, 3067.25, 6249.63, 14272.9", \
                        "1993.43, 2397.31, 3465.42, 6486.12, 14424.7", \
                        "3291.03, 3684.94, 4624.98, 7332.58, 14976.6");
                }
            }
            internal_power () {
                related_pin : "A1";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000298124, 0.000296194, 0.000294064, 0.000291979, 0.000289466", \
                        "0.00028743, 0.000285498, 0.000283322, 0.000281045, 0.000278944", \
                        "0.000264568, 0.000262396, 0.000259763, 0.000256907, 0.000254093", \
                        "0.00024179, 0.00023739, 0.000231203, 0.000223762, 0.000216706", \
                        "0.000263446, 0.000254439, 0.000240664, 0.000222104, 0.000201008");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000654435, 0.000655513, 0.000656515, 0.000655366, 0.000647101", \
                        "0.000644151, 0.000644773, 0.000645263, 0.000643702, 0.000635282", \
                        "0.000638918, 0.000638404, 0.000637586, 0.000634847, 0.000625689", \
                        "0.000666606, 0.000664171, 0.000660685, 0.000655077, 0.000643661", \
                        "0.00078511, 0.000779448, 0.000771158, 0.0007597, 0.00074285");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("5526.14, 5965.33, 6685.59, 7752.54, 9135.02", \
                        "7439.08, 7871.83, 8585.06, 9647.62, 11028.3", \
                        "13231.7, 13660.5, 14368.7, 15432.3, 16817.4", \
                        "25753.6, 26399.9, 27409.8, 28808.1, 30464.7", \
                        "51460.1, 52479.3, 54160.4, 56580.1, 59500.3");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1895.07, 2069.32, 2322, 2640.55, 3017.55", \
                        "1874.97, 2050.14, 2308.84, 2634.85, 3014.95", \
                        "1970.32, 2113.3, 2343.72, 2658.31, 3031.18", \
                        "3252.59, 3368.77, 3471.61, 3530.91, 3571.91", \
                        "5477.71, 5795.92, 6147.17, 6370.13, 6446.11");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2029.61, 2395.32, 3253.68, 5405.41, 10757", \
                        "2617.83, 2984.17, 3843.67, 5988.78, 11334.8", \
                        "2276.34, 2660.1, 3528.39, 5682.31, 11030.2", \
                        "-2111.23, -1627.36, -656.096, 1562.69, 6950.71", \
                        "-17832.6, -17124.2, -15830.2, -13267.2, -7578.5");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1137.25, 1673.48, 2950.56, 6178.34, 14245.6", \
                        "1187.93, 1714.52, 2976.61, 6187.67, 14245.3", \
                        "1419.69, 1897.43, 3104.87, 6280.06, 14294.1", \
                        "2089.81, 2499.57, 3574.4, 6593.35, 14513.4", \
                        "3424.99, 3843.88, 4843.84, 7664.77, 15355.8");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "!A0&A1";
                rise_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000285395, 0.000284259, 0.00028316, 0.000282005, 0.000280292", \
                        "0.000266053, 0.000264589, 0.000262934, 0.000261189, 0.000259214", \
                        "0.000258372, 0.000255539, 0.000251753, 0.000247406, 0.000242951", \
                        "0.000291553, 0.000286038, 0.00027802, 0.000267893, 0.000257221", \
                        "0.000429548, 0.000419861, 0.000405113, 0.000385206, 0.0003619");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000931868, 0.000933003, 0.000934131, 0.000933203, 0.000925245", \
                        "0.000929447, 0.000929979, 0.000930479, 0.000929042, 0.000920882", \
                        "0.000966002, 0.000965343, 0.000964322, 0.000961434, 0.000952289", \
                        "0.00111332, 0.00111064, 0.00110683, 0.00110085, 0.00108915", \
                        "0.00154242, 0.00153635, 0.00152745, 0.00151514, 0.00149737");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("6241.59, 6721.79, 7496.92, 8626.98, 10067.8", \
                        "6510.49, 6988.49, 7760.68, 8887.48, 10325.8", \
                        "5873.91, 6321.07, 7041.91, 8096.91, 9462.61", \
                        "1053.49, 1492.89, 2201.9, 3242.46, 4593.44", \
                        "-14738.2, -14268.4, -13513.6, -12412.5, -10993");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("2141.38, 2296.89, 2517.45, 2796.87, 3133.98", \
                        "2113.59, 2275.01, 2500.72, 2786.56, 3128.3", \
                        "2014.15, 2155.83, 2359.75, 2634.81, 3000.17", \
                        "1999.62, 2135.18, 2333.66, 2605.19, 2968.35", \
                        "2186.52, 2317.63, 2506.21, 2762.43, 3111.11");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("4960.28, 5326.33, 6186.25, 8340.03, 13696.3", \
                        "7176.72, 7543.1, 8403.04, 10556.8, 15912.7", \
                        "13610.4, 13976.2, 14834.4, 16985.9, 22339.5", \
                        "27008.6, 27374.9, 28232.3, 30377.4, 35725.4", \
                        "53678.3, 54064.9, 54938.2, 57095.5, 62434.7");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("1155.7, 1690.19, 2964.89, 6192.2, 14261.5", \
                        "1155.64, 1690.31, 2964.73, 6191.94, 14260.8", \
                        "1156.52, 1690.6, 2964.41, 6190.79, 14258.9", \
                        "1213.29, 1732.35, 2988.78, 6199.46, 14257.4", \
                        "1435.52, 1909.12, 3111.54, 6273.31, 14278.2");
                }
            }
            internal_power () {
                related_pin : "S";
                related_pg_pin : "VPWR";
                when : "A0&!A1";
                rise_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.000996654, 0.000994572, 0.000992045, 0.000988972, 0.000985544", \
                        "0.000980531, 0.000978661, 0.000976469, 0.000973931, 0.000970671", \
                        "0.000982949, 0.000980922, 0.000978457, 0.000975764, 0.000972834", \
                        "0.00103382, 0.00103149, 0.00102854, 0.00102528, 0.00102171", \
                        "0.00120894, 0.00120582, 0.00120163, 0.00119668, 0.00119179");
                }
                fall_power ("energy_5x5") {
                    index_1 ("1803.97, 5051.13, 14431.8, 36079.5, 86590.8");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00049891, 0.00049983, 0.000500634, 0.000499341, 0.000490941", \
                        "0.000492614, 0.000493555, 0.000494363, 0.000493078, 0.000484706", \
                        "0.000484784, 0.000485543, 0.000486103, 0.000484496, 0.000475836", \
                        "0.000500927, 0.000500996, 0.000500857, 0.000498707, 0.000489833", \
                        "0.000620144, 0.000619167, 0.000617716, 0.000614284, 0.000604573");
                }
            }
        }
    }

    cell ("fr238__tie_1") {
        area : 4.3792;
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

/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr238__tt_025C_1v80") {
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
    default_max_transition : 0.450468;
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
        cell_leakage_power : 0.150418;
        leakage_power () {
            when : "!A";
            value : 9.42484e-05;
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
            capacitance : 0.00199079;
            rise_capacitance : 0.00199083;
            fall_capacitance : 0.00199076;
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
                    index_1 ("0.00938472, 0.0262773, 0.075078, 0.187695, 0.450468");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0197777, 0.0260066, 0.0401708, 0.0749283, 0.160908", \
                        "0.0260625, 0.032091, 0.0462275, 0.0812033, 0.167434", \
                        "0.0408994, 0.0497651, 0.0656106, 0.100246, 0.186572", \
                        "0.059337, 0.0738585, 0.100058, 0.145547, 0.231822", \
                        "0.084365, 0.105945, 0.146665, 0.21964, 0.337564");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.00938472, 0.0262773, 0.075078, 0.187695, 0.450468");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0170725, 0.0256226, 0.045926, 0.0972033, 0.225383", \
                        "0.0179444, 0.025681, 0.0459262, 0.0972028, 0.225383", \
                        "0.0298718, 0.0359472, 0.050886, 0.0974479, 0.225383", \
                        "0.0497164, 0.0600623, 0.078494, 0.11501, 0.227338", \
                        "0.0809473, 0.0976379, 0.127855, 0.179224, 0.271607");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.00938472, 0.0262773, 0.075078, 0.187695, 0.450468");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0147841, 0.0186337, 0.0274128, 0.0490995, 0.102936", \
                        "0.020588, 0.0245916, 0.0334761, 0.055317, 0.109263", \
                        "0.0302712, 0.0373974, 0.0502962, 0.0736171, 0.127641", \
                        "0.040332, 0.0517564, 0.0726685, 0.109613, 0.170633", \
                        "0.0488032, 0.0663255, 0.0986619, 0.156721, 0.252514");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.00938472, 0.0262773, 0.075078, 0.187695, 0.450468");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00931255, 0.0140372, 0.0252611, 0.0536458, 0.124623", \
                        "0.0109949, 0.0148521, 0.0252712, 0.0536457, 0.124623", \
                        "0.0203099, 0.0249296, 0.0334875, 0.0561571, 0.124623", \
                        "0.0358006, 0.0430765, 0.056324, 0.0802154, 0.13392", \
                        "0.0638668, 0.0747991, 0.0949674, 0.13138, 0.19269");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.00938472, 0.0262773, 0.075078, 0.187695, 0.450468");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00551642, 0.0056373, 0.00577266, 0.00587673, 0.00593297", \
                        "0.00532465, 0.00541451, 0.00556315, 0.00573636, 0.00586178", \
                        "0.00533026, 0.00534968, 0.00540895, 0.00554397, 0.0057196", \
                        "0.00568513, 0.00563871, 0.00558273, 0.00555614, 0.00562245", \
                        "0.00681881, 0.00667777, 0.00646627, 0.00619002, 0.00593711");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.00938472, 0.0262773, 0.075078, 0.187695, 0.450468");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000702684, -0.000613349, -0.000525883, -0.000467042, -0.000438084", \
                        "-0.000945169, -0.00082931, -0.00068136, -0.000552254, -0.000477433", \
                        "-0.00112966, -0.00105324, -0.00091047, -0.000720635, -0.00056841", \
                        "-0.0010063, -0.00102436, -0.000995851, -0.00087376, -0.000694016", \
                        "-8.01504e-05, -0.000287847, -0.000536645, -0.000704408, -0.000704376");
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

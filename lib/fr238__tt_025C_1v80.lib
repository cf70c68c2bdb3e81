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
        cell_leakage_power : 0.150421;
        leakage_power () {
            when : "!A";
            value : 9.74873e-05;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.300745;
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
            capacitance : 0.00199081;
            rise_capacitance : 0.00199088;
            fall_capacitance : 0.00199074;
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
                    index_1 ("0.00938466, 0.0262771, 0.0750774, 0.187693, 0.450464");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0197768, 0.0260054, 0.0401698, 0.074928, 0.160908", \
                        "0.0260623, 0.032091, 0.0462271, 0.0812034, 0.167434", \
                        "0.0408987, 0.0497649, 0.0656098, 0.100245, 0.186571", \
                        "0.0593366, 0.0738583, 0.100058, 0.145546, 0.231821", \
                        "0.0843647, 0.105945, 0.146665, 0.219639, 0.337563");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.00938466, 0.0262771, 0.0750774, 0.187693, 0.450464");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0170754, 0.0256246, 0.0459243, 0.0972025, 0.225383", \
                        "0.0179374, 0.0256828, 0.045926, 0.0972034, 0.225383", \
                        "0.0298696, 0.0359457, 0.0508844, 0.097449, 0.225383", \
                        "0.0497152, 0.0600631, 0.0784938, 0.115009, 0.227338", \
                        "0.080947, 0.0976374, 0.127855, 0.179223, 0.271607");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.00938466, 0.0262771, 0.0750774, 0.187693, 0.450464");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0147834, 0.0186335, 0.0274126, 0.0490995, 0.102936", \
                        "0.0205886, 0.0245913, 0.0334762, 0.055317, 0.109263", \
                        "0.0302713, 0.0373972, 0.0502964, 0.0736169, 0.127641", \
                        "0.040332, 0.0517562, 0.0726683, 0.109612, 0.170633", \
                        "0.0488031, 0.0663254, 0.0986616, 0.15672, 0.252513");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.00938466, 0.0262771, 0.0750774, 0.187693, 0.450464");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00931374, 0.0140369, 0.025259, 0.0536451, 0.124623", \
                        "0.0109956, 0.0148497, 0.0252721, 0.0536453, 0.124623", \
                        "0.0203159, 0.0249313, 0.0334888, 0.056158, 0.124623", \
                        "0.0358002, 0.0430762, 0.0563233, 0.0802151, 0.13392", \
                        "0.0638665, 0.0747987, 0.0949669, 0.131379, 0.192689");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.00938466, 0.0262771, 0.0750774, 0.187693, 0.450464");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00551648, 0.00563732, 0.00577262, 0.00587666, 0.00593291", \
                        "0.00532466, 0.00541453, 0.00556318, 0.00573639, 0.00586181", \
                        "0.00533024, 0.00534966, 0.00540891, 0.00554393, 0.00571957", \
                        "0.00568512, 0.0056387, 0.00558272, 0.00555613, 0.00562244", \
                        "0.0068188, 0.00667775, 0.00646626, 0.00619001, 0.00593711");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.00938466, 0.0262771, 0.0750774, 0.187693, 0.450464");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000704457, -0.000615079, -0.000527589, -0.000468734, -0.000439774", \
                        "-0.000944585, -0.000828738, -0.000680796, -0.000551706, -0.000476882", \
                        "-0.00112972, -0.00105329, -0.000910523, -0.000720684, -0.000568461", \
                        "-0.00100624, -0.00102431, -0.000995799, -0.000873701, -0.000693959", \
                        "-8.01511e-05, -0.000287846, -0.00053664, -0.000704399, -0.000704364");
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

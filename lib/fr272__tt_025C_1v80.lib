/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */
library ("fr272__tt_025C_1v80") {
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

    cell ("fr272__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.150421;
        leakage_power () {
            when : "!A";
            value : 9.74792e-05;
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
            capacitance : 0.00202273;
            rise_capacitance : 0.0020228;
            fall_capacitance : 0.00202267;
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
                    index_1 ("0.00939882, 0.0263168, 0.0751908, 0.187977, 0.451145");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0198046, 0.0260462, 0.0402216, 0.0749888, 0.160973", \
                        "0.0260979, 0.0321317, 0.046278, 0.0812656, 0.167504", \
                        "0.0409349, 0.0498183, 0.0656855, 0.100327, 0.186663", \
                        "0.0593499, 0.0739002, 0.100139, 0.145681, 0.231974", \
                        "0.0843516, 0.105967, 0.146743, 0.219801, 0.33784");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.00939882, 0.0263168, 0.0751908, 0.187977, 0.451145");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0170313, 0.0255806, 0.0458813, 0.0971586, 0.225339", \
                        "0.0178951, 0.0256325, 0.045882, 0.0971589, 0.225339", \
                        "0.0298587, 0.03594, 0.0508602, 0.0974052, 0.225339", \
                        "0.0496994, 0.0600691, 0.0785225, 0.115028, 0.227312", \
                        "0.0809293, 0.0976478, 0.127909, 0.179336, 0.271719");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.00939882, 0.0263168, 0.0751908, 0.187977, 0.451145");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0148149, 0.0186695, 0.027455, 0.0491451, 0.102983", \
                        "0.0206223, 0.0246326, 0.0335226, 0.0553693, 0.109318", \
                        "0.0302916, 0.0374334, 0.0503538, 0.073692, 0.127721", \
                        "0.0403288, 0.0517747, 0.0727192, 0.109708, 0.170775", \
                        "0.0487564, 0.0663105, 0.098693, 0.156818, 0.252703");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.00939882, 0.0263168, 0.0751908, 0.187977, 0.451145");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00929649, 0.0140077, 0.0252367, 0.0536207, 0.124598", \
                        "0.0109716, 0.0148299, 0.025246, 0.0536215, 0.124599", \
                        "0.0203007, 0.0249216, 0.0334857, 0.0561446, 0.124599", \
                        "0.0357829, 0.0430717, 0.0563345, 0.0802514, 0.133933", \
                        "0.0638608, 0.0748117, 0.0950062, 0.131455, 0.192815");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.00939882, 0.0263168, 0.0751908, 0.187977, 0.451145");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00553962, 0.00566291, 0.00580093, 0.00590693, 0.00596415", \
                        "0.00534618, 0.00543737, 0.00558833, 0.00576437, 0.00589184", \
                        "0.00535171, 0.00537156, 0.00543181, 0.00556891, 0.00574733", \
                        "0.00570737, 0.00566099, 0.00560524, 0.00557945, 0.00564765", \
                        "0.00684342, 0.00670206, 0.0064903, 0.00621395, 0.00596146");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.00939882, 0.0263168, 0.0751908, 0.187977, 0.451145");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000732523, -0.00064131, -0.00055214, -0.000492266, -0.000462862", \
                        "-0.000974911, -0.000857328, -0.000707056, -0.000576018, -0.000500133", \
                        "-0.0011608, -0.0010835, -0.00093896, -0.000746588, -0.000592308", \
                        "-0.00103707, -0.00105501, -0.00102581, -0.000901937, -0.00071969", \
                        "-0.000108359, -0.000316674, -0.000566038, -0.000733625, -0.000732059");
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

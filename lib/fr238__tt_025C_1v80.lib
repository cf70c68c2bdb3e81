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
    default_max_transition : 0.449579;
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
            capacitance : 0.0019771;
            rise_capacitance : 0.00197712;
            fall_capacitance : 0.00197707;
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
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0197128, 0.025937, 0.0400961, 0.0748495, 0.160826", \
                        "0.0259882, 0.0320145, 0.0461463, 0.0811159, 0.167341", \
                        "0.0407912, 0.0496554, 0.0654936, 0.100125, 0.186446", \
                        "0.0591937, 0.0737116, 0.0998966, 0.145349, 0.23161", \
                        "0.084175, 0.10575, 0.14645, 0.219367, 0.337178");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.0170438, 0.0255932, 0.0458931, 0.0971713, 0.225351", \
                        "0.0179128, 0.0256519, 0.0458949, 0.097171, 0.225352", \
                        "0.0298097, 0.0358914, 0.050839, 0.097415, 0.225351", \
                        "0.0496172, 0.0599624, 0.0783853, 0.11491, 0.227284", \
                        "0.0807851, 0.0974704, 0.127673, 0.179002, 0.271386");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.014735, 0.0185824, 0.0273594, 0.0490442, 0.10288", \
                        "0.0205275, 0.0245309, 0.0334127, 0.0552507, 0.109195", \
                        "0.0301927, 0.0373177, 0.050208, 0.0735168, 0.127538", \
                        "0.040236, 0.0516577, 0.072557, 0.109471, 0.170446", \
                        "0.048692, 0.0662102, 0.0985292, 0.156543, 0.252246");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00929999, 0.0140187, 0.0252447, 0.0536283, 0.124606", \
                        "0.010978, 0.0148346, 0.0252552, 0.0536284, 0.124606", \
                        "0.0202797, 0.0248907, 0.0334493, 0.0561281, 0.124606", \
                        "0.03573, 0.0430055, 0.0562482, 0.0801262, 0.133852", \
                        "0.0637406, 0.0746718, 0.0948315, 0.131218, 0.19248");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("0.00550584, 0.00562569, 0.00575975, 0.00586275, 0.0059184", \
                        "0.00531529, 0.00540456, 0.00555207, 0.00572375, 0.00584794", \
                        "0.00532122, 0.00534041, 0.00539918, 0.00553311, 0.00570716", \
                        "0.00567553, 0.00562902, 0.0055729, 0.00554597, 0.00561136", \
                        "0.00680708, 0.00666601, 0.00645459, 0.00617852, 0.00592574");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.00936624, 0.0262254, 0.0749298, 0.187324, 0.449579");
                    index_2 ("0.0005, 0.0013, 0.0032, 0.008, 0.02");
                    values ("-0.000708775, -0.00062014, -0.000533471, -0.000475177, -0.00044649", \
                        "-0.000949212, -0.000834097, -0.00068723, -0.000559188, -0.00048502", \
                        "-0.0011331, -0.00105709, -0.000915178, -0.00072667, -0.000575668", \
                        "-0.00100955, -0.00102779, -0.000999652, -0.000878418, -0.000700068", \
                        "-8.51574e-05, -0.000292856, -0.000541483, -0.000709148, -0.000709691");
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

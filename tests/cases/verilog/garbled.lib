/* Slow corner with a pin attribute that has no colon. */
library ("fr272__ss_test") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }

    cell ("fr272__inv_1") {
        area : 3.75;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            direction input;
            capacitance : 0.0015;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("0.311, 0.312, 0.313, 0.314, 0.315", \
                        "0.321, 0.322, 0.323, 0.324, 0.325", \
                        "0.331, 0.332, 0.333, 0.334, 0.335", \
                        "0.341, 0.342, 0.343, 0.344, 0.345", \
                        "0.351, 0.352, 0.353, 0.354, 0.355");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("0.711, 0.712, 0.713, 0.714, 0.715", \
                        "0.721, 0.722, 0.723, 0.724, 0.725", \
                        "0.731, 0.732, 0.733, 0.734, 0.735", \
                        "0.741, 0.742, 0.743, 0.744, 0.745", \
                        "0.751, 0.752, 0.753, 0.754, 0.755");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("0.411, 0.412, 0.413, 0.414, 0.415", \
                        "0.421, 0.422, 0.423, 0.424, 0.425", \
                        "0.431, 0.432, 0.433, 0.434, 0.435", \
                        "0.441, 0.442, 0.443, 0.444, 0.445", \
                        "0.451, 0.452, 0.453, 0.454, 0.455");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("0.811, 0.812, 0.813, 0.814, 0.815", \
                        "0.821, 0.822, 0.823, 0.824, 0.825", \
                        "0.831, 0.832, 0.833, 0.834, 0.835", \
                        "0.841, 0.842, 0.843, 0.844, 0.845", \
                        "0.851, 0.852, 0.853, 0.854, 0.855");
                }
            }
        }
    }

    cell ("fr272__nand2_1") {
        area : 5.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0015;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0015;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("2.411, 2.412, 2.413, 2.414, 2.415", \
                        "2.421, 2.422, 2.423, 2.424, 2.425", \
                        "2.431, 2.432, 2.433, 2.434, 2.435", \
                        "2.441, 2.442, 2.443, 2.444, 2.445", \
                        "2.451, 2.452, 2.453, 2.454, 2.455");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("2.111, 2.112, 2.113, 2.114, 2.115", \
                        "2.121, 2.122, 2.123, 2.124, 2.125", \
                        "2.131, 2.132, 2.133, 2.134, 2.135", \
                        "2.141, 2.142, 2.143, 2.144, 2.145", \
                        "2.151, 2.152, 2.153, 2.154, 2.155");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("2.511, 2.512, 2.513, 2.514, 2.515", \
                        "2.521, 2.522, 2.523, 2.524, 2.525", \
                        "2.531, 2.532, 2.533, 2.534, 2.535", \
                        "2.541, 2.542, 2.543, 2.544, 2.545", \
                        "2.551, 2.552, 2.553, 2.554, 2.555");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("2.211, 2.212, 2.213, 2.214, 2.215", \
                        "2.221, 2.222, 2.223, 2.224, 2.225", \
                        "2.231, 2.232, 2.233, 2.234, 2.235", \
                        "2.241, 2.242, 2.243, 2.244, 2.245", \
                        "2.251, 2.252, 2.253, 2.254, 2.255");
                }
            }
        }
    }

    cell ("fr272__tap_1") {
        area : 1.25;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
    }
}

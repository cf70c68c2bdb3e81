/* Typical corner: inverter, NAND and tap. */
library ("fr272__tt_test") {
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
            direction : input;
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
                    values ("0.111, 0.112, 0.113, 0.114, 0.115", \
                        "0.121, 0.122, 0.123, 0.124, 0.125", \
                        "0.131, 0.132, 0.133, 0.134, 0.135", \
                        "0.141, 0.142, 0.143, 0.144, 0.145", \
                        "0.151, 0.152, 0.153, 0.154, 0.155");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("0.511, 0.512, 0.513, 0.514, 0.515", \
                        "0.521, 0.522, 0.523, 0.524, 0.525", \
                        "0.531, 0.532, 0.533, 0.534, 0.535", \
                        "0.541, 0.542, 0.543, 0.544, 0.545", \
                        "0.551, 0.552, 0.553, 0.554, 0.555");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("0.211, 0.212, 0.213, 0.214, 0.215", \
                        "0.221, 0.222, 0.223, 0.224, 0.225", \
                        "0.231, 0.232, 0.233, 0.234, 0.235", \
                        "0.241, 0.242, 0.243, 0.244, 0.245", \
                        "0.251, 0.252, 0.253, 0.254, 0.255");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("0.611, 0.612, 0.613, 0.614, 0.615", \
                        "0.621, 0.622, 0.623, 0.624, 0.625", \
                        "0.631, 0.632, 0.633, 0.634, 0.635", \
                        "0.641, 0.642, 0.643, 0.644, 0.645", \
                        "0.651, 0.652, 0.653, 0.654, 0.655");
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
                    values ("1.411, 1.412, 1.413, 1.414, 1.415", \
                        "1.421, 1.422, 1.423, 1.424, 1.425", \
                        "1.431, 1.432, 1.433, 1.434, 1.435", \
                        "1.441, 1.442, 1.443, 1.444, 1.445", \
                        "1.451, 1.452, 1.453, 1.454, 1.455");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("1.111, 1.112, 1.113, 1.114, 1.115", \
                        "1.121, 1.122, 1.123, 1.124, 1.125", \
                        "1.131, 1.132, 1.133, 1.134, 1.135", \
                        "1.141, 1.142, 1.143, 1.144, 1.145", \
                        "1.151, 1.152, 1.153, 1.154, 1.155");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("1.511, 1.512, 1.513, 1.514, 1.515", \
                        "1.521, 1.522, 1.523, 1.524, 1.525", \
                        "1.531, 1.532, 1.533, 1.534, 1.535", \
                        "1.541, 1.542, 1.543, 1.544, 1.545", \
                        "1.551, 1.552, 1.553, 1.554, 1.555");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ("1.211, 1.212, 1.213, 1.214, 1.215", \
                        "1.221, 1.222, 1.223, 1.224, 1.225", \
                        "1.231, 1.232, 1.233, 1.234, 1.235", \
                        "1.241, 1.242, 1.243, 1.244, 1.245", \
                        "1.251, 1.252, 1.253, 1.254, 1.255");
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

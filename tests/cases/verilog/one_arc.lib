/* Slow corner with the NAND's arc from B left out. */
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
        }
    }
}

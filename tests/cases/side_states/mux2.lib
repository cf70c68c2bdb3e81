library ("side") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    cell ("mux2") {
        pin ("A0") { direction : input; }
        pin ("A1") { direction : input; }
        pin ("S") { direction : input; }
        pin ("X") {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.11, 0.12", "0.21, 0.22"); }
                rise_transition ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.013, 0.014", "0.023, 0.024"); }
                cell_fall ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.15, 0.16", "0.25, 0.26"); }
                fall_transition ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.017, 0.018", "0.027, 0.028"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                cell_rise ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.11, 0.12", "0.21, 0.22"); }
                rise_transition ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.013, 0.014", "0.023, 0.024"); }
                cell_fall ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.15, 0.16", "0.25, 0.26"); }
                fall_transition ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.017, 0.018", "0.027, 0.028"); }
            }
            timing () {
                related_pin : "S";
                timing_sense : non_unate;
                cell_rise ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.31, 0.32", "0.41, 0.42"); }
                rise_transition ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.033, 0.034", "0.043, 0.044"); }
                cell_fall ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.35, 0.36", "0.45, 0.46"); }
                fall_transition ("t") { index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.037, 0.038", "0.047, 0.048"); }
            }
            /* extra */
        }
    }
}

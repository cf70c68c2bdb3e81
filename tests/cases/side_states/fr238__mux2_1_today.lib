library ("fr238__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("fr238__mux2_1") {
        pin ("A0") { direction : input; }
        pin ("A1") { direction : input; }
        pin ("S") { direction : input; }
        pin ("X") {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                cell_rise ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.261824"); }
                rise_transition ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.052486"); }
                cell_fall ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.475226"); }
                fall_transition ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.0505955"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                cell_rise ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.260971"); }
                rise_transition ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.0534846"); }
                cell_fall ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.487394"); }
                fall_transition ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.0498908"); }
            }
            timing () {
                related_pin : "S";
                timing_sense : non_unate;
                cell_rise ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.420676"); }
                rise_transition ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.0293632"); }
                cell_fall ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.415539"); }
                fall_transition ("t") { index_1 ("1.99832"); index_2 ("0.0005"); values ("0.0574103"); }
            }
        }
    }
}

library ("scratch_grids") {
    lu_table_template ("delay_template_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("scratch_inv") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
                fall_power ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("scratch_two_grids") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.03");
                    values ("1, 2", "3, 4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
                fall_power ("delay_template_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }
}

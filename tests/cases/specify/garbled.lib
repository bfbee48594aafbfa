library ("case_garbled") {
    time_unit : "1ns";
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("case_nand2") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input";
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.1"); index_2("0.01, 0.05");
                    values("0.200, 0.200", "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1"); index_2("0.01, 0.05");
                    values("0.100, 0.100", "0.100, 0.100");
                }
            }
        }
    }
}

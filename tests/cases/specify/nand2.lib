/* Made-up tables for tests/specify.test. The rise and fall figures
   differ everywhere, and the tables have indexes of their own lengths. */
library ("case_tt") {
    delay_model : "table_lookup"; time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_4_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3"); index_2("1, 2, 3, 4");
    }
    lu_table_template ("del_1_8_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("case_inv") {
        pin ("A") { direction : "input"; capacitance : 0.0023; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1"); index_2("0.01, 0.05");
                    values("0.900, 0.900", "0.900, 0.900");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.1"); index_2("0.01, 0.05");
                    values("0.800, 0.800", "0.800, 0.800");
                }
            }
        }
    }
    cell ("case_nand2") {
        area : 5.0048;
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.1");
                    values("0.0048, 0.0049");
                }
            }
        }
        pin ("B") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate"; timing_type : "combinational";
                cell_rise ("del_1_4_3") {
                    index_1("0.01, 0.03, 0.07, 0.2");
                    index_2("0.005, 0.01, 0.05");
                    values("0.050, 0.060, 0.140", \
                        "0.060, 0.080, 0.240", \
                        "0.080, 0.120, 0.440", \
                        "0.150, 0.200, 0.600");
                }
                /* the fall table has the slew and the load on its grid */
                cell_fall ("del_1_3_4") {
                    index_1("0.01, 0.05, 0.1");
                    index_2("0.01, 0.02, \
0.04, 0.08");
                    values("0.030, 0.040, 0.060, 0.100", "0.045, 0.057, 0.077, 0.117", "0.060, 0.072, 0.092, 0.132");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.04, 0.08");
                    index_2("0.0, 0.04");
                    values("0.080, 0.120", \
                        "0.100, 0.180");
                }
                cell_rise ("del_1_8_2") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.1, 0.2");
                    index_2("0.01, 0.03");
                    values("0.100, 0.140", \
                        "0.110, 0.150", \
                        "0.120, 0.160", \
                        "0.130, 0.170", \
                        "0.150, 0.210", \
                        "0.170, 0.230", \
                        "0.190, 0.250", \
                        "0.290, 0.350");
                }
            }
        }
    }
}

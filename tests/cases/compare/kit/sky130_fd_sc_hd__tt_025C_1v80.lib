library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /* made up for tests/compare.test, in the layout of the kit's file */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0105;
            when : "A";
        }
        leakage_power () {
            value : 0.0002;
            when : "!A";
        }
        area : 3.7536000000;
        /* braces in a comment: } } */
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("-0.027, -0.031, -0.039", \
                        "-0.028, -0.033, -0.043", \
                        "-0.029, -0.035, -0.047");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.030, 0.034, 0.042", \
                        "0.031, 0.036, 0.046", \
                        "0.033, 0.040, 0.052");
                }
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.04, 0.06, 0.09", \
                        "0.06, 0.09, 0.13", \
                        "0.08, 0.12, 0.18");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.05, 0.07, 0.11", \
                        "0.08, 0.12, 0.16", \
                        "0.12, 0.20, 0.28");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.03, 0.05, 0.09", \
                        "0.05, 0.07, 0.12", \
                        "0.08, 0.10, 0.16");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.05, 0.08, 0.14", \
                        "0.07, 0.10, 0.18", \
                        "0.10, 0.14, 0.24");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_12") {
        leakage_power () {
            value : 0.9;
            when : "A";
        }
        leakage_power () {
            value : 0.9;
            when : "!A";
        }
        area : 15.014400000;
        pin ("A") {
            capacitance : 0.9;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.0003;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.00003;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0079;
            when : "A&B";
        }
        leakage_power () {
            value : 0.0002;
            when : "A&!B";
        }
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    values("0.0048, 0.0048, 0.0049");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    values("-0.0039, -0.0039, -0.0038");
                }
            }
        }
        pin ("B") {
            capacitance : 0.00232;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    values("0.0048, 0.0048, 0.0049");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    values("-0.0039, -0.0039, -0.0038");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("-0.0297, -0.0341, -0.0429", \
                        "-0.0308, -0.0363, -0.0473", \
                        "-0.0319, -0.0385, -0.0517");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.033, 0.0374, 0.0462", \
                        "0.0341, 0.0396, 0.0506", \
                        "0.0363, 0.044, 0.0572");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("-0.0312, -0.0358, -0.045", \
                        "-0.0323, -0.0381, -0.0497", \
                        "-0.0335, -0.0404, -0.0543");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.0347, 0.0393, 0.0485", \
                        "0.0358, 0.0416, 0.0531", \
                        "0.0381, 0.0462, 0.0601");
                }
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.08, 0.11, 0.15", \
                        "0.10, 0.14, 0.19", \
                        "0.12, 0.17, 0.24");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.055, 0.077, 0.121", \
                        "0.088, 0.132, 0.176", \
                        "0.132, 0.22, 0.308");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.06, 0.09, 0.14", \
                        "0.08, 0.11, 0.17", \
                        "0.10, 0.14, 0.21");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.055, 0.088, 0.154", \
                        "0.077, 0.11, 0.198", \
                        "0.11, 0.154, 0.264");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.084, 0.1155, 0.1575", \
                        "0.105, 0.147, 0.1995", \
                        "0.126, 0.1785, 0.252");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.0578, 0.0809, 0.127", \
                        "0.0924, 0.1386, 0.1848", \
                        "0.1386, 0.231, 0.3234");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.063, 0.0945, 0.147", \
                        "0.084, 0.1155, 0.1785", \
                        "0.105, 0.147, 0.2205");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.04, 0.08");
                    index_2("0.005, 0.01, 0.03");
                    values("0.0578, 0.0924, 0.1617", \
                        "0.0809, 0.1155, 0.2079", \
                        "0.1155, 0.1617, 0.2772");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}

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
}

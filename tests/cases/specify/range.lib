library ("case_range") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("delay_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
    }
    /* the slew is 0.05 ns and the load 0.02 pF */
    cell ("slew_low_inside") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.0499, 0.2");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("slew_low_past") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.0501, 0.2");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("slew_high_inside") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.0501");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("slew_high_past") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.0499");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("load_low_inside") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.0199, 0.05");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("load_low_past") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.0201, 0.05");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("load_high_inside") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.005, 0.0201");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("load_high_past") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, 0.200");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.005, 0.0199");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
}

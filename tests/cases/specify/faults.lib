library ("case_faults") {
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
    cell ("case_count_row") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200");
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
    cell ("case_count_rows") {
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
                    index_2("0.01, 0.05");
                    values("0.100, 0.100", \
                        "0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("case_nan") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.05");
                    values("0.200, 0.200", \
                        "0.200, nan");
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
    cell ("case_index_order") {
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
                    index_2("0.05, 0.01");
                    values("0.100, 0.100", \
                        "0.100, 0.100");
                }
            }
        }
    }
    cell ("case_no_related") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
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
    cell ("case_no_fall") {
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
            }
        }
    }
    cell ("case_rising_edge") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "rising_edge";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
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
    cell ("case_swapped") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_swapped") {
                    index_1("0.01, 0.1");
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
    cell ("case_when") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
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
    cell ("case_non_unate") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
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
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1("0.01, 0.1");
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
    cell ("case_no_arcs") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; }
    }
}

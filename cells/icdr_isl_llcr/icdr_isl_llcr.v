// icdr_isl_llcr: LLCR island, the test structure of icdr_llcr_sw_4
`timescale 1ns / 1ps
module icdr_isl_llcr (
    input  CI,
    input  EN,
    input  GA,
    input  GB,
    input  DROWSY,
    input  SLEEPB,
    inout  VG,
    output CO,
    output Y0,
    output Y1,
    output Y2,
    output Y3,
    inout  Q,
    inout  QB
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS,
    inout  VVDD,
    inout  VVSS
`endif
);
    // Behaviour with the island powered; its schematic gives the
    // structure. The chain's 16 stages pass CI while EN is high and rest
    // high while it is low. Q and QB are the latch's nodes, written and
    // read through the bench's own switches.
    assign CO = EN ? CI : 1'b1;
    assign Y0 = ~(GA & GB);
    assign Y1 = ~(GA & GB);
    assign Y2 = ~(GA & GB);
    assign Y3 = ~(GA & GB);
endmodule

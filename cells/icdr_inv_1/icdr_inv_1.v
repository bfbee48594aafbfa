// icdr_inv_1: Y = !A
`timescale 1ns / 1ps
`celldefine
module icdr_inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign Y = ~A;

    specify
        (A => Y) = (0.100, 0.100);
    endspecify
endmodule
`endcelldefine

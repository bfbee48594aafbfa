// case_nand2: Y = !(A & B)
`timescale 1ns / 1ps
`celldefine
module case_nand2 (
    output Y,
    input  A,
    input  B
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign Y = ~(A & B);

    specify
        (A => Y) = (0.100, 0.100);
        (B => Y) = (0.100, 0.100);
    endspecify
endmodule
`endcelldefine

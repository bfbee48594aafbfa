// icdr_foot_sw_4: footer-only power switch, strength 4
`timescale 1ns / 1ps
`celldefine
module icdr_foot_sw_4 (
    input  VG
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VNB,
    inout  VPB,
    inout  VSS,
    inout  VVSS
`endif
);
    // Power switches carry no logic; the switch bench judges them.
endmodule
`endcelldefine

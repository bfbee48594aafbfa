// icdr_llcr_sw_4: LLCR power switch, strength 4
`timescale 1ns / 1ps
`celldefine
module icdr_llcr_sw_4 (
    input  DROWSY,
    input  SLEEPB,
    inout  VG
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VNB,
    inout  VPB,
    inout  VSS,
    inout  VVDD,
    inout  VVSS
`endif
);
    // Power switches carry no logic; the switch bench judges them.
endmodule
`endcelldefine

// icdr_tap_aon: always-on well tap; the rails pass through
`timescale 1ns / 1ps
`celldefine
module icdr_tap_aon (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VGND,
    inout  VPWR,
    inout  VSS
`endif
);
endmodule
`endcelldefine

// ma_lsdvf4_1: X = A, level converter from VDD (1.2 V) to VDDH (3.3 V)
// Functional model, written by hand. Timing comes with the Liberty files.
`timescale 1ns/10ps
`celldefine
module ma_lsdvf4_1 (X, A
`ifdef USE_POWER_PINS
    , VDD, VDDH, VSS
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VDDH;
    inout VSS;
`endif

    buf (X, A);
endmodule
`endcelldefine

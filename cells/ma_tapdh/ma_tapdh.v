// ma_tapdh: double-height well tap and row end, supply ports only
// Written by hand.
`timescale 1ns/10ps
`celldefine
module ma_tapdh (VDD, VSS);
    inout VDD;
    inout VSS;
endmodule
`endcelldefine

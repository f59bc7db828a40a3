// Wrapper that gives cupit_cal one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module cupit_cal_cosim (
    input  logic [2:0] din,   // {CMP, RST_N, CLK}
    output logic [8:0] dout   // {CLIP, DONE, STROBE, DET_RST, CODE[4:0]}
);

    cupit_cal calibration (
        .CLK(din[0]),
        .RST_N(din[1]),
        .CMP(din[2]),
        .CODE(dout[4:0]),
        .DET_RST(dout[5]),
        .STROBE(dout[6]),
        .DONE(dout[7]),
        .CLIP(dout[8])
    );

endmodule

// The ngspice shim maps the most significant bit of each vector to the first
// node of the d_cosim instance, so the instance lists [CMP RST_N CLK] and
// [CLIP DONE STROBE DET_RST CODE4 CODE3 CODE2 CODE1 CODE0].

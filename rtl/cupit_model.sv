// Real-number model of the CUPIT impulse path, peak detector and comparator.
`timescale 1ns / 1ps
module cupit_model #(
    parameter real GAIN_SCALE = 1.0,                 // multiplies the current-to-peak gain

    // DAC
    parameter real FIXED_CURRENT = 1.90339e-3,       // A into S, model bench's DAC deck at tt
    parameter real BIT0_CURRENT = 0.118717e-3,       // A, same run
    parameter real BIT1_CURRENT = 0.237433e-3,       // A, same run
    parameter real BIT2_CURRENT = 0.474862e-3,       // A, same run
    parameter real BIT3_CURRENT = 0.949722e-3,       // A, same run
    parameter real BIT4_CURRENT = 1.89944e-3,        // A, same run

    // CURRENT TO PEAK
    parameter real MID_CURRENT = 3.80283e-3,         // A at code 16, model bench's DAC deck at tt
    parameter real GAIN_MID = 39.9471,               // ohm at MID_CURRENT, model bench's codes deck at tt
    parameter real GAIN_SLOPE = -970.637,            // ohm per A, same run
    parameter real DELAY = 0.345831,                 // ns from the trigger crossing at code 16, same run

    // DETECTOR AND COMPARATOR
    parameter real DETECTOR_TRIP = 0.149224,         // V, peak that balances the holds, model bench's detector deck at tt
    parameter real DETECTOR_GAIN = 0.697669,         // held difference per volt of peak, same run
    parameter real COMPARATOR_OFFSET = -4.88281e-6   // V of held difference, model bench's offset deck at tt
) (
    input  logic       TRIG,
    input  logic [4:0] CODE,
    input  logic       DET_RST,
    input  logic       STROBE,
    output real        PEAK,
    output logic       CMP
);

    // A mismatch draw, set by a testbench between searches
    real detector_mismatch = 0.0;    // V at the port, adds to the trip point
    real comparator_mismatch = 0.0;  // V at the holds, adds to the offset

    real held = 0.0;                 // VDET - VREP

    // EQUATIONS
    function automatic real current_at(input int code);
        current_at = FIXED_CURRENT
            + (code[0] ? BIT0_CURRENT : 0.0)
            + (code[1] ? BIT1_CURRENT : 0.0)
            + (code[2] ? BIT2_CURRENT : 0.0)
            + (code[3] ? BIT3_CURRENT : 0.0)
            + (code[4] ? BIT4_CURRENT : 0.0);
    endfunction

    function automatic real gain_at(input real current);
        gain_at = GAIN_SCALE * (GAIN_MID + GAIN_SLOPE * (current - MID_CURRENT));
    endfunction

    function automatic real peak_at(input int code);
        real current;
        current = current_at(code);
        peak_at = gain_at(current) * current;
    endfunction

    function automatic real trip_v();
        trip_v = DETECTOR_TRIP + detector_mismatch
            + (COMPARATOR_OFFSET + comparator_mismatch) / DETECTOR_GAIN;
    endfunction

    function automatic real held_for(input real peak);
        held_for = DETECTOR_GAIN * (peak - DETECTOR_TRIP - detector_mismatch);
    endfunction

    // IMPULSE AND DETECTOR
    // The code is taken at the edge, because the stored current was set while TRIG was low. An impulse
    // outside reset settles the held difference at once, where the circuit takes its four windows.
    real impulse_peak;

    initial begin
        PEAK = 0.0;
        CMP = 1'b0;
    end

    always @(posedge TRIG) begin
        impulse_peak = peak_at(int'(CODE));
        #(DELAY);
        PEAK = impulse_peak;
        if (DET_RST === 1'b0)
            held = held_for(impulse_peak);
    end

    always @(posedge DET_RST)
        held = 0.0;

    // COMPARATOR
    always @(posedge STROBE)
        CMP <= held > COMPARATOR_OFFSET + comparator_mismatch;

endmodule

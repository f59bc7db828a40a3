// Real-number model of the CUPIT impulse path, peak detector and comparator.
`timescale 1ns / 1ps
module cupit_model #(
    parameter real GAIN_SCALE = 1.0,                 // multiplies the current-to-peak gain

    // DAC
    // Defaults here and below from the model bench at tt
    parameter real DAC_LEVEL = 0.75,                 // V at S where the currents are given
    parameter real FIXED_CURRENT = 1.97876e-3,       // A into S
    parameter real BIT0_CURRENT = 0.123321e-3,
    parameter real BIT1_CURRENT = 0.246647e-3,
    parameter real BIT2_CURRENT = 0.493296e-3,
    parameter real BIT3_CURRENT = 0.986594e-3,
    parameter real BIT4_CURRENT = 1.97319e-3,
    parameter real FIXED_CONDUCTANCE = 0.21652e-3,   // A/V at S, between the DAC bench's two levels
    parameter real BIT0_CONDUCTANCE = 13.576e-6,
    parameter real BIT1_CONDUCTANCE = 27.164e-6,
    parameter real BIT2_CONDUCTANCE = 54.34e-6,
    parameter real BIT3_CONDUCTANCE = 0.108692e-3,
    parameter real BIT4_CONDUCTANCE = 0.2174e-3,

    // SWITCH AND LADDER
    parameter real LADDER_CURRENT_LOW = 1.8e-3,      // A, the ladder bench's three levels
    parameter real LADDER_CURRENT_MID = 3.9e-3,
    parameter real LADDER_CURRENT_HIGH = 6.0e-3,
    parameter real S_LEVEL_LOW = 0.676315,           // V at S at the end of the low phase
    parameter real S_LEVEL_MID = 0.519387,
    parameter real S_LEVEL_HIGH = 0.386924,
    parameter real GAIN_LOW = 41.1928,               // ohm, peak over current
    parameter real GAIN_MID = 38.8472,
    parameter real GAIN_HIGH = 38.1218,
    parameter real DELAY = 0.3448,                   // ns from the trigger crossing to the peak, mid level

    // DETECTOR AND COMPARATOR
    parameter real DETECTOR_TRIP = 0.149224,         // V, peak that balances the holds after four windows
    parameter real DETECTOR_GAIN = 0.697669,         // held difference per volt of peak
    parameter real COMPARATOR_OFFSET = -4.88281e-6   // V of held difference
) (
    input  logic       TRIG,
    input  logic [4:0] CODE,
    input  logic       DET_RST,
    input  logic       STROBE,
    output real        PEAK,
    output logic       CMP
);

    localparam int WINDOWS = 4;          // windows from the reset level to the peak
    localparam real FALL_SHARE = 0.05;   // share of a hold's excess over the peak that a window removes
    localparam int PASSES = 8;

    // Set by a testbench between searches
    real detector_mismatch = 0.0;        // V at the port, adds to the trip point
    real comparator_mismatch = 0.0;      // V at the holds, adds to the offset
    real decision_noise = 0.0;           // V rms at the holds, a new draw at each strobe
    int  noise_seed = 1;

    real hold = 0.0;                     // V at the port, the peak that the detector's hold has reached

    // DAC
    function automatic real dac_current(input int code, input real level);
        real step;
        step = level - DAC_LEVEL;
        dac_current = FIXED_CURRENT + FIXED_CONDUCTANCE * step
            + (code[0] ? BIT0_CURRENT + BIT0_CONDUCTANCE * step : 0.0)
            + (code[1] ? BIT1_CURRENT + BIT1_CONDUCTANCE * step : 0.0)
            + (code[2] ? BIT2_CURRENT + BIT2_CONDUCTANCE * step : 0.0)
            + (code[3] ? BIT3_CURRENT + BIT3_CONDUCTANCE * step : 0.0)
            + (code[4] ? BIT4_CURRENT + BIT4_CONDUCTANCE * step : 0.0);
    endfunction

    // SWITCH AND LADDER
    // A parabola through the ladder bench's three levels
    function automatic real ladder_curve(input real current, input real low, input real mid, input real high);
        real a, b, c;
        a = LADDER_CURRENT_LOW;
        b = LADDER_CURRENT_MID;
        c = LADDER_CURRENT_HIGH;
        ladder_curve = low * (current - b) * (current - c) / ((a - b) * (a - c))
            + mid * (current - a) * (current - c) / ((b - a) * (b - c))
            + high * (current - a) * (current - b) / ((c - a) * (c - b));
    endfunction

    function automatic real s_level_at(input real current);
        s_level_at = ladder_curve(current, S_LEVEL_LOW, S_LEVEL_MID, S_LEVEL_HIGH);
    endfunction

    function automatic real gain_at(input real current);
        gain_at = GAIN_SCALE * ladder_curve(current, GAIN_LOW, GAIN_MID, GAIN_HIGH);
    endfunction

    // STORED CURRENT
    // The DAC's current at the S level that the switch leaves for that same current. The loop gain is under
    // a tenth, so a few passes settle it.
    function automatic real stored_current(input int code);
        stored_current = dac_current(code, DAC_LEVEL);
        repeat (PASSES)
            stored_current = dac_current(code, s_level_at(stored_current));
    endfunction

    function automatic real peak_at(input int code);
        real current;
        current = stored_current(code);
        peak_at = gain_at(current) * current;
    endfunction

    // DETECTOR AND COMPARATOR
    function automatic real trip_v();
        trip_v = DETECTOR_TRIP + detector_mismatch
            + (COMPARATOR_OFFSET + comparator_mismatch) / DETECTOR_GAIN;
    endfunction

    function automatic real held_difference();
        held_difference = DETECTOR_GAIN * (hold - DETECTOR_TRIP - detector_mismatch);
    endfunction

    // IMPULSE
    // The code is taken at the edge, because the stored current was set while TRIG was low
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
            hold = window(hold, impulse_peak);
    end

    // PEAK HOLD
    // A window raises the hold by a quarter of the peak, so the fourth window after a reset reaches the peak,
    // where the detector bench reads its trip point and gain. A hold above the peak falls slowly through the
    // sink, so a missing reset leaves the previous bit in it.
    function automatic real window(input real level, input real peak);
        if (peak >= level)
            window = (level + peak / WINDOWS < peak) ? level + peak / WINDOWS : peak;
        else
            window = level - FALL_SHARE * (level - peak);
    endfunction

    always @(posedge DET_RST)
        hold = 0.0;

    // COMPARATOR
    real noise;

    always @(posedge STROBE) begin
        noise = 0.0;
        if (decision_noise > 0.0)
            noise = decision_noise * 1.0e-6 * $dist_normal(noise_seed, 0, 1000000);
        CMP <= held_difference() + noise > COMPARATOR_OFFSET + comparator_mismatch;
    end

endmodule

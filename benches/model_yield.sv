// Testbench that runs the calibration logic against the CUPIT model over seeded mismatch and noise draws.
`timescale 1ns / 1ps
module cupit_model_yield #(
    parameter int DRAWS = 10000,
    parameter int SEED = 1,
    parameter real DETECTOR_SIGMA = 2.08e-3,    // V at the port
    parameter real COMPARATOR_SIGMA = 1.37e-3,  // V at the holds
    parameter real NOISE_SIGMA = 0.0            // V rms at the holds, each decision
);

    localparam real PERIOD = 20.0;      // ns, 50 MHz trigger
    localparam int LIMIT = 40;          // periods allowed for a search
    localparam real MICRO = 1.0e-6;

    logic       trig = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] code;
    logic       det_rst;
    logic       strobe;
    logic       done;
    logic       clip;
    real        peak;
    logic       cmp;

    // The logic's clock is the trigger, as in the chip
    cupit_cal calibration (
        .CLK(trig),
        .RST_N(rst_n),
        .CMP(cmp),
        .CODE(code),
        .DET_RST(det_rst),
        .STROBE(strobe),
        .DONE(done),
        .CLIP(clip)
    );

    cupit_model #(
`include "model_parameters.svh"
    ) model (
        .TRIG(trig),
        .CODE(code),
        .DET_RST(det_rst),
        .STROBE(strobe),
        .PEAK(peak),
        .CMP(cmp)
    );

    always #(PERIOD / 2) trig = !trig;

    function automatic int expected_code();
        expected_code = 0;
        for (int candidate = 0; candidate < 32; candidate++)
            if (model.peak_at(candidate) < model.trip_v())
                expected_code = candidate;
    endfunction

    // DRAWS
    // RST_N is released 2 ns after a falling edge, and the peak is read at the first impulse after DONE
    int seed = SEED;
    int periods;

    initial begin
        model.decision_noise = NOISE_SIGMA;
        model.noise_seed = SEED + 7919;
        for (int draw = 0; draw < DRAWS; draw++) begin
            model.detector_mismatch = DETECTOR_SIGMA * MICRO * $dist_normal(seed, 0, 1000000);
            model.comparator_mismatch = COMPARATOR_SIGMA * MICRO * $dist_normal(seed, 0, 1000000);

            rst_n = 1'b0;
            @(negedge trig);
            #2 rst_n = 1'b1;
            periods = 0;
            while (done !== 1'b1 && periods < LIMIT) begin
                @(posedge trig);
                periods++;
            end
            @(posedge trig);
            #(PERIOD / 4);
            $display("draw %0d code %0d expected %0d clip %b done %b periods %0d peak %.9e trip %.9e",
                     draw, code, expected_code(), clip, done, periods, peak, model.trip_v());
        end
        $finish;
    end

endmodule

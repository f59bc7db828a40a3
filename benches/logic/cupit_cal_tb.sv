// Self-checking bench of the calibration logic against the real-number model at seven gains.
`timescale 1ns / 1ps

module cupit_cal_protocol (
    input logic TRIG,
    input logic RST_N,
    input logic DET_RST,
    input logic STROBE,
    input logic DONE
);

    localparam int SYNC_EDGES = 2;       // rising edges through the reset synchroniser, the second is R0 of bit 4
    localparam int BIT_PERIODS = 5;
    localparam int SEARCH_BITS = 5;
    localparam int REPORTED = 4;         // messages printed, the rest only counted

    int edges = -1;                      // rising edges since the release of RST_N, -1 in reset
    int failures = 0;

    always @(negedge RST_N)
        edges = -1;

    always @(posedge RST_N)
        edges = 0;

    always @(posedge TRIG)
        if (RST_N === 1'b1)
            edges++;

    // EXPECTED SEQUENCE
    // From R0 of bit 4 each bit takes five periods: the detector reset from R0 to F0, four impulses, and the
    // strobe from F4 to the next R0. The reset state and the finished search hold the detector in reset.
    task automatic expect_levels(input logic high_phase, output logic reset, output logic strobe, output logic done);
        int last = SYNC_EDGES + SEARCH_BITS * BIT_PERIODS;
        int phase;

        reset = 1'b1;
        strobe = 1'b0;
        done = 1'b0;
        if (edges >= SYNC_EDGES && edges < last) begin
            phase = (edges - SYNC_EDGES) % BIT_PERIODS;
            reset = high_phase && phase == 0;
            strobe = !high_phase && phase == BIT_PERIODS - 1;
        end else if (edges > last || (edges == last && !high_phase)) begin
            done = 1'b1;
        end
    endtask

    // CHECKS
    // 1 ns after each edge, where the outputs of the edge have settled at either duty
    always @(TRIG) begin
        logic reset, strobe, done;

        #1;
        expect_levels(TRIG, reset, strobe, done);
        if (DET_RST !== reset || STROBE !== strobe || DONE !== done) begin
            failures++;
            if (failures <= REPORTED)
                $display("PROTOCOL at %.1f ns, %0d rising edges after the release, %s phase: DET_RST %b, STROBE %b, DONE %b, expected %b, %b, %b",
                         $realtime, edges, TRIG ? "high" : "low", DET_RST, STROBE, DONE, reset, strobe, done);
        end
    end

endmodule


module cupit_cal_case #(
    parameter real GAIN_SCALE = 1.0
) (
    input logic TRIG,
    input logic RST_N
);

    logic [4:0] CODE;
    logic       DET_RST;
    logic       STROBE;
    logic       DONE;
    logic       CLIP;
    logic       CMP;
    real        PEAK;
    int         failures = 0;

    // The chip buffers TRIG into CLK, so both see the same edges
    cupit_model #(.GAIN_SCALE(GAIN_SCALE)) model (
        .TRIG(TRIG),
        .CODE(CODE),
        .DET_RST(DET_RST),
        .STROBE(STROBE),
        .PEAK(PEAK),
        .CMP(CMP)
    );

    cupit_cal calibration (
        .CLK(TRIG),
        .RST_N(RST_N),
        .CMP(CMP),
        .CODE(CODE),
        .DET_RST(DET_RST),
        .STROBE(STROBE),
        .DONE(DONE),
        .CLIP(CLIP)
    );

    cupit_cal_protocol protocol (
        .TRIG(TRIG),
        .RST_N(RST_N),
        .DET_RST(DET_RST),
        .STROBE(STROBE),
        .DONE(DONE)
    );

    // EXPECTED RESULT
    // The largest code whose peak stays below the trip point, 0 when none does
    function automatic int expected_code();
        int best = 0;
        real trip = model.trip_v();

        for (int code = 0; code < 32; code++)
            if (model.peak_at(code) < trip)
                best = code;
        return best;
    endfunction

    function automatic logic expected_clip();
        int code = expected_code();
        return (code == 0) || (code == 31);
    endfunction

    // CHECKS
    function automatic int total_failures();
        if (protocol.failures > 0)
            $display("FAIL gain %.2f, %0d protocol errors", GAIN_SCALE, protocol.failures);
        return failures + protocol.failures;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL gain %.2f, %s", GAIN_SCALE, message);
    endtask

    task automatic describe();
        $display("gain %.2f: trip %.1f mV, peak %.1f mV at code 0 and %.1f mV at code 31, expected code %0d, CLIP %b",
                 GAIN_SCALE, 1e3 * model.trip_v(), 1e3 * model.peak_at(0), 1e3 * model.peak_at(31),
                 expected_code(), expected_clip());
    endtask

    task automatic check_reset(input string run);
        if (CODE !== 5'd16 || DONE !== 1'b0 || CLIP !== 1'b0)
            fail($sformatf("%s: CODE %0d, DONE %b, CLIP %b with RST_N low, expected 16, 0, 0", run, CODE, DONE, CLIP));
    endtask

    task automatic check_result(input string run, input real periods);
        if (DONE !== 1'b1)
            fail($sformatf("%s: DONE is %b %.1f periods after the release", run, DONE, periods));
        else if (periods > 32.0)
            fail($sformatf("%s: DONE after %.1f periods, more than 32", run, periods));
        if (CODE !== expected_code())
            fail($sformatf("%s: CODE %0d, expected %0d", run, CODE, expected_code()));
        if (CLIP !== expected_clip())
            fail($sformatf("%s: CLIP %b with CODE %0d, expected %b", run, CLIP, CODE, expected_clip()));
    endtask

    task automatic check_held(input string run, input logic [4:0] code, input logic clip);
        if (DONE !== 1'b1 || CODE !== code || CLIP !== clip)
            fail($sformatf("%s: DONE %b, CODE %0d, CLIP %b after DONE, held values were 1, %0d, %b",
                           run, DONE, CODE, CLIP, code, clip));
    endtask

endmodule


module cupit_cal_tb;

    localparam real PERIOD = 20.0;         // 50 MHz trigger
    localparam int  DONE_LIMIT = 40;       // periods before a missing DONE is given up
    localparam int  HELD_PERIODS = 8;
    localparam int  RESTART_PERIOD = 13;   // inside bit 2

    real  high_time = 10.0;
    logic TRIG = 1'b0;
    logic RST_N;
    real  release_time;
    int   failures;

    // RST_N goes from unknown to low at 1 ns, as the pin does while the supply ramps, so the asynchronous
    // resets see an edge
    initial
        #1 RST_N = 1'b0;

    // TRIGGER
    initial begin
        #(PERIOD);
        forever begin
            TRIG = 1'b1;
            #(high_time);
            TRIG = 1'b0;
            #(PERIOD - high_time);
        end
    end

    // CASES
    // Gains that end on codes 31, 30, 1 and 0 at both sides of each end, and one near the middle
    cupit_cal_case #(.GAIN_SCALE(0.66)) gain_066 (.TRIG(TRIG), .RST_N(RST_N));
    cupit_cal_case #(.GAIN_SCALE(0.69)) gain_069 (.TRIG(TRIG), .RST_N(RST_N));
    cupit_cal_case #(.GAIN_SCALE(0.71)) gain_071 (.TRIG(TRIG), .RST_N(RST_N));
    cupit_cal_case #(.GAIN_SCALE(1.00)) gain_100 (.TRIG(TRIG), .RST_N(RST_N));
    cupit_cal_case #(.GAIN_SCALE(1.71)) gain_171 (.TRIG(TRIG), .RST_N(RST_N));
    cupit_cal_case #(.GAIN_SCALE(1.95)) gain_195 (.TRIG(TRIG), .RST_N(RST_N));
    cupit_cal_case #(.GAIN_SCALE(2.05)) gain_205 (.TRIG(TRIG), .RST_N(RST_N));

    function automatic logic all_done();
        return gain_066.DONE && gain_069.DONE && gain_071.DONE && gain_100.DONE && gain_171.DONE && gain_195.DONE
            && gain_205.DONE;
    endfunction

    // SEQUENCE STEPS
    // RST_N moves 7 ns after a rising edge, away from both edges at either duty
    task automatic reset_pulse(input string run);
        @(posedge TRIG);
        #7 RST_N = 1'b0;
        #1;
        gain_066.check_reset(run);
        gain_069.check_reset(run);
        gain_071.check_reset(run);
        gain_100.check_reset(run);
        gain_171.check_reset(run);
        gain_195.check_reset(run);
        gain_205.check_reset(run);
        repeat (2) @(posedge TRIG);
        #7 RST_N = 1'b1;
        release_time = $realtime;
    endtask

    task automatic wait_done();
        int half_periods = 0;

        while (!all_done() && half_periods < 2 * DONE_LIMIT) begin
            @(TRIG);
            #0.1;
            half_periods++;
        end
    endtask

    task automatic check_all(input string run);
        real periods = ($realtime - release_time) / PERIOD;

        gain_066.check_result(run, periods);
        gain_069.check_result(run, periods);
        gain_071.check_result(run, periods);
        gain_100.check_result(run, periods);
        gain_171.check_result(run, periods);
        gain_195.check_result(run, periods);
        gain_205.check_result(run, periods);
        $display("%s: codes %0d %0d %0d %0d %0d %0d %0d, DONE %.1f periods after the release", run, gain_066.CODE,
                 gain_069.CODE, gain_071.CODE, gain_100.CODE, gain_171.CODE, gain_195.CODE, gain_205.CODE, periods);
    endtask

    task automatic check_held(input string run);
        logic [4:0] codes [7];
        logic       clips [7];

        codes = '{gain_066.CODE, gain_069.CODE, gain_071.CODE, gain_100.CODE, gain_171.CODE, gain_195.CODE,
                  gain_205.CODE};
        clips = '{gain_066.CLIP, gain_069.CLIP, gain_071.CLIP, gain_100.CLIP, gain_171.CLIP, gain_195.CLIP,
                  gain_205.CLIP};
        repeat (HELD_PERIODS) @(posedge TRIG);
        #0.1;
        gain_066.check_held(run, codes[0], clips[0]);
        gain_069.check_held(run, codes[1], clips[1]);
        gain_071.check_held(run, codes[2], clips[2]);
        gain_100.check_held(run, codes[3], clips[3]);
        gain_171.check_held(run, codes[4], clips[4]);
        gain_195.check_held(run, codes[5], clips[5]);
        gain_205.check_held(run, codes[6], clips[6]);
    endtask

    // SEARCHES
    task automatic search(input string run);
        reset_pulse(run);
        wait_done();
        check_all(run);
        check_held(run);
    endtask

    task automatic interrupted_search(input string run);
        reset_pulse(run);
        repeat (RESTART_PERIOD) @(posedge TRIG);
        reset_pulse($sformatf("%s, second release", run));
        wait_done();
        check_all(run);
        check_held(run);
    endtask

    // The end codes are reached with the model's defaults, and a change of them may move a case off its code
    task automatic check_end_codes();
        int reached [4] = '{gain_066.expected_code(), gain_071.expected_code(), gain_171.expected_code(),
                            gain_205.expected_code()};
        int wanted [4] = '{31, 30, 1, 0};

        for (int index = 0; index < 4; index++)
            if (reached[index] != wanted[index]) begin
                failures++;
                $display("FAIL a case meant for code %0d ends on code %0d", wanted[index], reached[index]);
            end
    endtask

    initial begin
        failures = 0;
        check_end_codes();
        gain_066.describe();
        gain_069.describe();
        gain_071.describe();
        gain_100.describe();
        gain_171.describe();
        gain_195.describe();
        gain_205.describe();

        search("50 % duty, first search");
        search("50 % duty, restart after DONE");
        interrupted_search("50 % duty, restart during the search");

        // 15 % duty: high 3 ns of the 20 ns period, the shortest that the port table allows
        @(negedge TRIG);
        high_time = 3.0;
        search("15 % duty, restart after DONE");
        interrupted_search("15 % duty, restart during the search");

        failures += gain_066.total_failures() + gain_069.total_failures() + gain_071.total_failures()
            + gain_100.total_failures() + gain_171.total_failures() + gain_195.total_failures()
            + gain_205.total_failures();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

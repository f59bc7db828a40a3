// Reset test of the calibration logic: no output may be unknown with RST_N low or after its release.
`timescale 1ns / 1ps

module cupit_cal_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int  RESET_PERIODS = 4;
    localparam int  RUN_PERIODS = 32;    // past DONE, so every state of the search is met

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CMP = 1'b0;
    logic [4:0] CODE;
    logic       DET_RST;
    logic       STROBE;
    logic       DONE;
    logic       CLIP;
    int         samples = 0;
    int         unknown_outputs = 0;
    int         failures = 0;

    cupit_cal calibration (.CLK, .RST_N, .CMP, .CODE, .DET_RST, .STROBE, .DONE, .CLIP);

    // CLOCK
    initial begin
        #(PERIOD / 2);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // SAMPLING
    // Each edge is checked twice: the values that it meets, and 1 ns later the values that it left
    task automatic sample(input string moment);
        logic [8:0] outputs = {CLIP, DONE, STROBE, DET_RST, CODE};

        samples++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output at %.1f ns, %s, RST_N %b: CODE %b, DET_RST %b, STROBE %b, DONE %b, CLIP %b",
                     $realtime, moment, RST_N, CODE, DET_RST, STROBE, DONE, CLIP);
        end
    endtask

    always @(CLK) begin
        sample(CLK ? "rising edge" : "falling edge");
        #1 sample(CLK ? "1 ns after a rising edge" : "1 ns after a falling edge");
    end

    // SEQUENCE
    // The comparator's latch powers up in either state, so CMP toggles with each strobe
    always @(posedge STROBE)
        #2 CMP = !CMP;

    // RST_N goes from unknown to low at 1 ns, as the pin does while the supply ramps. A low value
    // given in its declaration would make no edge, and the asynchronous resets would never see it.
    initial begin
        #1 RST_N = 1'b0;
        repeat (RESET_PERIODS) @(posedge CLK);
        #7 RST_N = 1'b1;
        repeat (RUN_PERIODS) @(posedge CLK);
        #2;
        if (DONE !== 1'b1) begin
            failures++;
            $display("FAIL DONE is %b %0d periods after the release", DONE, RUN_PERIODS);
        end
        $display("%0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

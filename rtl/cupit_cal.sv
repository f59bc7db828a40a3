// Successive-approximation search of the CUPIT DAC code.
`timescale 1ns / 1ps
module cupit_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic [4:0] CODE,
    output logic       DET_RST,
    output logic       STROBE,
    output logic       DONE,
    output logic       CLIP
);

    localparam logic [4:0] MID_CODE = 5'b10000;
    localparam logic [2:0] LAST_PHASE = 3'd4;
    localparam logic [2:0] FINISHED = 3'd7;

    logic       reset_meta;
    logic       reset_n;         // synchronised reset of the rising-edge flops, async assertion
    logic       reset_fall_n;    // the same for the falling-edge flops
    logic [2:0] phase;           // trigger period within a bit, 0 from R0
    logic [2:0] bit_index;       // bit on trial, FINISHED after the last decision
    logic [4:0] next_code;       // code for the next F0, with the decision sampled at R0
    logic       first_period;    // high from R0 to R1, so phase 0 without a decode
    logic       reset_released;  // high from F0 to F1
    logic       strobe_raised;   // high from F4 to F0

    // RESET SYNCHRONISER
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end

    // The falling-edge flops take their reset from a falling edge, so its recovery is timed over a whole
    // period and not over the high phase. It is released at the falling edge after reset_meta rises, which
    // these flops still meet in reset, so they start at F0 of bit 4 as before.
    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N)
            reset_fall_n <= 1'b0;
        else
            reset_fall_n <= reset_meta;

    // RISING EDGES
    // Reset leaves the logic as if R0 of bit 4 had passed, so the first falling edge after the synchroniser
    // is F0 of bit 4. The code for F0 is prepared at R0, so the falling-edge flops only copy it and the
    // high phase, 3 ns at the shortest, holds no decode.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            phase <= 3'd0;
            bit_index <= 3'd4;
            first_period <= 1'b1;
            next_code <= MID_CODE;
        end else if (bit_index != FINISHED) begin
            if (phase == LAST_PHASE) begin
                phase <= 3'd0;
                bit_index <= bit_index - 3'd1;
                first_period <= 1'b1;
                next_code[bit_index] <= !CMP;
                if (bit_index != 3'd0)
                    next_code[bit_index - 3'd1] <= 1'b1;
            end else begin
                phase <= phase + 3'd1;
                first_period <= 1'b0;
            end
        end

    // FALLING EDGES
    always_ff @(negedge CLK or negedge reset_fall_n)
        if (!reset_fall_n) begin
            CODE <= MID_CODE;
            reset_released <= 1'b0;
            strobe_raised <= 1'b0;
            DONE <= 1'b0;
            CLIP <= 1'b0;
        end else if (!DONE) begin
            reset_released <= first_period && (bit_index != FINISHED);
            strobe_raised <= (phase == LAST_PHASE);
            CODE <= next_code;

            if (first_period && bit_index == FINISHED) begin
                DONE <= 1'b1;
                CLIP <= (&next_code) || !(|next_code);
            end
        end

    // DETECTOR RESET AND STROBE
    // Each pulse spans one half period and needs both edges. The two flops
    // of a pair change on opposite edges, so the gate cannot glitch.
    assign DET_RST = first_period && !reset_released;
    assign STROBE = strobe_raised && !first_period;

endmodule

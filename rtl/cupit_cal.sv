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
    logic       reset_n;         // synchronised reset, async assertion
    logic [2:0] phase;           // trigger period within a bit, 0 from R0
    logic [2:0] bit_index;       // bit on trial, FINISHED after the last decision
    logic       keep;            // decision sampled at R0
    logic       first_period;    // high from R0 to R1
    logic       reset_released;  // high from F0 to F1
    logic       strobe_raised;   // high from F4 to F0
    logic [4:0] final_code;

    // RESET SYNCHRONISER
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end

    // RISING EDGES
    // Reset leaves the logic as if R0 of bit 4 had passed, so the first
    // falling edge after the synchroniser is F0 of bit 4.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            phase <= 3'd0;
            bit_index <= 3'd4;
            keep <= 1'b0;
            first_period <= 1'b1;
        end else if (bit_index != FINISHED) begin
            if (phase == LAST_PHASE) begin
                phase <= 3'd0;
                bit_index <= bit_index - 3'd1;
                keep <= !CMP;
                first_period <= 1'b1;
            end else begin
                phase <= phase + 3'd1;
                first_period <= 1'b0;
            end
        end

    // FALLING EDGES
    assign final_code = {CODE[4:1], keep};

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            CODE <= MID_CODE;
            reset_released <= 1'b0;
            strobe_raised <= 1'b0;
            DONE <= 1'b0;
            CLIP <= 1'b0;
        end else if (!DONE) begin
            reset_released <= (phase == 3'd0) && (bit_index != FINISHED);
            strobe_raised <= (phase == LAST_PHASE);

            if (phase == 3'd0) begin
                if (bit_index == FINISHED) begin
                    CODE <= final_code;
                    DONE <= 1'b1;
                    CLIP <= (&final_code) || !(|final_code);
                end else begin
                    for (int i = 0; i < 4; i++)
                        if (bit_index == 3'(i)) begin
                            CODE[i + 1] <= keep;
                            CODE[i] <= 1'b1;
                        end
                end
            end
        end

    // DETECTOR RESET AND STROBE
    // Each pulse spans one half period and needs both edges. The two flops
    // of a pair change on opposite edges, so the gate cannot glitch.
    assign DET_RST = first_period && !reset_released;
    assign STROBE = strobe_raised && !first_period;

endmodule

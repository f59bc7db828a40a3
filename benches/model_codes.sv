// Testbench that steps the CUPIT model through the 32 codes and checks its decision at each.
`timescale 1ns / 1ps
module cupit_model_codes;

    localparam real PERIOD = 20.0;   // ns, 50 MHz trigger

    logic       trig = 1'b0;
    logic [4:0] code = 5'd0;
    logic       det_rst = 1'b1;
    logic       strobe = 1'b0;
    real        peak;
    logic       cmp;
    real        edge_time;
    real        delay;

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

    always @(peak)
        delay = $realtime - edge_time;

    // One bit of the search at each code: reset and code at F0, four impulses, strobe at F4
    initial begin
        $display("trip_v = %.9e", model.trip_v());
        for (int index = 0; index < 32; index++) begin
            #(PERIOD / 2) trig = 1'b0;
            code = 5'(index);
            det_rst = 1'b0;
            repeat (4) begin
                #(PERIOD / 2) trig = 1'b1;
                edge_time = $realtime;
                #(PERIOD / 2) trig = 1'b0;
            end
            strobe = 1'b1;
            #(PERIOD / 2) trig = 1'b1;
            strobe = 1'b0;
            det_rst = 1'b1;
            $display("code %0d peak %.9e function %.9e current %.9e delay %.6f cmp %b", index, peak,
                     model.peak_at(index), model.stored_current(index), delay, cmp);
        end
        $finish;
    end

endmodule

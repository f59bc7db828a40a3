.subckt cupit VDD VSS TRIG RST_N OUT IREF VCM VTGT DONE CLIP CODE4 CODE3 CODE2 CODE1 CODE0

* ANALOG PART
* cupit_analog buffers B4..B0, DET_RST and STROBE with kit cells, and gives CLK and CMP at full swing
Xanalog VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* INTO THE LOGIC
* in_low equals in_high, so an edge never passes through x. Verilog counts 0 to x and x to 1 as
* two rising edges, and a CLK edge through x would step the search twice.
Ain [CMP RST_N CLK] [cmp_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* CALIBRATION LOGIC
* Nodes are listed most significant bit first, matching din and dout of cupit_cal_cosim
* delay stands for the clock-to-output time of a kit flip-flop
Acal [cmp_d rst_n_d clk_d] [clip_d done_d strobe_d det_rst_d b4_d b3_d b2_d b1_d b0_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cupit_cal.vvp"] delay=300p

* BACK TO ANALOG LEVELS
* 100 ps edges, as a kit flip-flop driving a few cell inputs
Aout [clip_d done_d strobe_d det_rst_d b4_d b3_d b2_d b1_d b0_d]
+ [clip_logic done_logic STROBE DET_RST B4 B3 B2 B1 B0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
* Kit cells drive the pins, so the load outside sees a real output stage
Xdone done_logic VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xclip clip_logic VSS VSS VDD VDD CLIP sky130_fd_sc_hd__buf_2
Xcode4 B4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xcode3 B3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xcode2 B2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xcode1 B1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xcode0 B0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2

.ends cupit

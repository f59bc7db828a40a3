.subckt cupit_analog VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP

* IMPULSE PATH
Xedge TRIG NBIAS GSW GDUMP WIN CLK VDD VSS cupit_edge
Xswitch GSW GDUMP S D VDD VSS cupit_switch
Xdac IREF BB4 BB3 BB2 BB1 BB0 BN4 BN3 BN2 BN1 BN0 S NBIAS VDD VSS cupit_dac
Xladder VDD D OUT VSS cupit_ladder
Cout OUT VSS 40f $ wire load to the pad

* CALIBRATION PATH
Xdetector OUT VCM VTGT WIN RSTB NBIAS VDET VREP VDD VSS cupit_detector
Xcomparator VDET VREP STRB RSTB NBIAS CMPI VDD VSS cupit_comparator

* LOGIC INTERFACE
* Code bits, reset and strobe enter through kit cells, each bit as a true and a complement level
Xbuf4 B4 VSS VSS VDD VDD BB4 sky130_fd_sc_hd__buf_2
Xinv4 B4 VSS VSS VDD VDD BN4 sky130_fd_sc_hd__inv_2
Xbuf3 B3 VSS VSS VDD VDD BB3 sky130_fd_sc_hd__buf_2
Xinv3 B3 VSS VSS VDD VDD BN3 sky130_fd_sc_hd__inv_2
Xbuf2 B2 VSS VSS VDD VDD BB2 sky130_fd_sc_hd__buf_2
Xinv2 B2 VSS VSS VDD VDD BN2 sky130_fd_sc_hd__inv_2
Xbuf1 B1 VSS VSS VDD VDD BB1 sky130_fd_sc_hd__buf_2
Xinv1 B1 VSS VSS VDD VDD BN1 sky130_fd_sc_hd__inv_2
Xbuf0 B0 VSS VSS VDD VDD BB0 sky130_fd_sc_hd__buf_2
Xinv0 B0 VSS VSS VDD VDD BN0 sky130_fd_sc_hd__inv_2
Xbuf_reset DET_RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_2
Xbuf_strobe STROBE VSS VSS VDD VDD STRB sky130_fd_sc_hd__buf_2
Xbuf_cmp CMPI VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2

* SUPPLY DECOUPLING
* 50 pF of MIM carries the dump current step while the bond inductance catches up
Xdecap0 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
Xdecap1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends

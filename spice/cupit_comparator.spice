.subckt cupit_comparator VDET VREP STROBE CMP VDD VSS

* CLOCK BUFFER
Xclock STROBE VSS VSS VDD VDD clock sky130_fd_sc_hd__buf_4 $ drives the tail and four precharge gates

* TAIL AND INPUT PAIR
Xtail tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast pull-down of the pair's sources
* Low threshold because the holds sit near 0.8 V at ss_cold and drop by about 0.1 V when the tail opens.
Xin_det node_det VDET tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 um2 for 1.4 mV sigma
Xin_rep node_rep VREP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as Xin_det

* LATCH
Xlatch_ndet out_det out_rep node_det VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, short for regeneration
Xlatch_nrep out_rep out_det node_rep VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xlatch_ndet
Xlatch_pdet out_det out_rep VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, short for regeneration
Xlatch_prep out_rep out_det VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xlatch_pdet

* PRECHARGE
Xpre_out_det out_det clock VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets within the low STROBE phase
Xpre_out_rep out_rep clock VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xpre_out_det
Xpre_node_det node_det clock VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xpre_out_det
Xpre_node_rep node_rep clock VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xpre_out_det

* SR LATCH AND OUTPUT
* Equal inverters load both outputs, because the latch's input capacitance depends on its state
* and gave a 2.6 mV offset when the latch hung on the outputs directly.
Xsense_det out_det VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1
Xsense_rep out_rep VSS VSS VDD VDD clear sky130_fd_sc_hd__inv_1
Xset set state VSS VSS VDD VDD state_b sky130_fd_sc_hd__nor2_1
Xclear clear state_b VSS VSS VDD VDD state sky130_fd_sc_hd__nor2_1
Xout state VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2 $ drives the logic's input cell

.ends

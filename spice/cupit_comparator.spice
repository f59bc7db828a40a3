.subckt cupit_comparator VDET VREP STROBE NBIAS CMP VDD VSS

* PREAMPLIFIER
* Always biased, so the holds see the same gate load between strobes and at the strobe.
Xpre_tail pre_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ four detector sink units, 100 uA
Xpre_det pre_drain_det VDET pre_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 20 fF on each hold, the load of the auto-zeroed stage
Xpre_rep pre_drain_rep VREP pre_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xpre_det
* The cascodes keep the latch's kick on the outputs away from the input pair's drains, whose
* gate-drain capacitance would carry it back to the holds.
Xcascode_det pre_out_n VDD pre_drain_det VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ longer isolates better but its gate capacitance slows the settling
Xcascode_rep pre_out_p VDD pre_drain_rep VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as Xcascode_det
Xload_n VDD pre_out_n VSS sky130_fd_pr__res_high_po w=2.85 l=50 $ wide, so its mismatch stays under 0.2 %
Xload_p VDD pre_out_p VSS sky130_fd_pr__res_high_po w=2.85 l=50 $ as Xload_n

* CLOCK BUFFER
Xclock STROBE VSS VSS VDD VDD clock sky130_fd_sc_hd__buf_4 $ drives the tail and four precharge gates

* TAIL AND INPUT PAIR
Xtail tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast pull-down of the pair's sources
Xin_det node_det pre_out_p tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small for a small kick, its offset divided by the preamplifier's gain
Xin_rep node_rep pre_out_n tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xin_det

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

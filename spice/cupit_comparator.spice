.subckt cupit_comparator VDET VREP STROBE AZERO NBIAS CMP VDD VSS

* FIRST STAGE
* The only devices on the holds. Low threshold, because the holds sit at 0.81 V at ss_cold and a
* regular pair leaves its tail under 0.1 V there. The cascodes keep the outputs' swing and VDD's
* bounce through the loads off the pair's drains, and so off the holds.
Xfirst_tail first_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=1 ad=11.89 as=11.89 pd=82.58 ps=82.58 $ 80 uA from NBIAS
Xfirst_det first_drain_det VDET first_tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2, wide for weak inversion
Xfirst_rep first_drain_rep VREP first_tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xfirst_det
Xcascode_det first_det bias first_drain_det VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate on the bias level
Xcascode_rep first_rep bias first_drain_rep VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xcascode_det
Xfirst_load_det VDD first_det VSS sky130_fd_pr__res_high_po w=1 l=39 $ about 12.5 kohm
Xfirst_load_rep VDD first_rep VSS sky130_fd_pr__res_high_po w=1 l=39 $ as Xfirst_load_det

* SECOND STAGE
* AC-coupled, so the first stage's stored offset does not unbalance it. With its pair driven
* directly, 0.4 V of stored imbalance at its outputs made the strobe's kick on the latch inputs
* uneven by 10 mV, which read as 3 % of the first pair's offset at the holds.
Xcouple_det first_det second_in_det sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 40 fF, small so the storage settles within a 3 ns phase
Xcouple_rep first_rep second_in_rep sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as Xcouple_det
Xsecond_tail second_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=31 l=1 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ 60 uA from NBIAS
Xsecond_det second_det second_in_det second_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises with VDET
Xsecond_rep second_rep second_in_rep second_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xsecond_det
Xsecond_load_det VDD second_det VSS sky130_fd_pr__res_high_po w=1 l=50 $ about 16 kohm
Xsecond_load_rep VDD second_rep VSS sky130_fd_pr__res_high_po w=1 l=50 $ as Xsecond_load_det

* OFFSET STORAGE
* While AZERO is high the second stage's and the latch's inputs sit at the bias level, and each
* coupling capacitor keeps the offset of the stage ahead of it. The second stage's inputs are released
* first and the latch's a gate delay later, so the charge of the first switches is stored by the second.
* The capacitors recharge through the stage loads, so they are kept small: with 140 fF a 3 ns phase
* left 0.37 mV of the previous decision at ss_cold.
Xazero_invert AZERO VSS VSS VDD VDD azero_b sky130_fd_sc_hd__inv_1
Xazero_delay azero_b VSS VSS VDD VDD azero_late_b sky130_fd_sc_hd__dlygate4sd3_1
Xzero_second_det second_in_det azero_b bias VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS, because the bias level is too high for an NMOS switch
Xzero_second_rep second_in_rep azero_b bias VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xzero_second_det
Xstore_det second_det latch_det sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as Xcouple_det
Xstore_rep second_rep latch_rep sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as Xcouple_det
Xzero_det latch_det azero_late_b bias VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xzero_second_det
Xzero_rep latch_rep azero_late_b bias VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xzero_second_det

* BIAS LEVEL
Xbias_sink bias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA from NBIAS
Xbias_load VDD bias VSS sky130_fd_pr__res_high_po w=1 l=62 $ about 20 kohm, so the latch inputs sit near 1.4 V
Xbias_hold bias VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ takes the switches' charge

* CLOCK BUFFER
Xclock STROBE VSS VSS VDD VDD clock sky130_fd_sc_hd__buf_4 $ drives the tail and four precharge gates

* TAIL AND INPUT PAIR
Xtail tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast pull-down of the pair's sources
Xin_det node_det latch_det tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, 1/1 um left 0.23 mV at the holds, 4/1 um slowed the storage
Xin_rep node_rep latch_rep tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xin_det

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

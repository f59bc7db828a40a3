.subckt cupit_detector OUT VCM VTGT WIN DET_RST NBIAS VDET VREP VDD VSS

* DETECTOR
* coupling about 20 times the follower's gate load, so the gate sees 0.93 of the impulse
Xcouple_det OUT gate_det sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* about 93 kohm, a gate time constant near 130 ns
Xbias_det gate_det VCM VSS sky130_fd_pr__res_high_po w=0.35 l=100
Xfollow_det VDD gate_det source_det VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 50 uA pins the source between windows, so it neither creeps up nor dumps a large charge into the hold
Xsink_det source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* low threshold because the switch must conduct fully with its source near 0.9 V
Xwindow_det source_det WIN VDET VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhold_det VDET VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xreset_det VDET DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REPLICA
Xcouple_rep VSS gate_rep sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xbias_rep gate_rep VTGT VSS sky130_fd_pr__res_high_po w=0.35 l=100
Xfollow_rep VDD gate_rep source_rep VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xsink_rep source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xwindow_rep source_rep WIN VREP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhold_rep VREP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xreset_rep VREP DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET LEVEL
* a copy of the followers at VCM, so the reset level sits at the detector's resting source level
Xfollow_rst VDD VCM level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xsink_rst level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

.ends

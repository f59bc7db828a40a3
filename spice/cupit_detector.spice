.subckt cupit_detector OUT VCM VTGT WIN DET_RST NBIAS VDET VREP VDD VSS

* DETECTOR
Xcouple_det OUT gate_det sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, 20 times the gate load, so the gate sees 0.93 of the impulse
Xbias_det gate_det VCM VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kohm, a 130 ns gate time constant
Xfollow_det VDD gate_det source_det VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 um2 for matching, wide to stay near weak inversion at the top
Xsink_det source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 50 uA, 26/64 of a DAC unit
Xwindow_det source_det WIN VDET VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold to conduct with its source near 0.8 V
Xhold_det VDET VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
Xreset_det VDET DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for ss_cold

* REPLICA
Xcouple_rep VSS gate_rep sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as the detector
Xbias_rep gate_rep VTGT VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ as the detector
Xfollow_rep VDD gate_rep source_rep VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the detector
Xsink_rep source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ as the detector
Xwindow_rep source_rep WIN VREP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the detector
Xhold_rep VREP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as the detector
Xreset_rep VREP DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the detector

* RESET LEVEL
* A copy of the followers at VCM puts the reset level at the detector's resting source level,
* a little under the holds at the trip point.
Xfollow_rst VDD VCM level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the followers
Xsink_rst level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 50 uA pulls both holds down within 10 ns

.ends

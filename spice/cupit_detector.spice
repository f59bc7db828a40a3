.subckt cupit_detector OUT VCM VTGT WIN DET_RST NBIAS VDET VREP VDD VSS

* DETECTOR
Xcouple_det OUT gate_det sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, so the gate sees 0.93 of the impulse
Xbias_det gate_det VCM VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kohm, a 130 ns gate time constant
* The follower sits in an isolated p-well tied to source_det, so it has no body effect. The window switch
* has its body on VSS: the comparator's input pair pulls both holds about 0.35 V below the followers' sources
* when it strobes, and a p-well on source_det then forward-biases the hold's junction and moves the decision.
Xfollow_det VDD gate_det source_det source_det sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 um2 for matching, regular threshold to keep the holds near 0.8 V for the window switches
Xwindow_det source_det WIN VDET VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gain at ss_hot; 28 um moved the light holds more in the fourth window
* Magic extracts no junction between an isolated p-well and its deep n-well, so the kit's p-well diode stands
* in the schematic for each follower's well. The well holds the follower as four 10 um fingers in its tap
* ring, 5.0 by 12.1 um, with 0.5 um more to the n-well ring on each side.
Xwell_det source_det VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78.6 perim=38.2 $ 6.0 by 13.1 um
Xhold_det VDET VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 120 fF for 0.19 mV of kT/C
Xreset_det VDET DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for ss_cold
Xsink_det0 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ six 25 uA units, 13/64 of a DAC unit each
Xsink_det1 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_det2 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_det3 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_det4 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_det5 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* REPLICA
Xcouple_rep VSS gate_rep sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as the detector
Xbias_rep gate_rep VTGT VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ as the detector
Xfollow_rep VDD gate_rep source_rep source_rep sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the detector
Xwindow_rep source_rep WIN VREP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the detector
Xwell_rep source_rep VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78.6 perim=38.2 $ as the detector
Xhold_rep VREP VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ as the detector
Xreset_rep VREP DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the detector
* Nine units against the detector's six lower the replica by nVt ln(3/2). That trims the
* detector's temperature term, which the fixed target level cannot follow. Eight left the hot
* corners 10 mV over the cold ones once the preamplifier loaded the holds.
Xsink_rep0 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ as the detector's units
Xsink_rep1 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rep2 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rep3 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rep4 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rep5 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rep6 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rep7 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rep8 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* RESET LEVEL
* A DC copy of the replica puts both holds near the level that they settle to at the trip point.
* Two units more than the replica keep it a little under, because a hold charges faster than it discharges.
Xfollow_rst VDD VTGT level_reset level_reset sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the followers
Xwell_rst level_reset VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78.6 perim=38.2 $ as the detector
Xsink_rst0 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ as the detector's units
Xsink_rst1 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst2 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst3 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst4 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst5 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst6 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst7 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst8 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst9 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xsink_rst10 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* WIRE LOADS
* Route to the comparator, equal on both sides, until the block is drawn
Cdet_wire VDET VSS 8f
Crep_wire VREP VSS 8f

.ends

.subckt cupit_detector OUT VCM VTGT WIN WINB DET_RST NBIAS VDET VREP VDD VSS

* DETECTOR
Xcouple_det OUT gate_det sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, four times the old 25 um square for a gate four times larger
Xbias_det gate_det VCM VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ 23 kohm, the same 130 ns gate time constant as before
Xfollow_det VDD gate_det source_det source_det sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.6 ps=84.6 $ 80 um2 for matching, W/L kept at 80 so the holds stay near their old level
Xwell_det source_det VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=208 perim=64.2 $ p-well to deep n-well, 9.0 by 23.1 um: the follower's eight fingers in their tap ring and 0.5 um to the n-well ring
Xwindown_det source_det WIN VDET VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ body on VSS, so a strobe's kick forward-biases no junction
Xwindowp_det source_det WINB VDET VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low threshold, so its overdrive at the held level does not fall with the supply
Xhold_det VDET VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF, about the comparator's own input load
Cdet_wire VDET VSS 8f $ route to the comparator
Xreset_det VDET DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for ss_cold
Xsink_det0 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ six 25 uA units, four times the area of a 13/1 um unit
Xsink_det1 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_det2 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_det3 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_det4 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_det5 source_det NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58

* REPLICA
Xcouple_rep VSS gate_rep sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as the detector
Xbias_rep gate_rep VTGT VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ as the detector
Xfollow_rep VDD gate_rep source_rep source_rep sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.6 ps=84.6 $ as the detector
Xwell_rep source_rep VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=208 perim=64.2 $ as the detector
Xwindown_rep source_rep WIN VREP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the detector
Xwindowp_rep source_rep WINB VREP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the detector
Xhold_rep VREP VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as the detector
Crep_wire VREP VSS 8f
Xreset_rep VREP DET_RST level_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the detector
* Eight units against the detector's six lower the replica by nVt ln(4/3). That trims the
* detector's temperature term, which the fixed target level cannot follow.
Xsink_rep0 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ as the detector's units
Xsink_rep1 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rep2 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rep3 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rep4 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rep5 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rep6 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rep7 source_rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58

* RESET LEVEL
* A DC copy of the replica puts both holds near the level that they settle to at the trip point.
* Two units more than the replica keep it a little under, because a hold charges faster than it discharges.
Xfollow_rst VDD VTGT level_reset level_reset sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.6 ps=84.6 $ as the followers
Xwell_rst level_reset VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=208 perim=64.2 $ as the detector
Xsink_rst0 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ as the detector's units
Xsink_rst1 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst2 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst3 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst4 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst5 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst6 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst7 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst8 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xsink_rst9 level_reset NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58

.ends

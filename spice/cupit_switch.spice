.subckt cupit_switch GSW GDUMP S D VDD VSS

* CASCODE GATE
* The cascode gates sit at VDD behind an RC, so the kick on D does not ride on the supply bond
Xrcasg VDD CASG VSS sky130_fd_pr__res_high_po w=0.69 l=5 $ about 2 kohm, with 1.8 pF gives 3.6 ns
Xcasg_dec CASG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF local decoupling, the largest unit the kit's generator draws

* SWITCH PATH
* The switch and its cascode share the node X, so C_X stays near 0.5 pF
Xswitch X GSW S VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.4 pd=50 ps=56 $ drops under 0.1 V at 5.9 mA with GSW at VDD
Xcascode D CASG X X sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=8 ad=37 as=37 pd=310 ps=310 $ isolated p-well, body on source; width that keeps X near 0.45 V at ss_cold and 5.9 mA

* X LIFT
* GSW's fall lifts X to VDD, so the cascode stops at once instead of draining the stored current into X.
* This raises the gain from about 34 to 38 ohm. The lift is still on while GSW passes the switch's threshold
* on the way up, and the little current that it feeds the switch then is part of the recharge swing.
Xlift X GSW VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41

* DUMP PATH
* Mirror image of the switch path, so the DAC sees the same S level in either state
Xdump XD GDUMP S VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.4 pd=50 ps=56 $ twin of the switch
Xdump_cascode VDD CASG XD XD sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=8 ad=37 as=37 pd=310 ps=310 $ twin of the cascode, takes the dump current to VDD

.ends

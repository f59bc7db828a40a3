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
* This raises the gain from about 34 to 38 ohm. LEND ends the lift about 1 ns later, and a bleed then lets X
* down to where the cascode carries about 0.14 mA. The switch so finds X ready at the return and takes its
* current from the inductor without a step.
Xlift X GSW LX VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=81 ps=81 $ two 40 um in series act as one 20 um
Xlift_end LX LEND VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=81 ps=81
Xend1n N1 GSW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend1p N1 GSW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xend2n N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage sets the lift's length
Xend2p N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xend2_cap N2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xend3n LEND N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend3p LEND N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbleed X N1 XB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while GSW is low
Xbleed_res XB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13 $ about 6 kohm

* DUMP PATH
* Mirror image of the switch path, so the DAC sees the same S level in either state
Xdump XD GDUMP S VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.4 pd=50 ps=56 $ twin of the switch
Xdump_cascode VDD CASG XD XD sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=8 ad=37 as=37 pd=310 ps=310 $ twin of the cascode, takes the dump current to VDD

.ends

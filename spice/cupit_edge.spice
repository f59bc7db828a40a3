.subckt cupit_edge TRIG NBIAS GSW GDUMP WIN CLK VDD VSS

* INPUT TAPER
Xin1n A1 TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ first stage about 4 fF on TRIG
Xin1p A1 TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xin2n A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper near 3
Xin2p A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhold1n B1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two stages hold the switch back, so WIN opens well ahead of the impulse
Xhold1p B1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xhold2n B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhold2p B2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xin3n A3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xin3p A3 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xin4n A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ extra stage sets the switch polarity
Xin4p A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DUMP DRIVER
* Strong pull-up turns the dump on at the rising edge. On the falling edge a keeper holds GDUMP at VDD until EN
* rises, then GDUMP falls at a starved rate, so the switch already carries part of the current when the dump lets go.
Xdumpp GDUMP A3 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sharp rise into about 80 fF
Xdumpn GDUMP A3 DS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdumpe DS1 EN DS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdumpk GDUMP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdumpt DS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=1 ad=1.96 as=1.96 pd=14.3 ps=14.3 $ 13.5 uA from NBIAS, so GDUMP falls at about 0.15 V/ns

* MAKE BEFORE BREAK
* EN rises about 2 ns after GSW passes an NMOS threshold, because a starved pull-down discharges ENB.
* GSW is then within about 0.3 V of VDD, so S stays up while the dump lets go.
Xsensep ENB GSW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsensen ENB GSW ENS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsenset ENS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA from NBIAS
Xsense_cap ENB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF sets the delay
Xenp EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenn EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH DRIVER
* GSW falls sharply one stage after the dump turns on. On the falling edge a low-threshold follower lifts GSW
* to about 1.25 V at once, and a long PMOS takes it the rest of the way over a few ns, while the switch takes
* part of the current from the held dump.
Xswn GSW A4 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sharp fall of GSW
Xswf VDD A3 GSW VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswp GSW A4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow final rise of GSW

* WINDOW DELAY
* The window closes two slow stages after A4, the edge that drives the switch, so its end follows the impulse
Xdly1n DLY1 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 um channels set the stage delay, widths taper up into the NOR
Xdly1p DLY1 A4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdly2n DLY2 DLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xdly2p DLY2 DLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98

* WINDOW GATE
* WIN is a NOR of a delayed, inverted copy of TRIG and the delayed switch edge. It opens three stages
* after TRIG, about 0.1 ns ahead of the impulse's rise. A window that is narrow around the top lets the
* holds follow the top instead of the average, and its width then moves less with the corner.
Xwin_inn AW TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ second 4 fF load on TRIG
Xwin_inp AW TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xwin_dly1n AW2 AW VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of 2 into the NOR's 12 um PMOS
Xwin_dly1p AW2 AW VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwin_dly2n AW3 AW2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwin_dly2p AW3 AW2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwn1 WIN AW3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwn2 WIN DLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwp1 WM AW3 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ series pair wide enough that WIN reaches its top and the holds settle at ss_hot
Xwp2 WIN DLY2 WM VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CLOCK BUFFER
Xclk1n CB A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
Xclk1p CB A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xclk2n CLK CB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclk2p CLK CB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cgsw_wire GSW VSS 15f
Cgdump_wire GDUMP VSS 15f

.ends

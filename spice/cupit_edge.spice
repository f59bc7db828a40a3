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

* ONE-SHOT
* The dump phase is held by a reset-dominant latch (N1, Q) that TRIG's rising edge sets and the timer clears,
* so the return starts a fixed time after the rising edge whether TRIG is still high or already low.
* N1 is high only while idle (TRIG low and the latch clear), and then holds the timer's capacitor at VDD.
Xidle_na N1 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, so A4 hardly sees it
Xidle_nq N1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xidle_pq NS Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xidle_pa N1 A4 NS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_ne Q END VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ wider, so END clears Q at once
Xlatch_ni Q N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlatch_pe QS END VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_pi Q N1 QS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbusyn BUSY N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbusyp BUSY N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TIMER
* A fixed current from NBIAS into a MIM capacitor sets the one-shot, so it does not run short at ff_cold
* the way a chain of inverters would.
Xtimep V BUSY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets V well inside TRIG's 7 ns low phase
Xtimet V NBIAS TS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 100 uA from NBIAS
Xtimen TS BUSY VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switched below the current source, so V does not share charge at the start
Xtime_cap V VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF with 100 uA gives the one-shot's length
Xsensen1 ENDS V VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak NMOS puts the trip near VDD/2
Xsensep1 ENDS V VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeepan KEEPA ENDS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about 3 from the trip inverter
Xkeepap KEEPA ENDS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xendn END KEEPA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the dump driver's 60 um cut device
Xendp END KEEPA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xkeepn KEEP END VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switch driver's 48 um cut device
Xkeepp KEEP END VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RETURN
* RET is asserted while idle or once the timer has run out, and RETB is its complement.
Xretb_nn RETB N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xretb_ne RETB END VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xretb_pe RS END VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xretb_pn RETB N1 RS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xretn RET RETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xretp RET RETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP DRIVER
* Strong pull-up turns the dump on at the rising edge, and END cuts it off when the timer runs out. A keeper
* holds GDUMP at VDD until EN rises, then GDUMP falls at a starved rate, so the switch already carries part of
* the current when the dump lets go.
Xdumpc DP END VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ twice the pull-up, so the rise barely slows
Xdumpp GDUMP A3 DP VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sharp rise into about 80 fF
Xdumpn GDUMP RET DS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdumpt DS1 NBIAS DS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA from NBIAS, so GDUMP falls at about 0.17 V/ns
Xdumpe DS EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switched below the current source, so GDUMP gets no charge-sharing kick when EN rises
Xdumpk GDUMP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MAKE BEFORE BREAK
* EN rises once GSW has passed the sense PMOS's threshold and a starved pull-down has discharged ENB.
* GSW is then past the switch's onset and within about 0.3 V of VDD, so S stays up while the dump lets go.
Xsensep ENB GSW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsensen ENB GSW ENS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsenset ENS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 uA from NBIAS
Xsense_cap ENB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF sets the delay
Xenp EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenn EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH DRIVER
* GSW falls sharply one stage after the dump turns on, and KEEP cuts that pull-down off when the timer runs
* out. A low-threshold follower then lifts GSW to about 0.3 V under the switch's onset, and a long PMOS
* takes it through the onset slowly, while the switch takes part of the current from the held dump. The
* follower has two paths: through A3 it lets go ahead of the sharp fall, and through END it returns the
* current while TRIG is still high.
Xswc SWC KEEP VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.58 ps=96.58 $ four times the pull-down, so the fall barely slows
Xswn GSW A4 SWC VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sharp fall of GSW
Xswg FD N1 VDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the follower off after an early TRIG fall
Xswf FD A3 GSW VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswe VDD END GSW VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswh GSW RETB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds GSW low after an early TRIG fall
Xswp GSW RETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow final rise of GSW, about 0.1 V/ns through the switch's onset at ss_cold

* KICK
* The switch takes about 10 mA per volt of GSW near its onset, so GSW must pass it slowly, and the PMOS alone
* would take 3 ns to close the follower's gap. KICK closes most of it at once through a MIM square. KICK falls
* with a copy of B2, one stage ahead of GSW's sharp fall, so the capacitor helps that fall instead of loading it.
Xcopyn BC B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small copy of B2, so B1 hardly sees it
Xcopyp BC B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xkd1n KD1 KEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two stages hold the kick back until the follower has settled
Xkd1p KD1 KEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xkd2n KEEPD KD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkd2p KEEPD KD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xkickna KICK BC KN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair wide enough that KICK falls with the edge
Xkicknk KN KEEPD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkickpa KICK BC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkickpk KICK KEEPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkick_cap GSW KICK sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ lifts GSW by about 0.25 V, from the follower's level to just below the switch's onset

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

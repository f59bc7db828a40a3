.subckt cupit_dac IREF B4 B3 B2 B1 B0 BN4 BN3 BN2 BN1 BN0 S NBIAS VDD VSS

* REFERENCE
* IREF sets one diode unit, and a mirror of eight units through a PMOS pair feeds eight diode units on NBIAS.
* NBIAS then sits on about 60 ohm, so a kick from the units' drains is gone within a few ns.
Xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ diode unit, 125 uA at 0.12 V overdrive
Xcopy0 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ 1 mA into the PMOS diode
Xcopy1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xcopy2 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xcopy3 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xcopy4 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xcopy5 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xcopy6 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xcopy7 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xpdiode0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36 $ 125 uA a unit
Xpdiode1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpdiode2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpdiode3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpdiode4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpdiode5 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpdiode6 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpdiode7 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror0 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror1 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror2 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror3 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror4 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror5 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror6 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xpmirror7 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=36 ps=36
Xdiode0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ eight diode units hold NBIAS at the reference's level
Xdiode1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xdiode2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xdiode3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xdiode4 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xdiode5 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xdiode6 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xdiode7 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xnbias_dec NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* FIXED BLOCK
* Sixteen units always steered to S give the 2 mA floor
Xfix00 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ 125 uA unit at 0.12 V overdrive, L of 1 um for matching
Xfix01 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix02 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix03 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix04 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix05 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix06 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix07 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix08 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix09 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix10 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix11 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix12 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix13 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix14 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xfix15 S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74

* BINARY ARRAY
* Each unit of bit n drains into the steering node PN, and the pair sends it to S or to the dump node SD
Xbit0_00 P0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xon0 P0 B0 S VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ 8 um for every unit, about 20 mV at 125 uA, for headroom at ss_hot
Xoff0 P0 BN0 SD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=1.16 pd=10.3 ps=10.3

Xbit1_00 P1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit1_01 P1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xon1 P1 B1 S VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=2.32 pd=18.3 ps=18.3
Xoff1 P1 BN1 SD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=2.32 pd=18.3 ps=18.3

Xbit2_00 P2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit2_01 P2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit2_02 P2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit2_03 P2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xon2 P2 B2 S VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=4.64 as=4.64 pd=34.3 ps=34.3
Xoff2 P2 BN2 SD VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=4.64 as=4.64 pd=34.3 ps=34.3

Xbit3_00 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit3_01 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit3_02 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit3_03 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit3_04 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit3_05 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit3_06 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit3_07 P3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xon3 P3 B3 S VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=9.28 as=9.28 pd=66.3 ps=66.3
Xoff3 P3 BN3 SD VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=9.28 as=9.28 pd=66.3 ps=66.3

Xbit4_00 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_01 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_02 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_03 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_04 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_05 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_06 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_07 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_08 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_09 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_10 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_11 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_12 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_13 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_14 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xbit4_15 P4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Xon4 P4 B4 S VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=18.56 as=18.56 pd=130.3 ps=130.3
Xoff4 P4 BN4 SD VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=18.56 as=18.56 pd=130.3 ps=130.3

* DUMMIES
Xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ the drawn array has a whole ring of them, which LVS drops as shorted
Xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74

* DUMP NODE
* SD copies the on-state switch and cascode of the impulse path. It meets S's level only near code 8 (0.69 V
* against 0.55 V at code 16 at tt) and floats up at code 31, where no bit is off.
Xsd_switch SDX VDD SD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.4 pd=50 ps=56 $ same drop as the switch
Xsd_cascode VDD VDD SDX SDX sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=8 ad=37 as=37 pd=310 ps=310 $ same level as X

.ends

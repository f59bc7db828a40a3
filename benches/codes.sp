CUPIT delay over the 32 codes and DAC headroom at code 31
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* CODE COUNTER
* Code 0 for the first two impulses, then one code a period up to 31, each changed at a falling edge
Vb0 B0 0 pulse(0 {vdd} 34.95n 100p 100p 19.9n 40n)
Vb1 B1 0 pulse(0 {vdd} 54.95n 100p 100p 39.9n 80n)
Vb2 B2 0 pulse(0 {vdd} 94.95n 100p 100p 79.9n 160n)
Vb3 B3 0 pulse(0 {vdd} 174.95n 100p 100p 159.9n 320n)
Vb4 B4 0 pulse(0 {vdd} 334.95n 100p 100p 319.9n 640n)

* DETECTOR IDLE
Vdet_rst DET_RST 0 {vdd}
Vstrobe STROBE 0 0
Cclk CLK 0 5f
Ccmp CMP 0 5f

* HEADROOM PROBES
* Drawn blocks are simulated from their extraction, where devices are renumbered, so Vds comes from labelled
* nets and Vdsat from copies of a DAC unit and of the cascodes outside the IP, biased from the same nets
Eunit_g unit_g VSS xdut.nbias VSS 1
Eunit_d unit_d VSS xdut.s VSS 1
Xunit unit_d unit_g VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74
Ecasc_d casc_d VSS xdut.d VSS 1
Ecasc_g casc_g VSS xdut.xswitch.casg VSS 1
Ecasc_s casc_s VSS xdut.xswitch.x VSS 1
Xcasc casc_d casc_g casc_s casc_s sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=8 ad=37 as=37 pd=310 ps=310
Edump_s dump_s VSS xdut.xswitch.xd VSS 1
Xdump_casc VDD casc_g dump_s dump_s sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=8 ad=37 as=37 pd=310 ps=310
.save v(TRIG) v(OUT) v(B4) v(B3) v(B2) v(B1) v(B0) v(VDD) v(VSS)
.save v(xdut.s) v(xdut.d) v(xdut.xswitch.x) v(xdut.xswitch.xd)
.save v(xdut.xdac.p0) v(xdut.xdac.p1) v(xdut.xdac.p2) v(xdut.xdac.p3) v(xdut.xdac.p4)
.save @m.xunit.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcasc.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdump_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @l.xdut.xladder.lstore[i]

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdut.xdetector.xwell_det:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rst:diodeint[rs] = 900
tran 100p 655n

* CODE 31 HEADROOM
* 644 ns ends the low phase before the code-31 impulse, 653 ns is late in its high phase
let vdsat_unit = @m.xunit.msky130_fd_pr__nfet_01v8[vdsat]
let margin_fix = v(xdut.s) - v(VSS) - vdsat_unit
meas tran m_fix_low find margin_fix at=644n
meas tran m_fix_high find margin_fix at=653n
let margin_bit0 = v(xdut.xdac.p0) - v(VSS) - vdsat_unit
meas tran m_bit0_low find margin_bit0 at=644n
meas tran m_bit0_high find margin_bit0 at=653n
let margin_bit1 = v(xdut.xdac.p1) - v(VSS) - vdsat_unit
meas tran m_bit1_low find margin_bit1 at=644n
meas tran m_bit1_high find margin_bit1 at=653n
let margin_bit2 = v(xdut.xdac.p2) - v(VSS) - vdsat_unit
meas tran m_bit2_low find margin_bit2 at=644n
meas tran m_bit2_high find margin_bit2 at=653n
let margin_bit3 = v(xdut.xdac.p3) - v(VSS) - vdsat_unit
meas tran m_bit3_low find margin_bit3 at=644n
meas tran m_bit3_high find margin_bit3 at=653n
let margin_bit4 = v(xdut.xdac.p4) - v(VSS) - vdsat_unit
meas tran m_bit4_low find margin_bit4 at=644n
meas tran m_bit4_high find margin_bit4 at=653n
let margin_cascode = v(xdut.d) - v(xdut.xswitch.x) - @m.xcasc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
meas tran m_cascode_low find margin_cascode at=644n
let margin_dump_cascode = v(VDD) - v(xdut.xswitch.xd) - @m.xdump_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
meas tran m_dump_cascode_high find margin_dump_cascode at=653n
let margins = vector(14)
let margins[0] = m_fix_low
let margins[1] = m_fix_high
let margins[2] = m_bit0_low
let margins[3] = m_bit0_high
let margins[4] = m_bit1_low
let margins[5] = m_bit1_high
let margins[6] = m_bit2_low
let margins[7] = m_bit2_high
let margins[8] = m_bit3_low
let margins[9] = m_bit3_high
let margins[10] = m_bit4_low
let margins[11] = m_bit4_high
let margins[12] = m_cascode_low
let margins[13] = m_dump_cascode_high
let headroom = 1e3 * vecmin(margins)
echo "headroom_mv = $&headroom"
* The storage inductor carries the whole DAC current at the end of the low phase
meas tran i_store find @l.xdut.xladder.lstore[i] at=644n
let dac31 = 1e3 * i_store
echo "code31_current_ma = $&dac31"

* WAVEFORMS
let trig = v(TRIG)
let out = v(OUT)
let b4 = v(B4)
let b3 = v(B3)
let b2 = v(B2)
let b1 = v(B1)
let b0 = v(B0)
set wr_singlescale
set wr_vecnames
wrdata codes.txt trig out b4 b3 b2 b1 b0
.endc
.end

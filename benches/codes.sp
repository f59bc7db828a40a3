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
* One unit of each group and the two cascodes. The switches are meant to sit in triode and are not probed.
.save v(TRIG) v(OUT) v(B4) v(B3) v(B2) v(B1) v(B0)
.save @m.xdut.xdac.xfix00.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdac.xfix00.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xdac.xbit0_00.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdac.xbit0_00.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xdac.xbit1_00.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdac.xbit1_00.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xdac.xbit2_00.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdac.xbit2_00.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xdac.xbit3_00.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdac.xbit3_00.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xdac.xbit4_00.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdac.xbit4_00.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xswitch.xcascode.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xswitch.xcascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xswitch.xdump_cascode.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xswitch.xdump_cascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xswitch.xswitch.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 100p 655n

* CODE 31 HEADROOM
* 644 ns ends the low phase before the code-31 impulse, 653 ns is late in its high phase
let margin_fix = @m.xdut.xdac.xfix00.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.xfix00.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m_fix_low find margin_fix at=644n
meas tran m_fix_high find margin_fix at=653n
let margin_bit0 = @m.xdut.xdac.xbit0_00.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.xbit0_00.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m_bit0_low find margin_bit0 at=644n
meas tran m_bit0_high find margin_bit0 at=653n
let margin_bit1 = @m.xdut.xdac.xbit1_00.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.xbit1_00.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m_bit1_low find margin_bit1 at=644n
meas tran m_bit1_high find margin_bit1 at=653n
let margin_bit2 = @m.xdut.xdac.xbit2_00.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.xbit2_00.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m_bit2_low find margin_bit2 at=644n
meas tran m_bit2_high find margin_bit2 at=653n
let margin_bit3 = @m.xdut.xdac.xbit3_00.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.xbit3_00.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m_bit3_low find margin_bit3 at=644n
meas tran m_bit3_high find margin_bit3 at=653n
let margin_bit4 = @m.xdut.xdac.xbit4_00.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.xbit4_00.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m_bit4_low find margin_bit4 at=644n
meas tran m_bit4_high find margin_bit4 at=653n
let margin_cascode = @m.xdut.xswitch.xcascode.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xswitch.xcascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
meas tran m_cascode_low find margin_cascode at=644n
let margin_dump_cascode = @m.xdut.xswitch.xdump_cascode.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xswitch.xdump_cascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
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
meas tran i_switch find @m.xdut.xswitch.xswitch.msky130_fd_pr__nfet_01v8[id] at=644n
let dac31 = 1e3 * i_switch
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

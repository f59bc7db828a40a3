CUPIT trigger-to-peak jitter from .noise of the edge chain and the switch
.include $ROOT/benches/conditions.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* CODE 16
Vb4 B4 0 {vdd}
Vb3 B3 0 0
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0

* DETECTOR IDLE
Vdet_rst DET_RST 0 {vdd}
Vstrobe STROBE 0 0
Cclk CLK 0 5f
Ccmp CMP 0 5f

* THRESHOLD PROBE
* One finger of the switch at the switch's own source level gives the threshold that GSW must cross
Eprobe_s PS 0 XDUT.S 0 1
Vprobe_g PG PS 0.5
Xprobe PG PG PS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.73 as=0.8 pd=6.25 ps=7

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdut.xdetector.xwell_det:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rst:diodeint[rs] = 900
save v(TRIG) v(trig_src) v(xdut.GSW) v(xdut.S) @m.xprobe.msky130_fd_pr__nfet_01v8[vth]

* EDGE AT THE SWITCH
* The second rising edge, at 25 ns, so the ladder has settled from the operating point
tran 10p 27n 0 5p
meas tran gsw_top find v(xdut.GSW) at=24.9n
meas tran source_level find v(xdut.S) at=24.9n
meas tran threshold_step find @m.xprobe.msky130_fd_pr__nfet_01v8[vth] at=24.9n
let threshold = source_level + threshold_step
* TRIG's crossing is taken at half of GSW's high level, which sits about 2 % under VDD
let trig_half = gsw_top / 2
meas tran trig_time when v(TRIG)=trig_half rise=2
meas tran gsw_time when v(xdut.GSW)=threshold fall=2
let gsw_high = 0.9 * gsw_top
let gsw_low = 0.1 * gsw_top
meas tran fall_start when v(xdut.GSW)=gsw_high fall=2
meas tran fall_end when v(xdut.GSW)=gsw_low fall=2
let trig_slope_v = deriv(v(TRIG))
let gsw_slope_v = deriv(v(xdut.GSW))
meas tran trig_slope find trig_slope_v at=trig_time
meas tran gsw_slope find gsw_slope_v at=gsw_time
let fall_time = fall_end - fall_start
let chain_delay = gsw_time - trig_time
echo "gsw_threshold_v = $&threshold" > jitter_edge.txt
echo "source_level_v = $&source_level" >> jitter_edge.txt
echo "trig_slope_v_per_s = $&trig_slope" >> jitter_edge.txt
echo "gsw_slope_v_per_s = $&gsw_slope" >> jitter_edge.txt
echo "gsw_fall_s = $&fall_time" >> jitter_edge.txt
echo "chain_delay_s = $&chain_delay" >> jitter_edge.txt

* TRIGGER LEVEL THAT HOLDS GSW AT THE THRESHOLD
* Bisection over the source's DC level, because the chain's gain near its trip point is too high for a
* DC sweep to land on the threshold. Each op makes a new plot, so the bounds are carried in variables,
* and these keep six digits, so the coarse level sits on vtrig and the last microvolts on vtrig_tail.
set threshold_text = "$&threshold"
save all

* The supply's 0.2 ohm bond is shorted for the operating points. Its drop moves every stage's trip point
* with the switch's state, which is positive feedback at DC and leaves no operating point near the threshold.
alter rbond_vdd = 1u
set low_text = 0
set high_text = "$&gsw_top"
repeat 24
  let middle = ($low_text + $high_text) / 2
  set middle_text = "$&middle"
  alter vtrig dc = $middle_text
  op
  let gsw_level = v(xdut.GSW)
  if gsw_level gt $threshold_text
    set low_text = "$middle_text"
  else
    set high_text = "$middle_text"
  end
  destroy
end
set coarse_text = "$low_text"
alter vtrig dc = $coarse_text
set low_text = 0
set high_text = 2e-5
repeat 30
  let middle = ($low_text + $high_text) / 2
  set middle_text = "$&middle"
  alter vtrig_tail dc = $middle_text
  op
  let gsw_level = v(xdut.GSW)
  if gsw_level gt $threshold_text
    set low_text = "$middle_text"
  else
    set high_text = "$middle_text"
  end
  destroy
end
set fine_text = "$low_text"
alter vtrig_tail dc = $fine_text
op
let gsw_level = v(xdut.GSW)
echo "trig_level_v = $coarse_text" >> jitter_edge.txt
echo "trig_offset_v = $fine_text" >> jitter_edge.txt
echo "gsw_level_v = $&gsw_level" >> jitter_edge.txt

* SMALL-SIGNAL GAIN AND NOISE AT GSW
alter @vtrig[acmag] = 1
ac dec 20 1e3 1e11
let gain = abs(v(xdut.GSW))
noise v(xdut.GSW) vtrig dec 20 1e3 1e11
setplot noise1
let density = onoise_spectrum
let gain = ac1.gain
set wr_singlescale
set wr_vecnames
wrdata jitter_noise.txt density gain
.endc
.end

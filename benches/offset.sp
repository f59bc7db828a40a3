comparator offset, decision time and preamplifier from the detector's hold capacitors
.include $ROOT/benches/conditions.inc

* DETECTOR FOR THE HOLD LEVEL
* The holds are driven at the detector's reset level, which lies within 3 mV of VREP at the strobe in the
* system bench. The replica's own level with WIN held open is 13 to 19 mV higher, because a gated hold
* settles below its follower's DC level.
Xbias IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ the DAC's diode unit
Cbias IREF VSS 2p
Vwindow WIN 0 {vdd}
Vreset DET_RST 0 0
Xdetector OUT VCM VTGT WIN DET_RST IREF level_det level_rep VDD VSS cupit_detector

* HOLD CAPACITORS AND THEIR SOURCES
* Each input gets a precondition level first and then its test level, both set from .control.
Vlevel level 0 0.8
Vstep_det source_det level pwl(0 0 4n 0 4.1n 0 20n 0)
Vstep_rep source_rep level pwl(0 0 4n 0 4.1n 0 20n 0)
Vsample sample 0 pwl(0 1 7n 1 7.05n 0)
Ssample_det source_det hold_det sample 0 sampler
Ssample_rep source_rep hold_rep sample 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e12
Xhold_det hold_det VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xhold_rep hold_rep VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* STROBE
* A first strobe presets the latch, the second one decides.
Vstrobe strobe_source 0 pwl(0 0 1.45n 0 1.55n {vdd} 3.45n {vdd} 3.55n 0 7.95n 0 8.05n {vdd} 13n {vdd} 13.1n 0)
Xstrobe strobe_source VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOAD
Xcomparator hold_det hold_rep STROBE IREF CMP VDD VSS cupit_comparator
Xload CMP VSS VSS VDD VDD load_out sky130_fd_sc_hd__buf_1
Cdecouple VDD VSS 100p

* START
* The StrongARM's outputs at VDD and the SR latch with CMP low, so the operating point converges
* without ngspice's transient fallback. The first strobe then presets the latch before anything is read.
.nodeset v(xcomparator.out_det)={vdd} v(xcomparator.out_rep)={vdd} v(xcomparator.node_det)={vdd}
+ v(xcomparator.node_rep)={vdd} v(xcomparator.set)=0 v(xcomparator.clear)=0
+ v(xcomparator.state)=0 v(xcomparator.state_b)={vdd} v(CMP)=0

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdetector.xwell_det:diodeint[rs] = 900
altermod @xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdetector.xwell_rst:diodeint[rs] = 900
save CMP STROBE hold_det hold_rep VSS xdetector.level_reset vdd_ext xcomparator.pre_out_p xcomparator.pre_out_n
save @m.xcomparator.xpre_tail.msky130_fd_pr__nfet_01v8[id]

* hold level at this corner
op
let level = v(xdetector.level_reset)
let supply = v(vdd_ext)
setplot const
let level_hold = op1.level
let half = op1.supply / 2
let top = op1.supply
echo "hold_level_v = $&level_hold"
alter vlevel dc = $&level_hold
destroy all

* PREAMPLIFIER
* A 10 mV step of the held difference, centred on zero, with the holds driven and the strobe low
* throughout. The gain is read 10 ns after the step, and the settling time is the last time that
* the output lies more than 0.05 mV times the gain from that.
alter @vstep_det[pwl] = [ 0 -2.5m 6n -2.5m 6.1n 2.5m 20n 2.5m ]
alter @vstep_rep[pwl] = [ 0 2.5m 6n 2.5m 6.1n -2.5m 20n -2.5m ]
alter @vsample[pwl] = [ 0 1 20n 1 ]
alter @vstrobe[pwl] = [ 0 0 20n 0 ]
tran 10p 16.1n 0 10p
let output = v(xcomparator.pre_out_p) - v(xcomparator.pre_out_n)
meas tran before find output at=6n
meas tran after find output at=16.05n
meas tran tail find @m.xcomparator.xpre_tail.msky130_fd_pr__nfet_01v8[id] at=16.05n
let gain = (after - before) / 0.01
let band = abs(gain) * 5e-5
let outside = (abs(output - after) gt band) * time
let settle_ns = 1e9 * (vecmax(outside) - 6.05e-9)
let preamp_ua = 1e6 * tail
echo "preamp_gain = $&gain"
echo "preamp_settle_ns = $&settle_ns"
echo "preamp_ua = $&preamp_ua"
destroy all
alter @vsample[pwl] = [ 0 1 7n 1 7.05n 0 ]
alter @vstrobe[pwl] = [ 0 0 1.45n 0 1.55n $&top 3.45n $&top 3.55n 0 7.95n 0 8.05n $&top 13n $&top 13.1n 0 ]

* BISECTION
* v(hold_det) - v(hold_rep) in volts, CMP high above the offset
let low = -0.02
let high = 0.02
let preset = 0.02
let trial = low
let failed = 0
let step = 0
while step lt 14
  if step eq 0
    let trial = low
  end
  if step eq 1
    let trial = high
  end
  if step gt 1
    let trial = (low + high) / 2
  end
  let up = trial / 2
  let down = -trial / 2
  alter @vstep_det[pwl] = [ 0 0 4n 0 4.1n $&up 20n $&up ]
  alter @vstep_rep[pwl] = [ 0 0 4n 0 4.1n $&down 20n $&down ]
  tran 10p 12.9n 0 20p
  meas tran decided find v(CMP) at=12.8n
  let result = decided gt half
  if step eq 0
    if result
      let failed = 1
    end
  end
  if step eq 1
    if result eq 0
      let failed = 1
    end
  end
  if step gt 1
    if result
      let high = trial
    else
      let low = trial
    end
  end
  destroy all
  let step = step + 1
end
let offset = 1000 * (low + high) / 2
if failed
  let offset = 1000
end
echo "offset_mv = $&offset"

* DECISION TIME AND KICK
* 2 mV beyond the offset, each polarity from the opposite preset. The kick is the largest move of
* either hold against VSS, and of their difference, over the strobe.
let slowest = 0
let kick = 0
let kick_difference = 0
let polarity = 1
while polarity gt -2
  let trial = (low + high) / 2 + polarity * 0.002
  let up = trial / 2
  let down = -trial / 2
  let preset_up = -polarity * preset / 2
  let preset_down = polarity * preset / 2
  alter @vstep_det[pwl] = [ 0 $&preset_up 4n $&preset_up 4.1n $&up 20n $&up ]
  alter @vstep_rep[pwl] = [ 0 $&preset_down 4n $&preset_down 4.1n $&down 20n $&down ]
  tran 10p 16n 0 10p
  meas tran start when v(STROBE)=$&half rise=2
  meas tran early find v(CMP) at=7.9n
  meas tran held find v(CMP) at=15.9n
  if polarity gt 0
    meas tran done when v(CMP)=$&half rise=1 from=8n
    let good = (early lt half) and (held gt half)
  else
    meas tran done when v(CMP)=$&half fall=1 from=8n
    let good = (early gt half) and (held lt half)
  end
  let delay = 1e9 * (done - start)
  if good eq 0
    let delay = 1000
  end
  if delay lt 0
    let delay = 1000
  end
  if delay gt slowest
    let slowest = delay
  end
  let held_det = v(hold_det) - v(VSS)
  let held_rep = v(hold_rep) - v(VSS)
  meas tran det_before find held_det at=7.9n
  meas tran rep_before find held_rep at=7.9n
  meas tran det_high max held_det from=7.9n to=13n
  meas tran det_low min held_det from=7.9n to=13n
  meas tran rep_high max held_rep from=7.9n to=13n
  meas tran rep_low min held_rep from=7.9n to=13n
  let difference = v(hold_det) - v(hold_rep)
  meas tran difference_high max difference from=7.9n to=13n
  meas tran difference_low min difference from=7.9n to=13n
  let moves = vector(4)
  let moves[0] = det_high - det_before
  let moves[1] = det_before - det_low
  let moves[2] = rep_high - rep_before
  let moves[3] = rep_before - rep_low
  if vecmax(moves) gt kick
    let kick = vecmax(moves)
  end
  let moves[0] = difference_high - (det_before - rep_before)
  let moves[1] = (det_before - rep_before) - difference_low
  let moves[2] = 0
  let moves[3] = 0
  if vecmax(moves) gt kick_difference
    let kick_difference = vecmax(moves)
  end
  destroy all
  let polarity = polarity - 2
end
let kick_mv = 1000 * kick
let kick_difference_mv = 1000 * kick_difference
echo "decision_ns = $&slowest"
echo "kick_mv = $&kick_mv"
echo "kick_difference_mv = $&kick_difference_mv"
.endc
.end

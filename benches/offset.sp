comparator offset, decision time and load with the offset stored from R0 to F0, on the detector's hold capacitors
.include $ROOT/benches/conditions.inc

* DETECTOR FOR THE HOLD LEVEL
* The holds are driven at the detector's reset level, where the offset is stored. At the strobe the light
* holds sit 18 to 31 mV under it in the detector bench, which level_shift can set.
Xbias IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ the DAC's diode unit
Cbias IREF VSS 2p
Vwindow WIN 0 {vdd}
Vreset DET_RST 0 0
Xdetector OUT VCM VTGT WIN DET_RST IREF level_det level_rep VDD VSS cupit_detector

* BIT TIMING
* R0 falls on the trigger's first rising edge. F0 follows tfall later, F4 four periods after F0, and the
* next R0 a whole bit (five periods) after R0. The test difference reaches the holds at R1, where the
* first window would charge them, because the latch's inputs are released about 0.7 ns after F0.
.param tfall={thigh + tedge}
.csparam tfall={thigh + tedge}
.param r0=5n f0={r0 + tfall} r1={r0 + tperiod} r4={r0 + 4*tperiod} f4={r4 + tfall} following={r0 + 5*tperiod}
.csparam r0={r0}
.csparam f0={f0}
.csparam r1={r1}
.csparam r4={r4}
.csparam f4={f4}
.csparam following={following}

* The holds' common level at the decision against the reset level that the storage sees, zero unless set
.param level_shift=0
.csparam level_shift={level_shift}

* HOLD CAPACITORS AND THEIR SOURCES
* Each hold gets a preset level, the reset level from R0 to F0 and then its test level, all set from
* .control. The holds float from the end of the fourth window, as in the circuit.
Vlevel level 0 0.8
Vstep_det source_det level pwl(0 0 1n 0)
Vstep_rep source_rep level pwl(0 0 1n 0)
Vsample sample 0 pwl(0 1 1n 1)
Ssample_det source_det hold_det sample 0 sampler
Ssample_rep source_rep hold_rep sample 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e12
Xhold_det hold_det VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ the detector's hold
Xhold_rep hold_rep VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* The comparator's pins draw through these, so its load on each hold is read apart from the MIM
Vsense_det hold_det pin_det 0
Vsense_rep hold_rep pin_rep 0

* STROBE AND OFFSET STORAGE
* Both come through kit buffers, as STROBE and RSTB do in the circuit.
Vstrobe strobe_source 0 pwl(0 0 1n 0)
Xstrobe strobe_source VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
Vazero azero_source 0 pwl(0 {vdd} 1n {vdd})
Xazero azero_source VSS VSS VDD VDD AZERO sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOAD
Xcomparator pin_det pin_rep STROBE AZERO IREF CMP vdd_comparator VSS cupit_comparator
Vsense_supply VDD vdd_comparator 0
Xload CMP VSS VSS VDD VDD load_out sky130_fd_sc_hd__buf_1
Cdecouple VDD VSS 100p

* START
* AZERO is high at the operating point, so the latch inputs have a DC path. The StrongARM's outputs
* sit at VDD and the SR latch with CMP low, so the operating point converges without ngspice's
* transient fallback.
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
save CMP STROBE AZERO hold_det hold_rep VSS xdetector.level_reset vdd_ext
save xcomparator.first_det xcomparator.first_rep xcomparator.latch_det xcomparator.latch_rep
save xcomparator.second_in_det xcomparator.second_in_rep
save vsense_det#branch vsense_rep#branch vsense_supply#branch

* HOLD LEVEL AT THIS CORNER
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

* FIRST STAGE ALONE
* Its own input offset from three operating points, the hold difference that balances its outputs.
* No storage acts at DC, so this is the pair's offset as the storage finds it.
let stage_trial = vector(3)
let stage_output = vector(3)
let stage_trial[0] = -0.005
let stage_trial[1] = 0.005
let index = 0
while index lt 3
  let up = stage_trial[index] / 2
  let down = -stage_trial[index] / 2
  alter @vstep_det[pwl] = [ 0 $&up 1n $&up ]
  alter @vstep_rep[pwl] = [ 0 $&down 1n $&down ]
  op
  let stage_output[index] = v(xcomparator.first_rep) - v(xcomparator.first_det)
  destroy all
  if index eq 1
    let stage_gain = (stage_output[1] - stage_output[0]) / 0.01
    let stage_trial[2] = stage_trial[0] - stage_output[0] / stage_gain
  end
  let index = index + 1
end
let pair_offset = 1000 * (stage_trial[2] - stage_output[2] / stage_gain)
echo "first_gain = $&stage_gain"
echo "pair_offset_mv = $&pair_offset"

* LOAD, GAIN AND SETTLING
* Storage at the operating point, then each hold alone steps 10 mV in 50 ps, and the charge into its
* pin over a window-like 0.5 ns, over the step, is its load. Both holds then carry the same level, and
* a 2 mV step of their difference gives the gain to the latch inputs, read 8 ns later. The settling time
* is the last time that the first stage or the latch inputs lie more than 0.5 % of their step from the end.
alter @vazero[pwl] = [ 0 $&top 1n $&top 1.1n 0 20n 0 ]
alter @vstep_det[pwl] = [ 0 0 2n 0 2.05n 0.01 6n 0.01 6.05n 0.011 20n 0.011 ]
alter @vstep_rep[pwl] = [ 0 0 4n 0 4.05n 0.01 6n 0.01 6.05n 0.009 20n 0.009 ]
tran 10p 14.05n 0 50p
meas tran charge_det integ vsense_det#branch from=2n to=2.5n
meas tran charge_rep integ vsense_rep#branch from=4n to=4.5n
let load_det = 1e15 * charge_det / 0.01
let load_rep = 1e15 * charge_rep / 0.01
echo "load_det_ff = $&load_det"
echo "load_rep_ff = $&load_rep"
let first = v(xcomparator.first_rep) - v(xcomparator.first_det)
let latch = v(xcomparator.latch_det) - v(xcomparator.latch_rep)
meas tran first_before find first at=6n
meas tran first_after find first at=14n
meas tran latch_before find latch at=6n
meas tran latch_after find latch at=14n
meas tran supply_current avg vsense_supply#branch from=12n to=14n
let first_gain_step = (first_after - first_before) / 0.002
let total_gain = (latch_after - latch_before) / 0.002
let first_outside = (abs(first - first_after) gt abs(first_after - first_before) * 0.005) * time
let latch_outside = (abs(latch - latch_after) gt abs(latch_after - latch_before) * 0.005) * time
let first_settle = 1e9 * (vecmax(first_outside) - 6e-9)
let latch_settle = 1e9 * (vecmax(latch_outside) - 6e-9)
let supply_ua = 1e6 * supply_current
echo "total_gain = $&total_gain"
echo "first_settle_ns = $&first_settle"
echo "latch_settle_ns = $&latch_settle"
echo "supply_ua = $&supply_ua"
destroy all
alter @vsample[pwl] = [ 0 1 1n 1 ]

* ONE BIT
* Before R0 a first strobe presets the latch from a 10 mV difference. In the bisection it is always
* positive, because a preset against each trial pinned the result to zero whenever the previous
* decision's memory exceeded the offset. The holds are tied
* to their level from R0 to F0 while AZERO is high, take the test difference at R1 and float from
* the end of the fourth window. STROBE rises at F4 and the decision is read before the next R0.
let float_start = r4 + 0.6e-9
let float_end = float_start + 0.05e-9
let trial_start = r1
let trial_end = trial_start + 0.1e-9
let azero_fall = f0 + 0.1e-9
let reset_start = r0 + 0.1e-9
let strobe_rise = f4 + 0.1e-9
let read_time = following - 0.2e-9
let stop = following
alter @vazero[pwl] = [ 0 $&top 1n $&top 1.1n 0 $&r0 0 $&reset_start $&top $&f0 $&top $&azero_fall 0 ]
alter @vsample[pwl] = [ 0 1 $&float_start 1 $&float_end 0 ]
alter @vstrobe[pwl] = [ 0 0 2n 0 2.1n $&top 4n $&top 4.1n 0 $&f4 0 $&strobe_rise $&top ]

* BISECTION
* v(hold_det) - v(hold_rep) in volts, CMP high above the offset. The storage leaves a fraction of a
* millivolt, so the range is 2 mV each side, and a wrong decision at either end voids the run.
let range = 0.002
let low = -range
let high = range
let preset = 0.01
let failed = 0
let step = 0
while step lt 10
  if step eq 0
    let trial = low
  end
  if step eq 1
    let trial = high
  end
  if step gt 1
    let trial = (low + high) / 2
  end
  let up = trial / 2 + level_shift
  let down = -trial / 2 + level_shift
  let preset_up = preset / 2
  let preset_down = -preset_up
  alter @vstep_det[pwl] = [ 0 0 1.2n 0 1.3n $&preset_up $&r0 $&preset_up $&reset_start 0 $&trial_start 0 $&trial_end $&up ]
  alter @vstep_rep[pwl] = [ 0 0 1.2n 0 1.3n $&preset_down $&r0 $&preset_down $&reset_start 0 $&trial_start 0 $&trial_end $&down ]
  tran 20p $&stop 0 1n
  meas tran decided find v(CMP) at=$&read_time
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

* DECISION TIME, KICK AND DRIFT
* 2 mV beyond the offset, each polarity from the opposite preset. The kick is the largest move of
* either hold against VSS, and of their difference, from just before F4 to the read. The drift is
* the largest move of a stored input, or of the difference of a stored pair, from 5 ns after R1 to
* just before F4, and ff_hot leaks most.
let slowest = 0
let drift = 0
let drift_difference = 0
let drift_start = r1 + 5e-9
let kick = 0
let kick_difference = 0
let before = f4 - 0.05e-9
let polarity = 1
while polarity gt -2
  let trial = (low + high) / 2 + polarity * 0.002
  let up = trial / 2 + level_shift
  let down = -trial / 2 + level_shift
  let preset_up = -polarity * preset / 2
  let preset_down = polarity * preset / 2
  alter @vstep_det[pwl] = [ 0 0 1.2n 0 1.3n $&preset_up $&r0 $&preset_up $&reset_start 0 $&trial_start 0 $&trial_end $&up ]
  alter @vstep_rep[pwl] = [ 0 0 1.2n 0 1.3n $&preset_down $&r0 $&preset_down $&reset_start 0 $&trial_start 0 $&trial_end $&down ]
  tran 10p $&stop 0 0.2n
  meas tran start when v(STROBE)=$&half rise=2
  meas tran early find v(CMP) at=$&before
  meas tran held find v(CMP) at=$&read_time
  if polarity gt 0
    meas tran done when v(CMP)=$&half rise=1 from=$&before
    let good = (early lt half) and (held gt half)
  else
    meas tran done when v(CMP)=$&half fall=1 from=$&before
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
  meas tran det_before find held_det at=$&before
  meas tran rep_before find held_rep at=$&before
  meas tran det_high max held_det from=$&before to=$&read_time
  meas tran det_low min held_det from=$&before to=$&read_time
  meas tran rep_high max held_rep from=$&before to=$&read_time
  meas tran rep_low min held_rep from=$&before to=$&read_time
  let difference = v(hold_det) - v(hold_rep)
  meas tran difference_high max difference from=$&before to=$&read_time
  meas tran difference_low min difference from=$&before to=$&read_time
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
  meas tran second_det_early find v(xcomparator.second_in_det) at=$&drift_start
  meas tran second_det_late find v(xcomparator.second_in_det) at=$&before
  meas tran second_rep_early find v(xcomparator.second_in_rep) at=$&drift_start
  meas tran second_rep_late find v(xcomparator.second_in_rep) at=$&before
  meas tran latch_det_early find v(xcomparator.latch_det) at=$&drift_start
  meas tran latch_det_late find v(xcomparator.latch_det) at=$&before
  meas tran latch_rep_early find v(xcomparator.latch_rep) at=$&drift_start
  meas tran latch_rep_late find v(xcomparator.latch_rep) at=$&before
  let moves[0] = abs(second_det_late - second_det_early)
  let moves[1] = abs(second_rep_late - second_rep_early)
  let moves[2] = abs(latch_det_late - latch_det_early)
  let moves[3] = abs(latch_rep_late - latch_rep_early)
  if vecmax(moves) gt drift
    let drift = vecmax(moves)
  end
  let moves[0] = abs((second_det_late - second_rep_late) - (second_det_early - second_rep_early))
  let moves[1] = abs((latch_det_late - latch_rep_late) - (latch_det_early - latch_rep_early))
  let moves[2] = 0
  let moves[3] = 0
  if vecmax(moves) gt drift_difference
    let drift_difference = vecmax(moves)
  end
  destroy all
  let polarity = polarity - 2
end
let kick_mv = 1000 * kick
let kick_difference_mv = 1000 * kick_difference
echo "decision_ns = $&slowest"
echo "kick_mv = $&kick_mv"
echo "kick_difference_mv = $&kick_difference_mv"
let drift_mv = 1000 * drift
echo "storage_drift_mv = $&drift_mv"
let drift_difference_mv = 1000 * drift_difference
echo "storage_drift_difference_mv = $&drift_difference_mv"
.endc
.end

CUPIT detector trip point, gain and settling in the logic's own sequence
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* TWO BITS FROM THE OPERATING POINT
* Each bit is the logic's own sequence: reset from R0 to F0, code applied at F0, four impulses,
* held levels read 1 ns before F4, strobe from F4 to the next R0. The first bit holds code 16 and the
* second steps to code 24 at its F0. The first bit starts at the first trigger edge. With the light holds
* two settling impulses ahead of it moved no figure by more than 0.05 mV at tt and ss_hot, so they were
* dropped. The fine grid stays on every edge, because the grid on the fourth windows alone moved the trip
* point by 0.5 mV at tt.
* Falling edges come tfall after each rising edge, so the bench follows the trigger's high time.
.param tfall={thigh + tedge}
.csparam tfall={thigh + tedge}
Vrst DET_RST 0 pwl(0 {vdd} {5n + tfall} {vdd} {5.1n + tfall} 0 105n 0 105.1n {vdd} {105n + tfall} {vdd} {105.1n + tfall} 0)
Vb4 B4 0 {vdd}
Vb3 B3 0 pwl(0 0 {105n + tfall} 0 {105.1n + tfall} {vdd})
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
* The comparator strobes at F4 of each bit, as in the logic's sequence.
Vstrobe STROBE 0 pwl(0 0 {85n + tfall} 0 {85.1n + tfall} {vdd} 105n {vdd} 105.1n 0)
Cclk CLK 0 5f
Ccmp CMP 0 5f

.save v(OUT) v(vdd_ext) v(xdut.VDET) v(xdut.VREP) v(xdut.WIN) v(xdut.xdetector.level_reset)
.save @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[vth]

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode carries rs = 9e-10 ohm um2, about 4e-12 ohm at these areas, and its internal node
* then leaves microamps of rounding error, so the transient stalls. rs goes back to the kit's own 900.
altermod @xdut.xdetector.xwell_det:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rst:diodeint[rs] = 900
let stop = 186e-9 + tfall
tran 100p $&stop

* HELD LEVELS AND PEAKS
* A failed measure voids the run, because every one of them is used below.
meas tran peak_low max v(OUT) from=85n to=87n
meas tran peak_high max v(OUT) from=185n to=187n
let read_low = 84e-9 + tfall
let read_high = 184e-9 + tfall
meas tran det_low find v(xdut.VDET) at=$&read_low
meas tran rep_low find v(xdut.VREP) at=$&read_low
meas tran det_high find v(xdut.VDET) at=$&read_high
meas tran rep_high find v(xdut.VREP) at=$&read_high
meas tran det_low_before find v(xdut.VDET) at=84n
meas tran rep_low_before find v(xdut.VREP) at=84n
meas tran det_high_before find v(xdut.VDET) at=184n
meas tran rep_high_before find v(xdut.VREP) at=184n

* TRIP POINT AND GAIN
* The held difference is linear in the peak between the two codes, so the trip point is
* interpolated. Neither code has to give 150 mV. Codes 16 and 24 lie eight LSBs apart.
let diff_low = det_low - rep_low
let diff_high = det_high - rep_high
let gain = (diff_high - diff_low) / (peak_high - peak_low)
let trip = 1e3 * (peak_low - diff_low / gain)
let lsb = 1e3 * (peak_high - peak_low) / 8
let centre = trip - lsb / 2
echo "trip_mv = $&trip"
echo "centre_mv = $&centre"
echo "lsb_mv = $&lsb"
echo "detector_gain = $&gain"
let peak_low_mv = 1e3 * peak_low
let peak_high_mv = 1e3 * peak_high
echo "peak_low_mv = $&peak_low_mv"
echo "peak_high_mv = $&peak_high_mv"

* HOLD SETTLING
* Each hold's change over the fourth window of a bit, the larger of the four
let settle = abs(det_low - det_low_before)
let change = abs(rep_low - rep_low_before)
if change gt settle
  let settle = change
end
let change = abs(det_high - det_high_before)
if change gt settle
  let settle = change
end
let change = abs(rep_high - rep_high_before)
if change gt settle
  let settle = change
end
let settle_mv = 1e3 * settle
echo "hold_settle_mv = $&settle_mv"

* DIFFERENCE SETTLING
let diff_settle = abs(diff_low - (det_low_before - rep_low_before))
let change = abs(diff_high - (det_high_before - rep_high_before))
if change gt diff_settle
  let diff_settle = change
end
let diff_settle_mv = 1e3 * diff_settle
echo "diff_settle_mv = $&diff_settle_mv"

* WINDOW OVERDRIVE
* Top of WIN in the fourth window, less the held level and the switch's threshold. The threshold is
* read with the switch open and the hold settled, so it carries the body effect of a source near the held level.
meas tran win_top max v(xdut.WIN) from=185n to=187n
meas tran vth_det find @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&read_high
meas tran vth_rep find @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&read_high
let drive_det = win_top - det_high - vth_det
let drive_rep = win_top - rep_high - vth_rep
let overdrive = drive_det
if drive_rep lt overdrive
  let overdrive = drive_rep
end
echo "window_overdrive_v = $&overdrive"

* WINDOW WIDTH
* WIN above VDD/2 in the last fourth window
meas tran vdd_level find v(vdd_ext) at=1n
let half = vdd_level / 2
meas tran win_open when v(xdut.WIN)=$&half rise=1 td=184n
meas tran win_close when v(xdut.WIN)=$&half fall=1 td=184n
let width_ps = 1e12 * (win_close - win_open)
echo "window_width_ps = $&width_ps"

* CLOSE AGAINST THE TOP
* WIN's close less the time of OUT's top in the same window. The top is the vertex of a parabola through
* the largest sample and points 5 ps either side, so it is not tied to the breakpoint grid.
meas tran top_time max_at v(OUT) from=185n to=187n
let before_top = top_time - 5e-12
let after_top = top_time + 5e-12
meas tran out_before find v(OUT) at=$&before_top
meas tran out_after find v(OUT) at=$&after_top
let curvature = out_before - 2 * peak_high + out_after
let top_vertex = top_time + 2.5e-12 * (out_before - out_after) / curvature
let close_after_top_ps = 1e12 * (win_close - top_vertex)
echo "close_after_top_ps = $&close_after_top_ps"
let held_mv = 1e3 * det_high
echo "held_mv = $&held_mv"

* RESET LEVEL AGAINST THE HELD REPLICA
meas tran level_high find v(xdut.xdetector.level_reset) at=$&read_high
let reset_over_held_mv = 1e3 * (level_high - rep_high)
echo "reset_over_held_mv = $&reset_over_held_mv"
.endc
.end

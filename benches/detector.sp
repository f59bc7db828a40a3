CUPIT detector trip point, gain and settling in the logic's own sequence
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* TWO BITS AFTER A SETTLING PERIOD
* Each bit is the logic's own sequence: reset from R0 to F0, code applied at F0, four impulses,
* held levels read 1 ns before F4, strobe from F4 to the next R0. Two impulses at code 16 first settle the
* DAC after the operating point and end with a strobe. The first bit holds code 16 and the second steps
* to code 24 at its F0. Neither the fine grid nor the preamble can be cut: the grid on the fourth windows
* alone moved the trip point by 0.5 mV at tt, and one settling impulse moved it by 0.2 mV at ss_hot.
Vrst DET_RST 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0)
Vb4 B4 0 {vdd}
Vb3 B3 0 pwl(0 0 155n 0 155.1n {vdd})
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
Vstrobe STROBE 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0)
Cclk CLK 0 5f
Ccmp CMP 0 5f

.save v(OUT) v(vdd_ext) v(xdut.VDET) v(xdut.VREP) v(xdut.WIN) v(xdut.WINB)
.save @m.xdut.xdetector.xwindown_det.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xdetector.xwindown_rep.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xdetector.xwindowp_det.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xdut.xdetector.xwindowp_rep.msky130_fd_pr__pfet_01v8_lvt[vth]

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode carries rs = 9e-10 ohm um2, about 4e-12 ohm at these areas, and its internal node
* then leaves microamps of rounding error, so the transient stalls. rs goes back to the kit's own 900.
altermod @xdut.xdetector.xwell_det:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rst:diodeint[rs] = 900
tran 100p 236n

* HELD LEVELS AND PEAKS
* A failed measure voids the run, because every one of them is used below.
meas tran peak_low max v(OUT) from=125n to=127n
meas tran peak_high max v(OUT) from=225n to=227n
meas tran det_low find v(xdut.VDET) at=134n
meas tran rep_low find v(xdut.VREP) at=134n
meas tran det_high find v(xdut.VDET) at=234n
meas tran rep_high find v(xdut.VREP) at=234n
meas tran det_low_before find v(xdut.VDET) at=124n
meas tran rep_low_before find v(xdut.VREP) at=124n
meas tran det_high_before find v(xdut.VDET) at=224n
meas tran rep_high_before find v(xdut.VREP) at=224n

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
* Each side of the switch: WIN's top less the held level and the NMOS threshold, and the held level
* less WINB's bottom and the PMOS threshold. The switch conducts through the stronger side, so the
* figure is the larger of the two, at the weaker hold. Thresholds are read with the switch open and the
* hold settled, so they carry the body effect at the held level.
meas tran win_top max v(xdut.WIN) from=225n to=227n
meas tran winb_bottom min v(xdut.WINB) from=225n to=227n
meas tran vthn_det find @m.xdut.xdetector.xwindown_det.msky130_fd_pr__nfet_01v8_lvt[vth] at=234n
meas tran vthn_rep find @m.xdut.xdetector.xwindown_rep.msky130_fd_pr__nfet_01v8_lvt[vth] at=234n
meas tran vthp_det find @m.xdut.xdetector.xwindowp_det.msky130_fd_pr__pfet_01v8_lvt[vth] at=234n
meas tran vthp_rep find @m.xdut.xdetector.xwindowp_rep.msky130_fd_pr__pfet_01v8_lvt[vth] at=234n
let drive_n_det = win_top - det_high - vthn_det
let drive_n_rep = win_top - rep_high - vthn_rep
let drive_p_det = det_high - winb_bottom - abs(vthp_det)
let drive_p_rep = rep_high - winb_bottom - abs(vthp_rep)
let drive_det = drive_n_det
if drive_p_det gt drive_det
  let drive_det = drive_p_det
end
let drive_rep = drive_n_rep
if drive_p_rep gt drive_rep
  let drive_rep = drive_p_rep
end
let overdrive = drive_det
if drive_rep lt overdrive
  let overdrive = drive_rep
end
let overdrive_n = drive_n_det
if drive_n_rep lt overdrive_n
  let overdrive_n = drive_n_rep
end
let overdrive_p = drive_p_det
if drive_p_rep lt overdrive_p
  let overdrive_p = drive_p_rep
end
echo "window_overdrive_v = $&overdrive"
echo "window_overdrive_n_v = $&overdrive_n"
echo "window_overdrive_p_v = $&overdrive_p"

* WINDOW SKEW
* WIN against WINB at VDD/2, opening and closing, in both fourth windows
meas tran vdd_level find v(vdd_ext) at=1n
let half = vdd_level / 2
meas tran win_open_low when v(xdut.WIN)=$&half rise=1 td=124n
meas tran winb_open_low when v(xdut.WINB)=$&half fall=1 td=124n
meas tran win_close_low when v(xdut.WIN)=$&half fall=1 td=124n
meas tran winb_close_low when v(xdut.WINB)=$&half rise=1 td=124n
meas tran win_open_high when v(xdut.WIN)=$&half rise=1 td=224n
meas tran winb_open_high when v(xdut.WINB)=$&half fall=1 td=224n
meas tran win_close_high when v(xdut.WIN)=$&half fall=1 td=224n
meas tran winb_close_high when v(xdut.WINB)=$&half rise=1 td=224n
let skew = abs(winb_open_low - win_open_low)
let change = abs(winb_close_low - win_close_low)
if change gt skew
  let skew = change
end
let change = abs(winb_open_high - win_open_high)
if change gt skew
  let skew = change
end
let change = abs(winb_close_high - win_close_high)
if change gt skew
  let skew = change
end
let skew_ps = 1e12 * skew
let width_ps = 1e12 * (win_close_high - win_open_high)
echo "win_skew_ps = $&skew_ps"
echo "window_width_ps = $&width_ps"
.endc
.end

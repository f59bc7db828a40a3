CUPIT detector trip point, gain and settling in the logic's own sequence
.include $ROOT/benches/conditions.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* TWO BITS
* Each bit is the logic's own sequence: reset from R0 to F0, code applied at F0, four impulses,
* held levels read 1 ns before F4, strobe from F4 to the next R0. The first impulse falls inside the
* opening reset and settles the DAC after the operating point, and a strobe ahead of it drags the holds
* as a previous bit would. The first bit holds code 16 and the second steps to code 24 at its F0.
Vrst DET_RST 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0)
Vb4 B4 0 {vdd}
Vb3 B3 0 pwl(0 0 115n 0 115.1n {vdd})
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
Vstrobe STROBE 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0)
Cclk CLK 0 5f
Ccmp CMP 0 5f

* TIME GRID
* Breakpoints every 5 ps from 150 to 550 ps after the trigger edge, in the two fourth windows only
.subckt grid_window P delay=0
Vgrid P 0 pwl(0 0 5.15n 0 5.155n 1 5.16n 0 5.165n 1 5.17n 0 5.175n 1 5.18n 0 5.185n 1 5.19n 0 5.195n 1 5.2n 0
+ 5.205n 1 5.21n 0 5.215n 1 5.22n 0 5.225n 1 5.23n 0 5.235n 1 5.24n 0 5.245n 1 5.25n 0 5.255n 1 5.26n 0
+ 5.265n 1 5.27n 0 5.275n 1 5.28n 0 5.285n 1 5.29n 0 5.295n 1 5.3n 0 5.305n 1 5.31n 0 5.315n 1 5.32n 0
+ 5.325n 1 5.33n 0 5.335n 1 5.34n 0 5.345n 1 5.35n 0 5.355n 1 5.36n 0 5.365n 1 5.37n 0 5.375n 1 5.38n 0
+ 5.385n 1 5.39n 0 5.395n 1 5.4n 0 5.405n 1 5.41n 0 5.415n 1 5.42n 0 5.425n 1 5.43n 0 5.435n 1 5.44n 0
+ 5.445n 1 5.45n 0 5.455n 1 5.46n 0 5.465n 1 5.47n 0 5.475n 1 5.48n 0 5.485n 1 5.49n 0 5.495n 1 5.5n 0
+ 5.505n 1 5.51n 0 5.515n 1 5.52n 0 5.525n 1 5.53n 0 5.535n 1 5.54n 0 5.545n 1 5.55n 0) td={delay}
Rgrid P 0 1k
.ends
Xgrid_low grid_low grid_window delay=80n
Xgrid_high grid_high grid_window delay=180n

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
tran 100p 196n

* HELD LEVELS AND PEAKS
* A failed measure voids the run, because every one of them is used below.
meas tran peak_low max v(OUT) from=85n to=87n
meas tran peak_high max v(OUT) from=185n to=187n
meas tran det_low find v(xdut.VDET) at=94n
meas tran rep_low find v(xdut.VREP) at=94n
meas tran det_high find v(xdut.VDET) at=194n
meas tran rep_high find v(xdut.VREP) at=194n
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
* Each side of the switch: WIN's top less the held level and the NMOS threshold, and the held level
* less WINB's bottom and the PMOS threshold. The switch conducts through the stronger side, so the
* figure is the larger of the two, at the weaker hold. Thresholds are read with the switch open and the
* hold settled, so they carry the body effect at the held level.
meas tran win_top max v(xdut.WIN) from=185n to=187n
meas tran winb_bottom min v(xdut.WINB) from=185n to=187n
meas tran vthn_det find @m.xdut.xdetector.xwindown_det.msky130_fd_pr__nfet_01v8_lvt[vth] at=194n
meas tran vthn_rep find @m.xdut.xdetector.xwindown_rep.msky130_fd_pr__nfet_01v8_lvt[vth] at=194n
meas tran vthp_det find @m.xdut.xdetector.xwindowp_det.msky130_fd_pr__pfet_01v8_lvt[vth] at=194n
meas tran vthp_rep find @m.xdut.xdetector.xwindowp_rep.msky130_fd_pr__pfet_01v8_lvt[vth] at=194n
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
meas tran win_open_low when v(xdut.WIN)=$&half rise=1 td=84n
meas tran winb_open_low when v(xdut.WINB)=$&half fall=1 td=84n
meas tran win_close_low when v(xdut.WIN)=$&half fall=1 td=84n
meas tran winb_close_low when v(xdut.WINB)=$&half rise=1 td=84n
meas tran win_open_high when v(xdut.WIN)=$&half rise=1 td=184n
meas tran winb_open_high when v(xdut.WINB)=$&half fall=1 td=184n
meas tran win_close_high when v(xdut.WIN)=$&half fall=1 td=184n
meas tran winb_close_high when v(xdut.WINB)=$&half rise=1 td=184n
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

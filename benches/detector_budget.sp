CUPIT detector trip point against a 1 mV threshold shift of each device group
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* BITS
* As the detector bench: a settling bit at code 16, code 16 again, then code 24
Vrst DET_RST 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0)
Vb4 B4 0 {vdd}
Vb3 B3 0 pwl(0 0 215n 0 215.1n {vdd})
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
Vstrobe STROBE 0 0
Cclk CLK 0 5f
Ccmp CMP 0 5f

.save v(OUT) v(xdut.VDET) v(xdut.VREP)

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdut.xdetector.xwell_det:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rst:diodeint[rs] = 900

* GAIN
tran 100p 296n
meas tran peak_low max v(OUT) from=185n to=187n
meas tran peak_high max v(OUT) from=285n to=287n
meas tran det_low find v(xdut.VDET) at=194n
meas tran rep_low find v(xdut.VREP) at=194n
meas tran det_high find v(xdut.VDET) at=294n
meas tran rep_high find v(xdut.VREP) at=294n
let gain = ((det_high - rep_high) - (det_low - rep_low)) / (peak_high - peak_low)
let base_diff = det_low - rep_low
echo "detector_gain = $&gain"
setplot const
let gain_kept = tran1.gain
let base_kept = tran1.base_diff

* GROUPS
* Each group's thresholds rise by 1 mV (delvto), and the held difference of the second bit at
* code 16 gives the trip point's shift. Sinks of a group move together, so their shift stands for
* the mean of their units. The kit's own mismatch is in delvto alone.
* FOLLOW DET
let shifted = @m.xdut.xdetector.xfollow_det.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xfollow_det.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
tran 100p 196n
meas tran det_follow_det find v(xdut.VDET) at=194n
meas tran rep_follow_det find v(xdut.VREP) at=194n
let shift = -(det_follow_det - rep_follow_det - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_follow_det = $&shift"
let restored = @m.xdut.xdetector.xfollow_det.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xfollow_det.msky130_fd_pr__nfet_01v8[delvto] = $&restored

* FOLLOW REP
let shifted = @m.xdut.xdetector.xfollow_rep.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xfollow_rep.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
tran 100p 196n
meas tran det_follow_rep find v(xdut.VDET) at=194n
meas tran rep_follow_rep find v(xdut.VREP) at=194n
let shift = -(det_follow_rep - rep_follow_rep - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_follow_rep = $&shift"
let restored = @m.xdut.xdetector.xfollow_rep.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xfollow_rep.msky130_fd_pr__nfet_01v8[delvto] = $&restored

* SINK DET
let shifted = @m.xdut.xdetector.xsink_det0.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_det0.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_det1.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_det1.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_det2.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_det2.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_det3.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_det3.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_det4.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_det4.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_det5.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_det5.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
tran 100p 196n
meas tran det_sink_det find v(xdut.VDET) at=194n
meas tran rep_sink_det find v(xdut.VREP) at=194n
let shift = -(det_sink_det - rep_sink_det - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_sink_det = $&shift"
let restored = @m.xdut.xdetector.xsink_det0.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_det0.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_det1.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_det1.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_det2.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_det2.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_det3.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_det3.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_det4.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_det4.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_det5.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_det5.msky130_fd_pr__nfet_01v8[delvto] = $&restored

* SINK REP
let shifted = @m.xdut.xdetector.xsink_rep0.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep0.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_rep1.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep1.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_rep2.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep2.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_rep3.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep3.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_rep4.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep4.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_rep5.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep5.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_rep6.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep6.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = @m.xdut.xdetector.xsink_rep7.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xsink_rep7.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
tran 100p 196n
meas tran det_sink_rep find v(xdut.VDET) at=194n
meas tran rep_sink_rep find v(xdut.VREP) at=194n
let shift = -(det_sink_rep - rep_sink_rep - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_sink_rep = $&shift"
let restored = @m.xdut.xdetector.xsink_rep0.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep0.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_rep1.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep1.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_rep2.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep2.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_rep3.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep3.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_rep4.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep4.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_rep5.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep5.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_rep6.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep6.msky130_fd_pr__nfet_01v8[delvto] = $&restored
let restored = @m.xdut.xdetector.xsink_rep7.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xsink_rep7.msky130_fd_pr__nfet_01v8[delvto] = $&restored

* WINDOW DET
let shifted = @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[delvto] + 1m
alter @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
tran 100p 196n
meas tran det_window_det find v(xdut.VDET) at=194n
meas tran rep_window_det find v(xdut.VREP) at=194n
let shift = -(det_window_det - rep_window_det - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_window_det = $&shift"
let restored = @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[delvto] - 1m
alter @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&restored

* WINDOW REP
let shifted = @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[delvto] + 1m
alter @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
tran 100p 196n
meas tran det_window_rep find v(xdut.VDET) at=194n
meas tran rep_window_rep find v(xdut.VREP) at=194n
let shift = -(det_window_rep - rep_window_rep - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_window_rep = $&shift"
let restored = @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[delvto] - 1m
alter @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&restored

* RESET DET
let shifted = @m.xdut.xdetector.xreset_det.msky130_fd_pr__nfet_01v8_lvt[delvto] + 1m
alter @m.xdut.xdetector.xreset_det.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
tran 100p 196n
meas tran det_reset_det find v(xdut.VDET) at=194n
meas tran rep_reset_det find v(xdut.VREP) at=194n
let shift = -(det_reset_det - rep_reset_det - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_reset_det = $&shift"
let restored = @m.xdut.xdetector.xreset_det.msky130_fd_pr__nfet_01v8_lvt[delvto] - 1m
alter @m.xdut.xdetector.xreset_det.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&restored

* FOLLOW RST
let shifted = @m.xdut.xdetector.xfollow_rst.msky130_fd_pr__nfet_01v8[delvto] + 1m
alter @m.xdut.xdetector.xfollow_rst.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
tran 100p 196n
meas tran det_follow_rst find v(xdut.VDET) at=194n
meas tran rep_follow_rst find v(xdut.VREP) at=194n
let shift = -(det_follow_rst - rep_follow_rst - const.base_kept) / const.gain_kept * 1e3
echo "trip_shift_per_mv_follow_rst = $&shift"
let restored = @m.xdut.xdetector.xfollow_rst.msky130_fd_pr__nfet_01v8[delvto] - 1m
alter @m.xdut.xdetector.xfollow_rst.msky130_fd_pr__nfet_01v8[delvto] = $&restored
.endc
.end

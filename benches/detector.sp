CUPIT detector trip point, gain and settling in the logic's own sequence
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* TWO BITS AFTER A SETTLING PERIOD
* Each bit is the logic's own sequence: reset from R0 to F0, code applied at F0, four impulses,
* held levels read 1 ns before F4, strobe from F4 to the next R0. Two impulses at code 16 first settle the
* DAC after the operating point (the three-bit sequence with a whole first bit gave the same figures within
* 0.05 mV), and end with a strobe. The first bit holds code 16 and the second steps to code 24 at its F0.
Vrst DET_RST 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0)
Vb4 B4 0 {vdd}
Vb3 B3 0 pwl(0 0 155n 0 155.1n {vdd})
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
* The comparator strobes at F4 of each bit, as in the logic's sequence. Its input pair pulls both holds
* down when it strobes, and the bench must see how the holds recover from that at the next reset.
Vstrobe STROBE 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0)
Cclk CLK 0 5f
Ccmp CMP 0 5f

.save v(OUT) v(xdut.VDET) v(xdut.VREP) v(xdut.WIN)
.save @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[vth]

.control
set num_threads=1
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
* interpolated. Neither code has to give 150 mV.
let diff_low = det_low - rep_low
let diff_high = det_high - rep_high
let gain = (diff_high - diff_low) / (peak_high - peak_low)
let trip = 1e3 * (peak_low - diff_low / gain)
echo "trip_mv = $&trip"
echo "detector_gain = $&gain"
let peak_low_mv = 1e3 * peak_low
let peak_high_mv = 1e3 * peak_high
echo "peak_low_mv = $&peak_low_mv"
echo "peak_high_mv = $&peak_high_mv"

* SETTLING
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

* WINDOW OVERDRIVE
* Top of WIN in the fourth window, less the held level and the switch's threshold. The threshold is
* read with the switch open and the hold settled, so it carries the body effect of a source near the held level.
meas tran win_top max v(xdut.WIN) from=225n to=227n
meas tran vth_det find @m.xdut.xdetector.xwindow_det.msky130_fd_pr__nfet_01v8_lvt[vth] at=234n
meas tran vth_rep find @m.xdut.xdetector.xwindow_rep.msky130_fd_pr__nfet_01v8_lvt[vth] at=234n
let drive_det = win_top - det_high - vth_det
let drive_rep = win_top - rep_high - vth_rep
let overdrive = drive_det
if drive_rep lt overdrive
  let overdrive = drive_rep
end
echo "window_overdrive_v = $&overdrive"
.endc
.end

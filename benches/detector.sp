CUPIT detector trip point against the target level
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT_DUT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* TWO BITS
* Each bit is the logic's own sequence: reset from R0 to F0, then four impulses, held levels read 1 ns before F4.
* Code 16, then code 24.
Vrst DET_RST 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0)
Vb4 B4 0 {vdd}
Vb3 B3 0 pwl(0 0 115n 0 115.1n {vdd})
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
Vstrobe STROBE 0 0
Cclk CLK 0 5f
Ccmp CMP 0 5f

* TARGET STEP
* The second run raises VTGT by 10 mV to find how far the trip point moves with the target level
.param target_step=0
Vtgt_step VTGT_DUT VTGT {target_step}

.save v(OUT) v(xdut.VDET) v(xdut.VREP)

.control
set num_threads=1

* TWO TARGET LEVELS
* Held levels are read 1 ns before F4 and peaks at the fourth impulse of each bit. The difference held is
* linear in the peak over this range, so the two codes give the detector's gain and the balance point.
foreach step 0 10m
  alterparam target_step=$step
  reset
  tran 100p 196n
  meas tran peak_low max v(OUT) from=85n to=87n
  meas tran peak_high max v(OUT) from=185n to=187n
  meas tran det_low find v(xdut.VDET) at=94n
  meas tran rep_low find v(xdut.VREP) at=94n
  meas tran det_high find v(xdut.VDET) at=194n
  meas tran rep_high find v(xdut.VREP) at=194n
  let gain = (det_high - det_low) / (peak_high - peak_low)
  let trip = 1e3 * (peak_low + (rep_low - det_low) / gain)
  let drift = 1e3 * (rep_high - rep_low)
  if $step eq 0
    echo "trip_mv = $&trip"
    echo "detector_gain = $&gain"
    echo "replica_drift_mv = $&drift"
    set trip_nominal = "$&trip"
  else
    let trip_per_target = (trip - $trip_nominal) / 10
    let target_shift = (152 - $trip_nominal) / trip_per_target
    echo "trip_per_target = $&trip_per_target"
    echo "target_shift_for_152_mv = $&target_shift"
  end
end
.endc
.end

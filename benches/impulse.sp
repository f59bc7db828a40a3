CUPIT impulse: drift at code 16, code steps at F0 and the recharge
.include $ROOT/benches/conditions.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* CODE SCHEDULE
* Code 16 for 32 impulses from the operating point, then 0 16 16 16 16 31 15 15 15 15 16 8 8 8 8,
* each code applied at the falling edge before its impulse
Vb4 B4 0 pwl(0n {vdd} 635n {vdd} 635.1n 0 655n 0 655.1n {vdd} 755n {vdd} 755.1n 0 835n 0 835.1n {vdd} 855n {vdd} 855.1n 0)
Vb3 B3 0 pwl(0n 0 735n 0 735.1n {vdd} 835n {vdd} 835.1n 0 855n 0 855.1n {vdd})
Vb2 B2 0 pwl(0n 0 735n 0 735.1n {vdd} 835n {vdd} 835.1n 0)
Vb1 B1 0 pwl(0n 0 735n 0 735.1n {vdd} 835n {vdd} 835.1n 0)
Vb0 B0 0 pwl(0n 0 735n 0 735.1n {vdd} 835n {vdd} 835.1n 0)

* TIME GRID
* Breakpoints every 5 ps from 150 to 550 ps after the trigger edge, only in the periods that are measured
* finely: the second and the last impulse of the drift run, and the first and fourth after each judged step
.include $ROOT/benches/grid_window.inc
Xgrid1 grid1 grid_window delay=20n
Xgrid31 grid31 grid_window delay=620n
Xgrid33 grid33 grid_window delay=660n
Xgrid36 grid36 grid_window delay=720n
Xgrid38 grid38 grid_window delay=760n
Xgrid41 grid41 grid_window delay=820n
Xgrid43 grid43 grid_window delay=860n
Xgrid46 grid46 grid_window delay=920n

* DETECTOR IDLE
Vdet_rst DET_RST 0 {vdd}
Vstrobe STROBE 0 0
Cclk CLK 0 5f
Ccmp CMP 0 5f

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdut.xdetector.xwell_det:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdut.xdetector.xwell_rst:diodeint[rs] = 900
save v(TRIG) v(OUT) v(B4) v(B3) v(B2) v(B1) v(B0) v(xdut.S)
tran 100p 930n
let trig = v(TRIG)
let out = v(OUT)
let b4 = v(B4)
let b3 = v(B3)
let b2 = v(B2)
let b1 = v(B1)
let b0 = v(B0)
let s = v(xdut.S)
set wr_singlescale
set wr_vecnames
wrdata impulse.txt trig out b4 b3 b2 b1 b0 s
.endc
.end

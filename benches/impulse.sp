CUPIT impulse at code 16 and code steps at F0
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice

Xdut VDD VSS TRIG OUT IREF VCM VTGT B4 B3 B2 B1 B0 DET_RST STROBE CLK CMP cupit_analog

* CODE SCHEDULE
* One code per impulse, 0 16 16 16 16 31 15 15 15 15 16 8 8 8 8, changed at the falling edge before it
Vb4 B4 0 pwl(0n 0 15n 0 15.1n {vdd} 115n {vdd} 115.1n 0 195n 0 195.1n {vdd} 215n {vdd} 215.1n 0)
Vb3 B3 0 pwl(0n 0 95n 0 95.1n {vdd} 195n {vdd} 195.1n 0 215n 0 215.1n {vdd})
Vb2 B2 0 pwl(0n 0 95n 0 95.1n {vdd} 195n {vdd} 195.1n 0)
Vb1 B1 0 pwl(0n 0 95n 0 95.1n {vdd} 195n {vdd} 195.1n 0)
Vb0 B0 0 pwl(0n 0 95n 0 95.1n {vdd} 195n {vdd} 195.1n 0)

* DETECTOR IDLE
Vdet_rst DET_RST 0 {vdd}
Vstrobe STROBE 0 0
Cclk CLK 0 5f
Ccmp CMP 0 5f

.control
set num_threads=1
save v(TRIG) v(OUT) v(B4) v(B3) v(B2) v(B1) v(B0)
tran 100p 290n
let trig = v(TRIG)
let out = v(OUT)
let b4 = v(B4)
let b3 = v(B3)
let b2 = v(B2)
let b1 = v(B1)
let b0 = v(B0)
set wr_singlescale
set wr_vecnames
wrdata impulse.txt trig out b4 b3 b2 b1 b0
.endc
.end

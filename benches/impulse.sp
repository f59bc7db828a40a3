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

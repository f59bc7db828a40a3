CUPIT whole circuit from reset release through calibration
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/time_grid.inc
.include $ROOT/spice/cupit_ladder.spice
.include $ROOT/spice/cupit_analog.spice
.include $ROOT/spice/cupit.spice

Xdut VDD VSS TRIG RST_N OUT IREF VCM VTGT DONE CLIP CODE4 CODE3 CODE2 CODE1 CODE0 cupit

* RESET
* Released 12 ns in by default; the run ends 34 periods after the release
.param rst_release=12n
Vrst rst_src 0 pwl(0 0 {rst_release} 0 {rst_release + 0.1n} {vdd})
Rrst rst_src RST_N 50

* RUN LENGTH
* 34 periods after the release, and longer by any trigger gap
.csparam run_stop={rst_release + 683n + gap_length} gap={gap_length + rst_release - 12n}

* OUTPUT LOADS
Cdone DONE 0 5f
Cclip CLIP 0 5f
Ccode4 CODE4 0 5f
Ccode3 CODE3 0 5f
Ccode2 CODE2 0 5f
Ccode1 CODE1 0 5f
Ccode0 CODE0 0 5f

.save v(TRIG) v(OUT) v(RST_N) v(DONE) v(CLIP) v(xdut.STROBE) v(xdut.xanalog.VDET) v(xdut.xanalog.VREP)
.save v(xdut.xanalog.xcomparator.clock)
.save v(vdd_bond) v(VDD) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdut.xanalog.xdetector.xwell_det:diodeint[rs] = 900
altermod @xdut.xanalog.xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdut.xanalog.xdetector.xwell_rst:diodeint[rs] = 900
* A gap or a late release runs with a 2 ns step limit, because the steps that grow over a quiet
* microsecond end in a time step too small.
if gap gt 0
  tran 100p $&run_stop 0 2n
else
  tran 100p $&run_stop
end
let trig = v(TRIG)
let out = v(OUT)
let rst_n = v(RST_N)
let done = v(DONE)
let strobe = v(xdut.STROBE)
let clock = v(xdut.xanalog.xcomparator.clock)
let vdet = v(xdut.xanalog.VDET)
let vrep = v(xdut.xanalog.VREP)
let ivdd = (v(vdd_bond) - v(VDD)) / 0.2
let code4 = v(CODE4)
let code3 = v(CODE3)
let code2 = v(CODE2)
let code1 = v(CODE1)
let code0 = v(CODE0)
set wr_singlescale
set wr_vecnames
wrdata system.txt trig out rst_n done strobe clock vdet vrep ivdd code4 code3 code2 code1 code0
.endc
.end

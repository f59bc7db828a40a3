CUPIT ladder: peak, delay and S level at three DC currents into S, for the model
.include $ROOT/benches/conditions.inc
.include $ROOT/benches/grid_window.inc
.include $ROOT/spice/cupit_ladder.spice

* IMPULSE PATH
* The bench's own current stands in for the DAC at S. One copy of the DAC makes NBIAS, with its output on VDD.
* A second copy without a reference loads S with the DAC's own capacitance and carries no current.
Xedge TRIG NBIAS GSW GDUMP WIN CLK VDD VSS cupit_edge
Xswitch GSW GDUMP S D VDD VSS cupit_switch
Xladder VDD D OUT VSS cupit_ladder
Cout OUT VSS 40f $ wire load to the pad, as in cupit_analog
Xdac IREF VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD NBIAS VDD VSS cupit_dac
Xdac_load VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD S NBIAS_OFF VDD VSS cupit_dac

* DETECTOR
* Its coupling capacitor loads OUT as in the codes bench, and it stays in reset
Xdetector OUT VCM VTGT WIN VDD NBIAS VDET VREP VDD VSS cupit_detector
Cclk CLK VSS 5f

* SUPPLY DECOUPLING
* As in cupit_analog
Xdecap0 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdecap9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* CURRENT LEVELS
* Three impulses at each level, which steps at a falling edge, and the third impulse of each is read
Vsense S S_SINK 0
Ibench S_SINK VSS pwl(0 1.8m 55.1n 1.8m 55.2n 3.9m 115.1n 3.9m 115.2n 6m)

* TIME GRID
* Breakpoints every 5 ps from 150 to 550 ps after the trigger edge, only in the periods that are read
Xgrid_low grid_low grid_window delay=40n
Xgrid_mid grid_mid grid_window delay=100n
Xgrid_high grid_high grid_window delay=160n

.save v(TRIG) v(OUT) v(S) v(vdd_ext) i(Vsense) @l.xladder.lstore[i]

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdetector.xwell_det:diodeint[rs] = 900
altermod @xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdetector.xwell_rst:diodeint[rs] = 900
tran 100p 168n
let half = 0.5 * v(vdd_ext)[0]

* LEVELS
* The S level is the mean over the last nanosecond but a half of the low phase, where the current is stored.
* Every measure is used below, so a failed one voids the run.
meas tran edge_low when v(TRIG)=$&half rise=3
meas tran edge_mid when v(TRIG)=$&half rise=6
meas tran edge_high when v(TRIG)=$&half rise=9

foreach level low mid high
  let edge = edge_$level
  let stop = edge + 2e-9
  let s_start = edge - 1.5e-9
  let s_stop = edge - 0.5e-9
  meas tran peak_$level max v(OUT) from=$&edge to=$&stop
  meas tran top_$level max_at v(OUT) from=$&edge to=$&stop
  meas tran s_$level avg v(S) from=$&s_start to=$&s_stop
  meas tran current_$level avg i(Vsense) from=$&s_start to=$&s_stop
  meas tran stored_$level find @l.xladder.lstore[i] at=$&s_stop
end

let current_low_ma = 1e3 * current_low
let peak_low_mv = 1e3 * peak_low
let delay_low_ps = 1e12 * (top_low - edge_low)
let s_low_mv = 1e3 * s_low
let stored_low_ma = 1e3 * stored_low
let current_mid_ma = 1e3 * current_mid
let peak_mid_mv = 1e3 * peak_mid
let delay_mid_ps = 1e12 * (top_mid - edge_mid)
let s_mid_mv = 1e3 * s_mid
let stored_mid_ma = 1e3 * stored_mid
let current_high_ma = 1e3 * current_high
let peak_high_mv = 1e3 * peak_high
let delay_high_ps = 1e12 * (top_high - edge_high)
let s_high_mv = 1e3 * s_high
let stored_high_ma = 1e3 * stored_high
echo "current_low_ma = $&current_low_ma"
echo "peak_low_mv = $&peak_low_mv"
echo "delay_low_ps = $&delay_low_ps"
echo "s_low_mv = $&s_low_mv"
echo "stored_low_ma = $&stored_low_ma"
echo "current_mid_ma = $&current_mid_ma"
echo "peak_mid_mv = $&peak_mid_mv"
echo "delay_mid_ps = $&delay_mid_ps"
echo "s_mid_mv = $&s_mid_mv"
echo "stored_mid_ma = $&stored_mid_ma"
echo "current_high_ma = $&current_high_ma"
echo "peak_high_mv = $&peak_high_mv"
echo "delay_high_ps = $&delay_high_ps"
echo "s_high_mv = $&s_high_mv"
echo "stored_high_ma = $&stored_high_ma"
.endc
.end

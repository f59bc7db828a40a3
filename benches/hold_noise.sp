CUPIT hold noise with the window held open
.include $ROOT/benches/conditions.inc

* DETECTOR WITH THE WINDOW OPEN
* Both holds stay connected to their followers, so .noise sees the whole network that each window samples
Xbias IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.3 as=9.3 pd=74 ps=74 $ the DAC's diode unit
Cbias IREF VSS 2p
Vwindow WIN 0 {vdd}
Vreset DET_RST 0 0
Xdetector OUT VCM VTGT WIN DET_RST IREF hold_det hold_rep VDD VSS cupit_detector

* COMPARATOR BETWEEN STROBES
* Its first stage's gates load the holds as in the circuit. AZERO is held high, so the storage
* nodes have a DC path at the operating point.
Vstrobe STROBE 0 0
Vazero AZERO 0 {vdd}
Xcomparator hold_det hold_rep STROBE AZERO IREF CMP VDD VSS cupit_comparator
Cdecouple VDD VSS 100p

.control
set num_threads=1

* WELL DIODES
* The kit's p-well diode's series resistance comes out near 4e-12 ohm and stalls the transient at t = 0,
* so it goes back to the kit's own 900 as in the detector bench.
altermod @xdetector.xwell_det:diodeint[rs] = 900
altermod @xdetector.xwell_rep:diodeint[rs] = 900
altermod @xdetector.xwell_rst:diodeint[rs] = 900
alter @vvcm[acmag] = 1
noise v(hold_det, hold_rep) vvcm dec 20 1e3 1e11
setplot noise2
let noise_uv = 1e6 * onoise_total
echo "hold_noise_uv = $&noise_uv"
.endc
.end

CUPIT switch drop from D to S at 5.9 mA

Xdut GSW GDUMP S D VDD VSS cupit_switch

* SUPPLY AND DRIVE
* D sits at VDD through the storage inductor, and the DAC sinks 5.9 mA from S
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vd D VDD 0
Vgsw GSW 0 {vdd}
Vgdump GDUMP 0 0
Idac S 0 5.9m

.control
set num_threads=1
op
let drop = 1e3 * (v(D) - v(S))
let x_level = 1e3 * v(xdut.X)
echo "drop_mv = $&drop"
echo "x_mv = $&x_level"
.endc
.end

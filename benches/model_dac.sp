CUPIT DAC currents at the fixed block and each bit alone, for the model

Xdut IREF B4 B3 B2 B1 B0 BN4 BN3 BN2 BN1 BN0 S NBIAS VDD VSS cupit_dac

* SUPPLY, REFERENCE AND CODE
* S is held where the DAC's own full-scale bench holds it
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 125u
Vs S 0 0.35
Vb4 B4 0 0
Vb3 B3 0 0
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
Vbn4 BN4 0 {vdd}
Vbn3 BN3 0 {vdd}
Vbn2 BN2 0 {vdd}
Vbn1 BN1 0 {vdd}
Vbn0 BN0 0 {vdd}

.control
set num_threads=1
op

* Each op starts a new plot, so the levels that later steps need are kept as variables
let supply_level = v(VDD)
let fixed_level = -1e3 * i(Vs)
set supply = "$&supply_level"
set fixed = "$&fixed_level"
echo "fixed_ma = $fixed"

* ONE BIT AT A TIME
* Each bit's current is the rise over the fixed block with that bit alone steered to S
alter vb0 dc = $supply
alter vbn0 dc = 0
op
let current = -1e3 * i(Vs) - $fixed
echo "bit0_ma = $&current"
alter vb0 dc = 0
alter vbn0 dc = $supply

alter vb1 dc = $supply
alter vbn1 dc = 0
op
let current = -1e3 * i(Vs) - $fixed
echo "bit1_ma = $&current"
alter vb1 dc = 0
alter vbn1 dc = $supply

alter vb2 dc = $supply
alter vbn2 dc = 0
op
let current = -1e3 * i(Vs) - $fixed
echo "bit2_ma = $&current"
alter vb2 dc = 0
alter vbn2 dc = $supply

alter vb3 dc = $supply
alter vbn3 dc = 0
op
let current = -1e3 * i(Vs) - $fixed
echo "bit3_ma = $&current"
alter vb3 dc = 0
alter vbn3 dc = $supply

alter vb4 dc = $supply
alter vbn4 dc = 0
op
let current = -1e3 * i(Vs) - $fixed
echo "bit4_ma = $&current"
alter vb4 dc = 0
alter vbn4 dc = $supply

* FULL SCALE
* Every bit at once, so the sum of the bits can be checked
alter vb0 dc = $supply
alter vbn0 dc = 0
alter vb1 dc = $supply
alter vbn1 dc = 0
alter vb2 dc = $supply
alter vbn2 dc = 0
alter vb3 dc = $supply
alter vbn3 dc = 0
alter vb4 dc = $supply
alter vbn4 dc = 0
op
let full_scale = -1e3 * i(Vs)
echo "full_scale_ma = $&full_scale"
.endc
.end

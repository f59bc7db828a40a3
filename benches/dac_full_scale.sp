CUPIT DAC full-scale current at code 31

Xdut IREF B4 B3 B2 B1 B0 BN4 BN3 BN2 BN1 BN0 S NBIAS VDD VSS cupit_dac

* SUPPLY, REFERENCE AND CODE
* S sits near the level that the switch leaves it at 5.9 mA
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 125u
Vs S 0 0.35
Vb4 B4 0 {vdd}
Vb3 B3 0 {vdd}
Vb2 B2 0 {vdd}
Vb1 B1 0 {vdd}
Vb0 B0 0 {vdd}
Vbn4 BN4 0 0
Vbn3 BN3 0 0
Vbn2 BN2 0 0
Vbn1 BN1 0 0
Vbn0 BN0 0 0

.control
set num_threads=1
op
let full_scale = -1e3 * i(Vs)
let nbias_level = 1e3 * v(NBIAS)
echo "full_scale_ma = $&full_scale"
echo "nbias_mv = $&nbias_level"
.endc
.end

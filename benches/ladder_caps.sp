CUPIT ladder capacitors, capacitance of the array

Xdut D OUT VSS cupit_ladder_caps

* D rests at VDD through the storage inductor and OUT at VSS through the antenna
Vd D 0 dc {vdd} ac 1
Vout OUT 0 0
Vss VSS 0 0

.control
set num_threads=1
ac lin 1 10meg 10meg
let capacitance = 1e12 * abs(imag(i(Vout))) / (2 * pi * 10e6)
print capacitance
echo "capacitance_pf = $&capacitance"
.endc
.end

CUPIT DAC currents at the fixed block and each bit alone, at two S levels, for the model

Xdut IREF B4 B3 B2 B1 B0 BN4 BN3 BN2 BN1 BN0 S NBIAS VDD VSS cupit_dac

* SUPPLY, REFERENCE AND CODE
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 125u
Vs S 0 0.75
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

* S LEVELS
* The switch leaves S at about 0.2 to 0.8 V over the codes and corners. The two levels span most of it, so
* the output conductance between them is a chord and not a slope at one point.
* Each op starts a new plot, so the levels that later steps need are kept as variables.
let supply_level = v(VDD)
set supply = "$&supply_level"
set volt_unit = _v
set milliamp_unit = _ma

* The upper level comes first
set side = high
foreach level 0.75 0.25
  alter vs dc = $level
  set volts = _$side$volt_unit
  set milliamps = _$side$milliamp_unit
  echo "level$volts = $level"

  * FIXED BLOCK
  op
  let fixed_level = -1e3 * i(Vs)
  set fixed = "$&fixed_level"
  echo "fixed$milliamps = $fixed"

  * ONE BIT AT A TIME
  * Each bit's current is the rise over the fixed block with that bit alone steered to S
  foreach bit 0 1 2 3 4
    alter vb$bit dc = $supply
    alter vbn$bit dc = 0
    op
    let current = -1e3 * i(Vs) - $fixed
    echo "bit$bit$milliamps = $&current"
    alter vb$bit dc = 0
    alter vbn$bit dc = $supply
  end

  * FULL SCALE
  * Every bit at once, so the sum of the bits can be checked
  foreach bit 0 1 2 3 4
    alter vb$bit dc = $supply
    alter vbn$bit dc = 0
  end
  op
  let full_scale = -1e3 * i(Vs)
  echo "full_scale$milliamps = $&full_scale"
  foreach bit 0 1 2 3 4
    alter vb$bit dc = 0
    alter vbn$bit dc = $supply
  end
  set side = low
end
.endc
.end

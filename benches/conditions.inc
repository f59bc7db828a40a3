* CUPIT bench conditions, the same at every corner and sample

* TRIGGER TIMING
.param tperiod=20n tstart=5n tedge=100p thigh={10n-100p}

* SUPPLY AND BOND
* VDD enters through 0.5 nH and 0.2 ohm, VSS through 0.1 nH
Vsupply vdd_ext 0 {vdd}
Lbond_vdd vdd_ext vdd_bond 0.5n
Rbond_vdd vdd_bond VDD 0.2
Lbond_vss VSS 0 0.1n

* TRIGGER
* 0 to VDD at 50 MHz, 100 ps edges, through 50 ohm. The second source carries on after the first
* one's gap_edge pulses, gap_length later, so a gap in the trigger is a parameter (none by default).
.param gap_edge=1e6 gap_length=0
Vtrig trig_head 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tperiod} {gap_edge})
Vtrig_tail trig_src trig_head pulse(0 {vdd} {tstart + gap_edge*tperiod + gap_length} {tedge} {tedge} {thigh} {tperiod})
Rtrig trig_src TRIG 50

* ANTENNA PORT
* 50 ohm with a 150 fF pad; both are parameters, so a run can change the impulse's shape through its load
.param pad=150f load=50
Rload OUT 0 {load}
Cpad OUT 0 {pad}

* REFERENCES
* The holds settle below an impulse's top, so the target level is not the wanted peak. 134.7 mV puts the
* detector bench's trip point at 150 mV plus half an LSB at tt, so the search's truncation centres the
* calibrated peak on 150 mV. It was measured once at tt on the schematic with the light holds, the 20 um window
* switches and the auto-zeroed comparator, with the drawn blocks from their extraction, and holds at every
* corner and sample. VCM sits at 1.5 V so the holds
* stay high enough for the comparator to decide within the strobe at ss_cold.
.param vcm_level=1.5 target_mv=134.7
.param iref=125u
Iref vdd_ext IREF {iref}
* ref_ramp above zero brings VCM and VTGT up from 0 V over that time, for a power-up run
.param ref_ramp=0 ref_start={1 - min(ref_ramp*1e12, 1)}
Vvcm VCM 0 pwl(0 {vcm_level*ref_start} {max(ref_ramp, 1p)} {vcm_level})
Vvtgt VTGT 0 pwl(0 {(vcm_level + target_mv*1m)*ref_start} {max(ref_ramp, 1p)} {vcm_level + target_mv*1m})

Design review
=============

The plan was reviewed before any circuit was drawn, and the findings below were fixed in the plan. A second reading of the plan added two cases (D1 and D2) after the first cut was running. The first cut was then run at five corners, which gave findings 11 to 22, and the revised detector and DAC bias were read once more before they were built (R1 to R8). Each finding has the bench or test that prints its figure. Unless a row says otherwise, its status comes from the CI run of `signoff run signoff/cupit.toml`, with the switch, the DAC and the ladder capacitors simulated from their extraction and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - ss_cold, 1.7 V, code 31: a cascode with its body at VSS leaves X and S too low, and the top codes lose current
     - breaks the function at ss_cold
     - cascodes in an isolated p-well with the body on the source; DAC units at 0.12 V overdrive with L of 1 um; steering switches of 4 um a unit
     - codes bench prints headroom_mv at every corner (project row headroom, at least 50 mV) and code31_current_ma
     - met: 285, 175 and 335 mV at tt, ss_cold and ff_hot; 5.50 mA at code 31 at tt
   * - 2
     - codes 0 and 31: X charges through the cascode's overdrive before the release, which moves the peak by 15 to 24 ps and the gain between the end codes
     - risk to delay_spread and model_agreement
     - switch and cascode share the node X; each cascode is 256 um, the smallest that keeps the DAC in saturation
     - codes bench prints delay_spread_ps and the delay at codes 0, 16 and 31 at every corner; the model bench is not built yet
     - met: 17.0, 18.7 and 22.1 ps; model part open (pending row model_agreement)
   * - 3
     - every corner: the gated followers settle well below the impulse's top, so a target of 150 mV plus half an LSB calibrates far too high
     - breaks peak_calibrated
     - target level measured once at tt on the detector and fixed in benches/conditions.inc; WIN made from the trigger edge and closed four stages after the switch's own drive edge
     - detector bench prints trip_mv (project row trip_point, 150 mV within 5 %) and detector_gain; system bench at every corner and the tt mismatch run
     - open: trip 152.0, 163.9 and 148.4 mV, so ss_cold misses the project row; the calibrated peak is met at every corner (153.5, 169.4, 149.8 mV) and over 8 mismatch samples (140.3 to 162.0 mV)
   * - 4
     - ss_cold: holds near 0.6 V leave an NMOS StrongARM pair near its threshold, so it does not decide before R0
     - breaks the function at ss_cold
     - VCM at 1.45 V and low-threshold followers put the holds at 0.8 V or more; low-threshold input pair of 40 um2
     - offset bench prints offset_mv and decision_ns from hold capacitors at each corner's hold level (project row decision_time at ss_cold)
     - met: 1.43 mV sigma over 30 samples at tt, decision in 1.61 ns at ss_cold
   * - 5
     - a bit change at F0: series bit switches leave units in triode, and closing them disturbs NBIAS so the first impulse is off by 2 to 10 %
     - breaks the search
     - every bit is a steering pair to S or to the dump node SD, which copies the switch path's level
     - impulse bench steps the code at F0 (0 to 16, 31 to 15, 16 to 8) and prints step_error_pct (project row step_error, a quarter LSB)
     - open: 16.1 and 18.2 % at tt and ff_hot, 39.4 % at ss_cold (pending row step_error)
   * - 6
     - every bit: the falling edge's negative impulse reaches the hold through the follower and shifts it toward a higher peak
     - costs 1 to 4 % of the peak budget
     - GDUMP returns through a stage starved from NBIAS; the window switch sits in the follower's source, so a closed window isolates the hold
     - impulse bench prints recharge_mv; system bench prints hold_shift_mv (project row hold_shift, 0.5 mV)
     - met: under 0.001 mV at every corner; recharge 33 to 38 mV
   * - 7
     - ff_hot, a pause of a few microseconds inside a bit: leakage charges the floating holds and the bit is kept whatever the code
     - breaks the function when the trigger pauses during a search
     - the port table requires TRIG without a gap from RST_N to DONE; a gap needs a new RST_N pulse
     - a make target with a 5 us gap inside bit 1 at ff_hot, result recorded
     - open: the make target is not built yet (pending item sweeps)
   * - 8
     - a part whose right code is 0 or 31: "all decisions equal" flags good parts and clipped parts alike
     - CLIP cannot be trusted
     - CLIP means that the search ended at code 0 or 31 (rtl/cupit_cal.sv)
     - logic bench cases with gains of 0.66, 0.69, 1.95 and 2.05 times typical, checking CODE and CLIP
     - open: the logic bench is not built yet (pending item logic_bench)
   * - 9
     - every corner: an inductor modelled with a series resistance for its Q leaves a same-sign shoulder that a lobe figure may miss
     - risk to lobe
     - lobe defined before the ladder was sized, so a slow same-sign tail counts; each inductor has the spiral's DC resistance and a parallel resistance for Q 10
     - tests/test_measure_waveform.py has a 15 mV tail over 2.7 ns that reads near 10 %; impulse and system benches print lobe_pct at every corner
     - met: 14.9 to 15.2 % at the three corners
   * - 10
     - a whole CI run: the mismatch row at every corner and long system runs put CI over its time
     - CI time
     - mismatch samples at tt only; system run without a global step limit; the fault aimed at the codes bench
     - CI prints each bench's run time
     - met: .ci/run in a clean clone took 8 min 21 s on 8 cores (53 CPU minutes); a system run takes about 155 s alone and up to 193 s with eight runs at once
   * - D1
     - ss at 1.7 V and 125 C: a window set by gate delays and a larger nVt add up, so the trip point moves out of the 15 %
     - risk to peak_calibrated outside the three sign-off corners
     - the window now opens two stages after TRIG and closes four stages after the switch's drive, so it follows the impulse; the delay stage of the first cut, fed from NBIAS, was dropped because its inverter threshold moved the width by a factor of 2.5 over corners
     - detector bench prints trip_mv at every corner; runs at ss, 1.7 V, 125 C and ff, 1.9 V, -40 C are not built yet
     - still open (pending item corners_detector_temperature)
   * - D2
     - a window switch in the follower's drain lets the drain node's charge reach the hold after the window closes, so the replica creeps and the gain falls well under half
     - breaks peak_calibrated and its mismatch budget
     - the window switch sits between the follower's source and its hold, with a 50 uA sink on the source
     - detector bench prints detector_gain and replica_drift_mv at every corner
     - fixed for the creep (replica drift between bits 0.9 to 1.5 mV); the gain is 0.32 to 0.42 for other reasons and the project row detector_gain is open

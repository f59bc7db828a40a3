Design review
=============

The plan was reviewed before any circuit was drawn, and the findings below were fixed in the plan. A second reading of the plan added two cases (D1 and D2) after the first cut was running. The first cut was then run at five corners, which gave findings 11 to 22, and the revised detector and DAC bias were read once more before they were built (R1 to R8). Each finding has the bench or test that prints its figure. Unless a row says otherwise, its status comes from the CI run of `signoff run signoff/cupit.toml`, with the switch, the DAC and the ladder capacitors simulated from their extraction and the other blocks from their schematics. The rows that the front end with a preamplifier changed (3, 4 and C3, and 23 to 40) carry the figures of the CI run after that change. The other rows keep the figures of the run before it, on blocks that did not change.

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
     - cascodes in an isolated p-well with the body on the source; DAC units at 0.12 V overdrive with L of 1 um; steering switches of 8 um a unit
     - codes bench prints headroom_mv at every corner (project row headroom, at least 50 mV) and code31_current_ma
     - met: 174.8 mV at ss_cold, 66.9 at ss_hot, 273.8 to 482.5 elsewhere; 5.64 mA at code 31 at tt; 49.5 mV at the crossed corner fs_hot (C5)
   * - 2
     - codes 0 and 31: X charges through the cascode's overdrive before the release, which moves the peak by 15 to 24 ps and the gain between the end codes
     - risk to delay_spread and model_agreement
     - switch and cascode share the node X; a PMOS lifts X to VDD at the release, so the cascode stops at once
     - codes bench prints delay_spread_ps and the delay at codes 0, 16 and 31 at every corner; the model bench compares the model with the transistors over 32 codes (model_agreement)
     - met: 3.5 to 10.6 ps over five corners; the model within 0.22 to 1.10 % of the transistors over five corners
   * - 3
     - every corner: the gated followers settle well below the impulse's top, so a target of 150 mV plus half an LSB calibrates far too high
     - breaks peak_calibrated
     - target level measured on the detector bench and fixed in benches/conditions.inc (122.4 mV above a VCM of 1.5 V, so the trip point sits half an LSB over 150 mV at tt); the replica carries the same followers as the detector and nine sink units against six
     - detector bench prints trip_mv (project row trip_point, 150 mV within 5 %); system bench at every corner and the tt mismatch run
     - met: trip point 146.5 to 152.6 mV over five corners; calibrated peak 143.3 to 151.7 mV over five corners
   * - 4
     - ss_cold: holds near 0.6 V leave an NMOS StrongARM pair near its threshold, so it does not decide before R0
     - breaks the function at ss_cold
     - VCM at 1.5 V since C4; holds near 0.8 to 0.9 V over corners with regular followers; low-threshold input pair of 40 um2
     - offset bench prints offset_mv and decision_ns from hold capacitors at each corner's hold level (project row decision_time at ss_cold)
     - met: 0.90 mV sigma over 30 samples at tt, decision in 1.30 ns at ss_cold, with the preamplifier on the detector's 80 fF holds (C2, 24)
   * - 5
     - a bit change at F0: series bit switches leave units in triode, and closing them disturbs NBIAS so the first impulse is off by 2 to 10 %
     - breaks the search
     - every bit is a steering pair to S or to the dump node SD; NBIAS on eight diode units behind a mirror of IREF
     - impulse bench steps the code at F0 (0 to 16, 31 to 15, 16 to 8) and prints step_error_pct (project row step_error, a quarter LSB)
     - met: 6.9 to 16.5 % of an LSB over five corners
   * - 6
     - every bit: the falling edge's negative impulse reaches the hold through the follower and shifts it toward a higher peak
     - costs 1 to 4 % of the peak budget
     - make-before-break return over about 2 ns; the window switch sits in the follower's source, so a closed window isolates the hold
     - impulse bench prints recharge_pct (project row recharge, 10 %); system bench prints hold_shift_mv (project row hold_shift, 0.5 mV)
     - met: hold shift 0.012 to 0.024 mV; recharge 5.8 to 7.6 % of the peak, S dips by 27 to 38 mV during the return
   * - 7
     - ff_hot, a pause of a few microseconds inside a bit: leakage charges the floating holds and the bit is kept whatever the code
     - breaks the function when the trigger pauses during a search
     - the port table requires TRIG without a gap from RST_N to DONE; a gap needs a new RST_N pulse
     - `make sweep-gap`: 5 us gap after R2 of bit 1 at ff_hot, drawn blocks extracted
     - recorded: the search ends at code 13 (142.7 mV) against 14 (147.1 mV) without the gap, so the rule stands
   * - 8
     - a part whose right code is 0 or 31: "all decisions equal" flags good parts and clipped parts alike
     - CLIP cannot be trusted
     - CLIP means that the search ended at code 0 or 31 (rtl/cupit_cal.sv)
     - logic bench cases with gains of 0.66, 0.69, 1.95 and 2.05 times typical, checking CODE and CLIP
     - met: the logic bench ends on the expected code and CLIP at all five gains (codes 31, 31, 15, 0, 0), with restarts and at 20 % duty; 0 failures
   * - 9
     - every corner: an inductor modelled with a series resistance for its Q leaves a same-sign shoulder that a lobe figure may miss
     - risk to lobe
     - lobe defined before the ladder was sized, so a slow same-sign tail counts; each inductor has the spiral's DC resistance and a parallel resistance for Q 10
     - tests/test_measure_waveform.py has a 15 mV tail over 2.7 ns that reads near 10 %; impulse and system benches print lobe_pct at every corner
     - met: 7.8 to 11.3 % over five corners (system bench)
   * - 10
     - a whole CI run: the mismatch row at every corner and long system runs put CI over its time
     - CI time
     - mismatch samples at tt (and the detector's at ss_hot); the DAC drawn with one finger a unit, so its extraction simulates in about two thirds of the time; faults aimed at short benches
     - CI prints each bench's run time
     - met: .ci/run in a clean clone took 14 min 13 s on 8 cores (96 CPU minutes) with nothing else running, and 17 min 4 s (108 CPU minutes) once the model, logic and flow benches were added; the 13 system runs take about 2100 s and the 65 detector runs about 2200 s
   * - D1
     - ss at 1.7 V and 125 C: a window set by gate delays and a larger nVt add up, so the trip point moves out of the 15 %
     - risk to peak_calibrated outside the three first corners
     - ss_hot and ff_cold are locked corners; the window closes two stages after the switch's drive and the replica carries two more sink units than the detector
     - detector and system benches at every corner
     - met: see 11
   * - D2
     - a window switch in the follower's drain lets the drain node's charge reach the hold after the window closes, so the replica creeps and the gain falls well under half
     - breaks peak_calibrated and its mismatch budget
     - the window switch sits between the follower's source and its hold
     - detector bench prints detector_gain and hold_settle_mv at every corner
     - fixed for the creep; the gain is open (see 22)

Review of the first cut
-----------------------

The first cut was run again at ss at 1.7 V and 125 C and at ff at 1.9 V and -40 C, which the specification's conditions also allow. Both are now locked corners (ss_hot and ff_cold), and the findings below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 11
     - ss_hot: the loop calibrated to 177.7 mV at code 30, and the trip point spanned 140.2 to 163.9 mV over five corners
     - breaks peak_calibrated at ss_hot
     - window narrowed around the top; regular followers with their body on their source; replica with two more 25 uA sink units than the detector (eight against six)
     - detector and system benches at five corners (project row trip_point)
     - met: trip point 146.5 to 152.6 mV over five corners; calibrated peak 143.3 to 151.7 mV over five corners
   * - 12
     - every corner: neither hold settles in four windows, so the held difference is a race
     - breaks trip_point
     - 80 fF holds, 150 and 200 uA of sink, reset level a DC copy of the replica two units under it
     - detector bench prints hold_settle_mv, each hold's change over the fourth window (project row hold_settle, 0.5 mV)
     - open: 4.3 to 6.9 mV over five corners once the bench strobes the comparator (C3; pending row hold_settle); 0.09 to 0.24 mV without the strobe after the NOR was widened
   * - 13
     - tt with mismatch: eight samples gave 140.3 to 162.0 mV, a sigma near 8 mV
     - breaks the mismatch budget
     - followers and sinks sized for the trip point's sigma; gain raised from 0.4 to about 0.7
     - detector bench, 30 samples at tt and ss_hot (project row trip_sigma, 3 mV); system bench, 8 samples at tt (peak_calibrated_mismatch); `make mismatch-corners`
     - met: 2.17 mV at tt and 3.00 mV at ss_hot (30 samples each, the latter with nothing to spare); with the comparator 2.94 and 3.82 mV; calibrated peak over 8 samples 143.2 to 148.9 mV
   * - 14
     - ss_hot, any code: NBIAS behind 9 kohm recovered over 250 ns, so the peak crept and a code step moved it by 39 % of an LSB
     - breaks the search's accuracy
     - the filter removed; NBIAS on eight diode units fed through a PMOS mirror of eight copies of IREF, about 60 ohm
     - impulse bench prints step_error_pct and drift_pct (project rows step_error and drift, a quarter LSB); system bench reads the peak once its last five impulses agree within a quarter LSB
     - met: 6.9 to 16.5 % of an LSB over five corners; drift 0.17 to 1.48 %
   * - 15
     - tt: code 16 gave 130.7 mV, and code 31 reached only 173.6 mV at ss_hot
     - breaks the range
     - a PMOS lifts X at the release so the cascode stops at once; 10 nH storage inductor
     - codes bench prints the peak at codes 0, 16 and 31 (project rows mid_code, range_low, range_high)
     - met: code 16 gives 150.4 mV at tt; code 0 74.1 to 81.7 mV, code 31 194.7 to 222.9 mV over five corners
   * - 16
     - every corner: the falling edge put a -35 mV swing (21 to 23 %) on the port, and S collapsed at ss_cold
     - a false echo for the radar
     - make-before-break return: GSW rises first while a keeper holds GDUMP, which falls at 13.5 uA from NBIAS about 2 ns later
     - impulse bench prints recharge_pct and s_dip_mv (project row recharge, 10 %)
     - met: 5.8 to 7.6 % of the peak, S dips by 27 to 38 mV during the return
   * - 17
     - ss_hot: the detector bench's trip point did not predict the loop, because it did not run the search's history
     - the detector's rows do not predict the loop
     - detector bench runs the logic's sequence after a whole settling bit
     - doc/design_notes.md compares the detector bench's trip point with the system's calibrated peak at each corner
     - fixed by C1 and C4: the calibrated peak lies 2.3 to 3.8 mV under the trip point at every corner, within one LSB
   * - 18
     - tt: the budget's quantisation and drift terms were a third too small, and the holds' noise was missing
     - risks peak_calibrated
     - budget restated in mV with the measured terms
     - doc/design_notes.md, error budget; noise from .noise as an estimate
     - written: 24.9 mV added linearly, 2.4 mV over the 22.5 mV allowed; 18.5 mV with the random terms in quadrature; the history term is gone (C1 and C4); the noise term is an estimate (1.9 to 2.3 mV at three sigma, over the 0.8 mV planned)
   * - 19
     - tt, 10 ns after a release: one diode unit gave NBIAS about 480 ohm
     - risks step_error and drift
     - eight diode units behind a mirror of IREF
     - impulse bench step_error and drift rows at every corner
     - met: see 14
   * - 20
     - ss_cold and ff_hot: a replica sink N times the detector's cancels only a pure nVt term, and a window of gate delays left +15 % and -19 %
     - breaks trip_point
     - the window was narrowed around the top, which cut the trip spread from 22 to 30 mV to under 6 mV; the two extra replica units trim the rest. The MIM-divider replica was tried and dropped, because it cost gain and widened the spread to 57 mV
     - detector bench at five corners (project row trip_point)
     - met: see 11
   * - 21
     - ss_cold and ss_hot at 1.7 V: the window switch's overdrive at the hold's level was never shown
     - risks hold settling
     - regular followers lower the holds; low-threshold window switches, their body on VSS since C1
     - detector bench prints window_overdrive_v (project row window_overdrive, 0.15 V at ss_cold and ss_hot)
     - met: 0.19 V at ss_cold and 0.28 V at ss_hot
   * - 22
     - ss_hot and ff_hot: exponential averaging and a follower body at VSS keep the gain near 0.65
     - breaks detector_gain
     - followers with their body on their source; narrow window; small holds
     - detector bench prints detector_gain (project row detector_gain, 0.75)
     - open: 0.59 to 0.75 over five corners, met only at ff_cold (pending row detector_gain, 3 attempts)

Review of the revised detector and DAC bias
-------------------------------------------

Before the detector and the DAC bias were rebuilt, their revised description was read by a reviewer who had only the specification and that description, and who worked cases by hand and with its own small decks on the kit's models. Its figures are its own. The description proposed a replica fed a scaled copy of the impulse through a MIM divider, with a sink N = 1/sqrt(k) times the detector's. The built detector differs, because of R1, R2 and the trials in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - five corners with a 3:1 replica sink and a 1/8 MIM divider: trip point 117.8 to 222.3 mV in the reviewer's decks, because the followers are not in weak inversion
     - critical
     - the divider replica was dropped; the replica's sink has two more units than the detector's, as a trim only
     - detector bench at five corners (trip_point)
     - met: see 11
   * - R2
     - tt, window 0.35 to 0.85 ns: trip point 121 to 240 mV
     - critical
     - window narrowed around the top and closed two stages after the switch's drive
     - detector bench at five corners (trip_point)
     - met: see 11
   * - R3
     - ss_hot and ss_cold: each hold moved 3.6 to 4.3 mV over the fourth window
     - major
     - 80 fF holds, larger sinks, reset level near the trip level
     - detector bench hold_settle_mv (hold_settle)
     - open: see 12
   * - R4
     - ss_cold, 1.7 V: 0.026 V of window-switch overdrive at a 0.889 V hold
     - major
     - regular followers lower the holds to 0.74 to 0.84 V; switches with their body on VSS (C1)
     - detector bench window_overdrive_v
     - met: 0.19 V at ss_cold and 0.28 V at ss_hot
   * - R5
     - tt and ss_hot: gain 0.30 to 0.42 and a trip sigma of 5.4 to 7.5 mV at the port
     - major
     - gain raised to about 0.7 by the narrow window and small holds
     - detector bench detector_gain and trip_sigma; offset bench for the comparator
     - gain 0.59 to 0.75 (open); trip sigma 2.17 mV at tt and 3.00 mV at ss_hot (30 samples each); with the comparator 2.94 and 3.82 mV
   * - R6
     - ss_hot, references and reset released together: the 93 kohm gate resistors are 5 to 26 mV from settled at the first strobe
     - major
     - RST_N must stay low for 2 us after VCM, VTGT and IREF are valid (port table)
     - `make sweep-startup`: references ramp from 0 V over 100 ns and RST_N follows 2 us later at ss_hot, drawn blocks extracted
     - recorded: code 18 (155.2 mV) against 17 (151.7 mV) with settled references, and code 18 again with a 4 us wait; code 18 sits on the trip point (held difference -0.18 against +0.30 mV), so the 2 us wait stands
   * - R7
     - any code: with the dump fully on before the switch opens, S cannot stay still at the release
     - major
     - the dump turns on at the sharpened edge one stage ahead of the switch; NBIAS made stiff enough that the kick is gone before the next impulse
     - impulse bench step_error and drift; codes bench delay_spread_ps
     - met: step error and drift as in 14; S's excursion at the release is not printed
   * - R8
     - tt: the bias chain and the extra sinks add about 1.25 mA, not 0.5 mA
     - low
     - budget corrected
     - system bench supply_ma (supply_current, 12 mA at tt)
     - met: 8.42 mA at tt once calibrated

Runs of the loop against its benches
------------------------------------

The runs that compared the system bench with the detector bench, the comparator's nodes saved, and the crossed corners of `make crossed-corners` gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - ff_hot, ss_hot and ff_cold: the strobe pulls both holds about 0.35 V under their followers' sources, the hold's junction to the window switch's p-well conducts, and the decision moves by up to 5 mV at the port
     - breaks the loop's accuracy
     - window switches with their body on VSS
     - system bench against the detector bench at five corners (design notes)
     - fixed: with C4, every decision at the five corners follows the sign of the held difference
   * - C2
     - every corner: the offset bench charged the first cut's 1 pF holds, so it did not see the input pair's kick on the 80 fF holds
     - hides slow decisions
     - the bench uses the detector's own holds
     - offset bench (comparator_offset, decision_time)
     - met: 1.39 mV sigma at tt, 2.87 ns at ss_cold
   * - C3
     - every corner: after each strobe the comparator's tail creeps up through its input pair and drags both holds by 4 to 6 mV over the next bit; the detector bench did not strobe, so it did not see it
     - breaks hold_settle; the held difference moves by 0.2 to 0.8 mV
     - the detector bench strobes as the logic does; a tail precharge to VDD, one to VDD less a threshold, and PMOS input followers were tried and not kept (design notes)
     - detector bench hold_settle_mv at five corners
     - the drag is gone with the preamplifier (24); the holds now settle by 0.98 to 1.39 mV behind its gate load (pending row hold_settle)
   * - C4
     - ss_cold, VCM at 1.45 V: the holds sit at 0.74 V and the strobe pulls them to 0.57 V, so the comparator's latch parts only 9.5 ns after the strobe; its first decision (CMP high from power-up) flips at R0, as the logic samples it, and bit 4 is dropped at a held difference of -3.3 mV, so the loop ends at code 15, 10.1 mV under the trip point
     - cost 10 mV of the budget at ss_cold
     - VCM raised from 1.45 to 1.5 V, which lifts the holds by 50 mV
     - system bench at ss_cold, comparator nodes saved (design notes)
     - fixed: every decision follows the held difference at five corners; calibrated peak 143.3 mV at ss_cold, 2.3 mV under the trip point
   * - C5
     - the crossings of `make crossed-corners`: the trip point spans 143.5 (sf_cold) to 163.2 mV (fs_hot) over fifteen corners, and the DAC keeps 49.5 mV of headroom at fs_hot
     - the skewed corners move the window's width
     - none kept; a PMOS-limited close stage cut the sf-to-fs spread from 15 to 10 mV but moved tt by 13 mV
     - `make crossed-corners`, once, outside CI (design notes, Crossed corners)
     - open: listed under crossed_corners in signoff/pending

Review of the specification as built
------------------------------------

Once the whole specification stood at five corners, the tree was run again in a clean clone and read as netlists, waveforms and layouts, one reading on the calibration path, one on the drawn blocks and one on the strength of the checks. The findings are numbered as in the plan (23 to 35), followed by the review of plan revision 4 (36 to 40). Findings 23, 35, 36 and 37 concern blocks that are drawn, or built, in later steps, and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 23
     - every corner, code 31: the DAC's only VSS pin sits about 290 um from its array, and a resistance extraction gives 4.39 mA at tt and 4.55 mA at ss_hot against 5.58 and 5.64 mA from the capacitance-only extraction
     - a fifth of the DAC's range hidden; range and headroom rows optimistic
     - VSS and S strapped over the array with their pins at the array (next step, with the other blocks' drawing)
     - `make wiring`, the DC rows on a resistance extraction at five corners
     - open: not built in this step
   * - 24
     - every bit after the first: the StrongARM's tail creeps back through its input pair and drags both 80 fF holds by 21 to 37 mV a bit, and the strobe's kick pulls them about 255 mV down
     - decisions move by up to 0.2 LSB; hold_settle missed
     - a preamplifier between the holds and the latch
     - rows hold_settle (detector bench) and difference_settle (system bench)
     - partly fixed: the drag and the kick are gone (hold_shift 0.001 to 0.013 mV), but each hold still moves 1.0 to 1.4 mV and the difference 1.3 to 1.7 mV over the fourth window behind the preamplifier's gate load; hold_settle and difference_settle pending
   * - 25
     - bit 4 at every corner: no strobe precedes it, so its trip point is 1.5 to 2.7 mV under the other bits'
     - up to 0.65 LSB on the low side
     - the preamplifier keeps the latch's charge off the holds
     - difference_settle covers bit 4
     - open: bit 4 now sees the same gate load as the other bits, but the fourth window still moves the difference by more than 0.2 mV (difference_settle pending)
   * - 26
     - every corner: hold_shift was read at the logic STROBE's crossing, about 0.2 ns before the comparator's clock, and hold_settle judges each hold alone
     - two rows did not see what they guard
     - hold_shift read 1 ns after the comparator's own clock rises; difference_settle judges the held difference
     - system bench; tests of measure/waveform.py with a kick after the clock rise
     - fixed: both rows now read what they guard, hold_shift 0.001 to 0.013 mV (met) and difference_settle 1.29 to 1.66 mV (pending)
   * - 27
     - every corner with mismatch: the model's search over 10,000 offset draws gave a 3 sigma band of 132.3 to 165.5 mV, and the search truncated the peak half an LSB under the trip point
     - the stretch row at 3 sigma; little margin to 15 %
     - target level centred half an LSB over 150 mV; followers and sinks four times larger; the preamplifier's offset
     - `make yield`; rows centre and trip_sigma (1.2 mV)
     - partly met: the target is centred (149.9 mV less half an LSB at tt) and the band is now 135.2 to 162.1 mV (`make yield`), inside 15 % but not 7 % at 3 sigma; centre and trip_sigma pending (the larger followers and sinks were built, and not kept, because their well diodes spread the trip point over 23 mV)
   * - 28
     - fs_hot, sf_cold and the supply ends: WIN's top is VDD and the NMOS window switch has 0.19 to 0.28 V of overdrive at the slow corners, so gain and trip point follow VDD and the process skew
     - the corner term of the budget
     - complementary window switch driven by WIN and its complement
     - `make crossed-corners` with the system bench at fs_hot and sf_cold; `make sweep-detector-supply`
     - open: the complementary window was built, spread the trip point over 33 mV and missed its 10 ps skew at three corners, so it is not kept; the trip point spans 138.4 to 165.1 mV over the crossings and rises 7 to 9 mV from 1.7 to 1.9 V at the cold corners; the loop calibrates to 159.7 mV at fs_hot and 144.2 mV at sf_cold (crossed_corners pending)
   * - 29
     - the model bench at every corner: the gain line was fitted on five codes of the run it is judged on, and the stored current at code 31 was 10.7 to 11.8 % under the DAC bench's full scale at the slow corners
     - model_agreement did not test the model
     - each parameter from a block run that is not the judged run; the DAC's output conductance at the S level of a ladder bench
     - model bench (model_agreement), its own search beside the system's in the datasheet
     - fixed: model_agreement 0.82 to 2.64 % at five corners with every parameter from block runs; the model's own search ends on the system's code at four corners and one code high at ss_cold
   * - 30
     - the logic bench: its model set the held level at once, so two impulses a bit, DET_RST tied low, an early strobe and CLIP at codes 30 or 1 all passed it
     - sequence faults reached the transistors unseen
     - a peak-hold model settling over four windows, a protocol checker, gains ending on codes 1 and 30
     - `make logic-slips`, the five slips against the bench
     - fixed: each of the five slips fails the bench (5 of 5 caught; the old bench passed all five)
   * - 31
     - TRIG high for 3 ns: the flow timed a 4 ns high phase, and at 3 ns the routed logic had -0.468 ns of setup slack at ss_n40C_1v60
     - the logic fails at an allowed trigger
     - flow constrained with a 3 ns high phase and closed
     - flow bench (flow_setup_slack, flow_hold_slack)
     - fixed: 0 violations, setup slack 0.273 ns, hold slack 0.108 ns with TRIG high for 3 ns
   * - 32
     - measure/model.py: a halved trip point, a flipped offset sign or a doubled delay passed every test
     - a slip reaches `make yield` unseen
     - known-answer test of the parameter extraction
     - pytest, tests/test_model_bench.py
     - fixed: the test failed against a halved trip point, a flipped offset sign and a doubled delay
   * - 33
     - the offset bench: its holds sat 30 to 40 mV over the system's held level, and its operating point converged only through ngspice's transient fallback
     - decision time judged at the wrong level
     - held level from the replica, as the system shows at each corner, and a chosen start
     - offset bench (comparator_offset, decision_time)
     - fixed: holds at the reset level, 0.810 V at ss_cold against VREP of 0.811 to 0.813 V at the strobes in the system bench (CI run); a nodeset start, and no run reaches the transient fallback
   * - 34
     - the whole CI run: 40 min on one 8-core machine, 17 min on another, against the aim of 30 min
     - the specification's CI aim
     - the named cuts
     - the run-time table of `.ci/run`, starting and final tree on the same machine (design notes)
     - open: 23 min 36 s on 8 cores, run-time table 8,961 s against 10,228 s for the starting tree on the same machine (ci_time pending)
   * - 35
     - the switch's X strips and the DAC's dump copy carry 0.48 to 0.74 mA a via1 cut against about 0.29 mA allowed
     - electromigration, invisible to DRC and LVS
     - more cuts a strip (next step)
     - `make wiring`
     - open: not built in this step
   * - 36
     - the delay bench: GSW's rising edge is the slow return, and 0.5 mV of solver noise moves it by 0.9 ps
     - every delay-line row
     - time TRIG's rise to GSW's falling crossing of the switch's threshold
     - delay bench
     - open: the delay line is a later step
   * - 37
     - the drawn detector: Magic extracts no junction between an isolated p-well and its deep n-well, and it loads the detector's source and not the replica's
     - trip point optimistic on every extraction
     - each follower's p-well junction is the kit's p-well diode in the schematic, sized from the well
     - detector bench; LVS once the detector is drawn
     - in the schematic: each follower's well is the kit's p-well diode (78.6 um2, 38.2 um), which raised the trip point by 2.5 to 5 mV; LVS once the detector is drawn
   * - 38
     - TRIG high for 3 ns or low for 7 ns at ss_hot: F4 comes 3 ns after the fourth window, DET_RST lasts 3 ns, a code has under 7 ns before R1
     - calibrated peak at allowed triggers
     - preamplifier settled in 2.5 ns, reset in 3 ns, steering settled before R1
     - `make sweep-short-high` and `make sweep-short-low`
     - partly met: with TRIG high for 3 ns the search ends within one code of the 50 % run at ss_cold and ss_hot; with TRIG low for 7 ns the impulse itself is short (99.0 against 139.3 mV at code 16 at ss_cold) and the search ends at code 31 with CLIP (pending item short_low_trigger)
   * - 39
     - the error budget's terms added to 10.52 mV against 10.5, and the centre row allowed 3.75 mV where the budget took 2.5
     - the 7 % claim
     - centre row at 147.5 to 152.5 mV, trip_sigma at 1.2 mV, comparator near 0.6 mV
     - `make yield`; error budget in the design notes
     - open: the budget restated with measured terms adds to 19.5 mV at ss_hot (design notes, Error budget with the preamplifier), against 10.3 mV aimed at
   * - 40
     - CPU time: the plan aimed at three quarters of the CPU while adding runs and naming none to remove
     - the CI aim
     - named cuts, and a run-time table per bench
     - run-time table
     - open: three cuts tried, each moved a figure that a row reads (pending row ci_time)

Review of the preamplifier's front end and of plan revision 5
-------------------------------------------------------------

One reading of the preamplifier's front end as built gave findings 41 to 45, and one reading of plan revision 5, with hand arithmetic and a short numerical model of the follower, the window switch and the hold, gave findings 46 to 50. The status of each comes from the CI run of the front end with light holds (light holds behind an auto-zeroed comparator, 20 um window switches, target level 134.7 mV, drawn blocks extracted, the rest schematic), or from the make target named, run on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 41
     - every corner: the preamplifier's 325 fF on each 80 fF hold behind about 800 ohm makes the hold read the window's average, gain 0.42 to 0.62, and the trip point moves with whatever moves the gain alone
     - the calibration's accuracy at every condition that the trim did not see
     - light holds (120 fF MIM, about 150 fF in all) behind an auto-zeroed comparator that loads each with 17 to 21 fF; 20 um window switches
     - rows detector_gain and centre; `make sweep-shape`; `make crossed-corners`
     - open: gain 0.632 to 0.763, centre 145.7 to 153.3 mV (both pending); a 10 % wider impulse moves the trip point by 1.0 and 2.5 mV at tt and ss_hot, a 10 % narrower one by 3.2 and 4.2 mV against the 3 mV aimed at; at the ten crossings of `make crossed-corners` the trip point spans 141.4 to 162.7 mV (138.4 to 165.1 mV before) and the loop calibrates to 159.6 mV at fs_hot and 144.4 mV at sf_cold (crossed_corners pending)
   * - 42
     - every bit: each window removes about half of the remaining error, so the fourth window moves the held difference by 1.3 to 1.7 mV
     - the decision depends on how far the holds got
     - holds of about 150 fF
     - rows hold_settle and difference_settle
     - open: hold settling 0.14 to 0.69 mV (missed at tt and ss_hot, met at every corner with 12 um switches), difference settling 0.29 to 0.55 mV against 0.2 mV (both pending)
   * - 43
     - tt and ss_hot with mismatch: the 20 um2 followers and their sinks give 1.23 mV at the holds, 2.21 and 2.94 mV at the port
     - trip_sigma and the 3 sigma band
     - the same follower sampled before the impulse and at its top, or followers four times larger once the hold no longer sets the time constant
     - row trip_sigma (30 samples); `make mismatch-corners`; `make yield`
     - open: 1.63 mV at tt and 2.04 mV at ss_hot over a gain of 0.72 and 0.63 (pending); the double sample was not built; `make mismatch-corners` not run on this front end
   * - 44
     - TRIG low for 7 ns at ss_cold: the current returns 7 to 9 ns after TRIG's fall, the impulse at code 16 is 99 mV, and the search ends at code 31 with CLIP
     - the calibration fails its purpose at an allowed trigger
     - the dump phase ended by a one-shot a fixed time after the rising edge
     - `make sweep-short-low` and `make sweep-short-high` at ss_cold and ss_hot; impulse bench's recharge row
     - open: the one-shot was built (benches/return/one_shot.patch) and ended the CLIP (139.8 mV at code 17 at ss_cold), but it raised the recharge to 11.3 to 12.0 % at three corners, lowered the peak at code 16 by 3 to 6 mV and moved the light holds by 1.26 mV at ss_hot, so it is not kept; with the present return TRIG low for 7 ns ends at code 31 with CLIP at ss_cold (129.1 mV), TRIG high for 3 ns within one code (short_low_trigger pending)
   * - 45
     - the references: a millivolt of VTGT - VCM moves the calibrated peak by 1.6 to 2.4 mV, and the datasheet gives neither this nor IREF's effect; trip_sigma reads the holds only
     - an integrator cannot budget the references
     - the datasheet states both sensitivities and the supply's; the yield table names each sigma that it joins
     - `make sweep-references`; `make yield`
     - met: 1.41 mV per mV of VTGT - VCM, -0.30 mV per % of IREF and 0.38 mV per 10 mV of VDD at tt, in the datasheet; the yield table prints the source of each sigma and each term at 3 sigma
   * - 46
     - a sink cut to 30 uA on a 150 fF hold with the close 0.3 ns after the top: the held level loses the sink's droop and the gate's fall through the follower's gate-to-body capacitance, linear in the close's timing
     - the revision's gain, centre and shape aims
     - the held-level equation stated; candidate holds compared on a close-timing sweep
     - `make sweep-close` at tt and ss_hot
     - met for the kept hold (six 25 uA sinks, body on the source): -0.003 and -0.014 mV/ps of held level, -0.09 and -0.05 mV/ps of trip point; body_vss droops at 0.24 to 0.29 mV/ps; follow_on moves as little with 0.007 to 0.018 more gain
   * - 47
     - followers four times larger: their well diode and gate-to-body capacitance join the hold during the window, and the gain falls to about 0.52
     - trip_sigma and the 7 % aim
     - the option dropped; the double sample, or trip_sigma stays open
     - detector bench with both follower sizes
     - not run on this front end: the larger followers were run behind the preamplifier (gain 0.39 to 0.56, design notes) and not again; trip_sigma pending
   * - 48
     - a reset level at the follower's quiescent source, about 110 mV under the held level, leaves 0.32 mV moving in the fourth window
     - difference_settle
     - the reset level stays a DC copy of the replica
     - rows hold_settle and difference_settle at ss_hot and ss_cold
     - kept: the reset level sits 31 mV over the held replica at tt and 18 mV at ss_hot (12 um switches), because WIN's fall pushes the light holds down at the close; followers of 8 and 16 um that put it 183 and 240 mV under moved the holds by up to 3.9 mV; difference_settle pending
   * - 49
     - a one-shot of inverters runs about 30 % short at ff_cold and ends the dump inside the lobe window
     - lobe, a locked row
     - the dump ends 2.3 ns or more after the peak; the current back within 10 ns at ss_cold
     - impulse bench's lobe row at ff_cold, with the time from the peak to GDUMP's fall printed
     - the one-shot that was built is timed from NBIAS into a MIM, and its dump ended 7.73 ns after the peak at ff_cold, with the current back 9.42 ns after the edge at ss_cold; it is not kept (44), and the present return starts at TRIG's fall, so the impulse bench prints no dump time; lobe 8.3 to 11.7 % (system bench)
   * - 50
     - the budget left out its own fourth-window term, and the supply's parts exceeded its total
     - the 7 % claim and the supply figure
     - every term summed; the supply from the CI run
     - `make yield` prints each term; system bench's supply row
     - measured budget 13.5 mV (9.0 %) at ss_hot against the 9.8 mV aimed at (design notes, Error budget with light holds); supply 8.62 mA at tt

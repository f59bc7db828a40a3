# Design notes

Failures met while the first cut was brought up, each with its cause and fix. Figures are from schematic runs at tt unless a corner is named.

## Impulse path

- **Transient stalled at t = 0 with the well diodes.** The kit's `diode_pw2dn` model, used for the isolated p-well of each cascode, made the first time step collapse (timestep too small on the first code source's branch). The junction is now a 140 fF capacitor from X to VDD, the value the kit diode gives for 430 um2 at 1.3 V reverse bias.
- **Return ramps far too slow.** With a 0.42/1.6 um pull-down, GDUMP took 14 ns to fall through VDD/2 and GSW never returned within the period. GDUMP now falls through a stage starved from NBIAS (16 uA), and GSW rises through a 1/0.5 um PMOS.
- **Window 0.85 ns wide.** The delay stage was sized against a 0.75 V bias, and NBIAS sits at 0.695 V in the DAC. The starved device went from 8 to 12 um and the delay capacitor from 2.5 to 2 um square, which gives about 0.5 ns.
- **Window width moved by 2.5 times over corners.** The starved ramp itself held within 10 %, but the inverter that reads it switched at a threshold that moved by about 0.3 V between ss_cold and ff_hot, so the width ran from 0.31 to 0.76 ns, and the detector's trip point from 141 to 266 mV. The window now closes four 0.25 um stages after A4, the edge that drives the switch, so its end follows the impulse, and it opens two stages after TRIG. The trip point then spread over 23 mV.
- **Window opening too close to the peak at ss_cold.** Two inverters ahead of the switch drivers hold the impulse back by about 40 ps, so the window opens 100 to 130 ps ahead of the peak. That brought the spread of the trip point to 16 mV (148 to 164 mV with the target level of 92 mV). Four inverters made it worse again (22 mV).
- **Step error of 39 % of an LSB at ss_cold.** When a bit is steered, its units' drain node jumps between the levels of S and of the dump node SD, and the units' gate-drain overlap couples that jump into NBIAS. NBIAS carries about 25 pF of unit gates on a 125 uA diode, so it takes 13 to 18 ns to recover, longer than the 10 ns from F0 to R1. Taking out the 9 kohm filter made it worse (95 %), because the recovery is set by the gate load, not by the filter. The fix is to hold the units' drains still (a cascode for each bit, with about 120 mV of the 175 mV headroom at ss_cold) or to keep SD at S's level at every code. Until then the row is open.
- **Recharge swing of 38 mV.** The current moves from the dump back to the switch in about 0.5 ns, because GSW rises faster than GDUMP falls. It is under a third of the impulse and 10 ns away from it. Slower, matched ramps are left for the corner work.

## Detector and comparator

- **Window switch too weak.** A regular switch of 1 to 4 um had about 1 kohm on, and a hold gained only 15 mV a window. A low-threshold switch of 8 um is used. Larger switches coupled more of WIN's edge into the source node.
- **Holds too low for the comparator.** Regular followers left the holds at 0.6 to 0.65 V at tt. Low-threshold followers put them at 0.79 to 0.93 V over corners.
- **Source node dumping charge.** With a 2 uA sink the source rested about 0.1 V above the hold and dumped charge into it at every window. The sink is 50 uA, with a matching follower for the reset level.
- **Sinks at half their current.** The sinks were sized as 13/32 of a 32 um DAC unit, but the unit is 64 um, so they carried 25 uA. At 26 um they carry 50 uA, and the replica's drift between two bits with the same target fell from 2.6 to 0.9 mV at tt.
- **Reset unfinished at ss_cold.** Regular reset switches had under 1 V of gate drive against a threshold near 0.9 V. Low-threshold reset switches finish within 10 ns.
- **Comparator offset of 2.6 mV with no mismatch.** An SR latch hung on the StrongARM outputs loads them by its state. Two equal inverters now sit between them and a NOR latch.
- **Input pair sigma of 1.91 mV.** W=20 L=1 became W=20 L=2, for 1.43 mV over 30 samples. The latch devices stay at L=0.5, because L=1 slowed the decision to 2.9 ns.
- **Detector gain of 0.41, not 0.75.** Even an ideal window switch gave only 0.47. The follower with its body effect has 0.75 on its own, the top of a 230 ps impulse in the window counts for about 0.8 of its height, and the source node shares its charge with the hold at each opening. The comparator's 1.43 mV therefore refers to about 3.5 mV at the port, and the mismatch row carries that.

## Benches

- **Step error dominated by the time step.** With the solver's own steps (100 ps limit) the impulse bench gave 24.7 % of an LSB for a step that a 10 ps, reltol 1e-4 run put at 15 %. Every bench now includes a grid of breakpoints, every 5 ps from 150 to 550 ps after each trigger edge (benches/time_grid.inc, written by benches/time_grid.py). The two runs still differ by about 0.3 mV on a single peak, so step_error_pct carries a few percent of noise.
- **Delays quantised to the grid.** The peak time fell on grid points, so delay_spread_ps read exactly 20. The peak is now the vertex of a parabola through the largest sample and its neighbours.
- **Slow DC-block tail after a code step.** The 40 pF DC block and the 50 ohm load settle with a 2 ns time constant, so 10 ns after a 2 mA step about 0.7 % of the step is still on OUT. This is most of the step error (15 to 17 % of an LSB at tt). A smaller block would settle faster but deepens the negative tail that the lobe figure counts.
- **System run aborted at 245 ns.** `set xtrtol=7`, which relaxes the truncation tolerance that XSPICE tightens, let the step grow until the VSS bond inductor's branch could not converge. The system bench runs at the default tolerance, in about 150 s.

- **Replica slope read low.** A 20 mV step of VTGT at a bit boundary reached the replica's gate only in part, because the gate's bias resistor and coupling capacitor give 130 ns. The detector bench now runs twice from t = 0, with the target level 10 mV higher in the second run.
- **Comparisons in control lines.** `<` and `>` are output redirections inside `.control`, so `let` and `if` wrote files instead of comparing. The benches use `lt` and `gt`.

## Logic and co-simulation

- **Double clocking through the bridge.** An adc_bridge gives x between in_low and in_high, and Verilog counts 0 to x and x to 1 as two rising edges. Both thresholds are VDD/2, so there is no x band.
- **Slow first co-simulation.** The tran step argument becomes the largest step, which gave 43,000 points. The benches give 100 ps and let the truncation error set the step.
- **Wrong waveform after a measure.** A measure named like a node (code4) replaced that node's vector. Measures have their own names.
- **Icarus warning about an inherited timescale.** Both RTL files set their own timescale.

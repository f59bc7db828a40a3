# Design notes

Failures met while the first cut was brought up, each with its cause and fix. Figures are from schematic runs at tt unless a corner is named.

## Impulse path

- **Transient stalled at t = 0 with the well diodes.** The kit's `diode_pw2dn` model, used for the isolated p-well of each cascode, made the first time step collapse (timestep too small on the first code source's branch). The junction is now a 140 fF capacitor from X to VDD, the value the kit diode gives for 430 um2 at 1.3 V reverse bias.
- **Return ramps far too slow.** With a 0.42/1.6 um pull-down, GDUMP took 14 ns to fall through VDD/2 and GSW never returned within the period. GDUMP now falls through a stage starved from NBIAS (16 uA), and GSW rises through a 1/0.5 um PMOS.
- **Window 0.85 ns wide.** The delay stage was sized against a 0.75 V bias, and NBIAS sits at 0.695 V in the DAC. The starved device went from 8 to 12 um and the delay capacitor from 2.5 to 2 um square, which gives about 0.5 ns.
- **Recharge swing of 38 mV.** The current moves from the dump back to the switch in about 0.5 ns, because GSW rises faster than GDUMP falls. It is under a third of the impulse and 10 ns away from it. Slower, matched ramps are left for the corner work.

## Benches

- **Step error dominated by the time step.** With the solver's own steps (100 ps limit) the impulse bench gave 24.7 % of an LSB for a step that a 10 ps, reltol 1e-4 run put at 15 %. Every bench now includes a grid of breakpoints, every 5 ps from 150 to 550 ps after each trigger edge (benches/time_grid.inc, written by benches/time_grid.py). The two runs still differ by about 0.3 mV on a single peak, so step_error_pct carries a few percent of noise.
- **Delays quantised to the grid.** The peak time fell on grid points, so delay_spread_ps read exactly 20. The peak is now the vertex of a parabola through the largest sample and its neighbours.
- **Slow DC-block tail after a code step.** The 40 pF DC block and the 50 ohm load settle with a 2 ns time constant, so 10 ns after a 2 mA step about 0.7 % of the step is still on OUT. This is most of the step error (15 to 17 % of an LSB at tt). A smaller block would settle faster but deepens the negative tail that the lobe figure counts.
- **System run aborted at 245 ns.** `set xtrtol=7`, which relaxes the truncation tolerance that XSPICE tightens, let the step grow until the VSS bond inductor's branch could not converge. The system bench runs at the default tolerance, in about 150 s.

## Logic and co-simulation

- **Double clocking through the bridge.** An adc_bridge gives x between in_low and in_high, and Verilog counts 0 to x and x to 1 as two rising edges. Both thresholds are VDD/2, so there is no x band.
- **Slow first co-simulation.** The tran step argument becomes the largest step, which gave 43,000 points. The benches give 100 ps and let the truncation error set the step.
- **Wrong waveform after a measure.** A measure named like a node (code4) replaced that node's vector. Measures have their own names.
- **Redirect in a control line.** `>` inside a `let` is taken as an output redirect, so `gt` is used.
- **Icarus warning about an inherited timescale.** Both RTL files set their own timescale.

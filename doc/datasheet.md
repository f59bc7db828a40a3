# CUPIT datasheet

CUPIT is the impulse transmitter of an industrial ultra-wideband radar chip, a SKY130 hard IP block. A DC current from a 5-bit DAC is stored in the storage inductor of an LC ladder. Each rising trigger edge cuts off a cascode current switch, and the stored current leaves as one positive impulse of about 150 mV and 200 ps at half maximum into the 50 ohm antenna port. There is no oscillator. At every power-up a successive-approximation loop with a gated peak detector and an auto-zeroed comparator (two gain stages whose offsets are stored at each bit's detector reset, ahead of a StrongARM latch) sets the DAC code, so the calibrated peak sits near 150 mV at every corner.

```
            IREF                                     VCM  VTGT
             |                                        |    |
TRIG --> edge chain --GSW/GDUMP--> switch pair --D--> ladder --OUT--> 50 ohm
           |   |                      | S                 |
           |   +--WIN---------------+ |                   +--> detector + replica --VDET/VREP--> auto-zero + latch
           CLK                      | DAC <--B[4:0]--+                 ^ DET_RST                     |  ^ STROBE
           +--> calibration logic ---------------------+-----------------+-----------------------------+  |
                     |         <------------------------------------- CMP -------------------------------+
                     +--> DONE, CLIP, CODE[4:0]
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| TRIG | input | rising edge fires the impulse; high for 3 ns or more and low for 7 ns or more |
| RST_N | input | low holds the logic in reset, and its release starts a calibration; released 2 us or more after VCM, VTGT and IREF are valid |
| OUT | output | antenna port, 50 ohm to VSS outside the block |
| IREF | input | 125 uA reference current sunk into the block |
| VCM | input | detector bias level |
| VTGT | input | replica gate level; VTGT - VCM is the target level |
| DONE | output | the search has finished and the code is held |
| CLIP | output | the search ended at code 0 or 31, so the target may lie outside the DAC's range |
| CODE[4:0] | output | DAC code |

TRIG must run without a gap from the release of RST_N until DONE rises. A gap leaves both hold capacitors floating during a decision, so the search then needs a new RST_N pulse. After DONE the code is held and the trigger may stop.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.7 to 1.9 V, entering through 0.5 nH and 0.2 ohm (VSS through 0.1 nH) |
| temperature | -40 to 125 C |
| trigger | 0 to VDD at 50 MHz, 100 ps edges, through 50 ohm |
| load | 50 ohm to VSS with a 150 fF pad |
| IREF | 125 uA |
| VCM | 1.5 V |
| target level (VTGT - VCM) | 134.7 mV |

The five corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ff_hot (1.9 V, 125 C), ss_hot (1.7 V, 125 C) and ff_cold (1.9 V, -40 C), with the kit's resistors and capacitors at their high end in the slow corners and their low end in the fast ones.

## Performance

The figures below come from one CI run of `signoff run signoff/cupit.toml` (`.ci/run` in a clean clone, 55 min on five cores) on the design with VCM at 1.5 V and a target level of 134.7 mV. In that run the switch, the DAC and the ladder capacitors are simulated from their extraction and the edge chain, the detector and the comparator from their schematics, a mixed netlist that signoff labels "schematic". Limits are the specification's unless a row is marked as the project's own. Mismatch rows are eight samples at tt for the system bench and thirty for the offset and detector benches. The model rows come from the model bench of the same run, which takes its parameters from block runs and compares the model's 32 peaks with the codes bench's. The logic and flow rows come from the logic bench and the flow of the same run, which have no corner. The table is written from the run's folder by doc/results.py.

<!-- results table, written by doc/results.py -->
| figure | bench | tt | ss_cold | ff_hot | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|---|
| calibrated peak (mV) | system | 151.1 | 148.0 | 146.8 | 151.7 | 149.0 | 127.5 to 172.5 (stretch 139.5 to 160.5) |
| final code | system | 16 | 18 | 14 | 17 | 15 |  |
| calibrated peak, 8 mismatch samples (mV) | system | 146.5 to 151.2 |  |  |  |  | 127.5 to 172.5 |
| width at half maximum (ps) | system | 201.2 | 213.3 | 200.2 | 209.5 | 196.0 | 600 (stretch 400) |
| largest lobe within 2 ns (%) | system | 10.1 | 8.3 | 11.7 | 10.2 | 10.3 | 20 |
| calibration (trigger periods) | system | 28 | 28 | 28 | 28 | 28 | 32 |
| missed impulses after calibration | system | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current once calibrated (mA) | system | 8.62 |  |  |  |  | 12 at tt |
| trigger-to-peak delay (ps) | system | 348 | 402 | 319 | 422 | 285 |  |
| hold shift at the strobe (mV) | system | 0.001 | 0.001 | 0.002 | 0.004 | 0.000 | 0.5 (project) |
| held difference over the fourth window (mV) | system | 0.291 | 0.395 | 0.351 | 0.553 | 0.288 | 0.2 (project) |
| peak at code 16 before calibration (mV) | impulse | 151.2 | 140.0 | 155.9 | 147.7 | 153.5 | 127.5 to 172.5 (stretch) |
| step error after a code step (% of an LSB) | impulse | 6.7 | 16.5 | 9.5 | 16.9 | 11.5 | 25 (project) |
| drift over 30 periods (% of an LSB) | impulse | 1.37 | 1.39 | 0.98 | 0.05 | 1.13 | 25 (project) |
| recharge swing (% of the peak) | impulse | 6.4 | 5.8 | 5.8 | 6.0 | 7.6 | 10 (project) |
| delay spread over 32 codes (ps) | codes | 6.8 | 10.2 | 3.0 | 6.0 | 4.7 | 25 |
| peak at code 0 (mV) | codes | 80.2 | 75.0 | 80.4 | 79.5 | 81.5 | 110 (project) |
| peak at code 16 (mV) | codes | 150.3 |  |  |  |  | 145 to 155 at tt (project) |
| peak at code 31 (mV) | codes | 214.7 | 195.3 | 222.4 | 199.9 | 219.4 | 190 (project) |
| DAC headroom at code 31 (mV) | codes | 273.8 | 174.7 | 307.6 | 66.6 | 482.5 | 50 (project) |
| smallest code step (mV) | codes | 3.72 | 3.09 | 4.02 | 2.87 | 3.71 | 0 (project) |
| comparator offset, sigma of 30 (mV) | offset | 0.17 |  |  |  |  | 2 |
| comparator decision for 2 mV (ns) | offset |  | 1.04 |  |  |  | 5 at ss_cold (project) |
| comparator load on VDET (fF) | offset |  | 18.0 |  |  |  |  |
| detector trip point (mV) | detector | 152.2 | 149.9 | 148.0 | 155.2 | 151.9 | 142.5 to 157.5 (project) |
| trip point less half an LSB (mV) | detector | 150.1 | 147.9 | 145.7 | 153.3 | 149.7 | 147.5 to 152.5 (project) |
| trip point, sigma of 30 (mV) | detector | 1.63 |  |  | 2.04 |  | 1.2 (project) |
| detector gain | detector | 0.723 | 0.759 | 0.685 | 0.632 | 0.763 | 0.75 (project) |
| hold settling, fourth window (mV) | detector | 0.52 | 0.47 | 0.22 | 0.69 | 0.14 | 0.5 (project) |
| window's close after the impulse's top (ps) | detector | 109 | 148 | 90 | 166 | 67 |  |
| window switch overdrive (V) | detector |  | 0.18 |  | 0.28 |  | 0.15 (project) |
| model against transistors, worst of 32 codes (%) | model | 1.25 | 1.27 | 1.15 | 2.57 | 0.85 | 10 |
| model's own search, final code | model | 16 | 18 | 14 | 18 | 15 |  |
| model's own search, calibrated peak (mV) | model | 149.6 | 146.3 | 145.5 | 153.6 | 148.8 |  |
| failed checks of the logic bench and the reset test | logic | 0 |  |  |  |  | 0 |
| unknown outputs after reset | logic | 0 |  |  |  |  | 0 |
| routing, antenna and design-rule violations | flow | 0 |  |  |  |  | 0 |
| worst setup slack, slow and fast Liberty with 5 % derate (ns) | flow | 0.273 |  |  |  |  | 0 |
| worst hold slack, same corners (ns) | flow | 0.108 |  |  |  |  | 0 |
<!-- end of results table -->

The rows that miss their limits are the detector's gain, its hold settling, the held difference's settling over the fourth window, the centre and the trip point's sigma, all project rows, and all listed under Not met below.

### Calibrated peak with mismatch and noise (model)

`make yield` runs the model's own search over 10,000 draws (seed 1) of the detector's trip point, the comparator's offset and the holds' noise at each decision, with each corner's model parameters from the CI run's model bench and the sigmas in measure/yield_sigmas.toml. These are model figures, not transistor figures.

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | min to max of 10,000 (mV) | inside 127.5 to 172.5 mV |
|---|---|---|---|---|---|---|
| tt | 150.07 | 2.04 | 143.96 | 156.18 | 145.36 to 157.93 | 100 % |
| ss_cold | 147.92 | 2.43 | 140.63 | 155.21 | 138.62 to 153.96 | 100 % |
| ff_hot | 145.70 | 2.47 | 138.28 | 153.12 | 136.38 to 154.50 | 100 % |
| ss_hot | 153.16 | 2.43 | 145.87 | 160.46 | 145.66 to 161.55 | 100 % |
| ff_cold | 149.70 | 2.47 | 142.30 | 157.10 | 140.16 to 157.46 | 100 % |

The sigmas are the detector bench's thirty-sample trip point (1.63 mV at tt and 2.04 mV at ss_hot from the CI run; ss_cold, ff_hot and ff_cold were not sampled on this front end and take the ss_hot figure), the offset bench's residual of 0.17 mV at the holds from the CI run, and 0.35 to 0.38 mV rms of hold noise from .noise, an estimate. Every draw meets the specification's 15 %. The 7 % stretch (139.5 to 160.5 mV) holds at 3 sigma at four corners, and the band reaches 138.3 mV at ff_hot, where the centre of the trip point sits lowest. `make yield` prints each sigma's source and each term of the budget at 3 sigma. The model's own search without mismatch ends on the system bench's code at four corners and one code higher at ss_hot (18 against 17), shown in the table above.

### Drawn blocks (each block's own configuration, extracted)

| block | DRC | LVS | row | tt | worst corner | limit |
|---|---|---|---|---|---|---|
| cupit_switch | 0 errors | match | release drop at 5.9 mA (mV) | 1386.1 | 1474.5 at ss_hot | 1500 |
| cupit_ladder_caps | 0 errors | match | capacitance (pF) | 41.39 | 36.79 at ff_hot | 35 to 48 |
| cupit_dac | 0 errors | match | current at code 31 (mA) | 5.58 | 5.29 at ss_cold | 5.0 to 6.75 |

## Waveforms

The plots are made by `make datasheet-plots RUNS=FOLDER` (doc/plot_datasheet.py) from the data files of the same CI run, with FOLDER holding its spec/system and spec/codes folders. Every waveform is from the mixed netlist.

![Calibrated impulse at the five corners](datasheet_impulses.png)

The last impulse of each corner's system run, once calibrated.

![Peak against code](datasheet_codes.png)

Peak against code from each corner's codes bench. The shaded band is the specification's 127.5 to 172.5 mV.

![Search trajectory](datasheet_search.png)

Code and peak of every impulse from the release of RST_N, from the system bench. Each bit takes five periods (one with the detector in reset and four impulses), and the grey lines mark the bits. Note that the peak lags the code by one impulse after each step, because the code changes at the falling edge before the impulse.

![Spectrum of the calibrated impulse at tt](datasheet_spectrum.png)

Energy spectral density of the last calibrated impulse at tt, from 0.5 ns before the trigger edge to 3.5 ns after it, so the recharge swing is left out. It is within 10 dB of its top from DC to 2.5 GHz.

## Layout

The switch, the DAC and the ladder capacitors are drawn. The inductors are outside the block.

![cupit_switch](layout_cupit_switch.png)

![cupit_dac](layout_cupit_dac.png)

![cupit_ladder_caps](layout_cupit_ladder_caps.png)

## Sensitivity to the references and the supply

The loop calibrates to the detector's trip point, so an error of VTGT - VCM or of IREF moves the calibrated peak by the trip point's change. After DONE the code is held, and the supply then moves the impulse directly. These are schematic figures at tt from `make sweep-references` (the detector bench with the target level 1 mV and IREF 5 % off, the impulse bench with VDD 10 mV off), written by tools/sensitivities.py:

| sensitivity | settings | figure | low (mV) | high (mV) | slope | unit |
|---|---|---|---|---|---|---|
| calibrated peak against VTGT - VCM | 133.7 and 135.7 mV | detector trip point | 150.84 | 153.66 | +1.410 | mV per mV |
| calibrated peak against IREF | 118.75uA and 131.25uA | detector trip point | 153.79 | 150.81 | -0.299 | mV per % |
| held code's peak against VDD | 1.79 and 1.81 V | impulse bench's peak at code 16 | 150.82 | 151.57 | +0.375 | mV per 10 mV |

A reference budget of 1 mV on VTGT - VCM and 2 % on IREF therefore costs about 1.4 and 0.6 mV of calibrated peak, and 100 mV of supply change after calibration about 3.8 mV.

## Trigger-to-peak jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from .noise. It matters because several transmitters are to be combined coherently by a delay line with picosecond steps. `make jitter` runs benches/jitter_noise.sp on the mixed netlist at code 16 through benches/jitter.toml, and measure/jitter.py computes the figure.

The estimate is the noise at the switch's gate (GSW) divided by GSW's slope where it crosses the switch's threshold:

- a transient gives GSW's slope at the threshold, which is the switch's source level plus its threshold voltage with that source level, and GSW's 10 to 90 % fall time;
- the trigger's DC level is set by bisection so that GSW sits on that threshold, and .noise gives the output noise density at GSW and an AC run the gain from the trigger source;
- the density is integrated from 1 kHz to the edge's bandwidth, 0.35 over the fall time.

Held at its trip point, the chain has a DC gain of 1e8 to 4e8, far above the ratio of slopes that an edge sees as it passes through (about 2). Where the small-signal gain exceeds that ratio, the noise is referred to the trigger and brought back with the slope ratio. Without this limit the integrated figure is kilovolts. The supply's 0.2 ohm bond resistance is shorted for the operating points, because its drop moves every stage's trip point with the switch's state and leaves no DC solution near the threshold.

| corner | GSW threshold (V) | GSW slope (V/ns) | edge bandwidth (GHz) | noise at GSW (uV) | jitter estimate (fs rms) |
|---|---|---|---|---|---|
| tt | 1.317 | 35.3 | 8.6 | 1588 | 45 |
| ss_hot | 1.057 | 26.6 | 6.5 | 1512 | 57 |

Both runs are `make jitter` (about 75 s of ngspice CPU a corner), made on the front end before the preamplifier. The edge chain and the switch that set the figure are unchanged since, and the run was not repeated. The estimate is about 60 fs or less, small against a picosecond delay step. At tt the limited density is flat near 20 nV/sqrt(Hz) from 100 MHz to 3 GHz, about 10 nV/sqrt(Hz) referred to the trigger, against 0.9 nV/sqrt(Hz) from the 50 ohm source, so the chain's first stages set it. Noise below 100 MHz adds about 7 % to the integrated figure. The estimate leaves out the trigger source's own jitter.

## Not met and not built

These are copied from signoff/pending, the list that CI prints:

- **Detector gain**, 0.632 at ss_hot (0.723 tt, 0.685 ff_hot; met at ss_cold and ff_cold) against 0.75. The light holds lag the follower's source through the window switch. Window switches of 12, 20 and 28 um, a sink that keeps the follower on and a follower with its body on VSS were tried.
- **Hold settling**, 0.69 mV at ss_hot and 0.52 mV at tt against 0.5 mV. The 20 um window switches move the light holds more in the fourth window, and the 12 um ones met the row at every corner but left the trip point over its row at ss_hot.
- **Held difference over the fourth window**, 0.29 to 0.55 mV (system bench) against 0.2 mV, down from 1.29 to 1.66 mV.
- **Centre of the trip point**, 145.7 mV at ff_hot and 153.3 mV at ss_hot against 147.5 to 152.5 mV. The trip point is the target level over the gain, and the gain still spans 0.63 to 0.76.
- **Trip point sigma**, 2.04 mV at ss_hot and 1.63 mV at tt against 1.2 mV. The followers' and sinks' own offsets remain, and the same follower sampled twice, which would cancel them, is not built.
- **Comparator input pair**, 4.2 mV of offset sigma for the pair alone against the specification's 2 mV. The stored offset brings the comparator to 0.17 mV, and a pair that meets 2 mV on its own loads each hold with about 83 fF and slows the holds' settling.
- **CI time.** The run-time table totals 13,210 s against 15,424 s for the tree before these changes on the same machine, but not three quarters of the tree before the preamplifier.
- **Crossed corners** (`make crossed-corners`, not locked corners). The trip point reads 141.4 mV at sf_hot and 161.9 and 162.7 mV at fs_hot and fs_cold against 142.5 to 157.5 mV, and the DAC headroom 49.4 mV at fs_hot against 50 mV. The whole loop calibrates to 159.6 mV at fs_hot and 144.4 mV at sf_cold.
- **TRIG low for 7 ns**, which the port table allows. The current is not back at the next rising edge, and the search ends at code 31 with CLIP (129.1 mV at ss_cold). A one-shot return mended this but raised the recharge swing over 10 % at three corners and disturbed the holds, and is not kept.

The calibrated peak meets the specification's 15 % and the stretch 7 % at all five corners without mismatch, and 15 % in every mismatch sample.

Not built or not run in the figures above:

- The detector, the comparator and the edge chain are not drawn, so no figure here is from a fully extracted core.
- The mismatch samples of the system bench run at tt in CI. `make mismatch-corners` was not run on this front end; on the preamplifier's front end eight samples each at ss_hot and ff_cold gave 141.6 to 159.9 mV and 142.3 to 153.5 mV (design notes, section Recorded runs).
- The jitter estimate above was made on the front end before the preamplifier and not repeated.

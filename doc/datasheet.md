# CUPIT datasheet

CUPIT is the impulse transmitter of an industrial ultra-wideband radar chip, a SKY130 hard IP block. A DC current from a 5-bit DAC is stored in the storage inductor of an LC ladder. Each rising trigger edge cuts off a cascode current switch, and the stored current leaves as one positive impulse of about 150 mV and 200 ps at half maximum into the 50 ohm antenna port. There is no oscillator. At every power-up a successive-approximation loop with a gated peak detector and a StrongARM comparator sets the DAC code, so the calibrated peak sits near 150 mV at every corner.

```
            IREF                                     VCM  VTGT
             |                                        |    |
TRIG --> edge chain --GSW/GDUMP--> switch pair --D--> ladder --OUT--> 50 ohm
           |   |                      | S                 |
           |   +--WIN---------------+ |                   +--> detector + replica --VDET/VREP--> comparator
           CLK                      | DAC <--B[4:0]--+                 ^ DET_RST                |  ^ STROBE
           +--> calibration logic ---------------------+-----------------+------------------------+  |
                     |         <-------------------------------- CMP -------------------------------+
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
| target level (VTGT - VCM) | 119.8 mV |

The five corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ff_hot (1.9 V, 125 C), ss_hot (1.7 V, 125 C) and ff_cold (1.9 V, -40 C), with the kit's resistors and capacitors at their high end in the slow corners and their low end in the fast ones.

## Performance

The figures below come from one CI run of `signoff run signoff/cupit.toml` (`.ci/run` in a clean clone, 17 min on 8 cores) on the design with VCM at 1.5 V and a target level of 119.8 mV. In that run the switch, the DAC and the ladder capacitors are simulated from their extraction and the edge chain, the detector and the comparator from their schematics. signoff labels such a mixed netlist "schematic", and the tables below say "mixed". Limits are the specification's unless a row is marked as the project's own. Mismatch rows are eight samples at tt for the system bench and thirty for the offset and detector benches.

### Impulse and calibration (system bench, whole circuit with its logic, mixed)

| row | tt | ss_cold | ff_hot | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| calibrated peak (mV) | 146.8 | 143.3 | 147.1 | 151.7 | 144.7 | 127.5 to 172.5 |
| calibrated peak, stretch (mV) | 146.8 | 143.3 | 147.1 | 151.7 | 144.7 | 139.5 to 160.5 (stretch) |
| calibrated peak, 8 mismatch samples (mV) | 143.2 to 148.9 | | | | | 127.5 to 172.5 |
| final code | 15 | 17 | 14 | 17 | 14 | |
| width at half maximum (ps) | 202.1 | 215.2 | 201.6 | 209.9 | 195.3 | 600 (stretch 400) |
| largest lobe within 2 ns (% of the peak) | 9.7 | 7.8 | 11.3 | 10.1 | 10.2 | 20 |
| calibration (trigger periods) | 28 | 28 | 28 | 28 | 28 | 32 |
| missed impulses after calibration | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current once calibrated (mA) | 8.42 | | | | | 12 at tt |
| trigger-to-peak delay (ps) | 348 | 402 | 319 | 422 | 286 | |
| hold shift at the strobe (mV) | 0.023 | 0.018 | 0.021 | 0.012 | 0.024 | 0.5 (project) |

### Impulse path (impulse and codes benches, mixed)

| row | tt | ss_cold | ff_hot | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| peak at code 16 before calibration (mV) | 151.3 | 139.3 | 156.4 | 147.6 | 153.8 | 127.5 to 172.5 (stretch) |
| delay spread over 32 codes (ps) | 7.4 | 10.6 | 3.5 | 6.4 | 7.0 | 25 |
| peak at code 16 (mV) | 150.4 | | | | | 145 to 155 at tt (project) |
| peak at code 0 (mV) | 80.3 | 74.1 | 80.8 | 79.4 | 81.7 | 110 (project) |
| peak at code 31 (mV) | 214.9 | 194.7 | 222.9 | 199.9 | 219.7 | 190 (project) |
| smallest code step (mV) | 3.71 | 3.09 | 4.02 | 2.87 | 3.70 | 0 (project) |
| DAC headroom at code 31 (mV) | 273.8 | 174.8 | 307.6 | 66.9 | 482.5 | 50 (project) |
| step error after a code step (% of an LSB) | 6.9 | 16.5 | 9.6 | 16.4 | 11.7 | 25 (project) |
| drift over 30 periods (% of an LSB) | 1.34 | 1.48 | 0.92 | 0.17 | 1.10 | 25 (project) |
| recharge swing (% of the peak) | 6.4 | 5.9 | 5.8 | 6.0 | 7.6 | 10 (project) |

### Detector and comparator (detector and offset benches, mixed)

| row | tt | ss_cold | ff_hot | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| comparator offset, sigma of 30 (mV) | 1.39 | | | | | 2 |
| comparator decision for 2 mV (ns) | | 2.87 | | | | 5 at ss_cold (project) |
| detector trip point (mV) | 149.2 | 145.6 | 150.0 | 155.5 | 148.4 | 142.5 to 157.5 (project) |
| trip point, sigma of 30 (mV) | 2.17 | | | 3.00 | | 3 (project) |
| detector gain | 0.698 | 0.716 | 0.653 | **0.590** | 0.751 | 0.75 (project) |
| hold settling, fourth window (mV) | **5.13** | **4.31** | **6.56** | **6.92** | **4.38** | 0.5 (project) |
| window switch overdrive (V) | | 0.19 | | 0.28 | | 0.15 (project) |

Figures in bold miss their limit. The trip point's sigma at ss_hot is 2.997 mV against 3 mV.

### Model (model bench, mixed)

The model bench ran in the same CI run. It takes the model's parameters from its own block runs at each corner and compares the model's peak with the transistors' over the 32 codes. The yield row is `make yield`'s model search over 10,000 draws (seed 1) of the detector's and the comparator's offsets, with those parameters and the CI run's thirty-sample sigmas (2.17 mV at tt and 3.00 mV elsewhere at the port for the detector, 1.39 mV at the holds for the comparator). It is a model figure.

| row | tt | ss_cold | ff_hot | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| model against transistors, worst of 32 codes (%) | 0.99 | 0.74 | 0.22 | 0.47 | 1.10 | 10 |
| calibrated peak over 10,000 offset draws, model, min to max (mV) | 134.5 to 160.5 | 127.9 to 158.6 | 133.3 to 161.0 | 139.3 to 169.7 | 132.6 to 159.4 | 127.5 to 172.5 |
| same, mean and 3 sigma (mV) | 147.0, 9.7 | 143.7, 11.4 | 147.6, 11.8 | 153.5, 12.0 | 146.1, 11.3 | |
| draws inside 127.5 to 172.5 mV (%) | 100 | 100 | 100 | 100 | 100 | |

### Logic (logic bench and flow, no corner)

These ran in the same CI run, as the command benches logic and flow.

| row | figure | limit |
|---|---|---|
| failed checks of the logic bench | 0 | 0 |
| unknown outputs after reset in Icarus | 0 | 0 |
| routing, antenna and design-rule violations | 0 | 0 |
| worst setup slack, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate (ns) | 0.532 | 0 |
| worst hold slack, same corners (ns) | 0.103 | 0 |

The four planted faults are caught in that run: the DAC's steering labels swapped (LVS) and bit 4 built with eight units (its full-scale row) in the DAC's configuration, and the replica's follower at half width (trip point) and the logic keeping a bit on the wrong decision (logic bench) in the main one.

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

Both runs are `make jitter` (about 75 s of ngspice CPU a corner). The estimate is about 60 fs or less, small against a picosecond delay step. At tt the limited density is flat near 20 nV/sqrt(Hz) from 100 MHz to 3 GHz, about 10 nV/sqrt(Hz) referred to the trigger, against 0.9 nV/sqrt(Hz) from the 50 ohm source, so the chain's first stages set it. Noise below 100 MHz adds about 7 % to the integrated figure. The estimate leaves out the trigger source's own jitter.

## Not met and not built

These are copied from signoff/pending, the list that CI prints:

- **Detector gain**, 0.59 at ss_hot (0.70 tt, 0.72 ss_cold, 0.65 ff_hot, 0.75 ff_cold) against 0.75. The window switch's resistance leaves the holds partly averaging the source node. A first cut, body-on-source followers with a divided replica, and a narrow window with small holds were tried (3 attempts).
- **Hold settling**, 6.9 mV at ss_hot (5.1 tt, 4.3 ss_cold, 6.6 ff_hot, 4.4 ff_cold) against 0.5 mV. After each strobe the comparator's tail creeps up through its input pair and drags both holds by 4 to 7 mV over a bit, while their difference moves 0.2 to 0.8 mV. A lower reset level, seven and nine sink units, a wider window NOR, the tail precharged to VDD, an NMOS tail precharge and PMOS input followers were tried (6 attempts).
- **Crossed corners** (`make crossed-corners`, not locked corners). The trip point reads 163.2 mV at fs_hot against 157.5 mV (143.5 mV at sf_cold), and the DAC headroom 49.5 mV at fs_hot against 50 mV. The skewed corners move the detector window's width through its NMOS-to-PMOS balance. A PMOS-limited close stage and a close from B2 were tried (2 attempts).

The loop still ends within one LSB under the detector's trip point at every corner, and the calibrated peak meets the specification's 15 % and the stretch 7 % at all five corners.

Not built or not run in the figures above:

- The detector, the comparator and the edge chain are not drawn, so no figure here is from a fully extracted core.
- The mismatch samples of the system bench run at tt in CI. Eight samples each at ss_hot and ff_cold give 148.4 to 155.9 mV and 143.9 to 149.4 mV (`make mismatch-corners`, design notes, section Recorded runs).

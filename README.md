# CUPIT

CUPIT is the impulse transmitter of an industrial ultra-wideband radar chip, a SKY130 hard IP block. Its datasheet, with every row at every corner, the plots and the jitter estimate, is doc/datasheet.md. A DC current from a 5-bit DAC is stored in the storage inductor of an LC ladder, and each rising trigger edge cuts off a cascode current switch, so the stored current leaves as one positive impulse of about 150 mV and 200 ps at half maximum into the 50 ohm antenna port. There is no oscillator. The edge times the impulse and the stored current sets its height. At every power-up a successive-approximation loop with a gated peak detector and an auto-zeroed comparator (two gain stages whose offsets are stored at each bit's detector reset, ahead of a StrongARM latch) sets the DAC code, so the calibrated peak lies near 150 mV at every corner.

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

## Results

Every figure below comes from the CI run of `signoff run signoff/cupit.toml` (`.ci/run` in a clean clone, 55 min on five cores of an 8-core machine whose other three cores ran other simulations, 13,383 s in the run-time table; an earlier run of the same circuits gave the same table), with the switch, the DAC and the ladder capacitors simulated from their extraction and the edge chain, the detector and the comparator from their schematics. The limits are the specification's unless a row is marked as the project's own. The mismatch figures are eight samples at tt for the system bench and thirty for the offset and detector benches. The signoff verdict of that run is SIGNOFF OPEN: every row that misses its limit is listed in `signoff/pending`. The drawn blocks' own configurations end SIGNOFF PASS. The table is written from that run's folder by `python3 doc/results.py build/signoff/cupit --into README.md --into doc/datasheet.md`.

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

The loop calibrates to 146.8 to 151.7 mV at the five corners, inside the specification's 15 % and the stretch 7 %, and eight mismatch samples at tt span 146.5 to 151.2 mV. The comparator stores its offset at each bit's detector reset (0.17 mV sigma left at the holds) and loads each hold with about 18 fF, so the holds keep more of the impulse's top (gain 0.63 to 0.76 against 0.42 to 0.62 behind the preamplifier). The detector's gain, hold settling, the held difference's settling, the centre and the trip point's sigma still miss their project rows, and the comparator's input pair alone has 4.2 mV of offset sigma against the specification's 2 mV. These, and the short low phase of the trigger, are in `signoff/pending` and the design notes, under Front end with light holds.

The 3 sigma band of the calibrated peak over 10,000 draws of the detector's and the comparator's offsets and the holds' noise comes from the model (`make yield`, with the CI run's model parameters and sigmas), not from the transistors:

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | min to max of 10,000 (mV) | inside 127.5 to 172.5 mV |
|---|---|---|---|---|---|---|
| tt | 150.07 | 2.04 | 143.96 | 156.18 | 145.36 to 157.93 | 100 % |
| ss_cold | 147.92 | 2.43 | 140.63 | 155.21 | 138.62 to 153.96 | 100 % |
| ff_hot | 145.70 | 2.47 | 138.28 | 153.12 | 136.38 to 154.50 | 100 % |
| ss_hot | 153.16 | 2.43 | 145.87 | 160.46 | 145.66 to 161.55 | 100 % |
| ff_cold | 149.70 | 2.47 | 142.30 | 157.10 | 140.16 to 157.46 | 100 % |

The sigmas are the detector bench's thirty-sample trip point (1.63 mV at tt and 2.04 mV at ss_hot from the CI run; ss_cold, ff_hot and ff_cold were not sampled on this front end and take the ss_hot figure), the offset bench's residual of 0.17 mV at the holds from the CI run, and 0.35 to 0.38 mV rms of hold noise from .noise, an estimate. Every draw meets the specification's 15 %. The 7 % stretch (139.5 to 160.5 mV) holds at 3 sigma at four corners, and the band reaches 138.3 mV at ff_hot, where the centre of the trip point sits lowest. `make yield` prints each sigma's source and each term of the budget at 3 sigma.

![Calibrated impulse at tt](doc/impulse_tt.png)

The plot is the last impulse of the CI run's system bench at tt, the whole circuit after calibration with the drawn blocks from their extraction (151.1 mV at code 16). `make sim` makes the same run and redraws it.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Layout

The switch, the DAC and the ladder capacitors are drawn, and every bench of `signoff/cupit.toml` simulates their extraction. Each has its own configuration with one row, run at five corners on its extraction. The figures below come from the same CI run (`signoff run signoff/CELL.toml`):

| block | DRC | LVS | row | tt | worst corner | limit |
|---|---|---|---|---|---|---|
| cupit_switch | 0 errors | match | release drop at 5.9 mA (mV) | 1386.1 | 1474.5 at ss_hot | 1500 |
| cupit_ladder_caps | 0 errors | match | capacitance (pF) | 41.39 | 36.79 at ff_hot | 35 to 48 |
| cupit_dac | 0 errors | match | current at code 31 (mA) | 5.58 | 5.29 at ss_cold | 5.0 to 6.75 |

The planted layout fault (the B and BN labels of the DAC's steering pairs swapped) is caught by LVS, and the DAC fault (bit 4 built with eight units) by the DAC's full-scale row.

The drawings, the junctions that the extraction leaves out and the failures met on the way are in the design notes, under Layout.

## Set-up

Two commands do all of it, from the repository root (`make sim` and `make test` also draw the blocks first):

| command | what it does |
|---|---|
| `make sim` | the main job: installs the Python packages, builds the logic, runs the whole circuit at tt from reset release through calibration, writes `doc/impulse_tt.png` and prints the run's rows with each missed one named; it fails only where the run left no waveform or no figure |
| `make layout` | draws the switch, the DAC and the ladder capacitors into `build/gds/`; `make pictures` redraws their plots in `doc/` |
| `make test` | the tests: installs the Python packages, builds the logic, runs the measurement tests under pytest, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`make impulse`, `make codes`, `make system`, `make detector`, `make offset` and `make model` run one bench at one corner (`CORNER=ss_cold`, for example). `make logic` runs the logic bench and the reset test in Icarus, `make logic-slips` runs the bench against five deliberate slips of the logic, and `make flow` takes the logic through the OpenROAD flow on sky130hd into `build/flow/`. Runs that are too long for CI are make targets whose results are recorded in the design notes: `make sweeps` (supply, 20 % trigger duty, a 5 us trigger gap inside a bit, IREF at 80 and 120 %, power-up, the detector at both supply ends, TRIG high for 3 ns and low for 7 ns), `make mismatch-corners` (eight system samples at ss_hot and at ff_cold, thirty detector samples at ss_cold, ff_hot and ff_cold), `make crossed-corners` (each block's short bench at ten crossings of process, supply, temperature and passives, and the system at fs_hot and sf_cold), `make detector-budget` (the trip point's mismatch by device group, and the holds' noise), `make sweep-shape` (the trip point against the impulse's width through the port's load), `make sweep-references` (the calibrated peak's sensitivity to VTGT - VCM and IREF, and the held code's peak against VDD), `make sweep-close` (the detector's held level against WIN's close at tt and ss_hot, for the kept hold and the holds under benches/close/), `make yield` (the model's search over 10,000 offset and noise draws at each corner), `make jitter` (the jitter estimate) and `make datasheet-plots RUNS=FOLDER`.

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with XSPICE and d_cosim, and Icarus Verilog 13 with its `ivlng` library, for the logic in the loop.
- The SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest (`requirements.txt`), and GNU make.
- OpenROAD's stock flow under `$FLOW_HOME`, with OpenROAD, Yosys (with read_slang) and KLayout, for the logic's layout.
- Magic 8.3 with the kit's device generators, and a Python with KLayout's module (`$PYTHON_EXE`, else `python3`), for the layout scripts.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| TRIG | input | rising edge fires the impulse; high for 3 ns or more and low for 7 ns or more |
| RST_N | input | low holds the logic in reset, and its release starts a calibration; released 2 us or more after VCM, VTGT and IREF are valid |
| OUT | output | antenna port, 50 ohm to VSS outside the block |
| IREF | input | 125 uA reference current sunk into the block |
| VCM | input | detector bias level, 1.5 V |
| VTGT | input | replica gate level; VTGT - VCM is the target level, 134.7 mV |
| DONE | output | the search has finished and the code is held |
| CLIP | output | the search ended at code 0 or 31, so the target may lie outside the DAC's range |
| CODE[4:0] | output | DAC code |

TRIG must run without a gap from the release of RST_N until DONE rises. A gap leaves both hold capacitors floating during a decision, so the search needs a new RST_N pulse. After DONE the code is held and the trigger may stop. The detector's gates are biased from VCM and VTGT through 93 kohm, which needs about 1.7 us to settle at ss_hot, so RST_N waits 2 us for the references after power-up.

## Layout of the repository

| folder | contents |
|---|---|
| layout/ | the scripts that draw the switch, the DAC and the ladder capacitors, and the one that plots them |
| spice/ | one block a file: cupit_edge, cupit_switch, cupit_dac, cupit_ladder_caps, cupit_detector, cupit_comparator, and the levels above them (cupit_ladder, cupit_analog, cupit) |
| rtl/ | the calibration logic, its wrapper for d_cosim, and the real-number model of the analog path |
| benches/ | ngspice decks, the shared bench conditions and the time grid, the model's and the logic's SystemVerilog benches, and the crossed corners |
| measure/ | the measurement scripts that the benches run after ngspice, and the model bench's and the yield's scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | measurement tests, test inputs and the planted faults |
| flow/ | the OpenROAD flow's configuration, constraints and script for the calibration logic |
| doc/ | the datasheet, design notes, the design review and the plots with their scripts |

# CUPIT

CUPIT is the impulse transmitter of an industrial ultra-wideband radar chip, a SKY130 hard IP block. A DC current from a 5-bit DAC is stored in the storage inductor of an LC ladder, and each rising trigger edge cuts off a cascode current switch, so the stored current leaves as one positive impulse of about 150 mV and 230 ps into the 50 ohm antenna port. There is no oscillator. The edge times the impulse and the stored current sets its height. At every power-up a successive-approximation loop with a gated peak detector and a StrongARM comparator sets the DAC code, so the calibrated peak is 150 mV.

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

## Results

Every figure below comes from one run of `signoff run signoff/cupit.toml` on the schematic, before the switch, the DAC and the ladder capacitors were drawn. The bench that made each figure is named, and the limits are the specification's unless the row is marked as the project's own. The mismatch figures are eight samples at tt for the system bench and thirty for the offset bench.

| figure | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| calibrated peak (mV) | system | 153.5 | 169.4 | 149.8 | 127.5 to 172.5 | met |
| calibrated peak with mismatch (mV) | system | 140.3 to 162.0 | | | 127.5 to 172.5 | met |
| final code | system | 21 | 24 | 21 | | |
| width at half maximum (ps) | system | 223.7 | 220.2 | 226.5 | 600 (stretch 400) | met |
| largest lobe within 2 ns (%) | system | 15.1 | 15.2 | 14.9 | 20 | met |
| trigger to peak (ps) | system | 329.9 | 377.9 | 309.3 | | |
| calibration (trigger periods) | system | 28 | 28 | 28 | 32 | met |
| missed impulses after calibration | system | 0 | 0 | 0 | 0 | met |
| supply current once calibrated (mA) | system | 5.96 | | | 12 at tt | met |
| peak at code 16 before calibration (mV) | impulse | 130.7 | 131.6 | 127.5 | 127.5 to 172.5 (stretch) | missed at ff_hot by 0.003 mV |
| delay spread over 32 codes (ps) | codes | 17.0 | 18.7 | 22.1 | 25 | met |
| comparator offset, one sigma (mV) | offset | 1.43 | | | 2 | met |
| DAC headroom at code 31 (mV) | codes | 285 | 175 | 335 | 50 (project) | met |
| step error after a code step (% of an LSB) | impulse | 16.1 | 39.4 | 18.2 | 25 (project) | missed at ss_cold |
| detector trip point (mV) | detector | 152.0 | 163.9 | 148.4 | 142.5 to 157.5 (project) | missed at ss_cold |
| detector gain | detector | 0.41 | 0.32 | 0.42 | 0.75 (project) | missed |
| hold shift at the strobe (mV) | system | 0.0007 | 0.0006 | 0.0006 | 0.5 (project) | met |
| comparator decision for 2 mV (ns) | offset | | 1.61 | | 5 at ss_cold (project) | met |

![Calibrated impulse at tt](doc/impulse_tt.png)

The plot is the last impulse of `make sim`, the whole circuit on the schematic at tt after calibration.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Layout

The switch, the DAC and the ladder capacitors are drawn, and every bench of `signoff/cupit.toml` simulates their extraction. Each has its own configuration with one row, run at five corners on its extraction:

| block | DRC | LVS | row | tt | worst corner | limit |
|---|---|---|---|---|---|---|
| cupit_switch | 0 errors | match | release drop at 5.9 mA (mV) | 1386.1 | 1474.5 at ss_hot | 1500 |
| cupit_ladder_caps | 0 errors | match | capacitance (pF) | 41.39 | 36.79 at ff_hot | 35 to 48 |
| cupit_dac | 0 errors | match | current at code 31 (mA) | 5.58 | 5.29 at ss_cold | 5.0 to 6.75 |

The drawings, the junctions that the extraction leaves out and the failures met on the way are in the design notes, under Layout.

## Set-up

Two commands do all of it, from the repository root:

| command | what it does |
|---|---|
| `make sim` | the main job: installs the Python packages, builds the logic, runs the whole circuit at tt from reset release through calibration, prints the calibrated code and peak, and writes `doc/impulse_tt.png` |
| `make layout` | draws the switch, the DAC and the ladder capacitors into `build/gds/`; `make pictures` redraws their plots in `doc/` |
| `make test` | the tests: installs the Python packages, builds the logic, runs the measurement tests under pytest, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`make impulse`, `make codes`, `make system`, `make detector` and `make offset` run one bench at one corner (`CORNER=ss_cold`, for example).

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with XSPICE and d_cosim, and Icarus Verilog 13 with its `ivlng` library, for the logic in the loop.
- The SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest (`requirements.txt`), and GNU make.
- Magic 8.3 with the kit's device generators, and a Python with KLayout's module (`$PYTHON_EXE`, else `python3`), for the layout scripts.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| TRIG | input | rising edge fires the impulse; high for 3 ns or more and low for 7 ns or more |
| RST_N | input | low holds the logic in reset, and its release starts a calibration; released 2 us or more after VCM, VTGT and IREF are valid |
| OUT | output | antenna port, 50 ohm to VSS outside the block |
| IREF | input | 125 uA reference current sunk into the block |
| VCM | input | detector bias level, 1.45 V |
| VTGT | input | replica gate level; VTGT - VCM is the target level, 123.5 mV |
| DONE | output | the search has finished and the code is held |
| CLIP | output | the search ended at code 0 or 31, so the target may lie outside the DAC's range |
| CODE[4:0] | output | DAC code |

TRIG must run without a gap from the release of RST_N until DONE rises. A gap leaves both hold capacitors floating during a decision, so the search needs a new RST_N pulse. After DONE the code is held and the trigger may stop. The detector's gates are biased from VCM and VTGT through 93 kohm, which needs about 1.7 us to settle at ss_hot, so RST_N waits 2 us for the references after power-up.

## Layout of the repository

| folder | contents |
|---|---|
| layout/ | the scripts that draw the switch, the DAC and the ladder capacitors, and the one that plots them |
| spice/ | one block a file: cupit_edge, cupit_switch, cupit_dac, cupit_ladder_caps, cupit_detector, cupit_comparator, and the levels above them (cupit_ladder, cupit_analog, cupit) |
| rtl/ | the calibration logic and its wrapper for d_cosim |
| benches/ | ngspice decks, the shared bench conditions and the time grid |
| measure/ | the measurement scripts that the benches run after ngspice |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | measurement tests, test inputs and the planted faults |
| doc/ | design notes, the design review and the impulse plot |

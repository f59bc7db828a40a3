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

Every figure below is from a schematic simulation (no layout has been drawn yet) of the whole circuit or of the bench named, with `signoff sim signoff/cupit.toml BENCH --corner CORNER --samples 0`. The limits are the specification's. RESULTS_TABLE

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up

Two commands do all of it, from the repository root:

| command | what it does |
|---|---|
| `make sim` | the main job: builds the logic, runs the whole circuit at tt from reset release through calibration, prints the calibrated code and peak, and writes `doc/impulse_tt.png` |
| `make test` | the tests: the measurement tests under pytest, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it after installing the Python packages |

`make impulse`, `make codes`, `make system`, `make detector` and `make offset` run one bench at one corner (`CORNER=ss_cold`, for example).

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with XSPICE and d_cosim, and Icarus Verilog 13 with its `ivlng` library, for the logic in the loop.
- The SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest (`requirements.txt`), and GNU make.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| TRIG | input | rising edge fires the impulse; high for 3 ns or more and low for 7 ns or more |
| RST_N | input | low holds the logic in reset, and its release starts a calibration |
| OUT | output | antenna port, 50 ohm to VSS outside the block |
| IREF | input | 125 uA reference current sunk into the block |
| VCM | input | detector bias level, 1.45 V |
| VTGT | input | replica gate level; VTGT - VCM is the target level |
| DONE | output | the search has finished and the code is held |
| CLIP | output | the search ended at code 0 or 31, so the target may lie outside the DAC's range |
| CODE[4:0] | output | DAC code |

TRIG must run without a gap from the release of RST_N until DONE rises. A gap leaves both hold capacitors floating during a decision, so the search needs a new RST_N pulse. After DONE the code is held and the trigger may stop.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: cupit_edge, cupit_switch, cupit_dac, cupit_ladder_caps, cupit_detector, cupit_comparator, and the levels above them (cupit_ladder, cupit_analog, cupit) |
| rtl/ | the calibration logic and its wrapper for d_cosim |
| benches/ | ngspice decks, the shared bench conditions and the time grid |
| measure/ | the measurement scripts that the benches run after ngspice |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | measurement tests, test inputs and the planted faults |
| doc/ | design notes, the design review and the impulse plot |

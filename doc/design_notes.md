# Design notes

Failures met while the first cut was brought up, each with its cause and fix. Figures are from schematic runs at tt unless a corner is named.

## Impulse path

- **Transient stalled at t = 0 with the well diodes.** The kit's `diode_pw2dn` model, used for the isolated p-well of each cascode, made the first time step collapse (timestep too small on the first code source's branch). The junction is now a 140 fF capacitor from X to VDD, the value the kit diode gives for 430 um2 at 1.3 V reverse bias. Since the switch was drawn, that capacitor is gone from the schematic and the junction is accounted under Layout.
- **Return ramps far too slow.** With a 0.42/1.6 um pull-down, GDUMP took 14 ns to fall through VDD/2 and GSW never returned within the period. GDUMP was then made to fall through a stage starved from NBIAS (16 uA), and GSW to rise through a 1/0.5 um PMOS. The present return is described under the recharge swing below.
- **Window 0.85 ns wide.** The delay stage was sized against a 0.75 V bias, and NBIAS sits at 0.695 V in the DAC. The starved device went from 8 to 12 um and the delay capacitor from 2.5 to 2 um square, which gives about 0.5 ns.
- **Window width moved by 2.5 times over corners.** The starved ramp itself held within 10 %, but the inverter that reads it switched at a threshold that moved by about 0.3 V between ss_cold and ff_hot, so the width ran from 0.31 to 0.76 ns, and the detector's trip point from 141 to 266 mV. The window now closes four 0.25 um stages after A4, the edge that drives the switch, so its end follows the impulse, and it opens two stages after TRIG. The trip point then spread over 23 mV.
- **Window opening too close to the peak at ss_cold.** Two inverters ahead of the switch drivers hold the impulse back by about 40 ps, so the window opens 100 to 130 ps ahead of the peak. That brought the spread of the trip point to 16 mV (148 to 164 mV with the target level of 92 mV). Four inverters made it worse again (22 mV).
- **Step error of 39 % of an LSB at ss_cold, and a creeping peak at ss_hot.** When a bit is steered, its units' drain node jumps between the levels of S and of the dump node SD, and the units' gate-drain overlap couples that jump into NBIAS. NBIAS carried about 27 pF of unit gates on one 125 uA diode behind 9 kohm, so a kick took 250 ns to leave, and at ss_hot the release kicks added up to a creep of about 0.5 mV a period. Taking out the filter alone made the step error worse (95 %), because the recovery is set by the single diode. IREF now sets one diode unit, eight copies of it feed a PMOS diode, and eight PMOS mirror units feed eight diode units on NBIAS, so NBIAS sits on about 60 ohm and a kick is gone within a few ns. The filter resistor is gone and 1.8 pF of MIM stays on NBIAS. The impulse bench now gives 4 to 20 % of an LSB for the step error and at most 2.2 % for the drift over 30 periods at every corner (table below). SD is still not at S's level (0.69 V against 0.55 V at code 16 at tt, and it floats near 1.15 V at code 31, where no bit is off), so a code step still kicks NBIAS, but the kick no longer lasts to the next impulse.
- **The first impulse after the operating point is 4 mV low at tt.** It follows the operating point rather than a return, and nodes such as GDUMP start from other levels than a period leaves them at. The cause was not confirmed. The drift is taken from the second impulse of the run at code 16 to the 32nd, so it measures the creep and not the start.
- **Code 16 gave 130.7 mV, 150 mV fell at code 21.** After GSW falls the cascode goes on conducting while the stored current charges X through it. At tt X rose from 0.71 to 0.95 V over 0.5 ns and the cascode still carried 0.3 mA of the 3.9 mA at the peak, so the gain from DAC current to peak was 34 ohm. Larger storage inductors lifted the gain only with the lobe (14 nH gave 137.5 mV with an 18.3 % lobe, 18 nH gave 143.8 mV with 19.1 %), and a series section of 1 to 3 nH after the DC block gave 129 to 145 mV with lobes of 18 to 52 %. A narrower cascode (160 um) gave the same gain. A PMOS with its gate on GSW now lifts X to VDD at the release, so the cascode stops at once (the return below explains why the lift ends after about 1 ns). With a 12 nH storage inductor (4.8 ohm, 2.26 kohm for Q 10 at 3 GHz) code 16 gave 149.2 mV at tt on the schematic with its wire loads, with a lobe of 16 % and a width of 228 ps. Once the drawn blocks came from their extraction it read 155.8 mV, and 10 nH (4 ohm, 1.885 kohm) brought it back to 150.6 mV (see Layout). Two gentler lifts lost the gain: X lifted from a 1 pF reservoir at VDD less a threshold gave 136 mV, and the reservoir's level moved with the history (step error 109 % on the first step), and a lift gate buffered from GSW acted too late and gave 133 mV.
- **Headroom of 41 mV at ss_hot after the range change.** The DAC now delivers more of its nominal current (5.64 mA at code 31 at tt against 5.50 before), so S sits lower at code 31. The bit units lost another 38 mV across their steering switches at 4 um a unit. The steering switches are now 8 um a unit (about 20 mV at 125 uA), which brought the headroom to 58 mV at ss_hot (67 mV with the final return). With this change the step error at ss_cold rose from 6.8 to 19.4 % of an LSB, still inside the 25 %. Its cause was not run down. The steering switches sit in triode by design and are counted through their units' drain level, not probed themselves.
- **Recharge swing of 21 to 23 % of the peak, S collapsing at ss_cold.** The current moved from the dump back to the switch in about 0.5 ns, because GSW rose faster than GDUMP fell, and GDUMP fell while GSW was still under its threshold. The return is now in two phases. A low-threshold follower lifts GSW to about 1.25 V at once and a 1/1.2 um PMOS takes it the rest of the way, so the switch takes part of the current while GDUMP is held at VDD by a keeper. GDUMP starts to fall only when EN rises, about 2 ns after GSW passes the threshold of a sense stage whose pull-down is starved from NBIAS, and then falls at 13.5 uA from NBIAS. These attempts came first:
  - GDUMP released as soon as GSW passed about 1.1 V, with 24 uA: the swing stayed at 20 % at tt and S fell to 0.26 V.
  - A 32 uA current source from NBIAS for GSW's final rise: the switch's half of the transfer became faster, 14.3 % at tt.
  - A 50 % wider cascode pair: S rose by 35 mV at ss_hot, but the swing reached 15 % at ff_cold.
  - A second pull-down that speeds GDUMP below about 1.2 V, and a pull-down with its current-limiting device next to GDUMP: 10.9 to 11.0 % at ff_cold, and the second left the return unfinished at ss_hot.
  - A 10 um lift: 12.0 % at ff_cold.
  - A 12 uA pull-down alone: still 11.0 % at ff_cold.
  - A lift through an NMOS diode, so X stops near VDD less a threshold: 10.7 % at ff_cold, but code 16 fell to 136 mV at tt.

  With the lift held for the whole high phase, 11.0 % at ff_cold remained. X sat at VDD until the return, so the switch first discharged X and the cascode then started with about 0.45 mA at once. The lift now ends about 1 ns after the release, and a 6 kohm bleed, switched on while GSW is low, lets X down to where the cascode carries about 0.14 mA, so the return starts from a conducting cascode. The first version of the lift's end used a stage of 2 um channels and a 4 um MIM square, which did not recover within the low phase at ss_hot, so the lift stayed off and code 16 gave 125 mV there. A 12 uA pull-down for GDUMP with the bleed left GDUMP at 0.9 V at the next rising edge at ss_hot. The stage now has 1 um channels and a 3 um square, and GDUMP falls at 13.5 uA.

  The swing is now 6.1 to 8.6 % of the peak over the five corners, and S dips by 24 to 35 mV during the return. At ss_hot the return is not quite finished at the next rising edge (about 96 % of the code-31 current in a shorter run), which the headroom and the code-31 peak there include.
- **Impulse bench near 70 s.** The 30 periods at code 16 more than triple the record, so the bench takes about 85 s a run at every corner (about 70 s of ngspice CPU at tt), against the 30 s aimed at. Only eight periods carry the 5 ps breakpoint grid: the two ends of the drift run and the first and fourth impulse after each judged step.

Figures from the impulse and codes benches on the schematic with its wire loads and the 12 nH ladder, before the blocks were drawn, one run a corner (`signoff sim signoff/cupit.toml BENCH --corner CORNER --samples 0`). The README gives the figures of the drawn design.

| figure | bench | tt | ss_cold | ff_hot | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|---|
| peak at code 16 (mV) | impulse | 149.3 | 137.9 | 156.9 | 146.1 | 151.8 | 127.5 to 172.5 (stretch) |
| width (ps) | impulse | 228 | 243 | 223 | 239 | 219 | 600 |
| lobe within 2 ns (%) | impulse | 16.1 | 14.5 | 17.5 | 16.0 | 17.0 | 20 |
| step error (% of an LSB) | impulse | 5.9 | 20.2 | 3.8 | 7.0 | 4.5 | 25 (project) |
| drift over 30 periods (% of an LSB) | impulse | 0.29 | 2.16 | 0.22 | 2.05 | 0.39 | 25 (project) |
| recharge (% of the peak) | impulse | 7.4 | 6.9 | 6.1 | 6.1 | 8.6 | 10 (project) |
| recharge (mV) | impulse | 11.0 | 9.4 | 9.5 | 9.0 | 13.1 |  |
| dip of S during the return (mV) | impulse | 35 | 25 | 27 | 35 | 24 |  |
| peak at code 0 (mV) | codes | 74.1 | 68.5 | 77.2 | 73.9 | 75.8 | 110 (project) |
| peak at code 16 (mV) | codes | 149.2 | 138.6 | 157.0 | 146.3 | 151.9 | 145 to 155 at tt (project) |
| peak at code 31 (mV) | codes | 218.3 | 198.9 | 229.0 | 203.5 | 223.6 | 190 (project) |
| delay spread over 32 codes (ps) | codes | 14.9 | 14.2 | 10.6 | 9.1 | 20.7 | 25 |
| headroom at code 31 (mV) | codes | 275 | 177 | 306 | 67 | 483 | 50 (project) |
| code-31 current (mA) | codes | 5.63 | 4.88 | 5.92 | 5.11 | 5.74 |  |

## Detector and comparator

This section describes the detector and the comparator as they stood before the preamplifier, with the figures of that tree's CI run (target level 119.8 mV, eight replica units, ten reset-level units). The next section, Front end with a preamplifier, gives the changes and the present figures.

Each of the three followers (detector, replica and reset level) is an nfet_01v8 of 40/0.5 um whose body is tied to its source, in an isolated p-well over a deep n-well at VDD. In the schematic the bulk terminal goes to the source, and the p-well's junction to the deep n-well is a 15 fF capacitor from each source node to VDD, an estimate for about 50 um2 of well at 0.8 V of reverse bias, scaled from the 140 fF that the kit diode gives for 430 um2 at 1.3 V. The detector's and the replica's window switches (low threshold, 12/0.15 um) have their body on VSS. They first sat in their follower's p-well, without body effect, but the comparator pulls both holds about 0.35 V under the followers' sources when it strobes, and the hold's junction to that p-well then conducted (see Failures and fixes).

The sinks are 25 uA units of 13/1 um (13/64 of a DAC unit), each its own instance so that they mismatch as drawn: six on the detector, eight on the replica and ten on the reset level. The two extra replica units lower the replica by nVt ln(4/3). The fixed target level cannot follow a term that grows with temperature, and these units cancel most of it. The reset level is a DC copy of the replica two units under it, so both holds start a few mV under the level that they settle to near the trip point. Each hold is a 6 by 6 um MIM capacitor (about 80 fF), and the comparator's input pair adds roughly as much.

The window opens three inverter stages after TRIG and closes two 0.25 um stages after A4, the edge that drives the switch. The first cut closed it four stages after A4, which left the holds following the window's average more than its top. A window that is narrow around the top raises the gain, and its width moves less in absolute terms between the slow and fast corners. WIN comes from a NOR whose series PMOS pair is 12 um each, so WIN reaches its top within the narrow window at ss_hot, and the stages ahead of it taper up to that load (the 0.25 um delay stages at 1/2 and 1.6/3.2 um).

VCM is 1.5 V and the target level 119.8 mV above it, the same at every corner and sample. The detector bench puts the trip point at 149.2 mV at tt with them, and the five corners at 145.6 to 155.5 mV, inside the project's 142.5 to 157.5 mV. The target level was first set at 125.6 mV on the first cut's ladder, 124.7 mV on the new ladder's schematic, and 123.5 mV once the switch, the DAC and the ladder capacitors came from their extraction. It then followed the changes below: 119.7 mV after the wider NOR, 122.8 mV after the window switches' body moved to VSS, 118.8 mV once the bench strobed the comparator as the logic does, and 119.8 mV when VCM rose from 1.45 to 1.5 V. The higher VCM lifts the holds by about 50 mV, which the comparator needs at ss_cold (below), and costs 56 mV of window overdrive there and 0.03 of gain at ss_hot.

The figures below come from the CI run of `signoff run signoff/cupit.toml`, with the switch, the DAC and the ladder capacitors from their extraction and the detector from its schematic. The window overdrive is printed at the slow corners only.

| corner | trip point (mV) | gain | hold settling (mV) | window overdrive (V) |
|---|---|---|---|---|
| tt | 149.22 | 0.698 | 5.13 | |
| ss_cold | 145.57 | 0.716 | 4.31 | 0.194 |
| ff_hot | 149.96 | 0.653 | 6.56 | |
| ss_hot | 155.48 | 0.590 | 6.92 | 0.282 |
| ff_cold | 148.42 | 0.751 | 4.38 | |
| limit (project) | 142.5 to 157.5 | 0.75 | 0.5 | 0.15 at ss_cold and ss_hot |

The bench runs the logic's sequence. Two impulses at code 16 first let the DAC settle after the operating point and end with a strobe. The first bit then holds code 16 and the second steps to code 24 at its F0. Each bit is reset from R0 to F0, its held levels are read 1 ns before F4, and the comparator strobes from F4 to the next R0. The peak is that of the fourth impulse, and the trip point is interpolated between the two codes, so it does not rely on code 16 giving 150 mV. A run takes 33 to 44 s of ngspice CPU with the drawn blocks extracted (CI run). A whole first bit in place of the two settling impulses gave the same figures within 0.05 mV at tt, ss_hot and ff_hot.

The hold-settling row is missed at every corner. When the comparator strobes, its input pair pulls both holds down, and between strobes its tail node creeps back up through the pair, so the holds drift by 4 to 7 mV over the next bit. Both holds drift together, and their difference moves by 0.2 to 0.8 mV over the fourth window at the five corners (`signoff sim signoff/cupit.toml detector` at the five corners with VCM at 1.45 V and a target level of 122.8 mV). Until the bench strobed the comparator, it did not see this, and the same design gave 0.11 to 0.34 mV. The attempts are listed under Failures and fixes.

The system bench in the same CI run, against the detector bench:

| corner | detector bench trip point (mV) | system calibrated peak (mV) | final code | difference (mV) | LSB (mV) |
|---|---|---|---|---|---|
| tt | 149.22 | 146.85 | 15 | -2.37 | 4.34 |
| ss_cold | 145.57 | 143.29 | 17 | -2.28 | 3.90 |
| ff_hot | 149.96 | 147.15 | 14 | -2.81 | 4.59 |
| ss_hot | 155.48 | 151.68 | 17 | -3.80 | 4.00 |
| ff_cold | 148.42 | 144.69 | 14 | -3.73 | 4.44 |

The LSB is the impulse bench's step from code 15 to 16 at each corner. The search keeps a bit while the peak is under the trip point, so the calibrated peak should lie within one LSB under it, and it does at every corner. Every decision of the search follows the sign of the held difference at the strobe.

With VCM at 1.45 V the comparator's first decision at ss_cold was wrong. Code 16 gave 138.8 mV there, a held difference of -3.3 mV, and bit 4 was dropped all the same, so the search ended at code 15 with 134.9 mV, 10.1 mV under the trip point. A run with the comparator's nodes saved showed why. The holds sat at 0.74 V, 40 mV under the offset bench's level, and the strobe pulled them to 0.57 V, so the input pair had almost no overdrive left. The latch's outputs parted only 9.5 ns after the strobe, and the SR latch, which powers up with CMP high, flipped just as the logic sampled CMP at R0. The offset bench, with its holds at the replica's level, decided 2 mV in 3.5 ns. VCM at 1.5 V puts the holds 50 mV higher, and the same run then kept every decision right down to a held difference of -0.4 mV (finding C4 of the design review).

The first versions of this table, before the window switches left the followers' p-wells, had the calibrated peak 1 to 5 mV over the trip point at the hot and fast corners. The held difference at the strobe was then 4.4 mV at ff_hot, code 16 was kept all the same, and code 17 was dropped at 6.0 mV. A run that saved the comparator's nodes showed the cause: the strobe pulled VDET and VREP from 0.82 to 0.47 V within 0.4 ns, while the followers' sources stayed at 0.78 and 0.87 V, so each hold's drain junction to its switch's p-well was forward-biased by 0.3 to 0.4 V, more on the replica's side, and the held difference fell by about 10 mV before the latch decided. With the switches' body on VSS every decision at ff_hot, ss_hot and ff_cold follows the sign of the held difference.

### Error budget

The calibrated peak may be 22.5 mV (15 %) from 150 mV at any corner with mismatch. Each term is measured, at the port, in the CI run unless named:

| term | mV | from |
|---|---|---|
| quantisation, a whole LSB under the trip point | 4.6 | the largest LSB, 4.59 mV at ff_hot (impulse bench) |
| DAC step error and drift | 0.8 | step error 16.5 % of an LSB at ss_cold, drift 1.5 % (impulse bench) |
| trip point over five corners | 5.5 | 145.6 to 155.5 mV around 150 mV (detector bench) |
| mismatch, 3 sigma of detector, replica and comparator | 11.7 | at ss_hot: trip point 3.00 mV sigma over 30 samples (detector bench), with the comparator's 1.39 mV divided by the gain of 0.590, 3.86 mV in all |
| sampled noise of the holds, 3 sigma | 2.3 | .noise estimate at ss_hot, below |
| total, added linearly | 24.9 | |

The linear sum is 2.4 mV over the 22.5 mV allowed, and 18.5 mV with the two random terms in quadrature (11.9 mV). The history term of the earlier budget (5.0 mV at ff_hot) is gone, since the system now calibrates within an LSB under the detector bench's trip point at every corner. The eight mismatch samples of the system at tt give 143.2 to 148.9 mV. The detector's gain (0.59 to 0.75 against 0.75), which sets how far the mismatch of the followers and the comparator reaches the port, is where the budget can be won back.

### Gain

The gain stays at 0.59 to 0.75 against 0.75, met only at ff_cold. The window switch is in series between the follower's source and the hold, and its on-resistance of a few hundred ohms is comparable with nVt over the sink current. The hold therefore settles to a blend of the source node's top and its average over the window, and the average part gains only about 0.5. Three designs were tried. The second one and the trials after the list were run in a trial bench, not kept in the project, that drove the detector and the edge chain from the port waveform recorded at each corner (first cut, code 16), scaled in height. That bench put the first cut's trip points within 6 mV of the detector bench.

1. The first cut (low-threshold followers with their body at VSS, 8 um switches, 1 pF holds): 0.32 to 0.42.
2. Followers with their body on their source, and a replica fed a tenth of the impulse through a MIM divider (k of 0.05 and 0.12): 0.42 to 0.57. The divider cost gain and also widened the spread of the trip point, from 30 to 57 mV, because with the holds partly averaging the replica's copy scales with the same window average as the detector.
3. The narrow window, small holds and 150 uA of sink on the detector (this design): 0.59 to 0.75.

A switch wide enough for the blend to lean on the top (32 um) coupled so much of WIN into the source nodes that the gain fell to 0.24. Moving the window switch into the follower's drain, with the sink switched at its source, removed the series resistance but let the drain node's charge and the sink's source node leak into the hold between windows, and the holds did not settle. The next step is a complementary window switch of small gate area driven by WIN and its inverse, so that the feedthrough cancels and the resistance can fall.

### Mismatch budget

The trip point's mismatch sigma at the port, by device group, on the schematic, before the window switches' body moved to VSS and the NOR was widened:

| group | tt (mV) | ss_hot (mV) |
|---|---|---|
| followers, detector and replica | 1.58 | 1.72 |
| sinks, six and eight units | 0.85 | 0.93 |
| window switches | 0.32 | 0.34 |
| reset switches and reset level | under 0.01 | under 0.01 |
| detector and replica together | 1.82 | 1.98 |
| detector bench, 30 samples | 1.88 | 2.04 |
| comparator, 1.43 mV divided by the gain | 2.08 | 2.29 |
| all, root sum of squares | 2.77 | 3.03 |

The CI run gives 2.17 mV at tt and 3.00 mV at ss_hot over 30 samples of the detector bench on the extraction, and with the comparator's 1.39 mV (offset bench on 80 fF holds) over the gain, 1.99 and 2.36 mV, the totals are 2.94 and 3.82 mV. The group figures come from `make detector-budget`. Its bench steps the threshold (delvto) of each group by 1 mV on one side at a time and reads the trip point's shift, at 1.50 and -1.48 mV per mV for the detector's and the replica's follower at tt, -1.51 and 1.91 for the two sets of sinks and 0.06 for a window switch. Each shift is multiplied by the kit's own threshold sigma of that device (3.36 mV um over the root of the area for nfet_01v8, 5.46 for the low-threshold device), divided by the root of the unit count for the sinks, and the two sides are added in quadrature. The kit's mismatch model varies the threshold alone, so this sum covers all of it, and it agrees with the 30-sample runs of the detector bench (`signoff sim signoff/cupit.toml detector --corner tt --samples 30 -j 2`) within 0.06 mV. The bench reads the holds, not the comparator, so the trip_sigma row (3 mV) holds the first six lines and the comparator's share is added here from the offset bench's 30 samples.

The followers are the largest detector term. At 20 um2 each they give 0.75 mV of threshold sigma, and the trip point moves by 1/gain times that. A gain of 0.75 would bring the total at ss_hot to 2.5 mV.

The noise of the held difference is an estimate from .noise, because ngspice has no periodic noise analysis. The `hold_noise` bench of the same make target holds the window open and integrates the noise of VDET - VREP from 1 kHz to 100 GHz. It gives 0.44 mV rms at tt and 0.49 mV at ss_hot. Each window samples about that much, and the comparator decides once after the fourth, so at the port it is 0.64 mV at tt and 0.78 mV at ss_hot, or 1.9 and 2.3 mV at three sigma. That is over the 0.8 mV allowed for holds and comparator together in the architecture's error budget. The 80 fF holds set it (kT/C is 0.23 mV for each), and the first cut's 1 pF holds gave a third of it but did not settle. The comparator's own sampled noise was not simulated, since .noise has no meaning for a regenerating latch.

### Failures and fixes

- **Window switch too weak.** A regular switch of 1 to 4 um had about 1 kohm on, and a hold gained only 15 mV a window. A low-threshold switch is used. Larger switches coupled more of WIN's edge into the source node.
- **Source node dumping charge.** With a 2 uA sink the source rested about 0.1 V above the hold and dumped charge into it at every window. The sinks now carry 150 to 250 uA.
- **Sinks at half their current.** The sinks were sized as 13/32 of a 32 um DAC unit, but the unit is 64 um, so they carried 25 uA. The 13 um units now carry 25 uA each by design.
- **Reset unfinished at ss_cold.** Regular reset switches had under 1 V of gate drive against a threshold near 0.9 V. Low-threshold reset switches finish within 10 ns.
- **Holds not settled within four impulses.** With 1 pF holds and 50 uA sinks a hold moved by 7 to 9 mV over the fourth window, and the holds started from the resting level of a follower at VCM, about 100 mV under the trip level. The holds are now about 80 fF, the sinks 150 and 200 uA, and the reset level is a copy of the replica.
- **Trip point spread of 22 to 30 mV with the first cut's window (trial bench).** The window's width followed gate delays and moved from 0.32 ns at ff_cold to 0.53 ns at ss_hot, and the trip point rose with it. With an ideal window of fixed width the spread fell to 10 mV. The narrow window brought it to 3.7 mV over the five corners in the detector bench.
- **Trip point rising at the hot corners.** With equal sinks and the narrow window the trip point was about 10 mV higher at ss_hot and ff_hot than at the cold corners (trial bench). Eight replica units against six detector units brought ss_hot to 154.5 mV and ff_hot to 155.7 mV, against 151.9 at ss_cold (detector bench).
- **Window overdrive of 0.12 V at ss_cold.** Low-threshold followers left the holds near 0.88 V at ss_cold, and the switch's threshold is 0.69 V there. Regular followers put the holds at 0.74 to 0.84 V over the corners and the overdrive at 0.23 V or more. The comparator still decides 2 mV in 1.70 ns at ss_cold from that level (offset bench).
- **Longer window switches (trial bench).** A switch of 0.25 or 0.35 um length has a threshold 34 to 74 mV lower, but its larger gate area and slower WIN edges left the holds nearly unmoved by the impulse.
- **Hold settling of 0.59 mV at ss_hot.** At the lower code the detector's hold had to fall about 18 mV from the reset level. One more unit on the reset level brought it to 0.37 mV.
- **Comparator offset of 2.6 mV with no mismatch.** An SR latch hung on the StrongARM outputs loads them by its state. Two equal inverters now sit between them and a NOR latch.
- **Input pair sigma of 1.91 mV.** W=20 L=1 became W=20 L=2, for 1.43 mV over 30 samples. The latch devices stay at L=0.5, because L=1 slowed the decision to 2.9 ns.

- **Hold settling of 0.57 mV at ss_hot.** The NOR that makes WIN had 6 um PMOS in series, so WIN did not reach its top within the narrow window at ss_hot, and the holds gained too little a window. Wider window switches (18 and 24 um) loaded WIN more and made it worse (0.62 and 1.43 mV). The NOR's pair is now 12 um each, with the delay stages ahead of it widened so the window keeps its timing, which gave 0.09 to 0.24 mV at the five corners before the bench strobed the comparator.
- **Wrong decisions at the hot and fast corners.** The system ended one or two codes over the detector bench's trip point at ss_hot, ff_cold and ff_hot (5.0 mV at ff_hot). The comparator's input pair pulled both holds 0.35 V down at the strobe, under their followers' sources, and the hold's junction to the window switch's p-well conducted. The window switches' body is now on VSS, which costs about 0.1 V of overdrive through the body effect (0.25 V left at ss_cold with VCM at 1.45 V, 0.19 V at 1.5 V).
- **Comparator bench on 1 pF holds.** The offset bench still charged the first cut's 1 pF holds, which hid the kick of the input pair on the 80 fF holds. It now uses the detector's own holds. The decision at ss_cold went from 1.7 to 3.5 ns and the offset sigma from 1.55 to 1.37 mV over 30 samples (2.9 ns and 1.39 mV with VCM at 1.5 V).
- **First decision wrong at ss_cold.** With VCM at 1.45 V the holds sat too low for the comparator's input pair after the strobe's kick, and the first decision, made from the SR latch's power-up state, came too late for R0 (above). VCM is now 1.5 V.
- **Holds dragged by the comparator between strobes.** With the bench strobing as the logic does, both holds drifted by 4 to 6 mV over a bit (above). Three ways were tried and none kept:
  - The tail precharged to VDD by a PMOS: hold settling 0.12 to 0.26 mV, but the larger kick at the strobe left the pair so little gate drive that the system's decisions failed at ss_cold (code 30) and ff_cold (code 7).
  - The tail lifted to VDD less a threshold by an NMOS: hold settling 0.18 to 0.47 mV, but the comparator never decided in the offset bench.
  - Low-threshold PMOS followers (25 and 50 uA) between the holds and the pair: every decision followed the held difference, and the system landed within 0.5 mV of the bench, with a gain of 0.73 to 0.82, but the offset sigma was 5.1 mV over 30 samples against the specification's 2 mV, and VDD's bounce reached the holds through the followers' gate capacitance (1.1 mV at ff_hot).

## Front end with a preamplifier

The comparator now has a preamplifier between the holds and the StrongARM, so the latch's tail creep and its strobe kick no longer reach the holds. The detector keeps its 20 um2 followers, its NMOS window switch and its 13/1 um sinks. Each follower's p-well junction is now the kit's p-well diode, and the replica has nine sink units against the detector's six. The larger followers and sinks and the complementary window switch were built and run, and are not kept (below). Figures in this section come from `signoff sim signoff/cupit.toml BENCH --corner CORNER --samples 0` on the schematic, with the switch, the DAC and the ladder capacitors from their extraction, unless a CI run is named.

### Preamplifier

The preamplifier is an NMOS pair of 80/1 um (80 um2 each) on a 52/1 um tail from NBIAS (about 95 uA), with 20/1 um cascodes whose gates sit on VDD and res_high_po loads of 2.85 by 50 um (about 5.8 kohm). The StrongARM's input pair is now a regular-threshold 4/1 um pair on the preamplifier's outputs, which sit at 1.4 to 1.55 V. The latch, its two equal inverters and the SR latch are unchanged.

The offset bench now drives its two 80 fF holds at the detector's reset level, read at each corner, and starts from a nodeset on the latch. In the CI run VREP sits at 0.849 to 0.851 V at the strobes at tt and 0.811 to 0.813 V at ss_cold in the system bench, against the offset bench's 0.852 V (first tt sample) and 0.810 V. The replica's own level with WIN held open, which the bench used before, is 13 to 19 mV higher, because a gated hold settles under its follower's DC level. No run of the bench reaches ngspice's transient fallback now, where the old one reached it after gmin and source stepping failed.

The table is from runs of the offset bench on the earlier detector (eight replica units, target level 119.8 mV), whose holds sat 4 to 5 mV higher:

| corner | hold level (V) | preamp gain | settling to 0.05 mV (ns) | preamp current (uA) | decision for 2 mV (ns) | kick on each hold (mV) | kick on the difference (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.857 | 5.32 | 1.54 | 95.2 | 0.93 | 0.199 | 0.0028 |
| ss_cold | 0.814 | 6.37 | 1.65 | 88.9 | 1.30 | 0.141 | 0.0015 |
| ff_hot | 0.903 | 4.10 | 1.53 | 98.0 | 0.89 | 0.322 | 0.0073 |
| ss_hot | 0.868 | 5.32 | 1.98 | 96.7 | 1.21 | 0.183 | 0.0051 |
| ff_cold | 0.848 | 5.04 | 1.25 | 93.7 | 0.83 | 0.224 | 0.0020 |

The settling figure is the time for a 10 mV step of the difference to settle within 0.05 mV at the input, so the preamplifier settles within the 2.5 ns that a 3 ns high phase leaves before F4. Thirty samples at tt gave an offset sigma of 1.02 mV with the holds at the earlier detector's level (0.55 mV from the preamplifier alone, its output offset over its gain, and about 0.86 mV from the StrongARM behind it), and 0.90 mV in the CI run at the final detector's level, against 1.39 mV before and the 0.6 mV that the plan's budget took. In the system bench the held difference now moves by 0.001 to 0.013 mV from 1 ns before F4 to 1 ns after the comparator's clock (hold_shift), against 10.3 mV with the old comparator read the same way.

- **Kick through a short cascode.** With 20/0.5 um cascodes and a 10/1 um latch pair the strobe moved the preamplifier's outputs by about 400 mV and each hold by 0.45 to 0.49 mV. A 4/1 um latch pair and 20/1 um cascodes brought it to 0.20 mV at tt.
- **Kick read against ground.** The VSS bond's bounce read as kick, so the bench now reads each hold against VSS.
- **Kick of 0.14 to 0.32 mV on each hold, against 0.1 mV planned.** Three ways were tried. Cascodes of 40/2 um with charge-cancelling dummies on the clock gave 0.17 mV, but the dummies' channels slowed the settling to 4.4 ns. Cascode gates on an RC-filtered VDD (46 kohm, 200 fF) gave 1.75 mV, because the outputs' kick moved that node. The 4/1 um latch pair (kept) gives 0.20 mV at tt on the bench's supply and 0.11 mV on an ideal one, so the rest is VDD's bounce through the cascode gates. The kick is common to both holds, and the difference moves by under 0.01 mV.
- **Offset of 0.90 to 1.02 mV against 0.6 mV.** Latch devices of 8/1 um gave 0.87 mV, but the decision slowed to 3.0 ns at tt and a 0.74 mV offset appeared at ss_cold with no mismatch, so they were not kept.

### Detector behind the preamplifier

The preamplifier's two 80 um2 gates load each hold with about 325 fF of gate-source capacitance, four times the 80 fF MIM hold. With the detector as it was, the gain fell from 0.59 to 0.75 to 0.43 to 0.63, each hold still moved 0.8 to 1.1 mV over the fourth window (4.3 to 6.9 mV with the old comparator), and the trip point rose by 9 mV at tt. A run at ss_cold with the follower's source saved shows why: the source peaks at 865 mV about 500 ps after the trigger, but the hold, behind about 230 ohm of switch and 400 fF, only reaches 853 mV, and it follows the source back down to 835 mV before the window closes about 250 ps after the top. The holds average the impulse's fall more than they did, and the averaging moves with the corner.

These were tried on the detector bench and not kept (trip point, gain and hold settling):

| trial | tt | ss_cold | ss_hot | what it showed |
|---|---|---|---|---|
| complementary window switch (12/0.15 um NMOS, 12/0.35 um low-threshold PMOS, WINB from the edge chain), 80/1 um followers, 21.4/2.5 um sinks, old comparator | 160.1 mV, 0.69, 4.3 mV | 169.0, 0.59, 5.0 | 181.1, 0.56, 5.2 | the window's width moves the trip point from 148.4 (ff_cold) to 181.1 mV; WIN against WINB skews by up to 18 ps at ss_cold |
| the same with the preamplifier | 152.6, 0.62, 0.9 | 157.7, 0.46, 0.7 | 166.5, 0.49, 0.8 | the trip point leaves its project row at ss_hot |
| no MIM hold, the preamplifier's gates as the hold | | 157.8, 0.49, 0.9 | | a little more gain |
| 160/0.5 um followers (W/L four times) | | 166.5, 0.42, 1.2 | | less gain |
| window switches of 24 um | | 168.0, 0.38, 1.4 | | less gain, more feedthrough |
| preamplifier pair of 160/0.5 um, deeper in weak inversion | | 157.7, 0.45, 0.7 | | no change |
| WIN's close device from 2 to 6 um | 153.4, 0.60, 0.8 | 159.5, 0.42, 0.8 | | closing earlier loses gain |
| the same with 0.15 um delay stages | 176.5, 0.41, 2.0 | 164.2, 0.18, 1.5 | | much less gain |
| 80/1 um followers with the old window, diodes for their 208 um2 well | 159.5, 0.56, 0.7 | 158.7, 0.53, 0.9 | 173.5, 0.39, 1.2 | the larger well's diode (about 77 fF) slows the source, ss_hot 14 mV over tt |

With the old comparator the larger followers and 26/2 um sinks (which carry 36 uA, not 25 uA) gave a trip point sigma of 0.91 mV at tt and 1.15 mV at ss_hot over 30 samples, inside the 1.2 mV row, but that design spread the trip point over 23 mV and is not kept.

- **Transient stopped at t = 0 with the kit's p-well diode.** The combined library sets the diode's rs to 900e-12 with the area in um2, so the series resistance came out near 4e-12 ohm, and the conductance of about 2e11 S on its internal node left microamps of rounding error (seen in a two-element deck). Every deck that holds the detector now sets rs back to the kit's 900 with `altermod` before its analysis.
- **Diodes sized from the well.** The well holds the follower as four 10 um fingers in the generator's tap ring, 5.0 by 12.1 um, and 0.5 um more to the n-well ring on each side, so each diode is 78.6 um2 with a perimeter of 38.2 um. Against the 15 fF capacitors that stood in for them, the diodes raised the trip point by 2.5 to 5 mV and widened the five-corner span from 11.5 to 14.4 mV, with the hot corners 10 mV over the cold ones.
- **Nine replica units.** A ninth unit lowers the replica by nVt ln(9/8) more, which is larger at the hot corners, and the span of the trip point fell from 14.4 to 5.4 mV. The reset level keeps two units over the replica (eleven), which settled the holds a little better than ten. The target level was then re-measured once at tt, 122.4 mV, which puts the trip point at 152.1 mV and the trip point less half an LSB at 149.9 mV there (detector bench).

### Error budget with the preamplifier

The architecture's budget of the calibrated peak at 3 sigma, with each term as measured on this front end, in mV at the port at the worst corner. The figures come from the CI run unless a make target is named.

| term | starting tree | aim of this revision | measured | from |
|---|---|---|---|---|
| quantisation | 0 to -4.6 (truncation) | +-2.3 (centred) | +-2.26 (LSB 3.81 to 4.52 mV, centre 149.9 mV at tt) | detector bench, lsb_mv and centre_mv |
| bit 4 decided at a lower trip point | -1.5 to -2.7 | 0 | not measured apart; the fourth window of every bit still moves the held difference by 1.29 to 1.66 mV | system bench, difference_settle_mv |
| trip point over five corners | -4.4 to +5.5 | +-2.5 (centre row) | -5.4 to +0.7 (centre 144.6 to 150.7 mV) | detector bench, centre_mv |
| DAC drift and step error | 0.8 | 0.8 | 0.7 (step error 17.1 % of a 3.8 mV LSB at ss_hot) | impulse bench |
| mismatch, 3 sigma: detector and comparator over the gain | 8.8 at tt, 11.5 at ss_hot | 4.3 | 8.2 at tt, 10.9 at ss_hot (2.21 and 2.94 mV, 0.90 mV over 0.556 and 0.423) | detector and offset benches, 30 samples |
| sampled noise of the holds, 3 sigma, estimate | 1.9 to 2.3 | 1.8 | 1.3 at tt, 1.9 at ss_hot (0.245 and 0.263 mV rms over the gain) | hold_noise bench, `make detector-budget` |
| systematic terms added, random terms in quadrature | 25.3 | 10.3 (6.9 %) | 19.5 at ss_hot (13 %) | |

The centred target and the preamplifier took out the truncation and the drag, and the comparator's offset fell from 1.39 to 0.90 mV, but the gain fell from 0.59 to 0.42 at ss_hot, so the mismatch term did not shrink, and the corner term stayed where the centre row misses. The model's search over 10,000 draws (Model, `make yield`) puts the 3 sigma band at 135.2 to 162.1 mV over the five corners (-9.9 to +8.1 %), inside the 19.5 mV sum, since the worst terms never meet at one corner.

### CPU time

The run-time table of `.ci/run` counts each run's wall time with one thread a run, the command benches and the fault reruns included (tools/run_times.py). On this machine the starting tree came to 10,228 s, so three quarters is 7,671 s.

| configuration | bench | runs | starting tree (s) | this tree (s) |
|---|---|---|---|---|
| cupit | codes | 5 | 692.1 | 723.1 |
| cupit | detector | 65 | 3995.4 | 3015.4 |
| cupit | fault cal_keep_inverted | 1 | 1.7 | 1.5 |
| cupit | fault replica_follower_half_width | 1 | 171.3 | 117.6 |
| cupit | flow (two threads, wall time) | 1 | 165.7 | 146.6 |
| cupit | impulse | 5 | 578.5 | 430.9 |
| cupit | logic | 1 | 0.2 | 0.6 |
| cupit | model | 5 | 1214.7 | 1224.8 |
| cupit | offset | 31 | 353.4 | 405.0 |
| cupit | system | 13 | 2957.5 | 2806.0 |
| cupit_dac | dac, and its two faults | 7 | 93.4 | 85.7 |
| cupit_ladder_caps | caps | 5 | 1.6 | 1.4 |
| cupit_switch | switch | 5 | 2.7 | 2.2 |
| total | | 145 | 10,228 | 8,961 |

Both columns are `.ci/run` in a clean clone with ../shared beside it and an empty HOME, on the same 8-core machine with nothing else simulating (27 min 47 s and 174 CPU minutes for the starting tree, 23 min 36 s and 154 CPU minutes for this one). The total is 87.6 % of the starting tree's, against the 75 % aimed at, and stays in signoff/pending as ci_time. The drop that there is comes from the machine, not from a cut: the impulse bench, which did not change, took 116 s a run in the starting tree's run and 86 s in the final one, and the detector runs 61 s against 46 s. Measured the same way, the final tree's benches are no shorter than the starting tree's, and the model's ladder deck and the preamplifier add to them.

Three cuts were tried and none kept, because each moved a figure that a row reads:

- **Breakpoint grid on the system bench's fourth windows and last five impulses only.** 5 % less CPU at tt, the same calibrated peak and code, but the change of the held difference over each bit's fourth window moved by 0.1 to 0.2 mV, the size of the difference_settle row, because the step in windows 1 to 3 sets how settled the holds are at window 4.
- **xtrtol = 3 in the system bench** (XSPICE sets the truncation tolerance to 1). 19 % less CPU, peak within 0.02 mV, but difference_settle went from 0.17 to 0.59 mV.
- **Detector bench with its grid on the fourth windows and one settling impulse.** The trip point moved by 0.48 mV at tt and the difference's settling from 0.03 to 1.28 mV, and one settling impulse moved the trip point by 0.22 mV at ss_hot.

The system bench spends 18 of 26 s of a 200 ns piece in device evaluation at about four Newton iterations a point, and the extracted DAC carries 176 of the about 400 transistors of every analog bench, a quarter of them dummies. A cut that keeps the figures needs fewer devices or a shorter sequence, which is left for the drawing of the remaining blocks.

## Front end with light holds

The comparator now stores its offset from R0 to F0 of every bit, so its input pair is small and each hold carries 17 to 21 fF of it instead of the preamplifier's 325 fF. Each hold is a 7.6 by 7.6 um MIM of 120 fF (kT/C of 0.19 mV) with an 8 fF estimate of route on each of VDET and VREP, about 150 fF in all, and the window switches are 20 um. The followers, the sinks (six, nine and eleven units) and the reset level are those of the previous section. The target level was measured once more at tt, 134.7 mV. The current's return is that of the impulse path; a one-shot return was built and run, and is not kept (Return of the current).

Figures in this section come from `signoff sim signoff/cupit.toml BENCH --corner CORNER --samples 0` on the schematic, with the switch, the DAC and the ladder capacitors from their extraction, unless a CI run or a make target is named.

### Auto-zeroed comparator

The comparator stores its offset while DET_RST ties both holds to the reset level. AZERO is the buffered reset RSTB of cupit_analog, so no new logic signal is needed.

The signal path has three parts:

- **First stage.** A low-threshold pair of 8/0.5 um on an 80 uA tail from NBIAS, with regular 6/0.5 um cascodes whose gates sit on the bias level and res_high_po loads of about 12.5 kohm. The cascodes take the Miller part off the holds and keep VDD's bounce through the loads away from the pair's drains. Gain 5.1 to 7.6 over the five corners.
- **Second stage.** A regular 4/0.25 um pair on a 60 uA tail, with 16 kohm loads, AC-coupled to the first stage through 4 by 4 um MIM capacitors (about 40 fF).
- **Latch.** The StrongARM with a 4/0.5 um input pair, its inverters and the SR latch. Its inputs are coupled to the second stage through 4 by 4 um MIM capacitors.

While AZERO is high, PMOS switches tie the second stage's inputs and the latch's inputs to a bias level near 1.38 V (20 uA from NBIAS in 20 kohm, with 200 fF on it). Each coupling capacitor then holds the output offset of the stage ahead of it. The second stage's switches open first and the latch's switches follow through a kit delay cell, so the charge that the first switches leave is stored by the second ones. What remains is the latch's offset and the latch switches' charge mismatch, both divided by the total gain of 16 to 37. The comparator draws 149 to 159 uA.

### Offset bench

The bench runs one bit in the logic's timing. A first strobe presets the latch from a 10 mV difference. AZERO comes through a kit buffer and is high from R0 to F0, with tfall = thigh + tedge as in the detector bench, and the holds are tied to the reset level meanwhile. The test difference reaches the holds at R1, the holds float from 0.6 ns after R4, STROBE rises at F4 and CMP is read 0.2 ns before the next R0. The bisection covers 2 mV on each side in eight steps (16 uV), and a wrong decision at either end of the range voids the run. Its preset is always positive, so the memory of the previous decision shows in offset_mv. The decision-time runs start from the opposite preset as before. The bisection runs with a 1 ns step limit, the two decision-time runs with 0.2 ns. A run at tt took 15.2 s of CPU, against 18.1 s for the previous bench run right before it on the same core (signoff's own time included in both).

The bench also prints the load on each hold, from the charge drawn through a sense source when that hold alone steps by 10 mV in 50 ps, integrated over 0.5 ns. It prints the first stage's own offset from three operating points (pair_offset_mv), the gains and settling times for a 2 mV step, the comparator's supply current and the drift of the stored inputs from 5 ns after R1 to F4. `--at level_shift=VALUE` moves the holds' common level at the decision away from the reset level that the storage sees.

| corner | load on VDET / VREP (fF) | first stage gain | total gain | first stage settling (ns) | latch input settling (ns) | decision for 2 mV (ns) | kick on each hold (mV) | kick on the difference (uV) | drift of a stored input (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16.9 / 17.2 | 6.37 | 25.3 | 1.31 | 1.51 | 0.72 | 0.013 | 0.25 | 2.6 |
| ss_cold | 18.1 / 18.4 | 7.62 | 37.3 | 1.61 | 1.81 | 1.05 | 0.006 | 0.23 | 0.1 |
| ff_hot | 16.7 / 16.8 | 5.07 | 15.6 | 1.11 | 1.26 | 0.62 | 0.023 | 0.28 | 5.3 |
| ss_hot | 21.2 / 21.3 | 5.18 | 20.2 | 1.51 | 1.76 | 1.07 | 0.014 | 0.46 | 3.8 |
| ff_cold | 17.1 / 17.4 | 6.40 | 23.6 | 1.06 | 1.16 | 0.52 | 0.020 | 0.25 | 1.3 |

The settling times are for the output to come within 0.5 % of a 2 mV step, so a 3 ns high phase leaves time before F4. The drift is that of the latch's inputs, and both move up together. Their difference moves by 1 to 2 % of the difference that the trial puts on them (0.56 mV of 49 mV at tt), which scales the decision's overdrive and does not move its threshold.

At ss_cold with `--at thigh=2.9n` (a 3 ns storage phase) the decision takes 1.03 ns and offset_mv reads 0.039 mV, the memory of the preset. A bench variant that bisected with a fixed preset of each sign found the threshold at +41 and -41 uV at ss_cold with the 3 ns phase, so a previous held difference of 10 mV leaves about 0.4 % of itself.

Thirty samples at tt give a residual offset of 0.166 mV sigma (-0.26 to 0.38 mV), with the first stage's own offset at 4.21 mV sigma in the same runs (`signoff sim signoff/cupit.toml offset --corner tt --samples 30 -j 2`). The CI run of this front end gave 0.165 mV with the bench's holds still at 6 by 6 um. They are now the detector's 7.6 by 7.6 um MIMs, and the same 30 samples give 0.166 mV, with a decision in 1.05 ns at ss_cold with the holds 25 mV under the storage level (`--at level_shift=-0.025`). At ss_cold with the 3 ns phase (`--at thigh=2.9n`) 30 samples give 0.100 mV sigma (-0.16 to 0.26 mV).

### Input pair and hold load

The specification sizes the input pair for an offset sigma of 2 mV or less, and the aim for the holds is 20 fF or less. The kit's mismatch does not allow both with a pair that works at the holds' level. Runs of 100 samples of a pair alone (40 uA tail, 15 kohm loads, tt, level 0.85 V) gave:

| pair | area (um2) | offset sigma (mV) | load on one gate (fF) | tail node at ss_cold, holds at 0.81 V (mV) |
|---|---|---|---|---|
| low threshold, 5/0.5 um | 2.5 | 4.5 to 4.8 | 12.0 | 120 |
| low threshold, 8/0.5 um, no cascode | 4.0 | 3.8 | 19.5 | 150 |
| low threshold, 6/0.7 um | 4.2 | 3.3 | 18.1 | 131 |
| low threshold, 8/1 um | 8.0 | 2.2 to 2.5 | 30.9 | |
| low threshold, 6/2.5 um | 15 | 2.0 | 52 | 83 |
| regular, 5/1.2 um | 6.0 | 1.9 | 24.5 | |
| regular, 6/1 um | 6.0 | 2.2 | 25.3 | 25 |
| PMOS, 6/1 um | 6.0 | 3.2 | 22.5 | |

A regular pair matches better for its area but leaves its tail at 25 to 60 mV at ss_cold. A low-threshold pair needs about 15 um2 for 2 mV and then loads each hold with about 52 fF. The kept 8/0.5 um pair with cascodes gives 4.2 mV and 17 fF, and the storage brings the comparator to 0.166 mV. The pair's own figure stays over the specification's 2 mV.

Two larger pairs were run in the whole front end, with the MIM holds cut so that each hold stayed near 150 fF. A low-threshold 30/0.5 um pair gave 2.19 mV sigma alone (30 samples at tt) and 62 fF on each hold. A 40/0.5 um pair gave 1.90 mV and 81 to 85 fF, with a residual of 0.106 mV, but behind 5.5 by 5.5 um MIM holds the detector bench moved each hold by 0.60, 1.20 and 0.73 mV over the fourth window at tt, ss_hot and ff_hot (0.31, 0.40 and 0.29 mV with the 8/0.5 um pair and the same edge chain), with a gain of 0.676, 0.530 and 0.635. An 800 fF MIM on the pair's tail node did not help (0.85, 0.65 and 1.07 mV). The large pair's gate charge follows the tail node, so part of each hold settles with the tail instead of with the window. The 8/0.5 um pair is kept, and the specification's sizing of the pair alone stays open in signoff/pending (comparator_pair).

### Comparator failures and fixes

- **Regular-threshold pair.** At ss_cold, with the holds at 0.81 V, a 6/1 um pair leaves its tail node at 25 mV (60 mV at 20 uA), so the tail is out of saturation. The pair is low-threshold.
- **First stage of 6/0.7 um without cascodes.** Total gain 16, first stage settling 2.8 ns, kick on each hold 0.74 mV and a residual of 0.198 mV sigma over 30 samples at tt. The kick came through the pair's gate-drain capacitance from outputs that moved with VDD's bounce. Cascodes on the bias level brought the kick to 0.018 mV, and with the 8/0.5 um pair, an 80 uA tail and larger loads the gain rose to 37 and the settling fell to 1.8 ns.
- **Second stage coupled directly.** The residual was 0.157 mV sigma, and it followed the first pair's offset with a slope of -3 % (correlation -0.82 over 30 samples). A stored first-stage offset of 10 mV left 0.4 V of imbalance at the second stage's outputs, whose junction capacitances then differed, so the strobe's kick on the latch inputs differed by 10.7 mV between the sides. AC coupling of the second stage, with its own storage released before the latch's, brought the residual to 0.085 mV with no correlation left.
- **Storage capacitors of 140 fF.** They recharge through the stage loads (about 3 ns with 12.5 and 16 kohm), so a 3 ns phase at ss_cold kept the previous decision: the threshold sat at +361 and -381 uV after presets of each sign. 40 fF capacitors with a 1/0.5 um latch input pair gave +-29 uV but a residual of 0.23 mV sigma at a total gain of 27. The kept 4/0.5 um pair gives +-41 uV and 0.166 mV.
- **Preset against each trial.** The bisection first preset the latch against the sign of each trial. With the memory larger than the residual, every decision followed the trial's sign, and all 30 samples at ss_cold with a 3 ns phase read 0.0078 mV. The bisection's preset is now fixed.
- **Source degeneration of a 6.4/2.5 um pair.** 8 kohm between split tails cut the load from 57 to 41 fF and the gain by 42 %, so it was not used.

### Detector with light holds

The detector bench at five corners with the kept design, from the CI run of this front end (the difference settling here is the detector bench's, and the row reads the system bench's):

| corner | trip point (mV) | centre (mV) | gain | hold settling (mV) | difference settling (mV) | window overdrive (V) | close after the top (ps) |
|---|---|---|---|---|---|---|---|
| tt | 152.2 | 150.1 | 0.723 | 0.52 | 0.32 | 0.357 | 109 |
| ss_cold | 149.9 | 147.9 | 0.759 | 0.47 | 0.39 | 0.182 | 148 |
| ff_hot | 148.0 | 145.7 | 0.685 | 0.22 | 0.31 | 0.569 | 90 |
| ss_hot | 155.2 | 153.3 | 0.632 | 0.69 | 0.55 | 0.283 | 166 |
| ff_cold | 151.9 | 149.7 | 0.763 | 0.14 | 0.25 | 0.459 | 67 |
| limit (project) | 142.5 to 157.5 | 147.5 to 152.5 | 0.75 | 0.5 | 0.2 (system bench) | 0.15 at ss_cold and ss_hot | |

Against the preamplifier's 325 fF the gain rose from 0.42 to 0.62 to 0.63 to 0.76, and the trip point spans 7.5 mV over the five corners instead of 6.1 mV with the old trim and target. The trip point is the target level over the gain, so it is highest where the gain is lowest (ss_hot). The window switch's width was chosen on the same bench, each width with the target level that centres tt:

| window switches | target level (mV) | gain, tt / ss_hot / ff_hot | centre, tt / ss_hot / ff_hot (mV) | trip point at ss_hot (mV) | hold settling, tt / ss_hot / ff_hot (mV) |
|---|---|---|---|---|---|
| 12 um | 131.3 | 0.692 / 0.570 / 0.658 | 150.1 / 156.9 / 146.2 | 158.8 | 0.30 / 0.19 / 0.23 |
| 20 um (kept) | 134.7 | 0.723 / 0.632 / 0.685 | 150.1 / 153.3 / 145.7 | 155.2 | 0.52 / 0.69 / 0.22 |
| 28 um | 137.0 | 0.738 / 0.659 / 0.691 | 150.7 / 153.2 / 146.5 | 155.1 | 0.98 / 1.49 / 0.58 |

The 12 um switches meet hold settling at every corner (0.14 to 0.30 mV) but leave the trip point over its row at ss_hot. The 20 um switches keep the trip point inside 142.5 to 157.5 mV at every corner and narrow the centre's span from 10.6 to 7.5 mV, for hold settling over its row at tt and ss_hot. 28 um adds little gain and moves the holds more, because the switch's channel charge and overlap then weigh more against the light hold. With 20 um and a sink that keeps the follower on (follow_on, below) the gain at ss_hot was 0.650 and at ff_hot 0.692.

The reset level sits 31 mV over the held replica at tt and 18 mV at ss_hot (12 um switches), because WIN's fall pushes each light hold down at the close. Reset-level followers of 8 and 16 um instead of 40 um put it 183 and 240 mV under, and moved the holds by 0.41 to 3.9 mV over the fourth window, so the 40 um follower is kept.

### Held level and the window's close

The study below ran before the comparator was in place, with its preamplifier's pair cut to 3/1 um as a stand-in for its load, 12 um window switches and the target level at 122.4 mV. `make sweep-close` on the final tree is under Recorded runs.

The detector bench prints `close_after_top_ps`, the falling VDD/2 crossing of WIN less the time of OUT's top in the last fourth window, and `held_mv`, VDET read 1 ns before F4 of the code 24 bit. The top is the vertex of a parabola through the largest sample and points 5 ps either side, so it is not tied to the breakpoint grid. `make sweep-close` moves the close with the channel length of Xdly1n/p and Xdly2n/p (0.22, 0.25 and 0.28 um) in a copy of the tree, runs the detector bench at tt and ss_hot, and fits each slope against the shift that the bench measured. The close moved by 22 to 30 ps each way, and 0.35 um moved it by 83 ps at tt.

Three holds were compared, each on the 120 fF MIM:

- **Kept.** Six 25 uA sink units (150 uA), body on the source.
- **follow_on.** Eight units (200 uA), twelve on the replica and fourteen on the reset level, so the follower stays on through the close.
- **body_vss.** Two units (50 uA), three on the replica and four on the reset level, with the followers' body on VSS and no well diode, which takes the gate-to-body capacitance off the hold.

| candidate | corner | close after top, early / nominal / late (ps) | held level (mV/ps) | trip point (mV/ps) | detector_gain, early / nominal / late | trip_mv |
|---|---|---|---|---|---|---|
| kept | tt | 72.4 / 94.7 / 119.0 | 0.102 | -0.139 | 0.666 / 0.696 / 0.710 | 138.45 |
| kept | ss_hot | 117.9 / 148.0 / 177.0 | 0.059 | -0.104 | 0.546 / 0.574 / 0.591 | 141.97 |
| follow_on | tt | 72.5 / 95.2 / 119.2 | 0.121 | -0.147 | 0.672 / 0.703 / 0.717 | 132.69 |
| follow_on | ss_hot | 118.4 / 148.3 / 177.7 | 0.066 | -0.099 | 0.562 / 0.590 / 0.606 | 133.18 |
| body_vss | tt | 73.6 / 96.2 / 119.9 | -0.141 | 0.089 | 0.615 / 0.625 / 0.620 | 141.59 |
| body_vss | ss_hot | 118.9 / 149.2 / 178.5 | -0.130 | 0.129 | 0.538 / 0.548 / 0.540 | 145.36 |

These runs used the bench with its two settling impulses (below). The close sits 57 to 148 ps after OUT's top over the five corners, not at it.

The held level of the kept hold and of follow_on still rises with a later close, by 0.10 to 0.12 mV/ps at tt and 0.06 to 0.07 mV/ps at ss_hot, and their gain rises with it. The hold follows the follower's source through the window switch and lags it, so at the nominal close it has not reached its own top. At tt the kept hold's VDET falls only with a close 177 ps after OUT's top (849.2 mV against 857.1 mV at 119 ps), and at ss_hot it still rises at 177 ps. The droop term of the held-level equation does not set these slopes. The body_vss hold behaves as the equation expects. Its follower lets go at the top and the hold droops at about 0.14 mV/ps, with a gain that no longer depends on the close.

No candidate reaches a gain of 0.75 at tt or ss_hot, so the hold is chosen by the smallest change of the held level per ps, which the kept hold has at both corners. Per ps of the close the trip point of the kept hold and of follow_on moves by about the same amount (-0.10 to -0.15 mV/ps), and body_vss by +0.09 to +0.13 mV/ps.

- **follow_on** has 0.007 to 0.016 more gain and settles better (hold 0.41 mV and difference 0.40 mV at ss_hot, against 0.54 and 0.51 mV), so it meets the hold-settling row at ss_hot where the kept hold does not. It costs 200 uA of supply current and moves the trip point down by 6 to 9 mV, which a re-measured target level would take up.
- **body_vss** lost gain (0.62 at tt, 0.55 at ss_hot) and settles worst (difference 0.51 to 0.91 mV at tt, hold 0.61 to 1.07 mV at ss_hot), because its follower lets go at the top and each window starts from the source's quiescent level.

The window's timing and the edge chain were not changed. By these figures a close moved onto OUT's top would cost the kept hold about 0.03 of gain for each 22 to 30 ps, while a later close gains a little and moves the held level less.

### Shorter detector bench

With the light holds the two settling impulses ahead of the first bit are no longer needed. The bench now starts its first bit at the first trigger edge, so its transient is 40 ns (18 %) shorter. Every figure moved by 0.04 mV or less:

| corner | bench | trip point (mV) | centre (mV) | gain | hold settling (mV) | difference settling (mV) |
|---|---|---|---|---|---|---|
| tt | two settling impulses | 138.449 | 136.290 | 0.6965 | 0.2648 | 0.2226 |
| tt | first bit at the first edge | 138.469 | 136.309 | 0.6965 | 0.2667 | 0.2256 |
| ss_hot | two settling impulses | 141.965 | 140.058 | 0.5739 | 0.5422 | 0.5103 |
| ss_hot | first bit at the first edge | 142.005 | 140.098 | 0.5742 | 0.5391 | 0.5110 |

The fine grid stays on every edge. The ngspice wall time fell from 79 to 73 s at tt and from 110 to 89 s at ss_hot, but these runs shared the machine with other simulations, so the saving is to be read from the next CI run's time table.

### Mismatch

Thirty mismatch samples of the detector bench (`signoff sim signoff/cupit.toml detector --corner tt --samples 30 -j 2`, and the same at ss_hot) give a trip point sigma of 1.66 mV at tt (135.15 to 141.76 mV) and 2.17 mV at ss_hot (137.85 to 146.16 mV), against 2.21 and 2.94 mV behind the preamplifier and the 1.2 mV row. The gain of the samples spans 0.692 to 0.703 at tt and 0.560 to 0.587 at ss_hot. At a gain of 0.697 this is about 1.16 mV at the holds, close to the 1.23 mV of the heavy holds, so the light holds took out the gain's share of the sigma and left the followers' and sinks' own offsets as they were. The mismatch budget before the preamplifier (Mismatch budget, above) put the followers and sinks at 1.58 and 0.85 mV of the detector's 1.82 mV at tt, 97 % of its variance, and the same follower sampled twice, before the impulse and at its top, would cancel both. That double sample was not built.

With the kept 20 um window switches and the target level at 134.7 mV, the CI run gives 1.63 mV at tt and 2.04 mV at ss_hot over 30 samples, against the 1.2 mV row (trip_sigma stays in signoff/pending). The calibrated peak of eight system samples at tt spans 146.5 to 151.2 mV, against 144.4 to 155.6 mV behind the preamplifier.

### Return of the current

A one-shot return was built into cupit_edge, run at five corners, and not kept. It is in benches/return/one_shot.patch, to apply to a copy of the tree. A reset-dominant latch holds the dump phase from A4's rise until a timer runs out, so the return starts at the same time whether TRIG is still high or has already fallen. The timer discharges a 3 um MIM square at 100 uA from NBIAS, so it does not run short at ff_cold the way a chain of inverters would. When it runs out, END cuts the sharp pull-up of GDUMP and KEEP the sharp pull-down of GSW, each through a series device, and a follower, a MIM kick and a 1/0.8 um PMOS take GSW through the switch's onset before GDUMP falls at 40 uA from NBIAS.

With the detector and comparator of the previous section it gave, on the impulse bench:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| peak at code 16 (mV) | 145.4 | 135.2 | 150.6 | 142.9 | 150.3 |
| width (ps) | 209.7 | 222.2 | 209.7 | 219.3 | 200.4 |
| recharge (% of the peak) | 11.3 | 7.7 | 10.5 | 7.6 | 12.0 |
| peak to GDUMP's fall (ns) | 8.56 | 9.64 | 8.45 | 9.46 | 7.73 |
| current back after the rising edge (ns) | 8.16 | 9.42 | 8.70 | 10.64 | 6.28 |

The current's return is when the storage inductor's current enters a 1 % band around its level before the next edge and stays there for 0.5 ns. In the system bench at ss_cold it took the search with TRIG low for 7 ns from code 31 with CLIP (128.4 mV) to code 17 (139.8 mV), and with TRIG high for 3 ns and low for 7 ns every run at ss_cold and ss_hot ended within one LSB of its 50 % run. These were the reasons to build it. It is not kept for three results:

- The recharge swing misses the project's 10 % at tt, ff_hot and ff_cold (11.3 to 12.0 %, against 6.1 to 7.6 % with the present return). GSW passes the switch's onset faster at those corners and GDUMP starts to fall while GSW is still in it. A slower transfer would push the return at ss_cold past 10 ns.
- The peak at code 16 fell by 3 to 6 mV and the width grew by 4 to 8 ps, which puts the codes bench's peak at code 16 at tt at the edge of its 145 mV row. Series cut devices four times wider, with larger END and KEEP drivers, gave back 1.7 mV of peak and 4.5 ps of width at tt, but the return then took 15.7 ns at tt, because the larger gates slowed END.
- With the light holds (12 um window switches, target level 122.4 mV) it moved each hold by 1.26 mV over the fourth window at ss_hot (0.41 mV at tt), against 0.40 mV (0.31 mV) with the present return and the same detector and comparator. The one-shot's return comes 8 to 10 ns after the rising edge, next to the read 1 ns before F4 and to the strobe at a 50 % duty, where the present return comes after the strobe. Its recharge swing reaches the detector's follower and not the replica's, which is the likely path onto the held difference. That was not run down.

The failed steps on the way to the one-shot, each on a 105 ns run at code 16: GSW through a 2/0.6 um PMOS (21 to 25 mV of recharge at ss_cold, GSW passed the onset at 0.2 V/ns); GDUMP released when GSW passed about 1.1 V (S fell to 0.15 V at ss_cold); a pull-up that boosts GSW until EN rises (GSW overshot the onset, 31 mV); GDUMP's current source next to GDUMP behind two 1 um switches (0.07 V/ns); the timer's switch above its current source (0.7 ns shorter at ff_cold); a kick released from RET (peak 2 mV lower, 10 ps more delay); a 10 or 60 uA current source for GSW's rise (GSW stalled near 1.25 V, or 27 to 31 mV of recharge); a 30 uA source in series with the final PMOS (no change at ff_cold). A return that does not disturb the held difference needs a gentler current step or a hold that does not see the detector's source while the window is closed. short_low_trigger stays in signoff/pending.

### Error budget with light holds

The architecture's budget of the calibrated peak at 3 sigma in mV at the port, at the worst corner, with the measured terms of the preamplifier's front end and of this one. The figures come from the CI run of each unless a make target is named.

| term | aim of revision 5 | front end with the preamplifier | front end with light holds | from |
|---|---|---|---|---|
| quantisation | +-2.3 | +-2.26 | +-2.26 (LSB 3.8 to 4.5 mV, centre 150.1 mV at tt) | detector bench, lsb_mv and centre_mv |
| held difference still moving in the fourth window | 0.27 | 1.29 to 1.66 mV at the holds, not counted apart | 0.87 (0.55 mV at the holds over 0.632 at ss_hot) | system bench, difference_settle_mv |
| trip point over five corners | +-2.5 | -5.4 to +0.7 | -4.3 to +3.3 (centre 145.7 to 153.3 mV) | detector bench, centre_mv |
| DAC drift and step error | 0.7 | 0.7 | 0.7 (step error 16.9 % of a 3.8 mV LSB at ss_hot) | impulse bench |
| mismatch, 3 sigma: detector and comparator over the gain | 3.7 | 8.2 at tt, 10.9 at ss_hot | 4.9 at tt, 6.2 at ss_hot (1.63 and 2.04 mV, and 0.17 mV over 0.723 and 0.632) | detector and offset benches, 30 samples |
| sampled noise of the holds and the comparator, 3 sigma, estimate | 1.5 | 1.3 to 1.9 | 1.5 at tt, 1.8 at ss_hot (0.351 and 0.379 mV rms over the gain) | hold_noise bench, `make detector-budget` |
| systematic terms added, random terms in quadrature | 9.8 (6.5 %) | 19.5 (13 %) | 13.5 at ss_hot (9.0 %) | |

The light holds and the stored offset took the mismatch term from 10.9 to 6.2 mV and the fourth window's term from about 2.5 to 0.9 mV. The terms that stay over the aim are the trip point's spread over the corners, which follows the gain (0.63 to 0.76), and the followers' own mismatch, which only the double sample would cancel. The lighter holds carry more sampled noise (0.35 to 0.38 mV rms against 0.25 mV), an estimate from .noise. `make yield` joins the random terms through the model at each corner (Recorded runs).

### CPU time with light holds

The run-time table of `.ci/run` (tools/run_times.py), the starting tree of this front end against the final tree, both in a clean clone with ../shared beside it and an empty HOME, on the same 8-core machine with the run held to five cores (`taskset -c 3-7`) while three other simulations ran on the other three cores:

| configuration | bench | runs | starting tree (s) | this tree (s) |
|---|---|---|---|---|
| cupit | codes | 5 | 1424.4 | 1099.1 |
| cupit | detector | 65 | 4832.1 | 4583.4 |
| cupit | fault cal_keep_inverted | 1 | 1.8 | 2.0 |
| cupit | fault replica_follower_half_width | 1 | 220.1 | 208.7 |
| cupit | flow (two threads, wall time) | 1 | 200.9 | 244.9 |
| cupit | impulse | 5 | 1124.8 | 747.4 |
| cupit | logic | 1 | 0.7 | 0.7 |
| cupit | model | 5 | 1892.4 | 1995.5 |
| cupit | offset | 31 | 560.8 | 407.5 |
| cupit | system | 13 | 5059.2 | 3794.1 |
| cupit_dac | dac, and its two faults | 7 | 101.1 | 119.5 |
| cupit_ladder_caps | caps | 5 | 2.2 | 3.1 |
| cupit_switch | switch | 5 | 3.8 | 3.8 |
| total | | 145 | 15,424 | 13,210 |

The final tree's total is 85.6 % of the starting tree's (56 and 51 minutes of wall time). The last CI run, after the offset bench's holds were set to the detector's 120 fF, totals 13,383 s in 55 minutes, with three simulations of the crossed corners on the other cores. The codes and impulse benches, whose decks and impulse path did not change, ran 23 % and 34 % faster. The comparator in every analog bench changed, and the other simulations on the machine differed between the two runs, so the comparison says no more than that the total did not grow. The detector bench's cut (18 % less simulated time), the shorter offset bench and the light holds' faster settling are the changes that can lower it. The ci_time item, three quarters of the tree before the preamplifier, stays in signoff/pending.

### Open

- detector_gain 0.632 to 0.763 against 0.75, met at ss_cold and ff_cold.
- hold_settle 0.69 mV at ss_hot and 0.52 mV at tt against 0.5 mV, with the 20 um window switches; the 12 um switches met it at every corner.
- difference_settle 0.29 to 0.55 mV against 0.2 mV (system bench).
- centre 145.7 (ff_hot) to 153.3 mV (ss_hot) against 147.5 to 152.5 mV.
- trip_sigma 1.63 mV at tt and 2.04 mV at ss_hot against 1.2 mV. The same-follower double sample was not built.
- The comparator's input pair alone has 4.2 mV of offset sigma against the specification's 2 mV (comparator_pair).
- With TRIG low for 7 ns the search still ends at code 31 with CLIP at ss_cold (short_low_trigger).
- `make yield` puts the 3 sigma band at 138.3 mV at ff_hot, under the 139.5 mV aimed at (yield_band).

## Benches

- **Step error dominated by the time step.** With the solver's own steps (100 ps limit) the impulse bench gave 24.7 % of an LSB for a step that a 10 ps, reltol 1e-4 run put at 15 %. Every bench now includes a grid of breakpoints, every 5 ps from 150 to 550 ps after each trigger edge (benches/time_grid.inc, written by benches/time_grid.py). The two runs still differ by about 0.3 mV on a single peak, so step_error_pct carries a few percent of noise.
- **Delays quantised to the grid.** The peak time fell on grid points, so delay_spread_ps read exactly 20. The peak is now the vertex of a parabola through the largest sample and its neighbours.
- **Slow DC-block tail after a code step.** The 40 pF DC block and the 50 ohm load settle with a 2 ns time constant, so 10 ns after a 2 mA step about 0.7 % of the step is still on OUT. This is most of the step error (15 to 17 % of an LSB at tt). A smaller block would settle faster but deepens the negative tail that the lobe figure counts.
- **System run aborted at 245 ns.** `set xtrtol=7`, which relaxes the truncation tolerance that XSPICE tightens, let the step grow until the VSS bond inductor's branch could not converge. The system bench runs at the default tolerance, in about 150 s.

- **Replica slope read low.** A 20 mV step of VTGT at a bit boundary reached the replica's gate only in part, because the gate's bias resistor and coupling capacitor give 130 ns. The detector bench then ran twice from t = 0, with the target level 10 mV higher in the second run. It now interpolates between two codes instead (see Detector and comparator).
- **Trigger gap run stopped at 1.94 us.** Over the quiet microseconds of a 5 us gap the time step grew until the trigger source's branch failed with a time step too small. A run with a gap or a late reset release now has a 2 ns step limit.
- **Comparisons in control lines.** `<` and `>` are output redirections inside `.control`, so `let` and `if` wrote files instead of comparing. The benches use `lt` and `gt`.

## Recorded runs

These runs are longer than CI allows and are make targets. They run with the switch, the DAC and the ladder capacitors from their extraction, as CI does. The first subsection holds the runs of the present front end. The runs after it were made on earlier front ends and were not repeated on this one.

### Front end with light holds

These ran on the final tree (light holds, 20 um window switches, the auto-zeroed comparator, target level 134.7 mV, the return that starts at TRIG's fall).

`make sweep-close`, the detector bench at tt and ss_hot with WIN's close moved by the channel length of its two delay stages, for the kept hold and the two losing ones under benches/close/ (their patches set the sinks and the body, on the 20 um switches). The table is the target's own, from measure/close_sweep.py:

| candidate | corner | close after top, early / nominal / late (ps) | held level (mV/ps) | trip point (mV/ps) | detector_gain, early / nominal / late | trip_mv |
|---|---|---|---|---|---|---|
| kept | tt | 85.9 / 108.6 / 133.3 | -0.003 | -0.087 | 0.694 / 0.723 / 0.733 | 152.24 |
| kept | ss_hot | 137.0 / 165.6 / 199.0 | -0.014 | -0.053 | 0.599 / 0.632 / 0.645 | 155.19 |
| body_vss | tt | 86.9 / 109.9 / 134.0 | -0.286 | 0.168 | 0.581 / 0.591 / 0.588 | 155.62 |
| body_vss | ss_hot | 138.0 / 166.6 / 200.3 | -0.243 | 0.202 | 0.537 / 0.548 / 0.532 | 160.12 |
| follow_on | tt | 86.4 / 109.5 / 133.8 | 0.014 | -0.091 | 0.701 / 0.730 / 0.740 | 146.74 |
| follow_on | ss_hot | 138.0 / 166.5 / 200.1 | -0.012 | -0.039 | 0.618 / 0.650 / 0.658 | 147.12 |

The kept hold is now close to insensitive to the close: its held level moves by -0.003 mV/ps at tt and -0.014 mV/ps at ss_hot, so a 15 ps error of the close costs under 0.2 mV at the holds, and the trip point moves by -0.09 and -0.05 mV/ps at the port. With the 12 um switches the same hold moved by +0.10 and +0.06 mV/ps, because it was still rising at the close. The close sits 67 to 166 ps after OUT's top over the five corners (CI run), where the hold has reached its level. follow_on gains 0.007 to 0.018 and moves the trip point 5.5 to 8 mV down, for 200 uA more supply current. body_vss droops at 0.24 to 0.29 mV/ps and loses gain.

`make sweep-shape`, the detector and impulse benches at tt and ss_hot with the impulse narrowed by the port's load (no pad and 60 ohm) and widened by it (a 430 fF pad), from tools/shape_sweep.py:

| corner | shape | width (ps) | width change (%) | trip point (mV) | trip point change (mV) |
|---|---|---|---|---|---|
| tt | nominal | 201.2 | +0.0 | 152.24 | +0.00 |
| tt | narrow | 180.8 | -10.1 | 155.48 | +3.24 |
| tt | wide | 222.9 | +10.8 | 151.28 | -0.96 |
| ss_hot | nominal | 210.1 | +0.0 | 155.19 | +0.00 |
| ss_hot | narrow | 188.3 | -10.4 | 159.38 | +4.19 |
| ss_hot | wide | 230.5 | +9.7 | 152.70 | -2.49 |

A 10 % wider impulse moves the trip point by 1.0 mV at tt and 2.5 mV at ss_hot, inside the 3 mV aimed at. A 10 % narrower one moves it by 3.2 and 4.2 mV, over it: the held level follows the impulse's width where the hold lags the source, and the narrow case also has 60 ohm in place of 50 ohm at the port. Against about 1.5 mV for each percent of width behind the preamplifier, this is 0.1 to 0.4 mV a percent.

`make sweep-references`, the detector bench at tt with VTGT - VCM 1 mV off and IREF 5 % off, and the impulse bench's peak at code 16 with VDD 10 mV off, from tools/sensitivities.py:

| sensitivity | settings | figure | low (mV) | high (mV) | slope | unit |
|---|---|---|---|---|---|---|
| calibrated peak against VTGT - VCM | 133.7 and 135.7 mV | detector trip point | 150.84 | 153.66 | +1.410 | mV per mV |
| calibrated peak against IREF | 118.75uA and 131.25uA | detector trip point | 153.79 | 150.81 | -0.299 | mV per % |
| held code's peak against VDD | 1.79 and 1.81 V | impulse bench's peak at code 16 | 150.82 | 151.57 | +0.375 | mV per 10 mV |

The calibrated peak follows the trip point, so a millivolt of VTGT - VCM moves it by 1.41 mV (the inverse of the gain of 0.72) and a percent of IREF by -0.30 mV. How IREF reaches the trip point, through the sinks, the DAC's current or the comparator, was not separated. The code is held after DONE, so a 10 mV change of VDD moves the impulse by 0.38 mV.

The shortest trigger phases, system bench runs made by hand with the settings of `make sweep-short-high` and `make sweep-short-low` (the targets' detector bench runs and the low-phase run at ss_hot were not made):

| run | corner | calibrated peak (mV) | final code | at 50 % duty, CI run |
|---|---|---|---|---|
| high 3 ns | ss_cold | 147.25 | 18 | 148.0 mV, code 18 |
| high 3 ns | ss_hot | 155.47 | 18 | 151.7 mV, code 17 |
| low 7 ns | ss_cold | 129.13 | 31 (CLIP) | 148.0 mV, code 18 |

With TRIG high for 3 ns the offset is stored in 3 ns and the search ends within one code of the 50 % run. With TRIG low for 7 ns the current is not back at the next rising edge, as before (Return of the current).

`make yield` (the model bench at each corner, then the model's search over 10,000 draws with seed 1; the model benches ran on the final tree before the offset bench's holds were set to 120 fF, and the search was run by hand with the target's command). The sigmas are those of measure/yield_sigmas.toml, and the table below is the script's own:

| corner | detector sigma (mV) | comparator sigma (mV) | hold noise (mV rms) | mean (mV) | sigma (mV) | min (mV) | max (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | inside 127.5 to 172.5 mV (%) | codes moved by noise | searches without DONE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.63 | 0.17 | 0.35 | 150.07 | 2.04 | 145.36 | 157.93 | 143.96 | 156.18 | 100.00 | 927 | 0 |
| ss_cold | 2.04 | 0.17 | 0.38 | 147.92 | 2.43 | 138.62 | 153.96 | 140.63 | 155.21 | 100.00 | 1044 | 0 |
| ff_hot | 2.04 | 0.17 | 0.38 | 145.70 | 2.47 | 136.38 | 154.50 | 138.28 | 153.12 | 100.00 | 946 | 0 |
| ss_hot | 2.04 | 0.17 | 0.38 | 153.16 | 2.43 | 145.66 | 161.55 | 145.87 | 160.46 | 100.00 | 1187 | 0 |
| ff_cold | 2.04 | 0.17 | 0.38 | 149.70 | 2.47 | 140.16 | 157.46 | 142.30 | 157.10 | 100.00 | 922 | 0 |

| corner | detector gain | detector | comparator | hold noise | random in quadrature | systematic | worst, systematic and random |
|---|---|---|---|---|---|---|---|
| tt | 0.723 | 4.89 | 0.71 | 1.46 | 5.15 | +0.07 | 5.22 |
| ss_cold | 0.759 | 6.12 | 0.67 | 1.50 | 6.34 | -2.08 | 8.42 |
| ff_hot | 0.685 | 6.12 | 0.74 | 1.66 | 6.38 | -4.30 | 10.69 |
| ss_hot | 0.632 | 6.12 | 0.81 | 1.80 | 6.43 | +3.16 | 9.59 |
| ff_cold | 0.763 | 6.12 | 0.67 | 1.49 | 6.33 | -0.30 | 6.63 |

The 3 sigma band lies inside the 7 % stretch (139.5 to 160.5 mV) at tt, ss_cold, ss_hot and ff_cold, and reaches 138.3 mV at ff_hot, where the centre sits lowest (145.7 mV). Every draw meets the specification's 15 %. Behind the preamplifier the band was 135.2 to 162.1 mV. The detector's sigma at ss_cold, ff_hot and ff_cold is the ss_hot figure, since those corners were not sampled on this front end.

`make crossed-corners`, each block's short bench at the ten crossings of benches/crossed/corners.toml (run by hand with the target's commands, at -j 3 and then -j 7), detector bench:

| corner | trip point (mV) | centre (mV) | gain | hold settling (mV) | window overdrive (V) |
|---|---|---|---|---|---|
| ss_cold_1v9 | 156.0 | 153.9 | 0.75 | 0.18 | 0.38 |
| ff_hot_1v7 | 147.6 | 145.5 | 0.68 | 0.58 | 0.37 |
| ss_cold_rc_low | 150.8 | 148.7 | 0.77 | 0.38 | 0.20 |
| ss_hot_rc_low | 155.3 | 153.3 | 0.65 | 0.60 | 0.30 |
| ff_hot_rc_high | 147.8 | 145.5 | 0.68 | 0.42 | 0.55 |
| ff_cold_rc_high | 151.3 | 149.1 | 0.76 | 0.27 | 0.44 |
| sf_hot | 141.4 | 139.2 | 0.70 | 1.07 | 0.33 |
| sf_cold | 146.8 | 144.5 | 0.79 | 0.45 | 0.42 |
| fs_hot | 161.9 | 160.0 | 0.61 | 0.97 | 0.31 |
| fs_cold | 162.7 | 160.6 | 0.73 | 0.43 | 0.41 |
| limit (project) | 142.5 to 157.5 | 147.5 to 152.5 | 0.75 | 0.5 | 0.15 |

The trip point spans 141.4 to 162.7 mV over the crossings, against 138.4 to 165.1 mV behind the preamplifier, and still leaves 142.5 to 157.5 mV at sf_hot, fs_hot and fs_cold. The window's width still moves with the NMOS-to-PMOS balance. At the same crossings the comparator decides within 1.08 ns (ss_hot_rc_low), the switch's drop reaches 1499 mV at fs_hot against 1500 mV, the DAC's code-31 current is 5.29 to 5.87 mA, and the impulse bench's rows hold (peak at code 16 140.9 to 157.4 mV, step error up to 13.1 % and recharge up to 8.6 %). The codes bench keeps a delay spread of 2.8 to 11.9 ps and a code-31 peak of 199 mV or more, with the DAC's headroom at 49.4 mV at fs_hot against 50 mV, as before. The whole loop calibrates to 159.6 mV at fs_hot (code 18) and 144.4 mV at sf_cold (code 15), against 159.7 and 144.2 mV behind the preamplifier, inside the stretch's 7 %.

Not run on this front end: `make mismatch-corners`, `make sweep-detector-supply` and `make jitter`. Their figures under the next subsections belong to earlier front ends.

### Front end with the preamplifier

These ran on the present front end (nine replica units, target level 122.4 mV) with the switch, the DAC and the ladder capacitors from their extraction.

`make mismatch-corners`, eight mismatch samples of the system bench at ss_hot and ff_cold, and thirty of the detector bench at ss_cold, ff_hot and ff_cold:

| corner | calibrated peak without mismatch (mV) | eight system samples (mV) | missed impulses | detector trip point, mean of 30 (mV) | sigma of 30 (mV) |
|---|---|---|---|---|---|
| ss_cold | 143.33 | | | 146.46 | 2.44 |
| ff_hot | 146.96 | | | 149.59 | 2.17 |
| ss_hot | 151.71 | 141.59 to 159.90 | 0 | | |
| ff_cold | 148.92 | 142.31 to 153.46 | 0 | 151.55 | 1.78 |

Every system sample meets the specification's 127.5 to 172.5 mV and the stretch row's 139.5 to 160.5 mV. The spread at ss_hot is twice the previous front end's (148.4 to 155.9 mV), because the gain of 0.42 there scales the followers' and the comparator's offsets up at the port.

The shortest trigger phases that the port table allows, system and detector benches at ss_cold and ss_hot (`make sweep-short-high`, TRIG high for 3 ns, and `make sweep-short-low`, TRIG low for 7 ns):

| run | corner | calibrated peak (mV) | final code | periods to DONE | trip point (mV) | centre (mV) | at 50 % duty: peak, code, trip point |
|---|---|---|---|---|---|---|---|
| high 3 ns | ss_cold | 146.55 | 18 | 27 | 148.62 | 146.60 | 143.33 mV, 17, 146.6 mV |
| high 3 ns | ss_hot | 151.25 | 17 | 27 | 154.64 | 152.55 | 151.71 mV, 17, 152.2 mV |
| low 7 ns | ss_cold | 128.39 | 31 (CLIP) | 28 | 150.60 | 149.63 | 143.33 mV, 17, 146.6 mV |
| low 7 ns | ss_hot | 151.51 | 31 (CLIP) | 28 | 157.92 | 156.83 | 151.71 mV, 17, 152.2 mV |

With TRIG high for 3 ns the preamplifier settles and the search ends within one code of the 50 % run, with the trip point about 2 mV higher. With TRIG low for 7 ns the search fails its purpose. The impulse itself is short: at ss_cold code 16 gives 99.0 mV and code 24 gives 114.6 mV in the detector bench, against 139.3 and 170.4 mV at 50 % duty, because the make-before-break return of the current to the switch takes several nanoseconds and the stored current is not back by the next rising edge. The search climbs to code 31 and raises CLIP, and the calibrated peak at ss_cold, 128.4 mV, is 0.9 mV inside the specification's 15 %. A faster return, or a port table that asks for a longer low phase, is left open (signoff/pending, short_low_trigger).

The detector bench at both ends of the supply at the four outer corners (`make sweep-detector-supply`):

| corner | trip point at 1.7 V (mV) | at 1.9 V (mV) | centre at 1.7 V (mV) | at 1.9 V (mV) | gain at 1.7 V | at 1.9 V |
|---|---|---|---|---|---|---|
| ss_cold | 146.51 | 155.31 | 144.57 | 153.21 | 0.568 | 0.615 |
| ss_hot | 152.58 | 153.52 | 150.67 | 151.39 | 0.423 | 0.506 |
| ff_cold | 144.25 | 151.54 | 142.14 | 149.33 | 0.608 | 0.620 |
| ff_hot | 149.02 | 149.62 | 146.90 | 147.36 | 0.454 | 0.512 |

The centre row is missed at 1.7 V at ss_cold, ff_cold and ff_hot, and at 1.9 V at ss_cold and ff_hot. At the cold corners the trip point rises by 7 to 9 mV from 1.7 to 1.9 V, because WIN's top is VDD and the NMOS window switch's resistance follows it. The complementary window that was to take this out is not kept (Front end with a preamplifier).

`make crossed-corners` on this front end, each block's short bench at the ten crossings of benches/crossed/corners.toml, and the system bench at fs_hot and sf_cold:

| corner | trip point (mV) | centre (mV) | gain | hold settling (mV) | window overdrive (V) | decision (ns) | peak at code 16 (mV) | headroom (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v9 | 155.3 | 153.2 | 0.62 | 1.02 | 0.39 | 0.92 | 150.5 | 356.4 |
| ff_hot_1v7 | 149.0 | 146.9 | 0.45 | 1.22 | 0.36 | 1.15 | 149.7 | 132.0 |
| ss_cold_rc_low | 147.9 | 145.9 | 0.57 | 0.84 | 0.19 | 1.42 | 140.2 | 163.1 |
| ss_hot_rc_low | 153.9 | 151.9 | 0.43 | 1.40 | 0.28 | 1.26 | 148.2 | 58.6 |
| ff_hot_rc_high | 148.4 | 146.2 | 0.51 | 1.81 | 0.55 | 0.85 | 156.6 | 308.2 |
| ff_cold_rc_high | 150.3 | 148.1 | 0.62 | 0.99 | 0.45 | 0.70 | 154.2 | 483.3 |
| sf_hot | 138.4 | 136.2 | 0.48 | 1.33 | 0.32 | 1.05 | 147.3 | 170.5 |
| sf_cold | 144.7 | 142.5 | 0.65 | 0.98 | 0.43 | 0.82 | 148.8 | 500.5 |
| fs_hot | 163.7 | 161.8 | 0.40 | 1.55 | 0.30 | 1.29 | 151.7 | 49.5 |
| fs_cold | 165.1 | 162.9 | 0.59 | 0.77 | 0.40 | 0.91 | 157.3 | 341.2 |
| limit (project) | 142.5 to 157.5 | 147.5 to 152.5 | 0.75 | 0.5 | 0.15 | 5 | 127.5 to 172.5 (stretch) | 50 |

The impulse, codes, switch, DAC and capacitor figures are those of the previous front end within 1 mV, since those blocks did not change. The trip point spans 138.4 (sf_hot) to 165.1 mV (fs_cold) over the fifteen corners, against 143.5 to 163.2 mV before: the ninth replica unit that narrowed the locked corners does not follow the skewed ones, where the window's width moves with the NMOS-to-PMOS balance. The whole loop calibrates to 159.7 mV at fs_hot (code 16, against 159.7 mV before) and 144.2 mV at sf_cold (against 140.0 mV), inside the specification's 15 % and, at sf_cold and fs_hot, the stretch's 7 %. The DAC's headroom at fs_hot stays at 49.5 mV against 50 mV. These stay in signoff/pending under crossed_corners.

### Front end before the preamplifier


`make sweeps`, whole circuit with its logic (system bench), one run each:

| run | corner | calibrated peak (mV) | final code | periods to DONE | missed impulses | supply (mA) |
|---|---|---|---|---|---|---|
| VDD 1.7 V | tt | 142.81 | 15 | 28 | 0 | 8.23 |
| VDD 1.8 V | tt | 146.85 | 15 | 28 | 0 | 8.42 |
| VDD 1.9 V | tt | 146.04 | 14 | 28 | 0 | 8.59 |
| VDD 1.7 V | ff_hot | 145.49 | 15 | 28 | 0 | 8.57 |
| VDD 1.8 V | ff_hot | 148.79 | 15 | 28 | 0 | 8.74 |
| VDD 1.9 V | ff_hot | 147.15 | 14 | 28 | 0 | 8.91 |
| VDD 1.7 V | ss_hot | 151.68 | 17 | 28 | 0 | 8.39 |
| VDD 1.8 V | ss_hot | 147.82 | 15 | 28 | 0 | 8.57 |
| VDD 1.9 V | ss_hot | 151.42 | 15 | 28 | 0 | 8.73 |
| TRIG at 20 % duty | tt | 145.02 | 15 | 27 | 0 | 8.39 |
| 5 us gap after R2 of bit 1 | ff_hot | 142.70 | 13 | (gap) | 0 | 8.91 |
| IREF at 80 % | tt | 151.72 | 24 | 28 | 0 | 6.79 |
| IREF at 120 % | tt | 141.42 | 9 | 28 | 0 | 10.01 |
| VCM and VTGT from 0 V over 100 ns, RST_N 2 us later | ss_hot | 155.16 | 18 | 28 | 0 | 8.39 |

Every run meets the specification's 127.5 to 172.5 mV and calibrates within 28 periods. The 5 us gap inside bit 1 at ff_hot ends one code under the run without a gap (13 against 14, 142.7 against 147.1 mV). With the window switches' body on VSS the floating holds now drift the other way, so the design review's finding 7 still stands, and the port table keeps the rule that a gap before DONE needs a new RST_N pulse. With 80 % of IREF the DAC's LSB shrinks and the search ends at code 24, inside the range. The power-up run ends one code over the run with settled references (18 against 17, 155.2 against 151.7 mV). That is a decision on the edge, not a short wait: code 18 sits on the trip point at ss_hot, with a held difference of -0.18 mV after power-up and +0.30 mV with settled references, and the same run with RST_N released 4 us after the references (`signoff sim signoff/cupit.toml system --corner ss_hot --at ref_ramp=100n --at rst_release=4.012u --samples 0`) ends on the same code 18 at 155.16 mV. Both lie within an LSB of the trip point. The 20 % duty run counts 27 periods against 28, because DONE rises at a falling edge, which comes 6 ns earlier in the period at 20 % duty.

`make mismatch-corners`, eight mismatch samples of the system bench at ss_hot and at ff_cold:

| corner | calibrated peak without mismatch (mV) | eight samples (mV) | final codes | missed impulses |
|---|---|---|---|---|
| ss_hot | 151.68 | 148.36 to 155.93 | 16 to 18 | 0 |
| ff_cold | 144.69 | 143.93 to 149.41 | 14 to 15 | 0 |

Every sample meets the specification's 127.5 to 172.5 mV and the stretch row's 139.5 to 160.5 mV. The runs without mismatch give the same figures as the CI run.

### Crossed corners before the preamplifier

`make crossed-corners` runs each block's short bench once at ten crossings that the specification's conditions allow beside the five locked corners (benches/crossed/corners.toml): ss at -40 C and 1.9 V, ff at 125 C and 1.7 V, the slow and fast corners with their resistors and capacitors at the other end (rc_low, rc_high), and the skewed processes sf and fs, each at 125 C and 1.7 V and at -40 C and 1.9 V with typical passives. In the kit's sf corner the NMOS is fast and the PMOS slow, and in fs the other way round, with the NMOS threshold raised by 27 mV against 15 mV in ss. The drawn blocks are simulated from their extraction. The detector and offset benches ran on that front end's last version, with VCM at 1.5 V and the target level at 119.8 mV. The impulse, codes, switch, DAC and capacitor benches ran before the window switches' body moved to VSS, the comparator's bench moved to 80 fF holds and VCM rose to 1.5 V, changes that these benches do not see.

| corner | trip point (mV) | gain | hold settling (mV) | window overdrive (V) | decision (ns) |
|---|---|---|---|---|---|
| ss_cold_1v9 | 149.5 | 0.74 | 3.7 | 0.40 | 2.67 |
| ff_hot_1v7 | 152.0 | 0.61 | 7.5 | 0.36 | 1.68 |
| ss_cold_rc_low | 146.4 | 0.73 | 4.7 | 0.20 | 3.25 |
| ss_hot_rc_low | 155.9 | 0.60 | 7.6 | 0.29 | 2.44 |
| ff_hot_rc_high | 149.6 | 0.64 | 6.0 | 0.56 | 1.48 |
| ff_cold_rc_high | 147.9 | 0.75 | 4.1 | 0.46 | 1.61 |
| sf_hot | 144.8 | 0.64 | 7.6 | 0.33 | 1.74 |
| sf_cold | 143.5 | 0.77 | 4.3 | 0.44 | 1.86 |
| fs_hot | 163.2 | 0.56 | 7.5 | 0.30 | 2.13 |
| fs_cold | 156.2 | 0.72 | 4.2 | 0.41 | 2.83 |
| limit (project) | 142.5 to 157.5 | 0.75 | 0.5 | 0.15 | 5 |

| corner | peak at code 16 (mV) | step error (% of an LSB) | recharge (%) | codes 0 and 31 (mV) | headroom (mV) | switch drop (mV) | DAC at code 31 (mA) | ladder capacitors (pF) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v9 | 150.5 | 13.3 | 7.5 | 81.3, 212.5 | 356.4 | 1436 | 5.49 | 46.2 |
| ff_hot_1v7 | 149.2 | 9.9 | 6.6 | 77.3, 210.5 | 132.1 | 1392 | 5.71 | 36.8 |
| ss_cold_rc_low | 139.3 | 6.0 | 6.7 | 73.3, 197.6 | 163.2 | 1427 | 5.29 | 36.8 |
| ss_hot_rc_low | 147.4 | 11.6 | 6.5 | 78.1, 202.1 | 58.7 | 1475 | 5.64 | 36.8 |
| ff_hot_rc_high | 156.4 | 8.3 | 5.6 | 81.5, 221.7 | 308.3 | 1402 | 5.87 | 46.2 |
| ff_cold_rc_high | 154.0 | 11.0 | 6.8 | 82.1, 219.8 | 483.3 | 1308 | 5.56 | 46.2 |
| sf_hot | 146.7 | 7.7 | 6.3 | 74.8, 209.3 | 170.6 | 1329 | 5.67 | 41.4 |
| sf_cold | 148.6 | 12.3 | 8.6 | 76.8, 214.3 | 500.5 | 1284 | 5.52 | 41.4 |
| fs_hot | 150.9 | 7.9 | 7.0 | 82.2, 202.9 | 49.5 | 1499 | 5.68 | 41.4 |
| fs_cold | 157.2 | 4.5 | 8.1 | 87.4, 220.1 | 341.2 | 1448 | 5.53 | 41.4 |
| limit | 127.5 to 172.5 (stretch) | 25 (project) | 10 (project) | 110, 190 (project) | 50 (project) | 1500 | 5.0 to 6.75 | 35 to 48 |

Every block works at every crossing. These rows are missed there:

- **Trip point at fs_hot, 163.2 mV.** Over the fifteen corners the trip point spans 143.5 (sf_cold) to 163.2 mV (fs_hot), wider than the 15 mV that the row allows, so no target level centres it. The window's width counts three NMOS-limited edges against two PMOS-limited ones, and the skewed corners move it, which moves how much of the impulse's fall the holds average. In the kit's fs corner the NMOS threshold also rises further than in ss, and the gain falls to 0.56. A close stage whose rising edge is PMOS-limited (a 0.5 um PMOS in DLY2) brought the sf-to-fs spread from 15 to 10 mV but moved the trip point 13 mV up at tt, and closing the window from B2 instead of A4 put fs_hot at 175 mV (both with VCM at 1.45 V). Neither was kept. The target level is set for the five locked corners, and the miss stands in signoff/pending. With VCM at 1.45 V the same corners spanned 142.2 to 157.3 mV.
- **DAC headroom at fs_hot, 49.5 mV.** The switch's cascode drops 1499 mV there at 5.9 mA, which leaves S at 0.2 V, and the bit units keep 49.5 mV over their Vdsat at code 31. A wider cascode would raise S, but a 50 % wider pair raised the recharge swing to 15 % at ff_cold (Impulse path). The miss stands in signoff/pending.
- **Hold settling** misses at every crossing, and the gain at all but sf_cold, as at the locked corners (signoff/pending).

The switch's drop at fs_hot meets its 1500 mV by 1 mV, and the comparator's decision takes 3.25 ns at ss_cold_rc_low against 5 ns.

## Logic and co-simulation

- **Double clocking through the bridge.** An adc_bridge gives x between in_low and in_high, and Verilog counts 0 to x and x to 1 as two rising edges. Both thresholds are VDD/2, so there is no x band.
- **Slow first co-simulation.** The tran step argument becomes the largest step, which gave 43,000 points. The benches give 100 ps and let the truncation error set the step.
- **Wrong waveform after a measure.** A measure named like a node (code4) replaced that node's vector. Measures have their own names.
- **Icarus warning about an inherited timescale.** Both RTL files set their own timescale.

### Logic bench and flow

The logic bench (`make logic`) runs seven copies of the logic in one Icarus run, each around its own model with GAIN_SCALE at 0.66, 0.69, 0.71, 1, 1.71, 1.95 or 2.05 and all on the same trigger, so the searches end on codes 31, 30, 0, 1 and codes in between. Each copy is checked after DONE against the largest code whose model peak lies below the model's trip point, with CLIP at codes 0 and 31, and fails if a gain stops landing on its end code. The model's detector is a peak hold: each window after a reset raises the held level by a quarter of the peak, so it reaches the peak at the fourth window, and a hold above the peak falls only slowly, so a missing reset leaves the previous bit in it. A protocol checker beside each copy expects five periods a bit from R0 of bit 4, DET_RST only from R0 to F0, and STROBE only from F4. The sequence is a first search, a restart after DONE, and a restart 13 periods into a search, at 50 % duty and again with TRIG high for 3 ns. The reset test runs the logic alone with CMP toggling after each strobe, checks every output at each edge and 1 ns after it, and counts a missing DONE as a failure.

`make logic-slips` applies each patch tests/cases/slip_*.patch to a copy of the logic and runs the bench against it. Each patch says in its first lines that it is a deliberate test bug. All five were caught, and the old bench (the starting tree's) passed all five with 0 failures:

| slip | wrong code or CLIP | protocol errors | result |
|---|---|---|---|
| two impulses a bit (LAST_PHASE of 2) | 45 | 1211 | caught |
| DET_RST tied low | 10 | 1204 | caught |
| strobe a period early | 40 | 609 | caught |
| CLIP raised at code 30 | 5 | 0 | caught |
| CLIP raised at code 1 | 5 | 0 | caught |

The flow is constrained with TRIG high for 3 ns, the shortest high phase of the port table. At 3 ns the routed logic first had -0.468 ns of setup slack at ss_n40C_1v60, a recovery path on CLIP from the synchronised reset. Three changes to rtl/cupit_cal.sv were tried, in order, with the constraint unchanged:

1. The falling-edge flip-flops take their reset from a falling-edge flip-flop that samples the synchroniser: -0.30 ns on phase to CODE.
2. Also first_period in place of the decode of phase 0: -0.17 ns, because that flip-flop's clock-to-output was 1.35 ns.
3. Also the code for F0 prepared at R0 (next_code, which replaces keep): +0.273 ns. This is kept.

A random comparison of the new logic with the old, 400 reset pulses with random CMP at 50 % and 15 % duty, found no difference in 19,042 output checks, and the system bench at tt on the new logic calibrated to the same code 15 and 146.84 mV as the old one before the front end changed. The synchronised reset now also reaches a falling-edge flip-flop, which stayed unknown until the first falling edge when RST_N was low from its declaration, so the logic bench drives RST_N from unknown to low at 1 ns, as the reset test does.

`make flow` takes about 2 min 20 s on two threads. The design has 24 flip-flops. The routed design has no routing, KLayout or antenna violation, and no slew, capacitance, fanout or constraint warning at either corner. In the CI run the worst setup slack is 0.273 ns at ss_n40C_1v60 (bit_index to CLIP) and the worst hold slack 0.108 ns at ff_n40C_1v95, both with the 5 % derate, and the recovery paths have about 17.6 ns of slack. flow/figures.py refuses a slack that is not a finite number.

## Model

rtl/cupit_model.sv is a real-number model of the analog path. The DAC's current is the fixed block plus the bits that are set, each with its own output conductance around the level at which the DAC bench held S. The stored current is that current at the S level that the switch and ladder leave for it, found by iterating the ladder bench's S level against current. The peak is the stored current times a gain that is a quadratic through the ladder bench's three levels, and it appears at PEAK one delay after the trigger's rising edge. The detector is a peak hold: each window after a reset raises the held level by a quarter of the peak, so it reaches the peak at the fourth window, and the held difference is the detector gain times the held level's distance from the trip point. The strobe's rising edge turns CMP to 1 when the held difference exceeds the comparator's offset. GAIN_SCALE scales the gain for the logic bench, and a testbench can set detector_mismatch and comparator_mismatch between searches.

The model bench (`make model`, a command bench) takes every parameter from a block run that is not the run it is judged on, at the bench's corner, with the drawn blocks from their extraction:

- benches/model_dac.sp, operating points of the DAC with S held at two levels, for the fixed block and each bit alone, checked against full scale, which give each block's current and output conductance;
- benches/model_ladder.sp, the edge chain, the switch and the ladder with the bench's own DC current into S at 1.8, 3.9 and 6.0 mA (a second copy of the DAC, carrying no current, loads S with the DAC's capacitance), three impulses a level, which gives the gain, the delay and the S level at each current;
- benches/detector.sp for the trip point and the detector gain, and benches/offset.sp for the comparator's offset.

The model then runs over the 32 codes in Icarus (benches/model_codes.sv) and is judged against the 32 peaks of the codes deck (peak_error_pct), which gives none of its parameters. It also runs its own search with rtl/cupit_cal.sv and prints the final code and calibrated peak beside the code that the codes deck's peaks and the model's trip level give. The parameters are written to model_parameters.svh in the run folder, which `make yield` reads.

| corner | fixed block (mA) | bit 0 (uA) | gain at code 16 (ohm) | delay (ps) | trip point (mV) | detector gain | comparator offset (mV) | peak error (%) | model's search: code, peak (mV) | codes deck and trip level: code, peak (mV) | code-31 current, model and codes deck (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.979 | 123.3 | 38.88 | 345.2 | 152.08 | 0.556 | 0.005 | 0.91 at code 23 | 16, 149.95 | 16, 150.16 | 5.586, 5.640 |
| ss_cold | 1.882 | 116.9 | 38.22 | 401.0 | 146.51 | 0.568 | 0.083 | 1.25 at code 16 | 18, 145.69 | 17, 142.80 | 5.212, 4.724 |
| ff_hot | 2.078 | 129.6 | 38.00 | 317.5 | 149.62 | 0.512 | 0.005 | 0.82 at code 16 | 14, 146.14 | 14, 146.74 | 5.907, 5.896 |
| ss_hot | 1.997 | 124.2 | 38.22 | 420.2 | 152.58 | 0.423 | -0.005 | 2.64 at code 31 | 17, 149.63 | 17, 151.24 | 5.499, 4.977 |
| ff_cold | 1.977 | 123.4 | 39.17 | 280.9 | 151.54 | 0.620 | 0.005 | 1.17 at code 4 | 15, 149.26 | 15, 148.66 | 5.698, 5.751 |

These come from the model bench in the CI run of `signoff run signoff/cupit.toml` (`.ci/run` in a clean clone). The model's own search ends on the system bench's code at four corners, and one code high at ss_cold (18 against 17), where the model's code-31 current is 10 % over the codes deck's. At tt the bench takes 239 s of ngspice CPU: 139.5 s in the codes deck, 56.0 s in the detector deck, 30.9 s in the ladder deck, 11.4 s in the offset deck and 0.9 s in the DAC deck.

The S-level equation does not carry the whole shortfall of the code-31 current at the slow corners. A run at ss_hot with the DAC at code 31 (not kept in the project) showed the DAC sinking 5.20 mA at S = 0.240 V in the circuit, against 5.52 mA at 0.25 V in the DAC bench. The output conductance accounts for about 0.07 mA of the difference between 0.35 and 0.24 V, and most of the rest comes from NBIAS sitting 3 mV low in the circuit, which the model leaves out. The gain from the ladder bench, read at its own S level, makes up most of it in the peak, so the error stays within a few per cent.

- **DAC deck names.** ngspice's echo prints quoted pieces beside a variable with their quotes, and `$side_ma` reads a variable called side_ma. The deck builds each name's ending in a variable first.
- **Vector comparison in a loop.** `if $side eq high` compared vectors and took the wrong branch. The loop runs over the two S levels and names the side at the end of each pass.
- **Ladder bench without the DAC's capacitance on S.** The peak per current read 1.3 % low at tt and 2.6 % low at ss_hot, until a second copy of the DAC loaded S.
- **Known-answer test.** tests/test_model_bench.py builds the block decks' logs for known parameters and checks the extraction. It failed once against each deliberately broken copy of the extraction (a halved trip point, a flipped offset sign, a doubled delay), which were then reverted.

`make yield` runs the model with rtl/cupit_cal.sv (benches/model_yield.sv) over 10,000 draws (seed 1) of the detector's trip point and the comparator's offset, with the holds' noise drawn anew at every decision. The sigmas and the noise sit in measure/yield_sigmas.toml. The detector's sigmas are the thirty-sample trip point of the CI run at tt and ss_hot and of `make mismatch-corners` at the other three corners, the comparator's is the CI run's offset bench at tt, and the noise is the hold_noise bench of `make detector-budget`, which now has the comparator on the holds (0.245 mV rms at tt, 0.263 mV at ss_hot, an estimate from .noise). Each corner's parameters are the CI run's model_parameters.svh (`python3 measure/model_yield.py --draws 10000 --seed 1 --out build/yield.txt CORNER=FOLDER ...`).

| corner | detector sigma (mV) | comparator sigma (mV) | hold noise (mV rms) | mean (mV) | sigma (mV) | min (mV) | max (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | inside 127.5 to 172.5 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.21 | 0.90 | 0.245 | 149.94 | 3.06 | 137.30 | 162.53 | 140.75 | 159.13 | 100 % |
| ss_cold | 2.44 | 0.90 | 0.263 | 144.68 | 3.16 | 134.08 | 157.22 | 135.19 | 154.18 | 100 % |
| ff_hot | 2.17 | 0.90 | 0.263 | 147.31 | 3.15 | 137.04 | 159.69 | 137.86 | 156.76 | 100 % |
| ss_hot | 2.94 | 0.90 | 0.263 | 150.49 | 3.88 | 137.59 | 165.53 | 138.86 | 162.12 | 100 % |
| ff_cold | 1.78 | 0.90 | 0.263 | 149.34 | 2.65 | 140.58 | 157.90 | 141.39 | 157.30 | 100 % |

Every search reached DONE. The 3 sigma band over the five corners is 135.2 to 162.1 mV, against 132.3 to 165.5 mV for the starting tree, so the 7 % stretch (139.5 to 160.5 mV) holds at 3 sigma at tt and ff_cold only. The mean now sits within 0.3 mV of the centre at tt, where the search's truncation used to leave it half an LSB low. The noise moved the final code in 8 to 12 % of the draws.

The planted fault replica_follower_half_width draws the replica's follower at 20 um against 40 um. On a patched copy the detector bench's trip point fell from 152.1 to 51.0 mV at tt, so the trip_point row fails. The model bench runs the same deck for its DETECTOR_TRIP.

## Layout

The switch, the DAC and the ladder capacitors are drawn by one script each under layout/. A script runs Magic's device generators in batch for the kit's transistors, capacitors, resistor and deep n-well, then places and wires them with klayout.db and writes build/gds/CELL.gds. The sizes and counts sit at the top of each script. `make layout` builds all three, and `make pictures` redraws the plots below. Each block has its own configuration of kind analog (signoff/CELL.toml) with one row at five corners, and its layout key in signoff/cupit.toml, so every bench of the models configuration simulates its extraction.

| block | area (um2) | row | tt | worst corner | limit | DRC | LVS |
|---|---|---|---|---|---|---|---|
| cupit_switch | 6658 | release drop from D to S at 5.9 mA (mV) | 1386.1 | 1474.5 at ss_hot | 1500 | 0 errors | match |
| cupit_ladder_caps | 24574 | capacitance from D to OUT (pF) | 41.39 | 36.79 at ff_hot, 46.25 at ss_cold | 35 to 48 | 0 errors | match |
| cupit_dac | 84576 | current into S at code 31 (mA) | 5.58 | 5.29 at ss_cold | 5.0 to 6.75 | 0 errors | match |

The rows come from each block's own bench on its extraction (`signoff run signoff/CELL.toml`). The 1500 mV of the switch leaves S at 0.2 V at a 1.7 V supply, which the DAC needs. The DAC is held within 15 % of its nominal 5.875 mA, and the capacitor array within the kit's MIM spread of about 12 % around the 40 pF that the ladder was sized on.

The planted layout fault swaps the B and BN labels of every steering pair in the DAC's script (tests/faults/dac_steering_labels_swapped.patch), and LVS catches it in the DAC's configuration.

![cupit_switch](layout_cupit_switch.png)
![cupit_ladder_caps](layout_cupit_ladder_caps.png)
![cupit_dac](layout_cupit_dac.png)

- **cupit_switch.** The switch and the dump are one half cell, placed once and once mirrored about the axis, so they are exact mirror images. Both cascodes share one deep n-well, split by an n-well strip into two isolated p-wells, each tied to its cascode's source (X and XD) through the generator's ring. S runs between the halves at the bottom, and D leaves the switch's cascode on a 3 um metal 3 rail to the east edge. The X lift and its end switch sit in series beside the switch, the lift's gate on the GSW strap. East of them, three inverters from GSW make LEND for the end switch, each with its PMOS above its NMOS and its source tied to the ring in li. The bleed shares the first inverter's output N1, its drain reaches X on metal 4 and its 6 kohm resistor lies under the block, and the 3 um MIM of the slow stage sits under that stage. VDD comes round under the block on metal 4.
- **cupit_ladder_caps.** A 5 by 5 array of 28 um units. The top plates of each column rise to the OUT bus on metal 4 along the top edge, and the bottom plates drop to the D bus on metal 3 along the bottom edge. A substrate tap carries the VSS label, so the bottom plates' capacitance to the substrate lands on VSS in the extraction.
- **cupit_dac.** The 47 active units fill 3 rows of 17 places with four dummies, ringed by 44 more dummies. Each group (the fixed block and bits 4 to 0) is made of pairs mirrored through the centre, and bit 0 holds the centre, so every group's centroid is the array's centre. The fixed block and bit 4 each reach all three rows and more than ten of the columns. Each unit and each dummy is drawn as one finger of 64 um (the schematic's four of 16 um, the same W and L), each PMOS unit as one finger of 32 um, and each steering device as fingers of 16 um (8 um for bit 0). The reference, copy and diode units sit in two more rows above the ring, and the 16 PMOS units in a row above them. Each channel between rows carries the gate track (NBIAS on its own), the source track and one track per drain net on metal 2, gathered by metal 3 verticals on the west (VSS, VDD, IREF, PB, NBIAS) and the east (S, P4 to P0, VSS). The steering pairs sit beside the east verticals, and the dump node's switch and cascode in their own deep n-well beyond them.

### Isolated p-well junctions

Magic extracts no junction between an isolated p-well and its deep n-well, and the kit's diode model stalled the transient (see Impulse path), so the junctions are accounted here and not drawn as devices. The stall's cause is now known, the diode's series resistance (Front end with a preamplifier), and the detector's junctions are kit diodes in its schematic. These three are left as they are until the remaining blocks are drawn. From the kit's pw2dn parameters at 1.3 V of reverse bias (0.257 fF/um2 and 0.281 fF/um):

| net | block | p-well area (um2) | perimeter (um) | capacitance to VDD (fF) |
|---|---|---|---|---|
| X | cupit_switch | 443 | 99 | 142 |
| XD | cupit_switch | 443 | 99 | 142 |
| SDX | cupit_dac | 432 | 98 | 139 |

The extraction therefore lacks about 140 fF on each of these nets. On the schematic at tt (impulse bench), adding 142 fF on X and XD moved the peak at code 16 from 156.2 to 152.8 mV and the width from 209.6 to 218.6 ps, so the extracted peak reads about 3 mV (2 %) high for this reason. The extraction does carry the wiring of X, about 54 fF to D and 56 fF to VDD.

### Extraction against the schematic

The impulse and codes benches were run at tt on both, with the drawn switch, DAC and ladder capacitors from their extraction and every other block from its schematic. The schematic of the drawn blocks carries no wire loads now.

| figure | bench | schematic | extraction |
|---|---|---|---|
| peak at code 16 (mV) | impulse | 156.2 | 156.7 |
| width at half maximum (ps) | impulse | 209.6 | 227.7 |
| largest lobe within 2 ns (%) | impulse | 18.1 | 13.2 |
| trigger to peak (ps) | impulse | 314.3 | 349.0 |
| step error (% of an LSB) | impulse | 4.6 | 8.2 |
| drift over 30 periods (% of an LSB) | impulse | 0.02 | 1.1 |
| recharge swing (% of the peak) | impulse | 7.5 | 7.4 |
| peak at codes 0, 16 and 31 (mV) | codes | 79.8, 155.9, 227.8 | 83.7, 155.8, 222.4 |
| delay spread over 32 codes (ps) | codes | 21.2 | 8.3 |
| DAC headroom at code 31 (mV) | codes | 282.9 | 274.0 |
| current at code 31 (mA) | codes | 5.657 | 5.637 |

The extraction is about 35 ps later and 18 ps wider, and the spread over the codes falls by more than half, because the drawn X carries about 110 fF of wiring (54 fF to D, 56 fF to VDD) where the schematic now has none. The p-well junctions above would add about 140 fF more. The mid-code row (145 to 155 mV at tt) was missed on both, at 155.8 mV on the extraction, with the 12 nH storage inductor. Without the wire-load estimates that the schematic had carried, D is lighter and the gain higher, so the storage inductor went to 10 nH, which gives 150.6 mV at code 16 at tt on the extraction (codes bench). The figures in this table are from the 12 nH ladder.

At ss_hot, the tightest corner for headroom, the codes bench on the extraction gives 65.0 mV of DAC headroom at code 31 (50 mV required), 4.98 mA at code 31, 7.5 ps of delay spread and 82.2, 153.0 and 207.0 mV at codes 0, 16 and 31. The impulse bench at ss_hot, both benches at the other corners, and the system, detector and offset benches were not run on the extraction here.

### Failures met

- **D shorted to VDD in the switch.** The deep n-well's tap ring was read back as one merged polygon, whose bounding box covered the whole well, so the contacts meant for its west side filled the well and joined every strip. The tie now takes the ring's west edge alone.
- **VDD, VSS and X shorted after the lift's end was added.** The output buses of the three inverters were placed from the column's own x plus the ring's edge, which is already in the cell's coordinates, so each drain bar ran on across the next columns. The bus now sits at the ring's edge alone.
- **Metal 1 minimum area at the small gates.** The generator gives each small device a gate pad at top and bottom, and the unused one was an island under 0.083 um2. The NMOS keep only the top contact and the PMOS only the bottom one.
- **Metal 1 spacing between the VSS rail and the lift's ring.** The PMOS ring of the lift reaches 0.07 um from the rail. The rail moved 0.4 um down.
- **MIM spacing to LEND (capm.2b, capm.11).** LEND runs on metal 3 just under the VSS rail and came within 1.1 um of the slow stage's MIM. The MIM moved 0.6 um down.
- **Metal 1 spacing at the cascode gate via.** The via pad on the gate bar reached 0.11 um from the centre strip. The via now starts at the bar's lower edge.
- **MIM units over 30 um.** The kit's generator draws at most 30 um a side. The CASG and NBIAS capacitors became 30 by 30 um (1.8 pF instead of 2 pF), and the ladder's DC block became 25 units of 28 um, the same area as the sixteen 35 um units of the schematic.
- **Wide metal 4 spacing at the MIM array (met4.5a).** The generator joins each column's top plates through a 0.52 um neck at the array's top edge, and a bus drawn just above it left a narrow notch. The column now rises to the bus at full width.
- **MIM spacing to unrelated metal 3 in the DAC (capm.2b, capm.11).** The NBIAS vertical ended 1 um above the NBIAS capacitor. It ends 2 um above it and drops onto the top plate on metal 4.
- **via2 spacing in the DAC.** The ring ties of the steering pairs were stacked onto the east VSS vertical at a height where a VSS track also had its via. The rings now gather on a metal 1 strap that joins the vertical beside row 0, where no track runs.
- **Open P nets in the DAC.** The steering devices had their via cuts but no metal 3 spines, so the links to P0 to P4 and S landed on nothing, LVS found the P nets split and the full-scale bench read 1.8 mA. The spines are drawn now.
- **Wide metal 3 spacing in the DAC (met3.3d).** The two spines over bit 4's 16-finger devices are wider than 3 um and were 0.3 um apart. The gap is 0.5 um.
- **Coupling between X and D in the cascode.** With the metal 2 bars of X and D every 0.9 um, the extraction put 73 fF between X and D. The cascode's bars are every 1.8 um, which leaves 54 fF.
- **Bench time on the extraction.** Magic extracts every finger as its own device, so the DAC with four-finger units came out as 503 transistors, and the impulse bench at tt took about 280 s against 57 s on the schematic. Units of two fingers of 32 um halve the array's devices. With the present benches at tt the extraction takes 270 s for the impulse bench (115 s on the schematic) and 374 s for the codes bench (164 s), about 2.3 times the schematic's time, which the CI budget of the architecture does not yet carry.
- **Fewer devices in the DAC's extraction.** Every bench of the models configuration simulates the DAC's extraction, and its 335 devices (units of two 32 um fingers, steering fingers of 8 um) made those benches slow. Every unit and dummy is now one finger of 64 um, every PMOS unit one finger of 32 um, and the steering devices have fingers of 16 um (8 um for bit 0), which leaves 177 devices. At tt the detector bench's ngspice run took 86 s of CPU against 128 s on the former extraction in the same conditions (trip point 152.60 against 152.45 mV, gain 0.715 against 0.716), and the codes bench's 150 s against 322 s (156.3 against 156.0 mV at code 16, 273.6 against 274.0 mV of headroom). Both decks were rerun with ngspice alone on the netlists that `signoff sim` wrote, with the former DAC extraction swapped in for the comparison. The array is taller and narrower, which raises the area from 61022 to 84576 um2 and the DAC's wiring capacitance from 3.7 to 4.7 pF.
- **Circuit fault lost on the drawn DAC.** The planted fault dac_bit4_half took eight units off bit 4 in the schematic alone, which no longer changes what the benches simulate once the DAC's extraction stands in, and would only break the match. The patch now makes the same slip in the drawing script too, with `make layout` as its build. On a patched copy the match holds and the full-scale current falls from 5.58 to 4.64 mA at tt (DAC bench), so code 16 gives less than code 15. The fault now sits in the DAC's own configuration, where its full-scale row fails at every corner (`signoff run signoff/cupit_dac.toml`), because the codes bench at five corners on the extraction took about half an hour of CPU.
- **codes bench on the extraction.** Devices are renumbered in an extracted block, so the bench's reads of @m...[vds], [vdsat] and [id] inside the DAC and the switch would fail. Vds now comes from labelled nets (S, P0 to P4, X, XD, D), Vdsat from copies of a DAC unit and of the cascodes outside the IP biased from the same nets, and the code-31 current from the storage inductor's current at the end of the low phase.

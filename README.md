# Celtam

Celtam is a four-quadrant multiplier macro in IHP SG13G2 for the impulse-radio UWB receiver of a real-time-locating tag. It multiplies the received pulse band y (3.75 to 4.25 GHz) by a template x and hands the baseband product to the tag's integrator, from one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C.

The core is the triode-transconductor multiplier of "A CMOS low-power four-quadrant multiplier for UWB systems" (Section 2). Four matched NMOS devices work in the linear region with gates at X + x and X - x. Their sources join in pairs at the output nodes A and B, and NMOS source followers hold their drains at Y + y and Y - y, so the differential current out of A and B is 4 beta x y. Current sinks at A and B turn it into a voltage, and PMOS followers buffer it to the pins. A replica of one quad node, held by a two-stage Miller amplifier, sets Y so that the quad's overdrive a = X - V_S - V_T is the one that the X generator sets. A current-mode bandgap sets the X generator's drop, so a follows resistor ratios and junction voltages and falls with temperature on a target a(T).

```
 XP,XN (50 ohm) -> [inbias x] --GXP,GXN--+
                                         +-> [core: quad, load] --A,B--> [buffer] --> OUTP,OUTN
 YP,YN (50 ohm) -> [inbias y] --GYP,GYN--+        |                                  0.5 pF, 10 kohm to 0.6 V
                      ^ X, Y                      NB
 IREF 100 uA -> [replica: X, Y, NB, PB] ------------------------------- PB -> [buffer]
                      | BIAS down, I_X up through R_A                        ^ ACTIVE
                 [reference: junctions, ratio resistors]                     |
                      ^ DOWN, ACTIVE (both bias blocks)                      |
 PD -----------> [power: inverter pair] -------------------------------------+
```

## Blocks

| cell | file | contents |
|---|---|---|
| celtam | spice/celtam.spice | top level; its only devices are the estimates of the buffer's well junctions, 53 fF on each output, which Magic does not extract (doc/notes/buffer-well-junction.md) |
| celtam_power | spice/power.spice | drawn by layout/power.py: the power-down input, an inverter pair that hands DOWN (PD buffered) and ACTIVE (its inverse) to the bias blocks and the buffer |
| celtam_inbias | spice/inbias.spice | drawn by layout/inbias.py, one cell used for x and for y: per pin a 50 ohm rppd termination, an 8.2 pF cap_cmim to the gate and a 5.3 kohm rppd to the bias |
| celtam_core | spice/core.spice | the drawn core: celtam_quad and celtam_load, laid out by layout/core.py |
| celtam_quad | spice/quad.spice | quad devices 10u/0.25u, followers 80u/0.13u on the substrate, bleed sinks of 0.42 mA at tt |
| celtam_load | spice/load.spice | one rppd-degenerated NMOS sink unit at A and at B, about 23 uA at tt, each gate cross-driven from the opposite output through a 1 pF cap_cmim and biased from NB through 50 kohm |
| celtam_buffer | spice/buffer.spice | drawn by layout/buffer.py: PMOS followers 420u/0.2u interdigitated, each in its own well on its source, 0.35 mA PMOS sources, and a minimum PMOS on A and on B that pulls them to VDD in power-down |
| celtam_replica | spice/replica.spice | drawn by layout/replica.py: IREF mirror, X generator (eight quad-device diodes below R_A, V_SREF), replica of one quad node at the core's sizes, Miller amplifier driving Y, NB and PB masters, and the power-down switches on the mirror gates, NB, PB, X and Y |
| celtam_reference | spice/reference.spice | drawn by layout/reference.py: bandgap core of 32 against 256 npn13G2 junctions with a threshold current from a quad-type device, degenerated NMOS-input amplifier, start-up, I_X mirror, and the ratio resistors R_A, R_1, both R_2 and R_3 as 8, 10, 99, 99 and 91 segments of one rppd; in power-down its mirror gate is pulled to VDD and its start-up held off |

The target a(T) is 0.1767 V at -40 C, 0.1615 V at 27 C and 0.1541 V at 85 C. It was set from the gain and range at the five corners with the drawn blocks extracted, after the cross-driven node sinks (doc/notes/gain-and-range.md), then tilted about 27 C for range under mismatch at slow_hot, as far as the gain band at fast_hot allows (doc/notes/replica-mismatch.md). The replica bench prints a against it.

## Layout

| celtam_core | celtam_inbias | celtam_buffer |
|---|---|---|
| <img src="doc/core_layout.png" alt="celtam_core layout" width="300"> | <img src="doc/inbias_layout.png" alt="celtam_inbias layout" width="300"> | <img src="doc/buffer_layout.png" alt="celtam_buffer layout" width="300"> |
| 117.7 by 62.8 um, layout/core.py | 162.5 by 102.1 um, layout/inbias.py | 70.8 by 28.1 um, layout/buffer.py |

| celtam_replica | celtam_reference | celtam_power |
|---|---|---|
| <img src="doc/replica_layout.png" alt="celtam_replica layout" width="300"> | <img src="doc/reference_layout.png" alt="celtam_reference layout" width="300"> | <img src="doc/power_layout.png" alt="celtam_power layout" width="40"> |
| 284.9 by 104.2 um, layout/replica.py | 327.8 by 168.0 um, layout/reference.py | 2.6 by 6.1 um, layout/power.py |

- celtam_core: the quad devices are split in two, dummy M1 M2 M3 M4 | M4 M3 M2 M1 dummy, common-centroid about the centre. The followers and bleed sinks stand in four columns mirrored about the centre line, the two load sinks are interdigitated A B B A below the quad, and the cross-drive capacitors and gate resistors of the node sinks lie in a band under the devices. A substrate-tie ring surrounds it all.
- celtam_inbias: one cell, used for x and for y. The N half is the mirror image of the P half about the centre line, the two cap_cmim have their bottom plates on the pins, and the 50 ohm terminations stand beside the pins.
- celtam_buffer: the two followers interdigitated OUTP OUTN OUTN OUTP, each in its own n-well on its source, with their current sources beside them in the same order. The two power-down pull-ups stand in a column of the current sources' well at the right end, where the A and B tracks run out to them with equal length.
- celtam_replica: the half-quad and the X generator's eight diodes in one row of quad-type parts on the top edge, mirrored about the centre so that they share one centroid, with dummies at both ends; the loop pair A B B A in its own well; the PMOS units interdigitated in one row; the Miller capacitor beside the second stage.
- celtam_reference: the 288 unit junctions in one array, the 32 of single_node at its centre, in a ring of dummies; the ratio resistors in one array of equal segments, R_A and R_1 alternating at its centre; the core, output and threshold-current mirrors in one row of equal PMOS units; the amplifier pair and its degeneration A B B A.
- celtam_power: both inverters in one row between their ties.

Every leaf block is simulated from its extraction; the top level, with the follower well estimates, is a schematic. The replica and the reference are simulated from the project's own extractions (layout/extraction.py): Magic's netlists, with the schematic's selft=0 given back to the junctions, which Magic's netlist loses and without which the power-down operating point stalls, the parallel fingers of 1 um or longer merged and the shorted dummies dropped, which took the sim bench from 60 to 42.5 s at tt (doc/notes/extracted-junctions.md). doc/notes/bias-layout.md gives the bias blocks' matched groups, wiring and figures before and after extraction.

## Ports

| pin | kind | DC level at tt | notes |
|---|---|---|---|
| VDD | supply | 1.2 V | 1.08 to 1.32 V |
| VSS | ground | 0 V | substrate |
| XP, XN | input | 0 V | template x in antiphase, 50 ohm on chip; the rows take the signal amplitude at the pin |
| YP, YN | input | 0 V | received pulse y in antiphase, 50 ohm on chip; the rows take the signal amplitude at the pin |
| OUTP, OUTN | output | 0.604 V | each loaded by 0.5 pF and 10 kohm to 0.6 V |
| IREF | input | about 0.6 V | 100 uA sourced into the pin |
| PD | input | 0 V | power-down, high = down, VDD-level CMOS; floating is not supported |

## Results

The datasheet, doc/datasheet.md, gives every row at its worst corner with its margin, the sweeps of doc/sweeps and the plots. The committed one was written by `python3 -m celtam.datasheet` from the figures of a clean clone's CI run of c5a6703 (35.2 min on 8 cores). In that run the six block configurations gave SIGNOFF PASS and celtam.toml met all 21 spec items, but only one of its three faults was caught, so celtam.toml gave SIGNOFF FAIL; the two misses are in signoff/pending, added after the run, and CI was not run again with them. The commits after it change comments, pending and generated documents only. The table below gives every row of the specification, the margin rows and the power-down rows with their source, from that run: transistor rows from the benches at the five corners of the specification (tt; ss at 1.08 V, wcs, -40 and 85 C; ff at 1.32 V, bcs, -40 and 85 C), with all six leaf blocks simulated from their extracted layouts (Magic, wiring capacitance only; the bias blocks from the project's own extractions of it) and the top level from its schematic, and model rows from the model bench, fitted to those transistors at each corner. Mismatch figures are ten fixed-seed samples, and the 100-sample records are `make sweeps-mismatch`.

| row | figure | tt | worst corner | limit | source | status |
|---|---|---|---|---|---|---|
| function_tt, function | quadrants correct | 4 | 4 | 4 | transistors (quadrant) | met |
| gain | conversion gain, 4.0 and 3.9 GHz tones of 50 mV (3.95 GHz centre) | 13.02 dBV^-1 | 12.54 (fast_hot) | at least 12 | transistors (sim) | met |
| core_gain, inbias_gain, buffer_gain, power_gain | the same in each drawn block's own configuration, that block alone extracted | | 12.62, 12.87, 12.89, 12.90 (fast_hot) | at least 12 | transistors (sim) | met |
| replica_loop_margin, reference_loop_margin | the two loops' margins in the bias blocks' own configurations | 87.8, 74.7 deg | 78.1 (fast_hot), 70.9 deg (slow_cold) | at least 55 | transistors (loop, refloop) | met |
| flatness, flatness_stretch | gain about the 4.0 GHz centre, centres 3.75 to 4.25 GHz | 0.104 dB | 0.123 dB (slow_hot) | at most 1 (stretch 0.5) | transistors (flat) | met, stretch met |
| linear_range, linear_range_stretch | linear range, 50 mV y tone | 164.2 mV | 158.4 mV (slow_hot) | at least 150 (stretch 200) | transistors (linear) | met, stretch unmet |
| linear_range_mismatch | lowest of ten samples at tt | 160.2 mV | | at least 150 | transistors (linear) | met |
| noise | output noise 1 to 250 MHz at 85 C, estimate from .noise at the operating point | | 92.9 uVrms (slow_hot) | at most 300 | transistors (noise) | met |
| dynamic_range | rms difference tone at the model's range edge over the noise | 47.9 dB | 47.3 dB (slow_hot) | at least 32 | model | met |
| model_agreement | model gain against the transistors, 4.25 GHz centre, x at 100 mV | 0.015 dB | 0.028 dB (fast_hot) | at most 1 | model against transistors | met |
| loop_phase_margin | replica loop phase margin | 87.8 deg | 78.1 deg (fast_hot) | at least 55 | transistors (loop) | met |
| reference_phase_margin | reference loop phase margin | 74.7 deg | 70.9 deg (slow_cold) | at least 55 | transistors (refloop) | met |
| loop_startup | start-up from the zero state to Y within 1 % of its started value | 842 ns | 1172 ns (slow_hot) | at most 2000 | transistors (startup) | met |
| reference_startup | start-up of the reference within 1 % of its started value | 951 ns | 1256 ns (slow_hot) | at most 2000 | transistors (startup) | met |
| reference_startup_mismatch | the same, longest of ten samples at tt | 957 ns | | at most 2000 | transistors (startup) | met |
| supply_current | supply current, VDD and IREF | 3.81 mA | | at most 4.2 (tt) | transistors (supply) | met |
| offset | untrimmed output offset, 3 sigma of ten samples (stretch, reported only) | 4.14 mV | | at most 20 | transistors (supply) | met |
| budget_cross_drive | cross-driven sinks' negative conductance over the node's, 100 MHz (gating) | 5.94 % | 6.10 % (slow_hot), 6.18 % in ten samples | at most 15 | transistors (node) | met |
| margin_gain_band | lowest gain over the five centres (stretch) | 12.89 dBV^-1 | 12.40 (fast_hot) | at least 12.3 | transistors (flat) | met |
| margin_range | linear range (stretch) | 164.2 mV | 158.4 mV (slow_hot) | at least 155 | transistors (linear) | met |
| margin_range_mismatch | lowest of ten samples at tt (stretch) | 160.2 mV | | at least 153 | transistors (linear) | met |
| margin_range_mismatch_hot | lowest of ten samples at slow_hot (stretch) | | 154.9 mV | at least 153 | transistors (linear) | met |
| pd_current | VDD current with PD high and IREF off | 0.035 uA | | at most 1 (tt) | transistors (pd) | met |
| pd_current_hot | the same at fast_hot (stretch) | | 1.64 uA (fast_hot) | at most 10 | transistors (pd) | met |
| wake_ns | PD falling to Y and I_X within 1 % and OUTP - OUTN within 1 mV of the started operating point | 929 ns | 1199 ns (slow_hot) | at most 2000 | transistors (wake) | met |
| wake_ns_mismatch | the same, longest of ten samples at tt | 949 ns | | at most 2000 | transistors (wake) | met |
| mode_changes | slowest of a 50 ns PD pulse, PD high through the supply ramp and IREF 200 ns after PD falls | 973 ns | 1323 ns (slow_hot) | at most 2000 | transistors (modes) | met |

Over 100 samples (doc/sweeps/mismatch.csv) the range's mean less three sigma is 155.2 mV at tt and 149.7 mV at slow_hot, against the 150 mV aimed at (section Open). That record, and the linear, gain, model, noise, correlation, startup, loops, power and wake records of doc/sweeps, were made before the bias blocks were drawn and not run again; the datasheet marks each of them so. With the bias drawn, a moved by 0.5 % and R_2 was set again for it (doc/notes/bias-layout.md), and the ten-sample rows above draw other mismatch than before, since the extracted blocks' devices take their own draws.

### Power-down

PD high turns every current off (doc/notes/power-down.md). From the CI run of c5a6703, every leaf block extracted:

| corner | wake-up | slowest mode change |
|---|---|---|
| tt | 929 ns | 973 ns |
| slow_cold | 1016 ns | 1209 ns |
| slow_hot | 1199 ns | 1323 ns |
| fast_cold | 833 ns | 873 ns |
| fast_hot | 1035 ns | 995 ns |

The VDD current with PD high and IREF off is 0.035 uA at tt and 1.64 uA at fast_hot. doc/sweeps/power.csv and wake.csv, and the wake-up plot below, are of the design before the bias was drawn (`make sweeps-power` was not run again).

<img src="doc/datasheet/wake.png" alt="wake-up at slow_cold" width="400">

With the reference first drawn, the wake-up took 1917 ns at slow_cold: the start-up's kick net carried 36 fF of wiring, which its weak pull-up charges. The kick net now runs beside its devices, at 7.7 fF, and the pull-up is 20u long in place of 40u (doc/notes/kick-wiring.md). PD floating is not supported. The supply-ramp start-up starts from the zero state (doc/notes/startup-zero-state.md).

At the four MOS against HBT skews (`make crossings`, doc/crossings.md) gain is at least 12.40 dBV^-1 and the range at least 154.7 mV (ss_hbt_bcs_hot), so the specification's rows hold there; the 155 mV of margin_range, which is asked of the corners, is not reached at that skew. doc/crossings.md was made before the bias was drawn and not run again; at the skews and crossings the replica bench alone was run again for a(T), with the replica drawn and the reference as a schematic: a lies within 1.41 % of its target (doc/notes/bias-layout.md).

Each drawn block's configuration (signoff/celtam_core.toml, celtam_inbias.toml, celtam_buffer.toml, celtam_replica.toml, celtam_reference.toml, celtam_power.toml) holds it to zero DRC errors (the kit's KLayout deck) and an LVS match (Magic and netgen), and simulates its own row with that block extracted: the sim bench's gain for the core, input network, buffer and power-down cell, the replica loop's margin for the replica, and the reference loop's margin for the reference. `make layout` counts zero LU.b and zero wide-metal spacing violations in each (layout/rules.py). The quad drains carry 25 to 28 fF of wiring, most of it inside the followers and bleed sinks (doc/notes/core-wiring-capacitance.md).

### Open

`signoff/pending` holds two faults that the CI run of c5a6703 did not catch, startup_injector_node and nb_master_width (their reasons are in the file). Every row of the specification is built and met, and so are the three margin rows. Left open beyond the specification:

- The range under mismatch at slow_hot: over 100 fixed-seed samples (`make sweeps-mismatch`, doc/sweeps/mismatch.csv) the mean less three sigma is 149.67 mV, 0.33 mV short of the 150 mV aimed at (mean 157.63 mV, sigma 2.65 mV, lowest 150.65 mV). At tt it is 155.24 mV (mean 164.30 mV, sigma 3.02 mV). The levers and what is left are in doc/notes/replica-mismatch.md; no trim is built.
- a still moves about 2 % between the HBT corners at 85 C, not the 0.5 % aimed at (doc/notes/reference-hbt-skew.md, measured before the mismatch levers); at the skews a lies within 1.7 % of its target (doc/crossings.md).
- The buffer's -3 dB point is 0.954 GHz at slow_hot, under the plan's 1 GHz budget (stretch row budget_buffer_bandwidth).
- The linear range stretch of 200 mV is unmet (157.8 mV at slow_hot).
- At the ff_wcs_cold crossing the sim and linear benches stall inside their transient since the mismatch levers, so doc/crossings.md has no gain or range there (doc/notes/crossing-ff-wcs-cold-stall.md).
- The top level is not drawn: the macro's layout, its LVS across the blocks and its abstract are the next step of the plan.

The follower transfer (0.62 to 0.68 at the crossings, doc/crossings.md) is no budget any more. The overdrive stays within 1.3 % of its target a(T) at the corners (fast_cold, -1.28 %), u lies between 0.0041 V (slow_cold) and 0.0083 V (fast_hot), and the reference draws 48.3 uA at tt (budget_reference_current) with 0.35 mV sigma between its junction nodes. CI took 35.2 min on 8 cores in the run of c5a6703, over the 30 minutes aimed at: celtam.toml's spec run took 1677 s and its faults 367 s (doc/notes/ci-time.md has the earlier cuts).

## Use

```
make sim CORNER=tt     # the whole macro with tones at 4.0 and 3.9 GHz, gain at 100 MHz
make model CORNER=tt   # fits the model at one corner, prints its range edge, gain_error_db and dr_db
make test              # measurement tests, signoff run on each configuration in signoff/, then make datasheet
make -j3 sweeps        # the long runs into doc/sweeps, failures included (the mismatch record about half an hour a corner on 8 cores)
make datasheet         # doc/datasheet.md and its plots, from make test's figures and doc/sweeps
```

`make layout` builds build/gds/celtam_core.gds, celtam_inbias.gds, celtam_buffer.gds, celtam_power.gds, celtam_replica.gds and celtam_reference.gds and their pictures in doc/ with the script of each in layout/, and for each counts the LU.b and wide-metal spacing violations with layout/rules.py, and fails unless both are zero. It then writes the bias blocks' own extractions, build/own/celtam_replica.spice and celtam_reference.spice: `signoff extract` gives Magic's netlists, and layout/extraction.py gives the junctions the schematic's selft=0, merges parallel fingers and drops shorted dummies. The runs that use signoff build it first.

`make model` runs the model bench at CORNER (celtam/model.py). It runs four two-tone fit runs (x at 25, 100, 150 and 200 mV, y at 50 mV, 4.0 and 3.9 GHz), a check run at the 4.25 GHz centre with x at 100 mV, .ac of the x path, the y path and the output path (benches/paths.sp) and .noise at 85 C (benches/noise.sp), one ngspice process each and all at once, each with PD held low. The model covers the active mode alone. The model is

    out = h_o * [K x_g y_d (1 + k3 x_g^2)] + n

with x_g and y_d the pin signals through a single pole or a single zero and a delay each (fitted to the .ac), h_o the output pole, and n the .noise density. From these it prints the range edge of its own fitted curve, gain_error_db (its gain against the check run, a point that the fit does not use) and dr_db (the rms difference tone at the range edge over the noise from 1 to 250 MHz, from a 20 us record with a fixed seed). It also runs a 20 us pulse-train record (4.0 GHz carrier-locked pulses, 100 mV template, 50 mV pulse with in-band noise 20 dB below it) and prints the mean output and its spread.

`make sweeps` runs celtam/sweeps.py for each record of doc/sweeps, each a generated CSV that names its command: the signed linear curve from 25 to 250 mV at the five corners (linear.csv), gain at the five centres at the five corners (gain.csv), the linear range in 100 mismatch samples at tt and at slow_hot (mismatch.csv), the model at the five corners and its noise spectra (model.csv, noise.csv), one sliding-pulse transistor run at tt for the pulse correlation (correlation.csv, benches/correlation.sp), the two loop gains at tt (loops.csv), the start-up at tt and slow_cold (startup.csv), and the power-down figures, wake-up and mode changes at the five corners with the wake-up waveform at slow_cold (power.csv, wake.csv). A run that fails is recorded with its reason. `make sweeps-NAME` runs one of them. `make linear` writes the signed curve at tt, slow_cold and fast_cold to build/linear. `make crossings` runs each block's shortest bench at the six crossings of process, passives, supply and temperature that the corners do not pair, and the sim and linear benches at those and at the four MOS against HBT skews, and writes doc/crossings.md.

`make datasheet` writes doc/datasheet.md and its plots in doc/datasheet/ (celtam/datasheet.py, celtam/plots.py) from the values.csv that make test leaves in build/signoff/ for each of the seven configurations (celtam, celtam_core, celtam_inbias, celtam_buffer, celtam_replica, celtam_reference, celtam_power) (it runs make signoff when they are missing), and from doc/sweeps.

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`. It also needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, KLayout, Magic and netgen for the drawn blocks, and Python with the packages in requirements.txt (numpy, matplotlib, pytest, klayout), which .ci/run installs into build/venv. No measurement uses scipy, so it is not installed.

## Documents

- doc/datasheet.md: the datasheet with its plots in doc/datasheet/, generated by `make datasheet`.
- doc/sweeps/: the long runs' records, generated by `make sweeps`.
- doc/design_review.rst: the review findings, each with its test or run and result.
- doc/notes/: one note for each design failure met, with its cause and fix. doc/notes/gain-and-range.md has the steps that met the range rows, doc/notes/model-fit.md the model's fit against the transistors.
- doc/crossings.md: each block's shortest bench at the crossings, generated by `make crossings`.

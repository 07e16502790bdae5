# Celtam

Celtam is a four-quadrant multiplier macro in IHP SG13G2 for the impulse-radio UWB receiver of a real-time-locating tag. It multiplies the received pulse band y (3.75 to 4.25 GHz) by a template x and hands the baseband product to the tag's integrator, from one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C.

The core is the triode-transconductor multiplier of "A CMOS low-power four-quadrant multiplier for UWB systems" (Section 2). Four matched NMOS devices work in the linear region with gates at X + x and X - x. Their sources join in pairs at the output nodes A and B, and NMOS source followers hold their drains at Y + y and Y - y, so the differential current out of A and B is 4 beta x y. Current sinks at A and B turn it into a voltage, and PMOS followers buffer it to the pins. A replica of one quad half, held by a two-stage Miller amplifier, sets Y so that the quad's overdrive a = X - V_S - V_T is the one that the X generator sets. A current-mode bandgap sets the X generator's drop, so a follows resistor ratios and junction voltages and falls with temperature on a target a(T).

```
 XP,XN (50 ohm) -> [inbias x] --GXP,GXN--+
                                         +-> [core: quad, load] --A,B--> [buffer] --> OUTP,OUTN
 YP,YN (50 ohm) -> [inbias y] --GYP,GYN--+        |                                  0.5 pF, 10 kohm to 0.6 V
                      ^ X, Y                      NB
 IREF 100 uA -> [replica: reference, X, Y, NB, PB] ------------------- PB -> [buffer]
```

## Blocks

| cell | file | contents |
|---|---|---|
| celtam | spice/celtam.spice | top level, no devices of its own |
| celtam_inbias | spice/inbias.spice | per pin a 50 ohm rppd termination, an 8.2 pF cap_cmim to the gate and a 5.2 kohm rppd to the bias |
| celtam_core | spice/core.spice | the drawn core: celtam_quad and celtam_load, laid out by layout/core.py |
| celtam_quad | spice/quad.spice | quad devices 10u/0.25u, followers 80u/0.13u on the substrate, bleed sinks of 0.42 mA at tt |
| celtam_load | spice/load.spice | one rppd-degenerated NMOS sink unit at A and at B, about 23 uA at tt |
| celtam_buffer | spice/buffer.spice | PMOS followers 420u/0.2u with their wells on their sources, 0.35 mA PMOS sources |
| celtam_replica | spice/replica.spice | IREF mirror, X generator (R_A, four quad-device diodes, V_SREF), half replica of one quad node, Miller amplifier driving Y, NB and PB masters |
| celtam_reference | spice/reference.spice | bandgap core of 8 against 64 npn13G2 junctions, NMOS-input amplifier, start-up, I_X mirror |

The target a(T) is 0.1757 V at -40 C, 0.1585 V at 27 C and 0.1493 V at 85 C. It was set from the gain and range of the extracted core at the five corners (doc/notes/gain-and-range.md), and the replica bench prints a against it.

<img src="doc/core_layout.png" alt="celtam_core layout" width="600">

The drawn core (doc/core_layout.png, written by layout/core.py) is 118 by 32 um. The quad devices are split in two, dummy M1 M2 M3 M4 | M4 M3 M2 M1 dummy, common-centroid about the centre. The followers and bleed sinks stand in four columns mirrored about the centre line, the two load sinks are interdigitated A B B A below the quad, and a substrate-tie ring surrounds it all.

## Ports

| pin | kind | DC level at tt | notes |
|---|---|---|---|
| VDD | supply | 1.2 V | 1.08 to 1.32 V |
| VSS | ground | 0 V | substrate |
| XP, XN | input | 0 V | template x in antiphase, 50 ohm on chip |
| YP, YN | input | 0 V | received pulse y in antiphase, 50 ohm on chip |
| OUTP, OUTN | output | 0.604 V | each loaded by 0.5 pF and 10 kohm to 0.6 V |
| IREF | input | about 0.6 V | 100 uA sourced into the pin |

## Results

Every figure below is from `signoff sim signoff/celtam.toml BENCH` at the five corners of the specification (tt; ss at 1.08 V, wcs, -40 and 85 C; ff at 1.32 V, bcs, -40 and 85 C). The drawn core is simulated from its extracted layout (Magic, wiring capacitance only) and the other blocks from their schematics. Mismatch figures are ten fixed-seed samples.

| figure | tt | worst corner | limit | bench | status |
|---|---|---|---|---|---|
| conversion gain, 4.0 and 3.9 GHz tones of 50 mV (3.95 GHz centre) | 12.64 dBV^-1 | 12.14 (fast_hot) | at least 12 | sim | met |
| conversion gain in celtam_core's configuration (core_gain), same bench | | 12.14 (fast_hot) | at least 12 | sim | met at fast_hot; the other corners run in `make test` |
| gain flatness about the 4.0 GHz centre, centres 3.75 to 4.25 GHz | 0.102 dB | 0.121 dB (slow_hot) | at most 1 (stretch 0.5) | flat | met |
| linear range, 50 mV y tone | 161.4 mV | 152.3 mV (slow_hot) | at least 150 (stretch 200) | linear | met |
| linear range, worst of ten mismatch samples at tt | 154.65 mV | | at least 150 | linear | met |
| quadrants correct | 4 | 4 | 4 | quadrant | met |
| output noise 1 to 250 MHz at 85 C (estimate from .noise at the operating point) | 87.2 uVrms | 88.5 uVrms (slow) | at most 300 | noise | met |
| replica loop phase margin | 72.9 deg | 70.7 deg (fast_hot) | at least 55 | loop | met |
| reference loop phase margin | 65.7 deg | 57.9 deg (slow_cold) | at least 55 | refloop | met |
| start-up to Y within 1 % of its started value | 893 ns | 1148 ns (slow_cold) | at most 2000 | startup | met |
| start-up of the reference within 1 % of its started value | 663 ns | 889 ns (slow_cold) | at most 2000 | startup | met |
| the same in ten mismatch samples at slow_cold and fast_hot | | 903 ns (slow_cold) | at most 2000 | startup | met |
| supply current, VDD and IREF | 3.35 mA | | at most 4.2 (tt) | supply | met |
| untrimmed output offset, 3 sigma of ten samples (reported only) | 4.57 mV | | at most 20 (stretch) | supply | met |
| dynamic range (model) | | | at least 32 dB | model | not built |
| model against transistors, gain | | | at most 1 dB | model | not built |

The ten-sample range and the offset are from `make test` on the final design (a clean clone's CI run), which gave the same worst-corner figures as the `signoff sim` runs above. The start-up samples at slow_cold and fast_hot are from `signoff sim` alone, since `make test` runs the samples at tt. `make test`'s own figures decide.

signoff/celtam_core.toml holds the drawn core to zero DRC errors (the kit's KLayout deck) and an LVS match (Magic and netgen), and simulates the sim bench on the extracted core. `make layout` counts zero LU.b and zero wide-metal spacing violations (layout/rules.py). The drains carry 25 to 28 fF of wiring against the 6 fF that the schematic estimated, which costs 0.16 to 0.20 dB of gain (doc/notes/core-wiring-capacitance.md).

Every open row, cell and part is listed in `signoff/pending` with its reason. The plan's block budgets are stretch rows of signoff/celtam.toml, printed in every sign-off run. The follower transfer (0.64 to 0.66) is no budget any more. The overdrive stays within 0.9 % of its target a(T), u lies between 0.0042 V (slow_cold) and 0.0085 V (fast_hot), and the reference draws 40.8 uA at tt with 0.43 mV sigma between its junction nodes.

## Use

```
make sim CORNER=tt   # the whole macro with tones at 4.0 and 3.9 GHz, gain at 100 MHz
make test            # measurement tests, then signoff run on each configuration in signoff/
```

`make layout` builds build/gds/celtam_core.gds and doc/core_layout.png with layout/core.py and counts the LU.b and wide-metal spacing violations with layout/rules.py, and fails unless both are zero. The runs that use signoff build it first. `make linear` writes the signed deviation curve from 25 to 250 mV at tt, slow_cold and fast_cold to doc/linear_CORNER.csv and plots it in doc/linear.png (celtam/plots.py). The committed curves are still the first cut's (schematic, before the overdrive reference): a rerun on this design passed signoff's 30-minute limit of a command run at tt and slow_cold while the machine was loaded, and the run has not been repeated. `make crossings` runs each block's shortest bench at the six crossings of process, passives, supply and temperature that the corners do not pair, and writes doc/crossings.md. `make model`, `make sweeps` and `make datasheet` are not built yet and say so.

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`. It also needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, KLayout, Magic and netgen for the drawn core, and Python with the packages in requirements.txt (numpy, matplotlib, pytest, klayout), which .ci/run installs into build/venv. No measurement uses scipy yet, so it is not installed.

## Documents

- doc/design_review.rst: the review findings, each with its test or run and result.
- doc/notes/: one note for each design failure met, with its cause and fix. doc/notes/gain-and-range.md has the steps that met the range rows.
- doc/crossings.md: each block's shortest bench at the crossings, generated by `make crossings`.

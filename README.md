# Celtam

Celtam is a four-quadrant multiplier macro in IHP SG13G2 for the impulse-radio UWB receiver of a real-time-locating tag. It multiplies the received pulse band y (3.75 to 4.25 GHz) by a template x and hands the baseband product to the tag's integrator, from one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C.

The core is the triode-transconductor multiplier of "A CMOS low-power four-quadrant multiplier for UWB systems" (Section 2). Four matched NMOS devices work in the linear region with gates at X + x and X - x. Their sources join in pairs at the output nodes A and B, and NMOS source followers hold their drains at Y + y and Y - y, so the differential current out of A and B is 4 beta x y. Current sinks at A and B turn it into a voltage, and PMOS followers buffer it to the pins. A replica of one quad half, held by a two-stage Miller amplifier, sets Y so that the quad's overdrive follows the X generator across corners.

```
 XP,XN (50 ohm) -> [inbias x] --GXP,GXN--+
                                         +-> [quad] --A,B--+--> [buffer] --> OUTP,OUTN
 YP,YN (50 ohm) -> [inbias y] --GYP,GYN--+     |           |                 0.5 pF, 10 kohm to 0.6 V
                      ^ X, Y                  NB        [load]
 IREF 100 uA -> [replica: X, Y, NB, PB] -------------------'   PB -> [buffer]
```

## Blocks

| cell | file | contents |
|---|---|---|
| celtam | spice/celtam.spice | top level, no devices of its own |
| celtam_inbias | spice/inbias.spice | per pin a 50 ohm rppd termination, a 4.06 pF cap_cmim to the gate and a 5.2 kohm rppd to the bias |
| celtam_quad | spice/quad.spice | quad devices 10u/0.25u, followers 80u/0.13u on the substrate, bleed sinks of 0.42 mA at tt |
| celtam_load | spice/load.spice | rppd-degenerated NMOS sinks of 46 uA at tt at A and B |
| celtam_buffer | spice/buffer.spice | PMOS followers 280u/0.15u with their wells on their sources, 0.35 mA PMOS sources |
| celtam_replica | spice/replica.spice | IREF mirror, X generator with V_SREF, quarter replica of one quad node, Miller amplifier driving Y, NB and PB masters |

The replica's X generator still takes its drop from IREF through an rppd, so the overdrive a follows the rppd sheet (-10 % to +17 % at the process and resistor crossings). The remedy sets a = V_REF R_A / R_REF, and its voltage reference is not built yet. It must be made inside celtam_replica from kit devices, independent of VDD and of the rppd sheet, with its headroom at 1.08 V, current, spread and start-up budgeted. A VDD divider does not qualify.

## Ports

| pin | kind | DC level at tt | notes |
|---|---|---|---|
| VDD | supply | 1.2 V | 1.08 to 1.32 V |
| VSS | ground | 0 V | substrate |
| XP, XN | input | 0 V | template x in antiphase, 50 ohm on chip |
| YP, YN | input | 0 V | received pulse y in antiphase, 50 ohm on chip |
| OUTP, OUTN | output | 0.615 V | each loaded by 0.5 pF and 10 kohm to 0.6 V |
| IREF | input | about 0.6 V | 100 uA sourced into the pin |

## Results

Every figure below is from the schematic with the estimated wire loads, from `signoff sim signoff/celtam.toml BENCH` at the five corners of the specification (tt; ss at 1.08 V, wcs, -40 and 85 C; ff at 1.32 V, bcs, -40 and 85 C). No layout has been drawn, so nothing here is extracted. Mismatch figures are ten fixed-seed samples at tt.

| figure | tt | worst corner | limit | bench | status |
|---|---|---|---|---|---|
| conversion gain, 4.0 and 3.9 GHz tones of 50 mV (3.95 GHz centre) | 13.10 dBV^-1 | 12.25 (slow_hot) | at least 12 | sim | met |
| gain flatness about the 4.0 GHz centre, centres 3.75 to 4.25 GHz | 0.078 dB | 0.094 dB (slow_hot) | at most 1 (stretch 0.5) | flat | met |
| linear range, 50 mV y tone | 144.3 mV | 140.6 mV (fast_cold) | at least 150 (stretch 200) | linear | not met |
| linear range, worst of ten mismatch samples | 135.2 mV | | at least 150 | linear | not met |
| quadrants correct | 4 | 4 | 4 | quadrant | met |
| output noise 1 to 250 MHz at 85 C (estimate from .noise at the operating point) | 85.9 uVrms | 86.5 uVrms (slow) | at most 300 | noise | met |
| replica loop phase margin | 76.6 deg | 73.1 deg (fast_hot) | at least 55 | loop | met |
| start-up to Y within 1 % | 685 ns | 811 ns (slow_hot) | at most 2000 | startup | met |
| supply current, VDD and IREF | 3.04 mA | | at most 4.2 (tt) | supply | met |
| untrimmed output offset, 3 sigma of ten samples (reported only) | 5.09 mV | | at most 20 (stretch) | supply | met |
| dynamic range (model) | | | at least 32 dB | model | not built |
| model against transistors, gain | | | at most 1 dB | model | not built |

Every open row, cell and part is listed in `signoff/pending` with its reason. The plan's block budgets (follower transfer, overdrive, headroom, sink share, buffer and input networks) are stretch rows of signoff/celtam.toml, printed in every sign-off run. The follower transfer is 0.68 to 0.70 against its 0.80 budget, and u falls to 0.012 V at slow_cold against 0.015 V; the others hold at every corner except the sink share at fast_hot (3.28 % against 3 %).

## Use

```
make sim CORNER=tt   # the whole macro with tones at 4.0 and 3.9 GHz, gain at 100 MHz
make test            # measurement tests, then signoff run on each configuration in signoff/
```

`make linear` writes the signed deviation curve from 25 to 250 mV at tt, slow_cold and fast_cold to doc/linear_CORNER.csv and plots it in doc/linear.png (celtam/plots.py), and `make crossings` runs the replica's operating point at the process and resistor crossings that the corners do not pair. `make layout`, `make model`, `make sweeps` and `make datasheet` are not built yet and say so.

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`. It also needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, and Python with the packages in requirements.txt (numpy, matplotlib, pytest), which .ci/run installs into build/venv. No measurement uses scipy yet, so it is not installed.

## Documents

- doc/design_review.rst: the review findings, each with its test or run and result.
- doc/notes/: one note for each design failure met, with its cause and fix.

# Start-up kick net in the drawn reference

After power-down the start-up's weak pull-up xm17 (0.15u/40u, near 0.1 uA) charges kick, the injector xm18's gate, to about 1 V before the injector starts the core. In the first drawn reference kick ran on two bus tracks and a jumper in the left margin, between the tracks of amplifier_mirror and startup_mirror. It carried 35.7 fF of wiring, and the wake-up at slow_cold rose from 1409 ns with every block as a schematic to 1917 ns with the reference extracted, against the 2000 ns limit.

## Layout

- kick is no longer on the bus (layout/reference.py, LOCAL). Its pins get only a Metal2 pad.
- The start-up NMOS (xm12, xr12, xm14, xm13, xm18, xm28, left to right) is shifted right so that xm13's drain lies under the middle of the two PMOS kick drains. xm17 is 40 um long, so its drain is at its far end.
- A Metal2 track just above the NMOS pins joins xm13's drain, xm18's gate and xm28's drain. From xm13's drain a single Metal5 vertical crosses the bus at right angles, to a Metal5 track just below the PMOS pins of xm17 and xm16. The script stops if a bus riser lies within 1.2 um of the vertical.
- kick is labelled on the Metal3 pad of the stack at the foot of the vertical.
- STARTUP_NETS, the sizes read from spice/reference.spice, the ports, the other labels and the matched groups are unchanged.

## Wiring capacitance

Magic's coupling capacitors on kick in build/extracted/celtam_reference.spice (`make layout`), summed by partner:

| partner | before | after |
|---|---|---|
| amplifier_mirror | 10.08 fF | 0.05 fF |
| startup_mirror | 9.11 fF | 0.31 fF |
| VSS | 3.79 fF | 4.43 fF |
| ratio_emitter | 3.22 fF | 0.02 fF |
| DOWN | 3.01 fF | 0.50 fF |
| VDD | 2.52 fF | 1.15 fF |
| startup_tail | 1.63 fF | 0.35 fF |
| ratio_node | 1.03 fF | 0.52 fF |
| all others | 1.30 fF | 0.42 fF |
| total | 35.69 fF | 7.75 fF |

Most of what remains is the 40 um vertical and its substrate capacitance. The shift lengthened the low bus tracks of the nets that also have a jumper in the left margin: DOWN gained 11.8 fF, DRIVE 8.1 fF, BIAS 7.9 fF, the threshold cell's nets 4 to 7 fF each and single_node 5.1 fF. The cell's wiring rose from 2480 to 2500 fF. The cell is 347.8 by 168.0 um, 1.2 um lower than before, since the bus has two fewer tracks.

## Figures

Wake-up from the wake bench, `signoff sim signoff/celtam.toml wake --corner CORNER --samples 0`, with the drawn reference extracted. The "before" runs used a copy of the configuration that points at the previous layout and its own extraction:

| corner | wake_ns before | wake_ns after |
|---|---|---|
| tt | 1535.6 | 1244.0 |
| slow_cold | 1917.2 | 1489.4 |
| slow_hot | 1791.4 | 1394.0 |
| fast_cold | 1178.7 | 1008.7 |
| fast_hot | 1266.8 | 1125.0 |

We ran a copy of the wake deck that also saves kick, at slow_cold, on the layout before and after and with `--schematic` (every block a schematic, wake_ns 1408.7 ns):

| kick at slow_cold | schematic | before | after |
|---|---|---|---|
| 200 ns after PD falls | 0.94 V | 0.30 V | 0.79 V |
| lowest, in the 100 ns after PD falls | -0.38 V | -0.28 V | -0.35 V |

The dip comes from the devices, mainly xm17's 40 um gate on DOWN, not from the wiring: the schematic, with no wiring, dips deepest. It grew with the fix because kick now has less capacitance to share that charge.

Reference loop margin, `signoff run signoff/celtam_reference.toml -j 3` (SIGNOFF PASS, DRC clean, LVS 626 devices and 9 ports):

| corner | before | after |
|---|---|---|
| tt | 74.71 deg | 74.63 deg |
| slow_cold | 70.83 deg | 70.78 deg |
| slow_hot | 75.76 deg | 75.71 deg |
| fast_cold | 72.24 deg | 72.00 deg |
| fast_hot | 77.32 deg | 77.21 deg |

The modes and startup benches and the ten-sample wake row were not run.

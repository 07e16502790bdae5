# Bias drawn: replica, reference and power-down cell

The three leaf blocks that were still schematics are drawn, each by its own script on layout/primitives.py, and each is signed in its own analog configuration. Every leaf block of celtam is now simulated from its extraction; only the top level, with its two follower well estimates, is a schematic.

| cell | script | size | configuration, row |
|---|---|---|---|
| celtam_replica | layout/replica.py | 284.9 by 104.2 um | celtam_replica.toml, replica_loop_margin (loop.pm_deg at least 55) |
| celtam_reference | layout/reference.py | 327.8 by 168.0 um | celtam_reference.toml, reference_loop_margin (refloop.pm_deg at least 55) |
| celtam_power | layout/power.py | 2.6 by 6.1 um | celtam_power.toml, power_gain (sim.gain_db at least 12, PD low) |

The three limits files are copied unchanged from the limits given for blocks being drawn.

## Hierarchy

- celtam places celtam_replica and celtam_reference side by side. The replica hands the reference BIAS, its IREF mirror gate, for the reference's amplifier and start-up tails. The reference drives I_X into X.
- R_A moves into the reference, between X and GENERATOR, the X generator's diode node, which is a port of both blocks.
- The reference's DRIVE and GATE stay two pins, joined only in celtam at reference_control, so that the refloop bench still opens that loop.
- The replica takes the reference's mirror gate as MIRROR, for its I_X sink.

## Ratio resistors

R_A, R_1, both R_2 and R_3 are whole numbers of one rppd segment, w=1u l=3.24u, about 0.9 kohm with its two heads. The single resistors had been 27.84u, 35.1u, 340u and 338u long.

| resistor | segments | about |
|---|---|---|
| R_A | 8 | 7.2 kohm |
| R_1 | 10 | 9.0 kohm |
| R_2, each | 99 | 89 kohm |
| R_3 | 91 | 82 kohm |

R_1 to R_A is 1.25 in segments, against 1.258 for the single resistors, so the PTAT share rose and a rose more at 85 C. R_2 and R_3 were set again against the replica bench at the five corners and the ten crossings. Runs: `signoff sim signoff/celtam.toml replica` at the five corners, and `python3 -m celtam.crossings --bench replica`. We set the counts first with the bias blocks as schematics, then again with the replica drawn, since its extraction raised a by 0.5 % at every corner. At slow_cold, node A fell 0.78 mV and Y 0.96 mV with X unchanged. We did not isolate which of the extracted replica's devices moves it.

a against its target a(T), in per cent:

| counts (R_2, R_3) | bias blocks | tt | slow_cold | slow_hot | fast_cold | fast_hot | worst crossing |
|---|---|---|---|---|---|---|---|
| single resistors | schematic | -0.01 | 0.61 | 0.21 | -0.68 | -0.31 | -1.68 (ss_hbt_bcs_hot) |
| 97, 96 (by length) | schematic | 0.27 | 0.79 | 0.70 | -0.67 | 0.03 | 1.89 (ff_hbt_wcs_hot) |
| 98, 91 | schematic | -0.02 | 0.59 | 0.48 | -1.00 | -0.31 | 1.53 (ff_hbt_wcs_hot) |
| 98, 91 | replica drawn | 0.51 | 1.08 | 1.17 | -0.62 | 0.15 | 1.99 (ff_hbt_wcs_hot) |
| 99, 91, kept | replica drawn | -0.11 | 0.44 | 0.61 | -1.28 | -0.40 | 1.41 (ff_hbt_wcs_hot) |

With the reference drawn as well, a moved by under 0.001 percentage points at the five corners. The budget is 2 %.

## Layout

- **Replica.** The half-quad and the X generator's eight diodes stand in one row on the top edge, which faces the core in the macro, in quad-type parts with dummies at both ends. The row is `D g1 g2 g3 M1 g4 g5 M3 g6 g7 g8 | g8 ... g1 D`, mirrored, so the diodes and the replica devices share one centroid. The followers and bleed sinks stand in the core's column pattern. The loop pair is `D A B B A D` in its own well on tail. The PMOS unit row is `D 23 17 8 5 6 23 30 33 8 17 23 D` (device numbers), one 80u/2u unit each. The 6 pF Miller capacitor stands beside the second stage.
- **Reference.** The 288 unit junctions fill a 42 by 7 array, whose six spare cells are dummies, inside a ring of shorted dummies: 108 dummies in all. The 32 of single_node are the cells nearest the centre, taken in pairs about it. The two junction nodes leave each cell on opposite sides, so their tracks lie over 5 um apart. The ratio resistors are three rows of segments with a dummy at each end. R_A and R_1 alternate at the centre of the middle row, and R_2, R_2 and R_3 alternate around them in a snake. The core pair, the output mirror and the threshold-current mirrors are one row of equal 8u/4u PMOS units, interleaved symmetrically with dummies at the ends. The amplifier pair and its degeneration are each in halves, A B B A. The start-up stands under its pull-ups at the left end, with kick wired beside its devices (doc/notes/kick-wiring.md).
- **Power-down cell.** Both inverters stand in one row between the substrate and well ties, with PD on the bottom edge and DOWN and ACTIVE on the top edge.
- Each script reads every size, and the resistor and junction counts, from its block's schematic at build time. The reference also reads its start-up nets from a table, so that a fault patch plants the same slip in both files. Every block has zero LU.b and zero wide-metal spacing violations (layout/rules.py, make layout).

## Wiring capacitance

Sum of Magic's coupling capacitors on each net (build/extracted), against the replica's old estimates. The reference had no estimates.

| net | estimate | extracted | of it to VSS |
|---|---|---|---|
| X, replica | 10 fF | 55.5 fF | 7.4 fF |
| X, reference | | 123.4 fF | 22.2 fF |
| Y | 10 fF | 113.7 fF | 49.2 fF |
| YREPLICA | 5 fF | 27.8 fF | 6.8 fF |
| NB | 10 fF | 98.3 fF | 22.0 fF |
| PB | | 46.4 fF | 12.2 fF |
| SREF | 5 fF | 148.9 fF | 25.6 fF |
| replica_node | 5 fF | 86.2 fF | 16.2 fF |
| GENERATOR, replica | | 118.5 fF | 19.8 fF |
| GENERATOR, reference | | 50.8 fF | 2.2 fF |
| single_node | | 285.2 fF | 154.9 fF |
| ratio_node | | 144.1 fF | 65.1 fF |
| ratio_emitter | | 447.2 fF | 349.4 fF |
| GATE | | 210.3 fF | 13.9 fF |
| DRIVE | | 90.8 fF | 13.8 fF |
| kick | | 7.7 fF | 4.4 fF |

Every replica net lies 3 to 30 times over its estimate, because the tracks are long. X and Y carry the input networks' 16 pF and the 6 pF Miller capacitor, and node 1 carries its 1.95 pF capacitor, so the loops hardly move.

## Benches read nets

An extraction renumbers its devices (design review, finding 30), so no bench reads a device inside a bias block now:

- startup.sp and replica.sp wire the macro from its blocks, as loop.sp does. startup.sp reads I_X as the sum of two 0 V sources on the reference's outputs, X and GENERATOR. replica.sp feeds the reference's VDD from its own source, so the reference current less I_X is read from sources. The generator margin takes the saturation voltage of a copy of the output device outside the macro, held at the mirror gate, VDD and X.
- wake.sp and modes.sp read I_X as the drop across R_A. pd.sp reads the IREF mirror gate as BIAS.
- Probes and nodesets follow the rename from xdut.xreplica.xreference to xdut.xreference.
- The extraction carries no .nodeset, so every deck that places the reference guesses its started state itself.

Each changed bench on the design before the resistor change, bias blocks as schematics, at tt and slow_cold:

| figure | old bench | new bench |
|---|---|---|
| a_error_pct | -0.0069, 0.6147 | -0.0069, 0.6147 |
| reference_current_ua | 48.153, 46.888 | 48.154, 46.888 |
| generator_margin_v | 0.32685, 0.1274 | 0.32685, 0.1274 |
| reference_offset_mv | 0.42864, 0.33488 | 0.42864, 0.33488 |
| reference_startup (ns) | 1028.4, 1140.3 | 1032.4, 1143.3 |
| loop_startup (ns) | 953.4, 1148.3 | 953.4, 1148.3 |

The start-up bench once read the old xm3 alone, one of the two output devices. The new bench reads both through the sources, and its record steps differ, so the settle time moved by 3 to 4 ns. Reading I_X as the drop across R_A instead gave 829 ns at tt and 1446 ns at slow_cold. That drop lags through X's 16 pF, so the bench does not use it for the reference's own settling.

## Before and after extraction

The same circuit (R_2 at 99 segments, the 20u start-up pull-up) with the bias blocks as schematics (`signoff sim` on a copy of celtam.toml without their layout keys, the bias_before run) and with every leaf block extracted (the sign-off run of CI, commit c5a6703):

| figure | tt, schematic | tt, extracted | slow_hot, schematic | slow_hot, extracted | fast_hot, schematic | fast_hot, extracted |
|---|---|---|---|---|---|---|
| a against a(T) | -0.64 % | -0.11 % | -0.08 % | 0.61 % | -0.87 % | -0.40 % |
| u | 6.23 mV | 6.18 mV | 7.90 mV | 7.82 mV | 8.37 mV | 8.32 mV |
| replica loop margin | 88.47 deg | 87.79 deg | 85.00 deg | 84.46 deg | 78.49 deg | 78.13 deg |
| reference loop margin | 76.63 deg | 74.70 deg | 77.60 deg | 75.78 deg | 78.83 deg | 77.25 deg |
| loop_startup | 862 ns | 842 ns | 1189 ns | 1172 ns | 795 ns | 783 ns |
| reference_startup | 943 ns | 951 ns | 1224 ns | 1256 ns | 909 ns | 947 ns |
| wake_ns | 1069 ns | 929 ns | 1526 ns | 1199 ns | 755 ns | 1035 ns |

- a rises about 0.5 % with the replica extracted, at every corner; R_2 was set for the extracted design, so the schematic column sits low.
- The reference loop loses 1.6 to 1.9 deg to the wiring on GATE and DRIVE, and keeps at least 70.9 deg (slow_cold). The replica loop loses under 0.7 deg.
- The wake-up is shorter drawn than as a schematic at tt and slow_hot, and longer at fast_hot; every corner keeps at least 40 % of the 2000 ns limit (slow_hot, 1199 ns).

## Simulation

- Every deck but noise.sp takes the KLU solver. On Sparse, the extracted reference's 3744 coupling capacitors made the sim bench take 21 minutes at fast_hot (doc/notes/extracted-junctions.md).
- Both bias blocks are simulated from the project's own extractions, written by layout/extraction.py from Magic's netlists: the junctions get the schematic's selft=0 back, parallel fingers are merged and shorted dummies dropped (doc/notes/extracted-junctions.md).

## Faults

A circuit fault in a drawn block is the same slip in schematic and layout (design review, finding 31), and each is built by make layout:

- nb_master_width edits the schematic alone, and layout/replica.py reads the width from it.
- startup_injector_node and startup_pullup_phase edit the schematic and the reference's start-up net table.

In the sign-off run of CI (commit c5a6703) only startup_pullup_phase was caught. startup_injector_node's started operating point landed not started (15.3 mV across R_1) at four corners, so its row gave errors, not a miss; nb_master_width left dynamic_range met. Both are in signoff/pending; on patched copies before the pull-up and extraction changes, startup_injector_node read 3000 ns at all five corners.

## CI

CI took 35.2 min on 8 cores (c5a6703): celtam.toml's spec run 1677 s, its faults 367 s, over the 30 minutes aimed at. The six block configurations gave SIGNOFF PASS; celtam.toml gave SIGNOFF FAIL on the two faults above.

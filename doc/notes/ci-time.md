# CI time

We cut CI by making each 4 GHz tone run shorter, not by running fewer corners, rows, samples or faults:

- The sim, flat, quadrant and linear decks, and the model's fit and check runs (which fill the sim deck), run 15 ns at a 5 ps step in place of 40 ns (20 ns for quadrant) at 2.5 ps, and are measured from 5 ns to the end: one period of the 100 MHz difference (`measure.SETTLE`).
- The linear search takes the 25 mV reference and 150 mV, then a secant on the signed deviation against ax^2, and stops on an inside and an outside run at most 5 mV apart (at most ten runs). The coarse search ran 25, 100 and 150 mV and a pair 10 mV apart.
- The faults stay where they were: nb_master_width on model.dr_db, startup_injector_node on startup.reference_settle_ns, quad_source_swap on LVS. The first two reruns got shorter with their benches.

## Before

From the run folders of a clean-clone CI run of e1e7f37, 2421 s on an idle 8-core machine, as measured when this work was planned. We did not repeat that run. signoff run on celtam.toml took 31 min (spec) and 6.6 min (faults), and each drawn block's configuration about a minute.

| bench | runs | core-minutes | a run |
|---|---|---|---|
| linear | 15 | 148 | 9.9 min |
| flat | 5 | 38 | 7.7 min |
| model | 5 | 21 | 4.2 min |
| quadrant | 5 | 18 | 3.6 min |
| sim | 5 | 7 | 1.5 min |
| all the others | 96 | 10 | |

Fault reruns: nb_master_width reruns the model bench at the five corners (five runs), startup_injector_node the startup bench at the five corners (five runs), quad_source_swap one layout build and LVS in celtam_core.toml.

## Settling and step

One 40 ns sim run a corner at 2.5 ps (`signoff sim signoff/celtam.toml sim`, design e1e7f37), read over windows of it, against the 15 ns run at 5 ps (`build/study` copy of the sim deck, not committed):

| corner | 10 to 40 ns | 5 to 15 ns | 30 to 40 ns | 15 ns at 5 ps, 5 to 15 ns |
|---|---|---|---|---|
| tt | 13.0304 | 13.0320 | 13.0293 | 13.0254 |
| slow_cold | 12.7469 | 12.7477 | 12.7462 | 12.7417 |
| slow_hot | 12.8840 | 12.8853 | 12.8831 | 12.8776 |
| fast_cold | 12.7703 | 12.7720 | 12.7692 | 12.7665 |
| fast_hot | 12.6529 | 12.6549 | 12.6518 | 12.6475 |

Gain in dBV^-1. The tone has settled by 5 ns to 0.002 dB; what still drifts (0.001 dB in 10 ns) is the cross-driven sinks' gate, whose 50 kohm and 1 pF settle in 50 ns. The 5 ps step reads 0.004 to 0.006 dB low at every corner, and the 4 ps step 0.003 dB at tt, so we took 5 ps.

## Long against short

The same benches in both forms at the five corners on the same design (e1e7f37 with only the benches changed): `signoff sim signoff/celtam.toml flat linear quadrant model --samples 0` on a clean worktree of e1e7f37, and on the shortened benches; the linear bench again after the search's last change (run build/short_linear).

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot | allowed |
|---|---|---|---|---|---|---|
| sim.gain_db, long | 13.0304 | 12.7469 | 12.8840 | 12.7703 | 12.6529 | |
| sim.gain_db, short | 13.025 | 12.742 | 12.878 | 12.767 | 12.648 | 0.02 dB |
| flat.dev_db, long | 0.1016 | 0.0924 | 0.1212 | 0.0838 | 0.1155 | |
| flat.dev_db, short | 0.1033 | 0.0940 | 0.1232 | 0.0853 | 0.1175 | 0.02 dB |
| flat.lowest_gain_db, long | 12.909 | 12.636 | 12.739 | 12.670 | 12.515 | |
| flat.lowest_gain_db, short | 12.902 | 12.629 | 12.730 | 12.665 | 12.507 | 0.02 dB |
| linear.range_mv, long | 164.30 | 186.15 | 156.19 | 185.44 | 156.65 | |
| linear.range_mv, short | 164.27 | 186.11 | 156.14 | 185.35 | 156.59 | 0.5 mV |
| linear runs, long / short | 5 / 4 | 6 / 4 | 4 / 3 | 7 / 5 | 5 / 4 | |
| model.range_mv, long | 159.71 | 177.83 | 153.86 | 182.34 | 155.09 | |
| model.range_mv, short | 159.63 | 177.75 | 153.80 | 182.19 | 154.98 | 0.5 mV |
| model.gain_error_db, long | 0.0123 | 0.0027 | 0.0239 | 0.0034 | 0.0258 | |
| model.gain_error_db, short | 0.0145 | 0.0007 | 0.0263 | 0.0053 | 0.0282 | 0.02 dB |
| model.dr_db, long | 47.837 | 48.413 | 47.283 | 48.904 | 47.375 | |
| model.dr_db, short | 47.827 | 48.404 | 47.273 | 48.893 | 47.364 | 0.02 dB |
| quadrant.shift_plusplus_mv, long | 10.606 | 11.248 | 11.240 | 9.469 | 9.163 | |
| quadrant.shift_plusplus_mv, short | 10.647 | 11.278 | 11.277 | 9.512 | 9.208 | |

- Every gain and range is within its allowance. The linear search's bracket of 5 mV in place of 10 mV leaves under 0.02 mV of interpolation error, so most of the 0.03 to 0.09 mV is the 5 ps step.
- The quadrant shifts read 0.3 to 0.5 % higher, since their DC level is read at 5 to 15 ns in place of 10 to 20 ns while the cross-driven gates still settle. The row counts quadrants against a 2.5 mV threshold, and all four are counted at every corner in both forms.

Run times, ngspice from deck to last output, on a machine shared with one other worker (s):

| bench | long | short |
|---|---|---|
| sim | 110 to 198 | 21 to 50 |
| flat | 514 to 1095 | 104 to 216 |
| linear | 443 to 1762 | 72 to 223 |
| model | 246 to 484 | 25 to 76 |
| quadrant | 263 to 510 | 109 to 224 |

## The mismatch levers' cost

The reference's junctions at 32 against 256 (doc/notes/replica-mismatch.md) add 216 HBT instances to every macro run. The sim bench at tt, one run on an idle machine, took 35 s with the replica node at full scale and the old 8 against 64, and 53 s with 32 against 256. So the added junctions cost about half again on every transient of the macro, and the replica node little.

## After

A clean clone of 69d3902 with an empty HOME, `bash .ci/run` with CI=true on an otherwise idle 8-core machine: 1703 s (28.4 min) in all, against 2421 s before. signoff run on celtam.toml took 1458 s (spec) and 186 s (faults); the three drawn blocks' configurations, now run beside it, passed within its first minutes (celtam_core's spec 103 s). That run failed on the startup_injector_node fault, which gave an error in place of a miss at fast_hot (doc/notes/startup-started-state.md); the startup bench was mended after it and `signoff run signoff/celtam.toml --only faults` then caught both faults. We did not run the whole of CI again.

Inside celtam.toml's spec, by the run folders' times (core-minutes over all corners and samples, out of 180):

| bench | runs | core-minutes | a run |
|---|---|---|---|
| linear | 25 | 91 | 3.7 min |
| quadrant | 5 | 22 | 4.4 min |
| flat | 5 | 18 | 3.7 min |
| model | 5 | 13 | 2.6 min |
| startup | 15 | 11 | 0.8 min |
| supply | 11 | 10 | 0.9 min |
| sim | 5 | 7 | 1.4 min |
| all the others | 70 | 7 | |

- The linear rows now take 25 runs, ten of them the samples at slow_hot of margin_range_mismatch_hot, against 15 before.
- Every macro transient pays the 216 added junctions (section above), so the short benches save less than their step counts: flat went from 7.7 to 3.7 min a run, not to a fifth.
- What is left over 30 minutes' margin is thin (1.6 min). The next cuts in line are the quadrant bench, whose DC level needs no 15 ns, and the sample runs' share of the linear bench.

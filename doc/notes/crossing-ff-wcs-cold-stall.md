# Transient stall at the ff_wcs_cold crossing

With the mismatch levers (32 against 256 junctions, the full-scale replica node), the sim and linear benches at the ff_wcs_cold crossing (ff MOS, res/cap wcs, hbt bcs, 1.32 V, -40 C) do not finish. In `make crossings` both timed out after 1800 s, and doc/crossings.md marks those two cells failed. In a second run, beside the faults run, the sim run was still inside its 15 ns transient after 15 minutes, against 34 to 72 s for the sim bench at the other crossings, and we ended it.

## What was seen

- The operating point is the started one: Y 0.672 V, X 0.734 V, A and B 0.207 V, 42 mV across R_1, both outputs 0.617 V (run.log of build/crossings/sim/ff_wcs_cold).
- The reference's rppd resistors warn that V(i1,c) and V(i2,c) exceed the model's vmax at that crossing. Nothing else is reported.
- The five corners, the other five crossings and the four skews run in 34 to 72 s (sim) and 2 to 12 min (linear).

## Not done

- The cause is not found: neither the step control nor which block holds the step down was looked at. The crossing gates nothing in CI, but a tape-out needs its gain and range there; the design before the levers gave them (gain 12.98 dBV^-1 and range 184.6 mV at ff_wcs_cold, doc/crossings.md of e1e7f37).

# Extracted bias blocks: self-heating junctions, the Sparse solver and Magic's fingers

The first runs of celtam.toml with the drawn bias blocks gave correct figures slowly, and one bench gave none. The sim bench took 21 min at fast_hot, against about 1 min before. The wake bench's operating point failed at fast_hot.

## Cause

- **Solver.** Every deck ran on ngspice's Sparse 1.3 solver ("Using SPARSE 1.3 as Direct Linear Solver" in the logs). The extracted reference adds 3744 coupling capacitors between its nets. We tried these cuts of the sim deck at fast_hot, 1.5 ns of the record each, bare ngspice, all on Sparse:
  - as extracted: 170 s;
  - the reference's capacitors to VDD and VSS only: 10.7 s;
  - no reference capacitors: 14.7 s;
  - the reference as a schematic: 9.1 s.
  The coupling capacitors are therefore what made it slow.
- **Self-heating.** signoff's extraction rebuilds every npn13G2 with nx=1 alone, so the schematic's selft=0 is lost. All 396 junctions self-heat, the 108 shorted dummies included. The power-down operating point, with every junction at zero current, then failed at fast_hot in dynamic gmin stepping, true gmin stepping and source stepping ("Transient op failed, timestep too small"). The tool notes warn that HBT self-heating stalls at zero current. In the active mode the operating points converged, after gmin stepping.
- **Nodesets.** The extraction carries no .nodeset, so the subcircuit's guesses at the junction nodes are gone too.
- **Fingers.** Magic writes every MOS finger as a device of its own: 309 in the replica for its 75 instances, 87 in the reference for 26. With KLU, and three bare runs at a time, the sim deck at tt took 93 s with both bias blocks extracted, against 48.5 s with both as schematics. Each block added about 22 s. The reference's coupling capacitors below 0.1 fF, lumped to ground, saved only 6 s.

## Fix

- Every deck but noise.sp takes `.option klu`. The sim deck at fast_hot then ran in 87 s, the junctions still self-heating, and gave the same figures to the last digit printed (gain 12.54 dBV^-1, out 9.5854 mV). noise.sp keeps Sparse, since KLU breaks .noise (tool notes): its run at tt took 61 s.
- Both bias blocks are simulated from the project's own extractions, build/own/celtam_replica.spice and celtam_reference.spice (the `extracted` key of their cells in celtam.toml and in their own configurations). layout/extraction.py writes them from Magic's netlists:
  - every junction gets the schematic's selft=0;
  - fingers in parallel, alike in length and finger width and at least 1 um long, become one device of as many fingers, with their junction areas summed, as LVS merges them. The kit draws a 2 nm length error once an instance, not scaled by area, so the shorter fingers (the followers at 0.13u, the quad-type devices at 0.25u, the sinks at 0.5u) keep a draw each, as drawn; at 1 um the error is 0.2 % or less;
  - a device with every terminal on one net, a shorted dummy, is dropped.
  It stops if the schematic's junctions differ in their parameters, or if an extracted value disagrees with the schematic. make layout asks `signoff extract` for Magic's netlist through a copy of each block's configuration without the key, since signoff extract refuses a configuration whose own extraction is not there yet. signoff checks the match and the capacitance of these netlists as it does Magic's.
- A bare run of the failed wake deck at fast_hot, with selft=0 given back, converged and took 79 s.
- The replica's 309 fingers become 142 devices, and the reference's 87 become 28, with 120 shorted dummies dropped, 108 of them junctions. Run alone, the sim deck at tt takes 42.5 s against 60.1 s with Magic's netlists, and gives the same figures to six digits (gain 13.0181 dBV^-1, out 11.0793 mV).
- Every deck that places the reference guesses its started state itself: single_node and ratio_node at 0.65 V, ratio_emitter at 0.6 V and kick at 0.1 V, the values that the start-up bench already used.

## Not done

- The core keeps Magic's netlist, fingers and all, as before.

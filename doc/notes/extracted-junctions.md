# Extracted reference: self-heating junctions and the Sparse solver

The first runs of celtam.toml with the drawn reference gave correct figures slowly, and one bench gave none. The sim bench took 21 min at fast_hot, against about 1 min before. The wake bench's operating point failed at fast_hot.

## Cause

- **Solver.** Every deck ran on ngspice's Sparse 1.3 solver ("Using SPARSE 1.3 as Direct Linear Solver" in the logs). The extracted reference adds 3744 coupling capacitors between its nets. We tried these cuts of the sim deck at fast_hot, 1.5 ns of the record each, bare ngspice, all on Sparse:
  - as extracted: 170 s;
  - the reference's capacitors to VDD and VSS only: 10.7 s;
  - no reference capacitors: 14.7 s;
  - the reference as a schematic: 9.1 s.
  The coupling capacitors are therefore what made it slow.
- **Self-heating.** signoff's extraction rebuilds every npn13G2 with nx=1 alone, so the schematic's selft=0 is lost. All 396 junctions self-heat, the 108 shorted dummies included. The power-down operating point, with every junction at zero current, then failed at fast_hot in dynamic gmin stepping, true gmin stepping and source stepping ("Transient op failed, timestep too small"). The tool notes warn that HBT self-heating stalls at zero current. In the active mode the operating points converged, after gmin stepping.
- **Nodesets.** The extraction carries no .nodeset, so the subcircuit's guesses at the junction nodes are gone too.

## Fix

- Every deck but noise.sp takes `.option klu`. The sim deck at fast_hot then ran in 87 s, the junctions still self-heating, and gave the same figures to the last digit printed (gain 12.54 dBV^-1, out 9.5854 mV). noise.sp keeps Sparse, since KLU breaks .noise (tool notes): its run at tt took 61 s.
- The reference is simulated from the project's own extraction, build/own/celtam_reference.spice (the `extracted` key of its cell, in celtam.toml and celtam_reference.toml). layout/extraction.py writes it from Magic's netlist by giving every junction the schematic's selft=0. It stops if the schematic's junctions differ in their parameters, or if an extracted value disagrees with the schematic. make layout asks `signoff extract` for Magic's netlist through a copy of the reference's configuration without the key, since signoff extract refuses a configuration whose own extraction is not there yet. signoff checks the match and the capacitance of this netlist as it does Magic's. A bare run of the failed wake deck at fast_hot, with selft=0 given back, converged and took 79 s.
- Every deck that places the reference guesses its started state itself: single_node and ratio_node at 0.65 V, ratio_emitter at 0.6 V and kick at 0.1 V, the values that the start-up bench already used.

## Not done

- The dummies are still extracted and simulated as junctions at zero current. With selft=0 they cost a little run time and change no figure.

# Wiring capacitance of the drawn core against the estimates

The extracted core costs 0.16 to 0.20 dB of conversion gain against the schematic with its wire estimates, and fast_hot falls to 11.86 dBV^-1 against the core_gain row's 12. The estimates of 6 fF on each quad drain were far too low.

## Extracted capacitance

Magic's wiring capacitance of each net (`signoff extract signoff/celtam_core.toml`), summed over all its couplings, against the estimates that spice/quad.spice and spice/load.spice held:

| net | estimate | extracted, all couplings | extracted, to VSS only |
|---|---|---|---|
| drain1 | 6 fF | 27.5 fF | 5.0 fF |
| drain2 | 6 fF | 27.8 fF | 5.5 fF |
| drain3 | 6 fF | 25.3 fF | 2.9 fF |
| drain4 | 6 fF | 25.2 fF | 3.0 fF |
| A | 8 + 4 fF | 7.2 fF | 1.8 fF |
| B | 8 + 4 fF | 7.0 fF | 1.5 fF |

Most of a drain's capacitance is the devices' own finger wiring, which the schematic did not count: 9.0 fF to VDD (the follower's source and drain strips side by side over 16 fingers), 3.8 fF to the bleed source and 3.4 fF to NB (the bleed sink's strips and gate bar). Drains 1 and 2 carry about 2.5 fF more than drains 3 and 4, since their columns lie farther out. A and B came out below their estimates, so those estimates were high.

## Cause of the gain loss

With the drain estimates raised from 6 to 27 fF, the schematic gives 11.84 dBV^-1 at fast_hot, against 11.86 extracted and 12.05 with 6 fF (sim bench). The drain capacitance accounts for the whole loss, about 0.01 dB a femtofarad.

| corner | schematic with estimates | extracted core | change |
|---|---|---|---|
| tt | 12.75 dBV^-1 | 12.57 dBV^-1 | -0.18 dB |
| slow_cold | 12.94 | 12.77 | -0.17 |
| slow_hot | 12.59 | 12.39 | -0.20 |
| fast_cold | 12.47 | 12.31 | -0.16 |
| fast_hot | 12.05 | 11.86 | -0.19 |

All figures are from the sim bench, with no mismatch samples, on a copy of the project in which celtam places celtam_core. The other blocks were as they stood in the working tree at the time, with the overdrive reference being built.

## Fixes in the layout

- The first layout took A and B up to tracks above the devices, beside the drain and gate risers over 10 to 17 um. A and B carried 23.3 and 20.7 fF. They now run on their own Metal3 tracks just under the quad, at 7.2 and 7.0 fF. The quad pattern now alternates A and B (M1 M2 M3 M4 | M4 M3 M2 M1), so both nodes span the row alike.
- The drain straps on Metal2 had a via every micron down the strips, and now have one row at the top. That cut about 3 fF from each drain, and fast_hot rose from 11.78 to 11.86 dBV^-1 with both changes.

## Open

The remaining drain capacitance sits inside the followers and bleed sinks, so the layout can not recover the last 0.15 dB at fast_hot. The gain margin there has to come from the design, with 27 fF a drain in place of 6 fF in any schematic estimate.

## After the cross-driven sinks

The core now also holds the two coupling capacitors and the four gate resistor segments of the cross-driven node sinks, in a band under the devices (doc/core_layout.png). The quad, followers and bleed sinks were not moved, so the drains carry what they did. Magic's wiring capacitance (`signoff extract signoff/celtam.toml celtam_core`), summed over all couplings:

| net | before | after |
|---|---|---|
| drain1 | 27.5 fF | 27.5 fF |
| drain2 | 27.8 fF | 27.8 fF |
| drain3 | 25.3 fF | 25.3 fF |
| drain4 | 25.2 fF | 25.3 fF |
| A | 7.2 fF | 7.2 fF |
| B | 7.0 fF | 7.2 fF |
| gate_a, gate_b (new) | | 14.9 fF, 14.6 fF |
| OUTP, OUTN in the core (new) | | 10.5 fF each |

A and B gained under 0.2 fF, since the sink gates leave the rail downwards on Metal2 and Metal4, away from the node tracks. We did not move the followers and bleed sinks closer to the quad drains: their own finger wiring carries most of a drain's capacitance, and the half-size bleed sinks that would have cut it were not kept (doc/notes/gain-and-range.md).

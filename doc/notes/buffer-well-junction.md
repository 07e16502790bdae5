# Buffer well junction missing from the extraction

The output followers (XMFP, XMFN, 420u/0.2u) sit in n-wells tied to their own sources, so each well's junction to the substrate loads OUTP or OUTN. The schematic carried it as a 75 fF estimate in celtam_buffer. Drawn, the buffer lost that estimate, since LVS refuses ideal capacitors, and the extraction did not put it back.

## Cause

- Magic's extraction rules for the kit give no n-well capacitance (marked as not yet determined), so the extracted buffer carries its wiring (about 55 fF on each output to VSS, VDD and PB) but no well junction.
- On a probe copy with one OUTP well made 25 um^2 larger, OUTP's capacitance to VSS did not rise (37.27 to 37.12 fF).
- Left out, the buffer bench read a -3 dB point of 1.05 GHz at slow_hot, high by the missing junction.

## Fix

- The kit has no plain n-well diode, so we took the outer junction of its isolbox model per area and edge. Each output's wells (305 um^2 and 99 um of edge) give about 53 fF at 0.6 V.
- spice/celtam.spice carries it as `cwellp` and `cwelln`, outside the drawn cell, so every bench sees it and LVS does not. The loop and refloop benches, which place the blocks themselves, carry the same two capacitors.

## Cost

With the junction and the cross-driven sinks' coupling capacitors on the outputs, the buffer's -3 dB point is 0.954 GHz at slow_hot (buffer bench, `signoff sim signoff/celtam.toml buffer --corner slow_hot`), under the plan's 1 GHz budget (budget_buffer_bandwidth, a stretch row). Gain at 100 MHz is 0.952 there (budget 0.93), and the conversion gain at 100 MHz moved by under 0.02 dB. More follower current would raise the point, at about 0.7 mA for twice the current, which we did not spend.

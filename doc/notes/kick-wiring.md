# Wake-up slowed by the drawn kick net

With the reference first drawn and extracted, the wake-up took 1917 ns at slow_cold, against the 2000 ns limit and 1425 ns with the reference as a schematic. The mode changes took 1950 ns there.

## Cause

After PD falls, the start-up's weak pull-up xm17 (then 0.15u/40u) charges kick, the injector's gate, from 0 V. The injector starts the core only once kick is near 1 V. In the first drawing, kick ran on two bus tracks and a jumper in the left margin, between the tracks of amplifier_mirror and startup_mirror. It carried 35.7 fF of wiring, summed over every coupling capacitor in Magic's netlist.

The inner nodes of the wake record at slow_cold show the delay. We ran bare ngspice on the signoff run's deck, once with the reference extracted and once with its schematic swapped in:

| | kick at 50 ns | kick at 200 ns | node 1 at 400 ns |
|---|---|---|---|
| schematic | 0.322 V | 0.942 V | 0.400 V |
| first drawing | -0.095 V | 0.300 V | 0.118 V |

Everything after it comes about 500 ns late.

## Fix

Two changes, each of which alone brings the wake-up back under 1500 ns at slow_cold.

- **Layout.** kick leaves the bus (layout/reference.py). The start-up NMOS row (xm12, xr12, xm14, xm13, xm18, xm28) sits under the PMOS kick drains. A Metal2 track joins xm13's drain, xm18's gate and xm28's drain, and one Metal5 vertical crosses the bus at right angles to the drains of xm16 and xm17. The script stops if a bus riser lies within 1.2 um of the vertical. The price is longer bus tracks for the nets with a jumper in the left margin: DOWN gained 11.8 fF, DRIVE 8.1 fF and BIAS 7.9 fF.
- **Circuit.** xm17 is 20u long in place of 40u. The start-up pair's 3 uA tail still holds kick low when started. At the five corners, a and u are the same to five digits (replica bench), and the start-up bench's I_X is unchanged (25.32 uA at slow_cold).

kick's wiring by partner, before and after the layout change:

| partner | first drawing | now |
|---|---|---|
| amplifier_mirror | 10.08 fF | 0.05 fF |
| startup_mirror | 9.11 fF | 0.31 fF |
| VSS | 3.79 fF | 4.43 fF |
| ratio_emitter | 3.22 fF | 0.02 fF |
| DOWN | 3.01 fF | 0.50 fF |
| VDD | 2.52 fF | 1.15 fF |
| others | 3.96 fF | 1.29 fF |
| total | 35.69 fF | 7.75 fF |

Wake-up at each step, every leaf block extracted: `signoff sim signoff/celtam.toml wake --corner CORNER --samples 0` for the first three columns, and the sign-off run of CI (commit c5a6703, fingers of 1 um or longer merged) for the last:

| corner | first drawing, 40u | layout change, 40u | pull-up change, 20u, first layout | both |
|---|---|---|---|---|
| tt | 1535.6 ns | 1244.0 ns | 1196.9 ns | 929.0 ns |
| slow_cold | 1917.2 ns | 1489.4 ns | 1407.4 ns | 1015.5 ns |
| slow_hot | 1791.4 ns | 1394.0 ns | 1375.0 ns | 1198.6 ns |
| fast_cold | 1178.7 ns | 1008.7 ns | 984.5 ns | 833.4 ns |
| fast_hot | 1266.8 ns | 1125.0 ns | 1152.2 ns | 1034.9 ns |

The kick dip just after PD falls comes from the devices, mainly xm17's gate on DOWN. The schematic, with no wiring, dips deepest (-0.38 V at slow_cold, against -0.35 V now).

The reference loop margin moved by 0.2 deg at most with the layout change (fast_cold 72.24 to 72.00 deg, `signoff run signoff/celtam_reference.toml`).

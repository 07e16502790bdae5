# Power-down

PD high (VDD-level CMOS) turns every current of the macro off. PD enters celtam_power (spice/power.spice), an inverter pair that hands DOWN (PD buffered) and ACTIVE (its inverse) to the bias blocks and the buffer. At slow_cold, after a PD edge of 1 ps with the macro as its load, ACTIVE rises 33 ps after PD and DOWN falls 145 ps after it (a one-off run of the wake deck). PD floating is not supported.

## Switches

| net | device | pulled to | gate | turns off |
|---|---|---|---|---|
| IREF mirror gate | xm50, NMOS 4u/0.13u (replica) | VSS | DOWN | every NMOS mirror on it, and the reference's amplifier and start-up tails (BIAS) |
| NB | xm51, NMOS 0.5u/0.13u | VSS | DOWN | every node sink, bleed sink and load sink, and the replica's |
| X | xm52, NMOS 0.5u/0.13u | VSS | DOWN | the quad and replica devices |
| Y | xm53, NMOS 1u/0.13u | VSS | DOWN | the core and replica followers |
| PB | xm54, PMOS 0.5u/0.13u | VDD | ACTIVE | the buffer's current sources and their master |
| PMOS master gate | xm55, PMOS 0.5u/0.13u | VDD | ACTIVE | the loop amplifier's tail and load, the NB master, the V_SREF unit |
| diode current master gate | xm56, PMOS 0.5u/0.13u | VDD | ACTIVE | the X generator's diode current |
| reference mirror gate | xm27, PMOS 0.5u/0.13u (reference) | VDD | ACTIVE | the core pair, the output mirror and the threshold cell's copy |
| injector gate | xm28, NMOS 0.5u/0.13u (reference) | VSS | DOWN | the start-up injector |
| weak pull-up | xm17, its gate moved from VSS to DOWN | cut | DOWN | the 0.1 uA that would fight xm28 |
| A, B | XMPA, XMPB, PMOS 0.15u/0.13u (buffer) | VDD | ACTIVE | the PMOS followers, so OUTP and OUTN rest at the loads' 0.6 V (finding 27) |

- No bleed master of its own exists: every sink copies NB, so one switch holds them all.
- The threshold cell, the I_X copies and the amplifiers' mirrors have no source of current once their gates are pulled, and are left as they are. The VDD current in power-down (table below) shows no path left on; we did not split it by device.
- With IREF still at 100 uA, its current flows through xr4 and xm50 to VSS. xm50 holds the mirror gate at 16 mV at fast_hot, against the plan's 0.1 V.
- The weak pull-up of the start-up is cut by its own gate rather than by a series switch, so the active mode sees the same device.

## Active mode before and after

Before: the clean-clone CI run of 69d3902 (whose design 05c3418 keeps). After: `signoff sim signoff/celtam.toml replica loop refloop noise sim --corner tt,slow_hot,fast_hot --samples 0`, with the switches and the redrawn buffer. Both runs have the core, input networks and buffer extracted and the bias blocks as schematics.

| figure | tt before / after | slow_hot before / after | fast_hot before / after |
|---|---|---|---|
| a against target (%) | -0.0066 / -0.0069 | 0.2106 / 0.2102 | -0.2847 / -0.3150 |
| u (mV) | 6.1803 / 6.1803 | 7.8686 / 7.8687 | 8.3164 / 8.3179 |
| replica loop margin (deg) | 88.450 / 88.448 | 84.976 / 84.974 | 78.469 / 78.466 |
| reference loop margin (deg) | 76.530 / 76.531 | 77.373 / 77.374 | 78.786 / 78.789 |
| noise at 85 C (uVrms) | 92.066 / 92.064 | 93.054 / 93.051 | 90.081 / 90.088 |
| gain (dBV^-1) | 13.017 / 13.016 | 12.812 / 12.811 | 12.544 / 12.546 |

The largest move is a at fast_hot, by 0.03 % (0.05 mV); we take it for the off switches' leakage, but did not split it by device. The spread of a in the samples is about 1.5 % (sigma of X - V_S 2.40 mV at slow_hot, replica mismatch note), so every move lies far inside it. The buffer's pull-ups add 2.1 and 2.3 fF of wiring to A and B; its -3 dB point at slow_hot went from 0.9538 to 0.9536 GHz, and buffer_gain at fast_hot from 12.8432 to 12.8427 dBV^-1 (`signoff run signoff/celtam_buffer.toml`, before the bias switches). With the switches as well, the clean-clone CI run of 5e87e5b gave 12.8446 dBV^-1.

## Wake-up is slower than the supply ramp

At slow_hot the wake-up takes 1598 ns, against 1328 ns for the reference's start-up from the supply ramp. The wake trace at slow_hot (wake bench, schematic probes of the inner nodes) shows three phases after PD falls:

- The injector's gate rises within 200 ns, and the injector charges node 1 (2 pF and the junctions) at about 1 mV/ns. The amplifier's pair has no headroom until node 1 passes about 0.25 V, so the mirror gate leaves VDD only 300 ns after release.
- The amplifier's 12.5 uA tail slews the mirror gate (about 12 pF) down to 0.59 V by 800 ns, and the core starts. The reference's own nodes are within 0.3 mV of their end 1500 ns after release.
- X then creeps up, and with it the drop across R_A, which enters its 1 % band at 1598 ns: X charges the x input network (two 8.2 pF capacitors through 5.3 kohm) through R_A, the diodes and R_9, about 10 kohm, a time constant near 250 ns.

We did not split the supply ramp's trace into phases.

We tried a second injector, from the mirror gate into node 1 with its gate on the injector's, which pulls the mirror gate down while the core is off (schematic, wake bench):

| injector width | slow_hot (ns) | slow_cold (ns) |
|---|---|---|
| none | 1592 | 1426 |
| 0.5u | 1472 | 1389 |
| 1u | 1454 | 1388 |
| 2u | 1445 | 1389 |

It saves 8 % of the limit at slow_hot and nothing at slow_cold. It also changes the supply-ramp start-up, which the specification's rows and the startup_injector_node fault are set on. We did not keep it. The wake-up keeps 20 % of its limit at slow_hot.

## Figures

From `make sweeps-power` (doc/sweeps/power.csv): the pd, wake and modes benches at the five corners, with the core, input networks and buffer extracted and the bias blocks and power cell as schematics.

| corner | VDD, IREF off (uA) | VDD, IREF at 100 uA (uA) | from the loads' 0.6 V (uA) | OUTP, OUTN (V) | IREF pin, mirror gate with IREF (V) | wake (ns) | Y, I_X, output (ns) | 50 ns pulse (ns) | PD through the ramp (ns) | IREF 200 ns late (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.036 | 0.0398 | -0.0011 | 0.6000, 0.6000 | 0.097, 0.0159 | 1000 | 909, 1000, 369 | 937 | 898 | 1106 |
| slow_cold | 0.0598 | 0.0599 | -2.1e-05 | 0.6000, 0.6000 | 0.107, 0.0187 | 1434 | 1097, 1434, 483 | 1169 | 1390 | 1417 |
| slow_hot | 0.0895 | 0.105 | -0.004 | 0.6000, 0.6000 | 0.112, 0.0223 | 1598 | 1298, 1598, 365 | 1294 | 1540 | 1501 |
| fast_cold | 0.0117 | 0.0121 | -0.00054 | 0.6000, 0.6000 | 0.086, 0.0128 | 665 | 665, 599, 331 | 680 | 672 | 849 |
| fast_hot | 1.65 | 1.74 | -0.07 | 0.6004, 0.6004 | 0.090, 0.0162 | 783 | 783, 707, 262 | 732 | 779 | 760 |

- pd_current is 0.036 uA at tt (limit 1 uA), and 1.65 uA at fast_hot (stretch, 10 uA); we did not split it by device. With IREF still on, the VDD current rises by 0.09 uA at most.
- The loads' 0.6 V source takes current in rather than giving it (a negative figure), 70 nA at fast_hot, under the 0.1 uA of the plan. The outputs rest within 0.4 mV of 0.6 V.
- The wake-up and every mode change end in the started operating point, 1598 ns at the slowest (slow_hot), against 2000 ns.

The mode changes are counted from each case's last event: PD falling after a 50 ns pulse from the started state, PD falling 200 ns after the supply and IREF ramp with PD high throughout, and IREF arriving 200 ns after PD falls. Each ends in the started operating point. In the slow_hot records (read as plots) the 50 ns pulse does not reach the power-down state: Y falls only to about 0.12 V before PD falls again. During a wake-up OUTP - OUTN swings by some hundred millivolts for about 100 ns before it settles (310 mV in the wake record at slow_cold, 210 mV in the ramp case at slow_hot), which the integrator sees unless it is held until the wake-up has ended.

## Fault

tests/faults/startup_pullup_phase.patch puts the weak pull-up's gate on ACTIVE instead of DOWN: the pull-up is cut while the macro is active, and after PD release only leakage raises the injector's gate. On a copy, the wake bench gave 2500 ns (the record's length) at tt, slow_cold and fast_cold, 2399 ns at slow_hot, and 829 ns at fast_hot, where leakage starts the core. wake_ns fails, so the fault is caught.

# Mismatch of the overdrive set by the replica loop

The replica loop holds a = X - V_S - V_T, with X = V_SREF + V_GS(diode) + I_X R_A and V_S held to V_SREF by the loop amplifier through the replica half and Y. The linear range follows a about one for one, and its ten-sample row wants the lowest sample at 150 mV (margin row 153 mV), against a sigma of 3.84 mV in 100 samples. We measured how much of sigma(a) each device outside the quad carries, and enlarged the loop amplifier and the I_X sink.

## Method

- On a copy of benches/replica.sp (not committed), one device at a time had its V_T moved by +10 and -10 mV through `alter @n....nsg13_lv_nmos[delvto]` before the transient. The kit's subcircuit fixes delvto = 0 on its PSP instance, so an instance parameter does not reach it, and alter does. In the extracted core every finger of the device was moved.
- Each run is `signoff sim signoff/celtam.toml replica --corner tt --samples 0` (extracted core), and the slope is the difference of a_v over 20 mV.
- The sigma of V_T is the kit's 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over the square root of W L.
- a_v is M1's overdrive on node A. The B side's devices (M2, M4, M6, M8, M10, M12, node sink B) read zero here and move B's overdrive by the same amounts. The quad's own V_T enters its device's a one for one and is left out, since the range follows it at only about -0.21 mV per mV (architecture, section Gain and linear range).
- Mobility (factuo), width, resistor and junction mismatch are not in the table.

## Sensitivity

Committed design (d69b260), largest first. A pair of equal devices counts twice in the sum.

| device | section | size | sigma of V_T | a per mV of V_T | sigma of a |
|---|---|---|---|---|---|
| replica followers xm12, xm13 (each) | REPLICA HALF | 40u/0.13u | 1.71 mV | -0.441 | 0.754 mV |
| X generator diodes xm9 to xm9d (each) | X GENERATOR | 10u/0.25u | 2.47 | +0.231 | 0.569 |
| reference core PMOS xm2 | reference | 64u/4u | 0.14 | +3.961 | 0.545 |
| core followers M5, M7 (each) | core | 80u/0.13u | 1.21 | +0.441 | 0.533 |
| loop amplifier mirror xm21, xm20 | LOOP AMPLIFIER | 6u/6u | 0.65 | +0.618, -0.575 | 0.402, 0.373 |
| reference amplifier pair xm8, xm9 (each) | reference | 40u/8u | 0.22 | 1.673 | 0.365 |
| replica node sink xm16 | REPLICA HALF | 2u/0.5u | 3.90 | +0.077 | 0.300 |
| loop amplifier pair xm18, xm19 (each) | LOOP AMPLIFIER | 40u/2u | 0.25 | 1.118 | 0.275 |
| reference amplifier mirror xm11, xm10 | reference | 32u/4u | 0.19 | +1.233, -1.191 | 0.240, 0.232 |
| reference core PMOS xm1 | reference | 64u/4u | 0.14 | -1.654 | 0.227 |
| replica bleeds xm14, xm15 (each) | REPLICA HALF | 36u/0.5u | 0.92 | +0.242 | 0.222 |
| diode master copy xm32 | DIODE CURRENT MASTER | 4u/2u | 1.38 | -0.156 | 0.214 |
| core node sink A | core | 4u/0.5u | 2.76 | -0.077 | 0.212 |
| I_X sink xm43, xm42 | I_X SINK | 8u/4u | 0.69 | +0.301, -0.292 | 0.208, 0.201 |
| reference I_X outputs xm3, xm4 (each) | reference | 64u/4u | 0.14 | -1.456 | 0.200 |
| core bleeds M9, M11 (each) | core | 72u/0.5u | 0.65 | -0.242 | 0.157 |
| diode master cascode xm31 | DIODE CURRENT MASTER | 4u/0.5u | 2.76 | -0.057 | 0.156 |
| reference mirror diode xm1 | REFERENCE MIRROR | 16u/2u | 0.69 | +0.211 | 0.145 |
| replica quad xm10, xm11 (each) | REPLICA HALF | 5u/0.25u | 3.49 | -0.025 | 0.089 |
| X generator PMOS xm8 | X GENERATOR | 80u/2u | 0.17 | -0.509 | 0.089 |
| diode master xm30 | DIODE CURRENT MASTER | 80u/2u | 0.17 | +0.504 | 0.088 |
| quad M1, M3 through V_S (each) | core | 10u/0.25u | 2.47 | +0.025 | 0.063 |
| all others (masters, tails, second stage, I_X copies, SREF feed) | | | | | under 0.04 each |

The sum in root sum square is 2.18 mV of a: 1.41 mV from our sections and 1.67 mV from the X generator, the reference and the core. The replica followers alone are 1.07 mV. At 1.1 to 1.3 mV of range per mV of a that is 2.4 to 2.8 mV of range, so a does not hold all of the 3.84 mV in the 100 samples.

## Attempts

One change at a time, replica bench at tt and fast_hot, loop at fast_hot and slow_cold, startup at slow_cold, supply at tt (runs in build/mismatch/NAME). Committed design first.

| run | change | a tt, fast_hot | u tt, fast_hot | a_error_pct tt, fast_hot | replica_error_mv tt, fast_hot | pm_deg fast_hot, slow_cold | settle_ns slow_cold | idd_ma tt | kept |
|---|---|---|---|---|---|---|---|---|---|
| base | committed design | 158.53, 150.57 mV | 6.32, 8.52 mV | +0.02, +0.84 | -0.16, -0.66 | 70.6, 85.8 | 1167 | 3.3505 | |
| a1_mirror | amplifier mirror 6u/6u to 12u/12u | 158.06, 148.33 | 6.35, 8.69 | -0.28, -0.65 | +0.26, +1.35 | 64.1, 75.1 | 1160 | 3.3513 | no |
| a1b_mirror_stage | as a1, and xm22 36u/6u to 72u/12u | 158.47, 150.34 | 6.33, 8.54 | -0.02, +0.69 | -0.11, -0.45 | 44.4, 55.6 | 1207 | 3.3506 | no |
| a2_first_stage_double | tail two units (50 uA), pair 80u/2u, mirror 12u/6u, compensation 64u x 64u | 158.53, 150.58 | 6.32, 8.52 | +0.02, +0.85 | -0.16, -0.66 | 78.3, 107.3 | 1160 | 3.3766 | yes |
| a3_ix_sink | a2, and I_X sink 8u/4u to 16u/8u | 158.47, 150.42 | 6.33, 8.52 | -0.02, +0.74 | -0.16, -0.67 | 78.3, 107.3 | 1153 | 3.3765 | yes |
| a4_node_sink | a3, and replica node sink 2u/0.5u to 4u/1u | 154.05, 146.55 | 6.58, 8.83 | -2.81, -1.85 | -0.16, -0.70 | 78.3, 106.8 | 1172 | 3.3891 | no |

- a1: at 12u long the mirror's V_GS no longer matches the second stage's (6u long at the same density), so the first stage's drains part and the amplifier takes a systematic offset of 2 mV at fast_hot. a1b restores the match, but four times the gate area on the first stage's output leaves 44 deg of margin at fast_hot.
- a2: twice the first stage's current at the same density and length keeps the mirror at the second stage's V_GS, and twice the compensation capacitance keeps the unity gain (2.59 against 2.56 MHz at fast_hot). The Miller zero falls with the capacitance and adds phase, so the margin rises. The gain margin falls from 20.2 to 14.4 dB at slow_cold (from 31.2 to 27.4 dB at fast_hot). The loop amplifier's share of sigma(a) goes from 0.67 to 0.48 mV.
- a3: the I_X sink at four times the area moves a by -0.06 mV at tt and -0.15 mV at fast_hot, and its share goes from 0.29 to 0.15 mV.
- a4: at 1u the node sink copies NB with a different V_T from the 0.5u unit, so the replica's node current rises and a falls 3.9 to 4.4 mV. The replica bleeds copy NB in the same way and were left as they are.

Final design (a3): the other corners' a moved by at most 0.09 mV (slow_cold 175.04 to 175.05 mV, slow_hot 148.04 to 147.95 mV, fast_cold 176.38 to 176.37 mV), and the loop margin rose at all five (tt 73.7 to 88.7 deg, slow_hot 72.5 to 85.1 deg, fast_cold 76.3 to 93.7 deg).

## Levers outside the kept changes

Measured on copies and not committed.

| run | change | a tt, fast_hot | pm_deg fast_hot, slow_cold | settle_ns slow_cold | idd_ma tt | share of sigma(a) |
|---|---|---|---|---|---|---|
| x1_diode_eight | a3, and eight X generator diodes at the same density: xm8 two units, the SREF feed xm33 one unit | 158.92, 150.43 mV | 79.6, 107.1 | 1078 | 3.3498 | diodes 1.14 to 0.81 mV (+0.116 mV per mV each) |
| x2_replica_full | a3, and the replica half at full scale (one quad node) | 157.63, 149.71 mV | 78.6, 107.4 | 1159 | 3.806 | followers 1.07 to about 0.75 mV by area (not measured) |

- x1 is in the X generator section, which another designer owns. V_S and the output level fell 11 mV with V_SREF, so xr9 would need to be set again. It would take sigma(a) from 2.11 to 1.96 mV.
- x2 costs 0.43 mA, far over the 0.05 mA allowed for this work.

## Before and after

Sum of the sensitivity table, with the changed devices measured again on the final design (amplifier mirror 0.26 and 0.29 mV, pair 0.19 mV each, I_X sink 0.10 mV each): sigma(a) from 2.18 to 2.11 mV, our sections from 1.41 to 1.30 mV.

Ten samples at tt (`signoff sim signoff/celtam.toml replica --corner tt --samples 10`):

| figure | committed | final |
|---|---|---|
| sigma of x_v - source_v | 1.43 mV | 1.77 mV |
| sigma of a_v | 2.43 mV | 2.67 mV |
| sigma of replica_error_mv (loop amplifier offset) | 0.59 mV | 0.36 mV |
| sigma of u_v | 0.66 mV | 0.66 mV |

Ten samples can not show a change of 0.07 mV in 2.1 mV: at 95 % the true sigma lies between 0.69 and 1.83 times a ten-sample figure. The samples are also not paired for the mirror. Its ng went from 1 to 2, which takes the other branch of the kit's mismatch subcircuit, and its two devices drew new numbers, while the pair, the followers, the I_X sink and the diodes kept theirs, scaled by their area. a_v also carries the probe copy of M1, which draws its own V_T (2.47 mV sigma).

## Where it stands

The loop amplifier and the I_X sink are no longer among the largest shares. What is left in our sections is mostly the replica followers (1.07 mV), which only more current at the same density can shrink. The X generator diodes (1.14 mV), the core followers (0.75 mV) and the reference (about 0.9 mV) lie outside them. Range sigma toward 2.5 mV needs those too, and the part of the range sigma that a does not carry.

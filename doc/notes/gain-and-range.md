# Gain and linear range against each other

The first cut, with 0.05 mA a quad device as the corrected plan had it, missed both rows that the plan named as its main risk. Gain was 11.57 and 11.63 dBV^-1 at fast_hot and slow_hot, and the linear range was 139 mV at tt (sim and linear benches, schematic). The signed curve compresses from the start, -5 % at 100 mV at tt, and never expands.

## Cause

- The follower transfer at 3.9 GHz is 0.68 to 0.70, not the 0.85 of the plan. At DC the follower's gm of 7.0 mS against the quad device's 1.37 mS gave about 0.84 in the first cut (isolated wells, tt). In the landed first cut the follower has 6.9 mS of gm and 0.6 mS of gmb against 1.32 mS, about 0.78. The bleed sink (53 fF) and, in the first cut, the isolbox junction (59 fF) take the rest at 4 GHz.
- The range ends where the device at X - x leaves the linear region, near x = a - u - T Ay, about 95 mV at tt by hand, and the kit's model bends smoothly past it. For a fixed gain T/a the range grows only with T, so the low transfer limits both rows at once.

## Attempts

1. Node sinks halved to 0.05 mA a node nominal (46 uA at tt), which halves u (0.032 V to 0.016 V at tt) and the sinks' conductance. Gain rose by 0.25 to 0.54 dB at every corner and the range by about 5 mV (144 mV at tt). Kept.
2. Bleed sinks at 36u/0.25u in place of 72u/0.5u, to halve their drain capacitance. On the same NB the short device carried much less current, Y fell by 40 mV and the transfer fell to 0.62, and gain fell by 1.2 dB at tt. Reverted.
3. Followers on the substrate in place of isolboxes (`follower-wells.md`). Gain rose by up to 0.25 dB and the range by up to 1.6 mV. Kept.
4. The design change of the overdrive reference, in four steps below: a smaller u, the losses between the quad and the pins, the drawn core, and a target a(T). Kept. Both range rows are met with it.

## Attempt 4, step by step

### Smaller u

The node sink at A and at B is one sink unit (about 23 uA at tt), half of attempt 1, and the replica is at half scale of one node with half a unit as its node sink. u went from 0.012, 0.016 and 0.020 V (slow_cold, tt, fast_hot) to 0.0042, 0.0063 and 0.0085 V (replica bench, final design).

### Losses between the quad and the pins

Measured at fast_hot on the block benches (schematic):

| block | before | after | recovered |
|---|---|---|---|
| buffer followers, 280u/0.15u to 420u/0.2u | gain 0.945 at 100 MHz | 0.958 | 0.12 dB |
| y input network, coupling caps 4.06 to 8.2 pF | loss 0.257 dB at 4.25 GHz | 0.128 dB | 0.13 dB |
| node sinks, two units to one | sink share 3.28 % | 1.66 % | about 0.14 dB |

At 0.25u the buffer gained another 0.03 dB, but its -3 dB point fell to 0.96 GHz at slow_hot, under the 1 GHz budget, so we kept 0.2u.

### Where the rest of the hot loss lies

At a fixed a the first cut lost 1.5 to 1.8 dB of gain from -40 to 85 C. We read the quad device M1 at its operating point (a copy of the replica deck that prints gm, gds and gmb of M1 and the follower, at slow_cold and fast_hot) and took the overdrive that the triode channel itself sees, gds / beta + u with beta = gm / u:

| corner | a from the model's V_T | gds / beta + u | ratio |
|---|---|---|---|
| slow_cold | 0.1539 V | 0.1214 V | 0.79 |
| fast_hot | 0.1426 V | 0.1353 V | 0.95 |

The gain goes as 1 over that effective overdrive, so at the same a the hot corner loses 20 log(0.95 / 0.79), about 1.6 dB. That is the whole loss. The follower transfer (0.672 at slow_cold, 0.675 at fast_hot, transfer bench) and the node sinks (0.49 % and 1.66 % of the node conductance, node bench) move by under 0.2 dB. The loss therefore lies in the quad devices, whose triode conduction does not follow the model's V_T over temperature, and a that falls with temperature is the remedy.

### Drawn core

Magic finds 25 to 28 fF on each quad drain against the 6 fF estimate (`core-wiring-capacitance.md`). The extracted core gives 0.16 to 0.20 dB less gain than the schematic with its estimates, about the same at every corner.

### Target a(T)

With the extracted core we ran sim and linear at the five corners (run v1 below), took the slope of gain and range against a from a pair of runs 20 mV of a apart on a schematic copy (0.046 to 0.056 dB and 1.1 to 1.3 mV of range for each mV of a), and moved R_1 and R_A so that both rows keep the same margin at each temperature. At 85 C the window is set by the spread of a between ss and ff: a at fast_hot lies 2.5 mV above slow_hot, so the best split leaves about 1.5 % on both rows there. The cold corners keep far more, and tt is held high for the mismatch row.

| target a(T) | -40 C | 27 C | 85 C |
|---|---|---|---|
| a | 0.1757 V | 0.1585 V | 0.1493 V |

The replica bench prints a against this target as `a_error_pct` (stretch row budget_overdrive, within 2 %).

## Results

Sim, linear and replica benches, `signoff sim` at each corner, extracted core. v1 is before the R_1 and R_A change, v2 the final design.

| corner | a (v1) | gain (v1) | range (v1) | a (v2) | u (v2) | gain (v2) | range (v2) | product over the 0.597 needed (v2) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1587 V | 12.64 dBV^-1 | 161.5 mV | 0.1585 V | 0.0063 V | 12.64 dBV^-1 | 161.4 mV | +15.9 % |
| slow_cold | 0.1724 | 12.69 | 175.3 | 0.1750 | 0.0042 | 12.55 | 178.9 | +27.0 % |
| slow_hot | 0.1504 | 12.43 | 154.7 | 0.1480 | 0.0083 | 12.54 | 152.3 | +8.1 % |
| fast_cold | 0.1738 | 12.46 | 179.9 | 0.1764 | 0.0047 | 12.32 | 183.8 | +27.1 % |
| fast_hot | 0.1532 | 12.02 | 159.4 | 0.1506 | 0.0085 | 12.14 | 156.6 | +6.1 % |

The first cut had +9.2, +17.9, +4.7, +15.2 and +0.9 % of product at these corners (schematic with its estimates).

### Ten mismatch samples at tt

The range is the linear bench's ten samples in the v1 run (a at tt 0.15865 V against 0.15853 V in v2). X - V_S and u are the replica bench's ten samples of v2, with the same sample seeds. X - V_S is given in place of a because the bench reads V_T from a probe copy of M1, which draws its own mismatch. The quad's own V_T moves the range little (-0.21 mV for each mV in the sensitivity table of "Celtam architecture", section Gain and linear range, measured on the first cut).

| sample | X - V_S | u | range |
|---|---|---|---|
| 1 | 526.8 mV | 5.7 mV | 163.8 mV |
| 2 | 517.2 | 7.4 | 154.7 |
| 3 | 525.2 | 6.5 | 163.4 |
| 4 | 526.9 | 4.6 | 163.5 |
| 5 | 524.0 | 5.4 | 162.5 |
| 6 | 521.7 | 6.0 | 155.7 |
| 7 | 522.7 | 6.7 | 159.7 |
| 8 | 526.7 | 5.4 | 165.1 |
| 9 | 524.2 | 5.5 | 161.1 |
| 10 | 521.6 | 6.0 | 160.2 |

The range sigma is 3.48 mV (6.4 mV in the first cut), the lowest sample 154.7 mV, and the nominal run gives X - V_S = 524.6 mV. On the final design `make test` gave 154.65 to 164.83 mV over the same ten samples. The offsets of the two amplifiers were measured on copies with one device's V_T moved (`overdrive-reference.md`): 0.37 mV sigma for the reference's amplifier and 0.60 mV for the loop amplifier, against 1 mV and 0.7 mV.

## Where the first signed design stood

Both range rows were met, and gain was met at every corner, on the extracted core. The hot corners held the least: 1.6 % of gain at fast_hot and 1.5 % of range at slow_hot. The spread of a between ss and ff at 85 C (2.5 mV) cost about 2 % there.

## Margin levers

The margin rows ask for 12.3 dBV^-1 over the five centres, 155 mV of range at every corner and 153 mV in ten samples. We tried the plan's levers one at a time, each on a copy, one bench at one corner with `signoff sim`, and priced each as gain and range at 85 and -40 C. Gains are the sim bench's, ranges the linear bench's.

| lever | run | gain | range | other figures | kept |
|---|---|---|---|---|---|
| 1. node sinks cross-driven from the opposite output | schematic copy of 207cf80 | fast_hot 12.39 to 13.00, slow_cold 12.77 to 13.29 | slow_hot 153.92 to 152.72 mV | | yes |
| | extracted core | fast_hot 12.14 to 12.73, slow_cold 12.55 to 13.02 | slow_hot 152.3 to 151.2 mV, fast_hot 156.6 to 155.5 mV | cross share 5.6 % (fast_hot, slow_cold); loop 70.6 deg at fast_hot; noise 94.4 uVrms at slow_hot; start-up 1167 ns at slow_cold | |
| 2. bleed sinks at half size on a master of their own | schematic copy, fast_hot and slow_cold | fast_hot 12.39 to 12.30, slow_cold 12.77 to 12.89 | | bleed current at fast_hot 0.434 to 0.408 mA, V_DS less V_DSS -0.037 to -0.079 V | no |
| | the same with half the degeneration | fast_hot 12.41 | | 0.412 mA, -0.067 V | no |
| 3. a made to follow the process (threshold current in the reference) | replica bench at the corners and skews | | | worst a error over corners, skews and crossings 3.06 to 1.78 %; HBT skew 2.2 to 2.0 % at 85 C; reference loop at least 70.0 deg | yes |
| 4. follower current +33 % | schematic copy, fast_hot | 12.39 to 12.49 | | supply 4.05 mA at tt (limit 4.2) | no |

- Lever 1 gives each node sink's gate a share of the opposite output through a 26 um cap_cmim, with rppd w=0.5u l=96u to NB for its bias (spice/load.spice). The sink then draws less current when its own node rises, a negative conductance of about 6 % of the node's at 100 MHz (budget_cross_drive, at most 15 %, gating). It costs no current. The product at 85 C rose by about 6 %, at -40 C the gain by 0.47 dB. The node bench's cross share (also in ten samples), the loop, start-up, noise and offset rows were run at every corner in the sign-off run (section Sign-off run after the levers), and the cross share, loop and start-up at the crossings and skews.
- Lever 2 lost gain at 85 C, where the margin is short. The smaller bleed sink carries less current on the same gate drive and sits further inside its linear region. The full-size sink itself works 38 mV below V_DSS at fast_hot (V_DS 0.159 V, V_DSS 0.197 V, gm / gds 5.8 a finger; probe copy of the replica deck on the final design). The drains' capacitance lies mostly inside the followers' and bleed sinks' own fingers (core-wiring-capacitance.md), so without lever 2 the layout gives little more.
- Lever 3 is doc/notes/reference-hbt-skew.md. Its aim was the skews' rows, not the corners' product.
- Lever 4 gave 0.10 dB for 0.6 mA and would leave 3.6 % of the supply row.
- Besides the levers, the loop amplifier's first stage and the I_X sink were enlarged for less mismatch of a (doc/notes/replica-mismatch.md).

### Target a(T) after the levers

With lever 1 the hot corners had gain to spare (fast_hot 12.73) and the range at slow_hot fell under 155 mV, so we moved gain into range by raising a. R_A went from 28.65u to 29.08u, which raised a by 2.9 mV at every corner. Raising a at 27 C also raises the tt range that the mismatch row rests on (finding 26), so the 27 C change costs that row nothing.

| target a(T) | -40 C | 27 C | 85 C |
|---|---|---|---|
| before | 0.1757 V | 0.1585 V | 0.1493 V |
| now | 0.1787 V | 0.1615 V | 0.1523 V |

Replica bench after the change (`signoff sim`, extracted blocks): a = 0.16137 V at tt, 0.17969 V at slow_cold, 0.15293 V at slow_hot, 0.17716 V at fast_cold and 0.1517 V at fast_hot, within 0.9 % of the target.

### Target a(T) tilted for the range under mismatch

Parts spread at slow_hot too, and there the range has the least margin (doc/notes/replica-mismatch.md). After the mismatch levers we tilted a(T) about 27 C, as far as the gain band at fast_hot allows: R_1 39.0u to 35.1u raises the PTAT share, and R_A 29.16u to 27.84u brings 27 C back. At -40 C a falls, where the range has 30 mV to spare.

| target a(T) | -40 C | 27 C | 85 C |
|---|---|---|---|
| before | 0.1787 V | 0.1615 V | 0.1523 V |
| now | 0.1767 V | 0.1615 V | 0.1541 V |

Replica bench after the change (`signoff sim signoff/celtam.toml replica --samples 0`, run build/rep_tilt): a = 0.16149 V at tt, 0.17779 V at slow_cold, 0.15442 V at slow_hot, 0.1755 V at fast_cold and 0.15366 V at fast_hot, within 0.7 % of the target. At fast_hot the gain fell from 12.648 to 12.544 dBV^-1 and the lowest over the centres from 12.507 to 12.404 (margin_gain_band, 12.3); at slow_hot the range rose from 156.14 to 157.75 mV (runs build/check_fast_hot and build/check_linear_hot, short benches).

## Sign-off run after the levers

The clean-clone CI run of the design as it stands (`signoff run signoff/celtam.toml`, the three drawn blocks extracted). a and u (the quad device's drain less its source) are the replica bench's.

| corner | a | u | gain | range | lowest gain over the centres | cross share | product over the 0.597 needed | first signed design |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1614 V | 0.0062 V | 13.03 dBV^-1 | 164.3 mV | 12.91 dBV^-1 | 5.96 % | +23.3 % | +15.9 % |
| slow_cold | 0.1797 | 0.0041 | 12.75 | 186.2 | 12.64 | 5.42 | +35.2 | +27.0 |
| slow_hot | 0.1529 | 0.0080 | 12.88 | 156.2 | 12.74 | 6.19 | +15.3 | +8.1 |
| fast_cold | 0.1772 | 0.0046 | 12.77 | 185.4 | 12.67 | 5.67 | +35.1 | +27.1 |
| fast_hot | 0.1517 | 0.0084 | 12.65 | 156.7 | 12.51 | 5.60 | +12.6 | +6.1 |

- The three margin rows are met: 12.51 dBV^-1 over the centres at fast_hot (12.3), 156.2 mV at slow_hot (155) and 157.75 mV as the lowest of ten samples (153).
- The binding rows keep 4.1 % of range at slow_hot and 0.65 dB of gain at fast_hot.
- The ten samples at tt give 157.75 to 175.03 mV, mean 163.8 mV and sigma 5.7 mV. The samples draw differently from the first signed design's, since devices were added, so the two sigmas are not a like-for-like comparison. The 100-sample record (`make sweeps-mismatch`) was not run on this design, at tt or at slow_hot.
- The loop keeps at least 78.4 deg (fast_hot), the reference loop 70.6 deg (slow_cold); start-up takes at most 1157 ns (slow_cold); noise is at most 93.3 uVrms at 85 C; the offset is 3.71 mV (3 sigma); the supply draws 3.38 mA at tt.

## Skews and the gain band

`make crossings` (doc/crossings.md) runs sim and linear at the four MOS against HBT skews, with the three drawn blocks extracted. `make sweeps-gain` (doc/sweeps/gain.csv) gives the gain at the five centres.

| skew | a | a error | gain | range |
|---|---|---|---|---|
| ss_hbt_bcs_cold | 0.1777 V | -0.54 % | 12.86 dBV^-1 | 183.2 mV |
| ss_hbt_bcs_hot | 0.1499 | -1.58 | 13.03 | 153.0 |
| ff_hbt_wcs_cold | 0.1791 | +0.24 | 12.66 | 188.4 |
| ff_hbt_wcs_hot | 0.1547 | +1.57 | 12.50 | 159.9 |

The gain and range rows hold at every skew. ss_hbt_bcs_hot keeps 3.0 mV over the range row, under the 155 mV that margin_range asks of the corners; the HBT share of a (2.0 % at 85 C) is what is left of finding 28.

| corner | lowest gain over the five centres (4.25 GHz) | first signed design |
|---|---|---|
| tt | 12.91 dBV^-1 | 12.52 dBV^-1 |
| slow_cold | 12.64 | 12.43 |
| slow_hot | 12.74 | 12.40 |
| fast_cold | 12.67 | 12.22 |
| fast_hot | 12.51 | 12.00 |

margin_gain_band (12.3 dBV^-1) is met at every corner, by 0.21 dB at fast_hot.

# Gain and linear range against each other

The first cut, with 0.05 mA a quad device as the corrected plan has it, missed both rows that the plan names as its main risk. Gain was 11.57 and 11.63 dBV^-1 at fast_hot and slow_hot, and the linear range was 139 mV at tt (sim and linear benches, schematic). The signed curve compresses from the start, -5 % at 100 mV at tt, and never expands.

## Cause

- The follower transfer at 3.9 GHz is 0.68 to 0.70, not the 0.85 of the plan. At DC the follower's gm of 7.0 mS against the quad device's 1.37 mS gave about 0.84 in the first cut (isolated wells, tt). In the final cut the follower has 6.9 mS of gm and 0.6 mS of gmb against 1.32 mS, about 0.78. The bleed sink (53 fF) and, in the first cut, the isolbox junction (59 fF) take the rest at 4 GHz.
- The range ends where the device at X - x leaves the linear region, near x = a - u - T Ay, about 95 mV at tt by hand, and the kit's model bends smoothly past it. For a fixed gain T/a the range grows only with T, so the low transfer limits both rows at once.

## Attempts

1. Node sinks halved to 0.05 mA a node nominal (46 uA at tt), which halves u (0.032 V to 0.016 V at tt) and the sinks' conductance. Gain rose by 0.25 to 0.54 dB at every corner and the range by about 5 mV (144 mV at tt). Kept.
2. Bleed sinks at 36u/0.25u in place of 72u/0.5u, to halve their drain capacitance. On the same NB the short device carried much less current, Y fell by 40 mV and the transfer fell to 0.62, and gain fell by 1.2 dB at tt. Reverted.
3. Followers on the substrate in place of isolboxes (`follower-wells.md`). Gain rose by up to 0.25 dB and the range by up to 1.6 mV. Kept.

## Where it stands

Gain is met at every corner (12.25 dBV^-1 at slow_hot is the lowest). The linear range is 140.6 mV at fast_cold, 144.3 mV at tt and 135.2 mV in the worst of ten mismatch samples, so both range rows stay pending. A larger a does not close it. By the estimate above (a hand calculation, not a run) the range moves about 1.5 times as fast as a, so the 6.7 % missing at fast_cold costs about 0.4 dB of gain, and slow_hot has 0.25 dB. The next lever is the follower transfer itself (bleed capacitance, quad width against sink current), within the 1.16 mA left under the supply limit.

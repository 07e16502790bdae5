# Wake-up slowed by the drawn kick net

With the reference drawn and extracted, the wake-up took 1917 ns at slow_cold against the 2000 ns limit. It had taken 1425 ns with the reference as a schematic. The mode changes took 1950 ns there.

## Cause

After PD falls, the start-up's weak pull-up xm17 (then 0.15u/40u) charges kick, the injector's gate, from 0 V. The injector starts the core only once kick is near 1 V. In the first drawing, kick carried 35.7 fF of wiring, summed over every coupling capacitor in Magic's netlist. The largest were 10.1 fF to amplifier_mirror, 9.1 fF to startup_mirror, 3.8 fF to VSS, 3.2 fF to ratio_emitter, 3.0 fF to DOWN and 2.5 fF to VDD.

The inner nodes of the wake record at slow_cold, 50 ns and 200 ns after PD fell (bare ngspice on the signoff run's deck, one run with the reference extracted and one with its schematic swapped in):

| | kick at 50 ns | kick at 200 ns | node 1 at 400 ns |
|---|---|---|---|
| schematic | 0.322 V | 0.942 V | 0.400 V |
| extracted | -0.095 V | 0.300 V | 0.118 V |

The coupling to DOWN pulls kick below VSS as PD falls. Everything after it comes about 500 ns late.

## Fix

- xm17 at 20u long in place of 40u. At slow_cold, with the reference extracted, the wake-up takes 1407 ns and the mode changes 1474 ns. The started state's a and u are the same to five digits at the five corners (replica bench), and its I_X is unchanged (start-up bench, 25.32 uA at slow_cold). The pull-up works against the start-up pair's 3 uA tail, so the pair still holds kick low when started.
- The startup_pullup_phase fault is still caught with the 20u pull-up: 2500 ns at tt, slow_cold, slow_hot and fast_cold, and 1422 ns at fast_hot (limit 2000).

Runs: `signoff sim signoff/celtam.toml wake modes replica --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0`, with every leaf block drawn and extracted, once with the 40u pull-up and once on a copy with the 20u one; the fault on a patched copy with `wake` alone.

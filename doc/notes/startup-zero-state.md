# Start-up ramp did not start from the zero state

The startup bench's supply ramp is meant to start from the zero state, with every node at 0 V. It did not: the ramp ran as a uic transient, and ngspice took every .nodeset of the deck and of spice/reference.spice as that node's initial value. At fast_hot, 1 ps into the ramp, node 1 sat at 0.133 V, the R_1 node at 0.146 V, the junction node below R_1 at 0.349 V, the injector's gate at 0.309 V and X at -0.12 V. That partly charged the reference before the supply rose, so loop_startup and reference_startup read short. We found it while building the power-down benches, whose wake-up starts from a real power-down state.

The note "Start-up fault read as an error" zeroed Y's guess before the ramp for the same reason. It did not see that the other guesses were taken as initial values too.

## Cause

- A uic transient skips the operating point and starts from the initial conditions. ngspice fills these from the nodesets where no .ic is given.
- The deck's comment said that the ramp "starts from zero (uic) and does not see them". That was not checked against the first rows.

## Fix

- The ramp takes no uic. The supply and IREF sources start at zero, so the transient's own operating point is the zero state. The nodesets only guide the solver there, which has one solution. The alterparam of Y's guess is gone.
- The injector's gate is now guessed at 0.1 V, where the injector is off, and no longer at 0.3 V. With the power-down switches in the reference, the started operating point of the startup_injector_node fault at fast_hot again settled with the core off (20 mV across R_1), and the fault read as an error. With the low guess it reads 3000 ns at all five corners. The wake and modes benches use the same guesses.

## Figures

Runs: `signoff sim signoff/celtam.toml startup --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0`, with the core, input networks and buffer extracted and the bias blocks as schematics. Both runs include the power-down switches.

| corner | loop_startup, uic (ns) | loop_startup, zero state (ns) | reference_startup, uic (ns) | reference_startup, zero state (ns) |
|---|---|---|---|---|
| tt | 811.4 | 953.4 | 804.4 | 1028.4 |
| slow_cold | 962.2 | 1148.3 | 821.2 | 1140.3 |
| slow_hot | 1089.4 | 1302.3 | 1001.4 | 1328.3 |
| fast_cold | 633.2 | 725.6 | 641.2 | 793.6 |
| fast_hot | 780.3 | 830.0 | 773.3 | 939.0 |

The rows still hold the 2000 ns limit, with 34 % left at slow_hot. The started operating points are the same as before to the digit at every corner.

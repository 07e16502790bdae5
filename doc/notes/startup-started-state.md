# Start-up fault read as an error

The clean-clone CI run of 69d3902 failed in its faults: startup_injector_node (the injector on the R_1 side of the core) was not caught, since at fast_hot the startup bench's post stopped with "the started operating point has 20.0 mV across R_1, so it has not started". An error is no miss, so the row did not go from pass to fail. The other four corners read 3000 ns against the 2000 ns limit, as they should.

## Cause

- The bench finds its started operating point by .op from guesses on the reference's nodes. With 32 against 256 junctions and the injector moved, the operating point at fast_hot settled with Y at 1.234 V and 20 mV across R_1: the loop amplifier at its rail and the core part-way on. In the started state the injector is off, so the started state exists in the faulted circuit too; the solver did not reach it.
- A guess on Y (0.65 V) takes the solver there at every corner, but a uic transient takes a nodeset as its initial value: Y then started the ramp at 0.59 V, and loop_startup read 10 to 65 ns longer.

## Fix

- Y is guessed from a parameter, set to zero with alterparam before the ramp, and the saved vectors are named again after reset, which drops them.
- Unfaulted, the startup bench gives the same figures as the CI run to the digit at the five corners (811.41 / 804.41 ns at tt, 961.19 / 819.19 ns at slow_cold, 1089.4 / 1000.4 ns at slow_hot, 633.23 / 641.23 ns at fast_cold, 780.35 / 772.35 ns at fast_hot), and its first transient row equals the CI run's. With the fault on a copy, all five corners read 3000 ns.

## Later

- The other guesses were taken as initial values as well. The ramp no longer takes uic, and Y's guess is no longer zeroed (note "Start-up ramp did not start from the zero state").

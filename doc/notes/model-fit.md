# Model fit

The model (celtam/model.py, the model bench) failed twice on its first runs. Both were faults of the fit, not of the circuit.

## Flat x path

The first run at tt stopped with "the path's magnitude does not fall like a single pole in the band". The x path from the pins to the quad gates is 0.9913 from 3.5 to 4.5 GHz within 0.01 %, so the fitted slope of 1/|H|^2 against f^2 was noise and came out negative.

- Cause: the quad gates load the 50 ohm termination so little that the x path has no pole within tens of GHz.
- Fix: a path that does not fall but moves by less than 2 % over the band gets an infinite pole and its mean gain. A path that falls is fitted as before, and one that rises by more than 2 % still fails. The phase that the pole leaves at 4.0 GHz is kept as a delay (under 0.05 ps on x, about -5 ps on y).

## Gain error at the corners

The next run at the five corners met both rows, but the model's gain missed the transistors' by 0.32 to 0.41 dB at every corner except tt (0.0015 dB).

| corner | gain_error_db before | after |
|---|---|---|
| tt | 0.0015 | 0.014 |
| slow_cold | 0.325 | 0.002 |
| slow_hot | 0.383 | 0.026 |
| fast_cold | 0.414 | 0.005 |
| fast_hot | 0.377 | 0.027 |

- Cause: the fit took K from the nominal 50 mV y amplitude. The pins' rppd termination moves with the resistor corner, so the pin amplitude is not 50 mV at wcs and bcs, and K carried the ratio. The check run uses its measured pin amplitudes, so the two disagreed by that ratio.
- Fix: each fit run's output is taken per volt of its own measured Ay. The figures after the fix are from the same runs, fitted again, and `make sweeps-model` gave the same on a fresh run (doc/sweeps/model.csv).

## Range edge against the linear bench

dr_db takes the range edge from the model's own curve, a cubic fitted to four x amplitudes (25 to 200 mV). Against the linear bench's figures of the final design (gain and range note, run v2, extracted core):

| corner | linear bench | model's curve |
|---|---|---|
| tt | 161.4 mV | 157.3 mV |
| slow_cold | 178.9 | 170.4 |
| slow_hot | 152.3 | 151.0 |
| fast_cold | 183.8 | 180.4 |
| fast_hot | 156.6 | 155.2 |

The cubic reads the edge 1 to 5 % low, most at slow_cold, where the measured curve bends faster than x^2 past 150 mV. The lower edge gives a lower dr_db, so the model errs on the safe side of the row. The model's figures are from `signoff sim signoff/celtam.toml model` at the five corners.

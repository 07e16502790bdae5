# Model fit

The model (celtam/model.py, the model bench) failed three times. All three were faults of the fit, not of the circuit.

## Flat x path

The first run at tt stopped with "the path's magnitude does not fall like a single pole in the band". The x path from the pins to the quad gates is 0.9913 from 3.5 to 4.5 GHz within 0.01 %, so the fitted slope of 1/|H|^2 against f^2 was noise and came out negative.

- Cause: the quad gates load the 50 ohm termination so little that the x path has no pole within tens of GHz.
- Fix: a path that moves by less than 0.1 % over the band gets an infinite pole and its mean gain (the 2 % of the first fix gave way to the zero below). The phase that the pole leaves at 4.0 GHz is kept as a delay (under 0.05 ps on x, about -5 ps on y).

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

## Rising y path under the planted fault

The first CI run with the fault nb_master_width did not count it as caught. dr_db fell to 28.9 to 30.8 dB at tt, slow_hot and fast_hot, but at slow_cold and fast_cold the bench stopped with "the path's magnitude does not fall like a single pole in the band", and a row with runs that give no value is an error, not a fail.

- Cause: with a tenth of their bleed current the followers' transfer rises through the band (0.241 to 0.250 at slow_cold, with about 8 degrees of lead), which a single pole can not describe, and 2 % of rise was all that the flat-path rule let pass.
- Fix: each input path is a single pole where it falls and a single zero where it rises, each fitted within 1 % of |H|^2 at every point of the band, and a path that neither fits still fails. The healthy design's paths all fall, so its figures did not move (`make sweeps-model` again). On the fault's own runs from that CI, fitted again, dr_db is 29.6, 29.7 and 31.1 dB at tt, slow_cold and fast_cold.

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

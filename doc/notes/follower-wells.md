# Followers in isolated wells against followers on the substrate

The plan put each drain follower in an isolbox with its p-well on its source, to remove the body effect (gmb/gm near 0.15). We compared that with the followers on the substrate, the replica's followers changed alike, in the sim and linear benches at the five corners (schematic, no mismatch samples, with the node sinks at 0.05 mA nominal).

| corner | gain, isolbox | gain, substrate | linear range, isolbox | linear range, substrate |
|---|---|---|---|---|
| tt | 12.99 dBV^-1 | 13.10 dBV^-1 | 143.7 mV | 144.3 mV |
| slow_cold | 13.61 | 13.64 | 144.9 | 146.5 |
| slow_hot | 12.00 | 12.25 | 151.7 | 152.6 |
| fast_cold | 13.83 | 13.79 | 140.0 | 140.6 |
| fast_hot | 12.11 | 12.28 | 146.6 | 146.6 |

The isolbox puts its p-well to deep n-well junction on the drain node. An .ac of the 9u x 12u isolbox alone gave 59 fF at 3.9 GHz, about as much as the bleed sink (53 fF), and that costs at 4 GHz what the body effect costs at DC.

We keep the followers on the substrate. Y rises by 20 to 45 mV from the body effect, which the replica follows, and VDD - Y stays above 0.3 V at every corner. The layout also loses four wells that Magic does not extract.

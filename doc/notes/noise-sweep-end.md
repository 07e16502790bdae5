# Noise sweep stopped short of 250 MHz

The noise deck swept `dec 40 1meg 250meg`. A decade sweep only lands on its grid, so the last point was 237 MHz, and the integration refused the record because it did not reach 250 MHz.

Fix: the sweep runs to 300 MHz and the integration takes 1 to 250 MHz by interpolation of the density.

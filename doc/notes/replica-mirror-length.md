# Reference mirror copied high

The first IREF mirror used 0.5u devices. Its outputs sit about 0.3 V above the diode, and the copies ran up to 10 % high.

Fix: the mirror devices are 2u long, which cut the error to about +4 % at tt. 4u gave no further gain. The remaining copy error still moves a with VDD (0.142 V at 1.32 V against 0.136 V at 1.08 V, ff at 85 C). A cascode, or a master whose Vds matches its outputs, would remove it. That is left for the corner work.

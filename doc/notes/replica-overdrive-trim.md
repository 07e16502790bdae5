# First X generator gave too much overdrive

With the first drop resistor (rppd 1u/20u) the replica held a = X - V_S - V_T at 0.179 V at tt, not 0.145 V. The generator device's own V_GS - V_T (about 0.03 V at half a quad device's current) and the +4 % copy error of the mirror both add to the resistor's drop.

Fix: the drop resistor is 1u/17u, which gives a = 0.146 V at tt (replica bench).

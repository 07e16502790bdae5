# Input termination spoiled by the bottom-plate estimate

The 4.06 pF coupling cap_cmim first carried a bottom-plate estimate of 10 % of its value, 406 fF, on the pin. With the 50 ohm termination that pulled |Z_in| to 39 to 45 ohm at 4.25 GHz and S11 to about -10 dB at every corner.

Cause: the 10 % rule is far above what this plate has. The kit's Magic extraction rules give about 7 aF/um^2 from Metal5 to substrate, so 2700 um^2 of plate comes to about 20 fF, or 30 fF with fringe.

Fix: the estimate is 30 fF. The helper bench with 25 fF gave |Z_in| of 45 to 54 ohm and S11 of -21 to -24 dB; the spread follows the rppd sheet. The drawn layout will replace the estimate with extracted capacitance.

.subckt celtam_buffer A B OUTP OUTN PB ACTIVE VDD VSS
* FOLLOWERS
XMFP VSS A OUTP OUTP sg13_lv_pmos w=420u l=0.2u ng=42 $ near threshold, gm above 5.5 mS at 0.35 mA at every corner
XMFN VSS B OUTN OUTN sg13_lv_pmos w=420u l=0.2u ng=42 $ near threshold, gm above 5.5 mS at 0.35 mA at every corner
* The followers use l=0.2u because their gds, 4 % of gm at 0.15u, held the gain at 0.945 at fast_hot (0.958 at 0.2u).
* At 0.25u the gate capacitance on A and B took the -3 dB point below 1 GHz at slow_hot.
* CURRENT SOURCES
XMSP OUTP PB VDD VDD sg13_lv_pmos w=210u l=0.75u ng=28 $ 7 x the w=30u l=0.75u ng=4 master, 0.35 mA, vdsat 0.21 V
XMSN OUTN PB VDD VDD sg13_lv_pmos w=210u l=0.75u ng=28 $ 7 x the w=30u l=0.75u ng=4 master, 0.35 mA, vdsat 0.21 V
* Magic extracts no n-well to substrate junction, so the followers' wells (about 53 fF on each output at 0.6 V)
* are carried as an estimate in spice/celtam.spice, outside the drawn cell, where LVS does not see it.
* PULL-UPS
XMPA A ACTIVE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ kit minimum, off while ACTIVE is high
XMPB B ACTIVE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ kit minimum, off while ACTIVE is high
* In power-down the quad and sinks are off and A and B would float near VSS, so the followers would pull OUTP and
* OUTN down. ACTIVE is low there, and the pull-ups take A and B to VDD so that the outputs rest at the loads' 0.6 V.
* The PCell widens the 0.15 um finger to 0.3 um contact pads, so the junctions are given as drawn.
.ends celtam_buffer

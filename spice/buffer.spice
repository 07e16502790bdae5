.subckt celtam_buffer A B OUTP OUTN PB VDD VSS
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
.ends celtam_buffer

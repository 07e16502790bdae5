.subckt celtam_buffer A B OUTP OUTN PB VDD VSS
* FOLLOWERS
XMFP VSS A OUTP OUTP sg13_lv_pmos w=280u l=0.15u ng=28 $ 280u near threshold, gm above 5.5 mS at 0.35 mA at every corner
XMFN VSS B OUTN OUTN sg13_lv_pmos w=280u l=0.15u ng=28 $ 280u near threshold, gm above 5.5 mS at 0.35 mA at every corner
* The followers use l=0.15u, not the minimum, because at 0.13u their gds holds the gain at 0.935.
* CURRENT SOURCES
XMSP OUTP PB VDD VDD sg13_lv_pmos w=210u l=0.75u ng=28 $ 7 x the w=30u l=0.75u ng=4 master, 0.35 mA, vdsat 0.21 V
XMSN OUTN PB VDD VDD sg13_lv_pmos w=210u l=0.75u ng=28 $ 7 x the w=30u l=0.75u ng=4 master, 0.35 mA, vdsat 0.21 V
* n-well to substrate estimate
CWELLP OUTP VSS 50f
CWELLN OUTN VSS 50f
.ends celtam_buffer

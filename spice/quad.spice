.subckt celtam_quad GXP GXN GYP GYN A B NB VDD VSS

* TRIODE QUAD
* 10u/0.25u gives beta near 12 mA/V^2 at a = 0.161 V, so the 11.5 uA a device that a node sink allows sets u near
* 0.0063 V at tt
* L of 0.25u keeps V_T near 0.37 V at V_S = 0.18 V, which leaves X 0.26 V below VDD at slow_cold
xm1 drain1 GXP A VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm2 drain2 GXN B VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm3 drain3 GXN A VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm4 drain4 GXP B VSS sg13_lv_nmos w=10u l=0.25u ng=4

* DRAIN FOLLOWERS
* 80u/0.13u at 0.44 mA for gm of 6.9 mS at tt, about 0.58 V times beta of the quad device
* The followers sit on the substrate. Isolated wells removed the body effect but put 59 fF of well junction on each drain,
* which cost up to 0.25 dB of gain (slow_hot) and up to 1.6 mV of linear range over the five corners.
xm5 VDD GYP drain1 VSS sg13_lv_nmos w=80u l=0.13u ng=16
xm6 VDD GYP drain2 VSS sg13_lv_nmos w=80u l=0.13u ng=16
xm7 VDD GYN drain3 VSS sg13_lv_nmos w=80u l=0.13u ng=16
xm8 VDD GYN drain4 VSS sg13_lv_nmos w=80u l=0.13u ng=16

* BLEED SINKS
* 18 sink units of 4u/0.5u with 1 kohm each, 0.42 mA at tt against the 25 uA master on NB
* Each unit carries about 23 uA here because its drain sits near 0.2 V and the master's at 0.44 V; the replica copies the same error.
xm9 drain1 NB bleed1 VSS sg13_lv_nmos w=72u l=0.5u ng=18
xm10 drain2 NB bleed2 VSS sg13_lv_nmos w=72u l=0.5u ng=18
xm11 drain3 NB bleed3 VSS sg13_lv_nmos w=72u l=0.5u ng=18
xm12 drain4 NB bleed4 VSS sg13_lv_nmos w=72u l=0.5u ng=18
xr9 bleed1 VSS VSS rppd w=18u l=3.5u
xr10 bleed2 VSS VSS rppd w=18u l=3.5u
xr11 bleed3 VSS VSS rppd w=18u l=3.5u
xr12 bleed4 VSS VSS rppd w=18u l=3.5u

.ends celtam_quad

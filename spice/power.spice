.subckt celtam_power PD DOWN ACTIVE VDD VSS

* INPUT INVERTER
* ACTIVE drives the PMOS switches: the two pull-ups in the buffer and four in the bias blocks.
xm1 ACTIVE PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ ACTIVE rises 33 ps after PD falls, in 50 ps, at slow_cold
xm2 ACTIVE PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS, for a threshold near mid-supply

* OUTPUT INVERTER
* DOWN drives the NMOS switches and the start-up's weak pull-up.
xm3 DOWN ACTIVE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ DOWN falls 145 ps after PD, in 216 ps, at slow_cold
xm4 DOWN ACTIVE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as xm2

.ends celtam_power

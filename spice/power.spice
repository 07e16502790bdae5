.subckt celtam_power PD DOWN ACTIVE VDD VSS

* INPUT INVERTER
* ACTIVE drives the PMOS switches: the gates of two minimum pull-ups and three small bias pull-ups, about 10 fF.
xm1 ACTIVE PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ sub-ns edge into 10 fF at slow_cold
xm2 ACTIVE PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for a balanced threshold

* OUTPUT INVERTER
* DOWN drives the NMOS switches and the start-up's weak pull-up, about 10 fF.
xm3 DOWN ACTIVE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as xm1
xm4 DOWN ACTIVE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as xm2

.ends celtam_power

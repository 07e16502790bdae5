.subckt celtam_replica IREF X Y YREPLICA NB PB VDD VSS

* REFERENCE MIRROR
* The outputs sit about 0.3 V above the diode, so the devices are long to keep the copies within 4 % at typical.
xm1 reference_gate reference_gate reference_source VSS sg13_lv_nmos w=16u l=2u ng=4 $ four 25 uA units
xr1 reference_source VSS VSS rppd w=4u l=3.5u
xm2 PB reference_gate pb_sink VSS sg13_lv_nmos w=8u l=2u ng=2 $ two units, 50 uA for the PB master
xr2 pb_sink VSS VSS rppd w=2u l=3.5u
xm3 pmos_gate reference_gate pmos_sink VSS sg13_lv_nmos w=4u l=2u ng=1 $ one unit, 25 uA for the PMOS master
xr3 pmos_sink VSS VSS rppd w=1u l=3.5u
xr4 IREF reference_gate VSS rppd w=2u l=6u $ series drop to bring the pin near 0.6 V

* PMOS MASTERS
xm4 PB PB VDD VDD sg13_lv_pmos w=30u l=0.75u ng=4 $ the buffer's current source scaled to 50 uA
* wide and long for Vdsat near 0.1 V and low output conductance, 25 uA a unit
xm5 pmos_gate pmos_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8

* NB MASTER
xm6 NB pmos_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8 $ one PMOS unit, 25 uA
xm7 NB NB nb_source VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ the sink unit that every sink on NB copies
xr7 nb_source VSS VSS rppd w=1u l=3.5u

* X GENERATOR
* One 25 uA branch sets both V_SREF and X, so X - V_SREF does not depend on a second mirror.
xm8 X pmos_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8 $ one PMOS unit, Vdsat 0.13 V under 0.29 V of headroom at slow_cold
xr8 X generator_gate VSS rppd w=1u l=17u $ about 4.5 kohm, the overdrive drop less the V_GS - V_T of xm9
xm9 generator_gate generator_gate SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4 $ quad device at half its current, V_GS 0.03 V above V_T
xr9 SREF VSS VSS rppd w=1u l=27u $ about 7.1 kohm, V_SREF near 0.18 V

* REPLICA HALF
* quarter of one quad node
xm10 replica_drain1 X replica_node VSS sg13_lv_nmos w=2.5u l=0.25u ng=1
xm11 replica_drain2 X replica_node VSS sg13_lv_nmos w=2.5u l=0.25u ng=1
xm12 VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ quarter follower
xm13 VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ quarter follower
xm14 replica_drain1 NB replica_bleed1 VSS sg13_lv_nmos w=18u l=0.5u ng=4 $ 4.5 sink units, quarter bleed
xm15 replica_drain2 NB replica_bleed2 VSS sg13_lv_nmos w=18u l=0.5u ng=4 $ 4.5 sink units, quarter bleed
xr14 replica_bleed1 VSS VSS rppd w=4.5u l=3.5u
xr15 replica_bleed2 VSS VSS rppd w=4.5u l=3.5u
xm16 replica_node NB replica_sink VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ half a sink unit, quarter of a node sink
xr16 replica_sink VSS VSS rppd w=0.5u l=3.5u

* LOOP AMPLIFIER
xm17 tail pmos_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8 $ one PMOS unit, 25 uA tail
* PMOS pair in its own well, because both inputs sit near 0.18 V
xm18 first_diode replica_node tail tail sg13_lv_pmos w=20u l=1u ng=4
xm19 first_output SREF tail tail sg13_lv_pmos w=20u l=1u ng=4
xm20 first_diode first_diode VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xm21 first_output first_diode VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xm22 Y first_output VSS VSS sg13_lv_nmos w=24u l=1u ng=6 $ six load devices, 75 uA at the load's density
xm23 Y pmos_gate VDD VDD sg13_lv_pmos w=240u l=2u ng=24 $ three PMOS units, 75 uA
* Miller compensation
* The bottom plate goes on Y, where the second stage swamps its substrate capacitance.
xc24 compensation Y cap_cmim w=30u l=30u $ 1.35 pF, phase margin above 70 deg at every corner
xr24 first_output compensation VSS rppd w=1u l=3u $ about 0.85 kohm, near 1/gm of xm22 to cancel the right-half-plane zero

* WIRE ESTIMATES
cw1 X VSS 10f
cw2 SREF VSS 5f
cw3 replica_node VSS 5f
cw4 Y VSS 10f
cw5 YREPLICA VSS 5f
cw6 NB VSS 10f

.ends celtam_replica

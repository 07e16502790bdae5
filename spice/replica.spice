.subckt celtam_replica IREF X GENERATOR Y YREPLICA MIRROR BIAS NB PB DOWN ACTIVE VDD VSS

* REFERENCE MIRROR
* Its gate leaves the block as BIAS, for the reference's amplifier and start-up tails.
* The outputs sit about 0.3 V above the diode, so the devices are long to keep the copies within 4 % at typical.
xm1 BIAS BIAS reference_source VSS sg13_lv_nmos w=16u l=2u ng=4 $ four 25 uA units
xr1 reference_source VSS VSS rppd w=4u l=3.5u
xm2 PB BIAS pb_sink VSS sg13_lv_nmos w=8u l=2u ng=2 $ two units, 50 uA for the PB master
xr2 pb_sink VSS VSS rppd w=2u l=3.5u
xm3 pmos_gate BIAS pmos_sink VSS sg13_lv_nmos w=4u l=2u ng=1 $ one unit, 25 uA for the PMOS master
xr3 pmos_sink VSS VSS rppd w=1u l=3.5u
xr4 IREF BIAS VSS rppd w=2u l=6u $ series drop to bring the pin near 0.6 V

* PMOS MASTERS
xm4 PB PB VDD VDD sg13_lv_pmos w=30u l=0.75u ng=4 $ the buffer's current source scaled to 50 uA
* wide and long for Vdsat near 0.1 V and low output conductance, 25 uA a unit
xm5 pmos_gate pmos_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8

* NB MASTER
xm6 NB pmos_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8 $ one PMOS unit, 25 uA
xm7 NB NB nb_source VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ the sink unit that every sink on NB copies
xr7 nb_source VSS VSS rppd w=1u l=3.5u

* X GENERATOR
* X = V_SREF + V_GS of the diode + I_X R_A, with I_X (about 26 uA at tt) from the reference, whose ratio array
* holds R_A between X and GENERATOR, the diode node.
* I_X follows 1/R_sheet while R_A I_X does not, so I_X leaves below R_A through a sink that copies it, and the
* diode carries only an IREF copy. With I_X in the diode its V_GS moved 4.4 mV between the hot corners' sheets.
xm8 GENERATOR diode_gate VDD VDD sg13_lv_pmos w=160u l=2u ng=16 $ two PMOS units, about 46 uA for eight diodes
* Eight quad devices at about 6 uA each, in weak inversion, where V_GS - V_T moves least between ss and ff.
* Four carried 1.1 mV of sigma(X - V_S) at slow_hot; eight at the same density halve each one's share.
xm9 GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm9b GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm9c GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm9d GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm9e GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm9f GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm9g GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xm9h GENERATOR GENERATOR SREF VSS sg13_lv_nmos w=10u l=0.25u ng=4
xr9 SREF VSS VSS rppd w=1u l=9.89u $ about 2.6 kohm, V_SREF near 0.18 V with 71 uA
* A further IREF copy into V_SREF lowers the resistor that X charges the x bias network through:
* with the diode's 23 uA alone (8.4 kohm), Y took 1.7 us to settle at slow_cold.
xm33 SREF pmos_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8 $ one PMOS unit, 25 uA; the diode's two units bring 46 uA

* I_X SINK
* A second copy of I_X from the reference's gate, turned round by an NMOS mirror at GENERATOR.
* Its error reaches a only through the diode: 1 % of I_X moves a by about 0.4 mV.
xm40 bypass_gate MIRROR VDD VDD sg13_lv_pmos w=64u l=4u ng=8 $ two reference units, as the I_X copy
xm41 bypass_gate MIRROR VDD VDD sg13_lv_pmos w=64u l=4u ng=8
xm42 bypass_gate bypass_gate VSS VSS sg13_lv_nmos w=16u l=8u ng=4 $ long, 128 um^2 for 0.15 mV of a, its drain near the sink's at GENERATOR
xm43 GENERATOR bypass_gate VSS VSS sg13_lv_nmos w=16u l=8u ng=4

* DIODE CURRENT MASTER
* Its own master with a cascoded NMOS copy, gate on the IREF pin, so the copy's drain does not follow VDD.
* Taken from pmos_gate, the copy rose 4.4 % from 1.08 to 1.32 V and moved a by 1.5 mV.
xm30 diode_gate diode_gate VDD VDD sg13_lv_pmos w=80u l=2u ng=8 $ one PMOS unit
xm31 diode_gate IREF diode_cascode VSS sg13_lv_nmos w=4u l=0.5u ng=1
xm32 diode_cascode BIAS diode_sink VSS sg13_lv_nmos w=4u l=2u ng=1 $ one unit, 25 uA
xr32 diode_sink VSS VSS rppd w=1u l=3.5u

* REPLICA NODE
* one whole quad node, at the core's sizes and density
* At half scale each follower's V_T carried 0.66 mV of sigma(X - V_S) at slow_hot.
xm10 replica_drain1 X replica_node VSS sg13_lv_nmos w=10u l=0.25u ng=4 $ quad device M1
xm11 replica_drain2 X replica_node VSS sg13_lv_nmos w=10u l=0.25u ng=4 $ quad device M3
* Followers M5 and M7 as sixteen 5u fingers each, as the extracted core has its own: the kit draws L once an
* instance, so one instance (40u, at half scale) carried 0.78 mV of sigma(X - V_S) at slow_hot from L alone.
xm12 VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ follower M5, 16 fingers of 5u
xm12a VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12b VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12c VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12d VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12e VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12f VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12g VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12h VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12i VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12j VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12k VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12l VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12m VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12n VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm12o VDD YREPLICA replica_drain1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13 VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ follower M7, 16 fingers of 5u
xm13a VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13b VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13c VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13d VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13e VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13f VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13g VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13h VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13i VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13j VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13k VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13l VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13m VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13n VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm13o VDD YREPLICA replica_drain2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
xm14 replica_drain1 NB replica_bleed1 VSS sg13_lv_nmos w=72u l=0.5u ng=18 $ 18 sink units, bleed M9
xm15 replica_drain2 NB replica_bleed2 VSS sg13_lv_nmos w=72u l=0.5u ng=18 $ 18 sink units, bleed M11
xr14 replica_bleed1 VSS VSS rppd w=18u l=3.5u
xr15 replica_bleed2 VSS VSS rppd w=18u l=3.5u
xm16 replica_node NB replica_sink VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ one sink unit, the node sink
xr16 replica_sink VSS VSS rppd w=1u l=3.5u

* LOOP AMPLIFIER
xm17 tail pmos_gate VDD VDD sg13_lv_pmos w=160u l=2u ng=16 $ two PMOS units, 50 uA tail
* PMOS pair in its own well, because both inputs sit near 0.18 V
* 160 um^2 each for 0.25 mV sigma of the pair, at 25 uA each
xm18 first_diode replica_node tail tail sg13_lv_pmos w=80u l=2u ng=16
xm19 first_output SREF tail tail sg13_lv_pmos w=80u l=2u ng=16
* long at the second stage's density for low gm; its 0.65 mV of pair sigma reaches the input at about 0.5.
* Longer at the same current (12u/12u) moved a by -2.2 mV at fast_hot, since the mirror's V_GS left xm22's.
xm20 first_diode first_diode VSS VSS sg13_lv_nmos w=12u l=6u ng=2
xm21 first_output first_diode VSS VSS sg13_lv_nmos w=12u l=6u ng=2
xm22 Y first_output VSS VSS sg13_lv_nmos w=36u l=6u ng=6 $ six load devices, 75 uA at the load's density
xm23 Y pmos_gate VDD VDD sg13_lv_pmos w=240u l=2u ng=24 $ three PMOS units, 75 uA
* Miller compensation
* The bottom plate goes on Y, where the second stage swamps its substrate capacitance.
xc24 compensation Y cap_cmim w=64u l=64u $ about 6 pF: twice the first stage's gm, so twice the 3 pF of a 25 uA tail for the same unity gain
xr24 first_output compensation VSS rppd w=1u l=20u $ about 5.3 kohm, above 1/gm of xm22, so the zero sits in the left half-plane near the unity gain

* POWER-DOWN SWITCHES
* DOWN is high and ACTIVE low in power-down. The NMOS mirror gates of the block go to VSS and the PMOS ones to VDD,
* and X and Y to VSS, so that every follower and sink of the macro is off and nothing is left floating.
* With the tag's IREF still at 100 uA its whole current flows to VSS through xm50, which must hold the gate under
* 0.1 V at fast_hot, or the mirrors copy it into the pulled-up gates.
xm50 BIAS DOWN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ IREF mirror gate; 13 to 22 mV with 100 uA over the corners (pd bench)
xm51 NB DOWN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NB, the master of every sink and bleed; small, since NB's driver is off too
xm52 X DOWN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ X, the quad and replica gates
xm53 Y DOWN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ Y, the followers; wider, since Y carries the 6 pF Miller capacitor
xm54 PB ACTIVE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ PB, the buffer's current sources
xm55 pmos_gate ACTIVE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the PMOS master's gate: the loop tail, NB and V_SREF units
xm56 diode_gate ACTIVE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the diode current master's gate

.ends celtam_replica

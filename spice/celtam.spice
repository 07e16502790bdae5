.subckt celtam XP XN YP YN OUTP OUTN IREF PD VDD VSS

* INPUT NETWORKS
xinputx XP XN GXP GXN X VSS celtam_inbias
xinputy YP YN GYP GYN Y VSS celtam_inbias

* CORE
xcore GXP GXN GYP GYN A B NB OUTP OUTN VDD VSS celtam_core

* OUTPUT BUFFERS
xbuffer A B OUTP OUTN PB ACTIVE VDD VSS celtam_buffer
* follower well estimate
* Magic's extraction for the kit carries no n-well junction, so each follower well (305 um2 and 99 um of edge on its
* output) is added here, 53 fF at 0.6 V from the kit's isolbox junction per area and edge.
cwellp OUTP VSS 53f
cwelln OUTN VSS 53f

* POWER-DOWN INPUT
* PD high turns every current off. DOWN follows PD and ACTIVE is its inverse; PD floating is not supported.
xpower PD DOWN ACTIVE VDD VSS celtam_power

* BIAS
* The replica's follower gates (YREPLICA) join Y here, and the reference's amplifier output joins its mirror gate
* at reference_control, so that the loop and refloop benches can open each loop at these nets.
* The replica hands the reference its IREF mirror gate (BIAS); the reference drives X through R_A into GENERATOR.
xreplica IREF X GENERATOR Y Y reference_control BIAS NB PB DOWN ACTIVE VDD VSS celtam_replica
xreference X GENERATOR reference_control reference_control BIAS DOWN ACTIVE VDD VSS celtam_reference

.ends celtam

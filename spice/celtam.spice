.subckt celtam XP XN YP YN OUTP OUTN IREF VDD VSS

* INPUT NETWORKS
xinputx XP XN GXP GXN X VSS celtam_inbias
xinputy YP YN GYP GYN Y VSS celtam_inbias

* CORE
xquad GXP GXN GYP GYN A B NB VDD VSS celtam_quad
xload A B NB VSS celtam_load

* OUTPUT BUFFERS
xbuffer A B OUTP OUTN PB VDD VSS celtam_buffer

* BIAS
* The replica's follower gates leave the block as YREPLICA and join Y here, so that the loop bench can open the loop at this net.
xreplica IREF X Y Y NB PB VDD VSS celtam_replica

.ends celtam

.subckt celtam_core GXP GXN GYP GYN A B NB OUTP OUTN VDD VSS

* QUAD AND LOAD
xquad GXP GXN GYP GYN A B NB VDD VSS celtam_quad
xload A B NB OUTP OUTN VSS celtam_load

.ends celtam_core

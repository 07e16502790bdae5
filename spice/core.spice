.subckt celtam_core GXP GXN GYP GYN A B NB VDD VSS

* QUAD AND LOAD
xquad GXP GXN GYP GYN A B NB VDD VSS celtam_quad
xload A B NB VSS celtam_load

.ends celtam_core

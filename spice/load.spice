.subckt celtam_load A B NB VSS

* NODE SINKS
* two sink units of 4u/0.5u with 1 kohm each, 46 uA a node at tt against the 25 uA master on NB
* Half the planned node current halves u and the sinks' conductance, which gained 0.25 to 0.54 dB of gain over corners.
xm1 A NB source_a VSS sg13_lv_nmos w=8u l=0.5u ng=2
xm2 B NB source_b VSS sg13_lv_nmos w=8u l=0.5u ng=2
xr1 source_a VSS VSS rppd w=2u l=3.5u
xr2 source_b VSS VSS rppd w=2u l=3.5u

* WIRE ESTIMATES
cwa A VSS 4f
cwb B VSS 4f

.ends celtam_load

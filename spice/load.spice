.subckt celtam_load A B NB VSS

* NODE SINKS
* one sink unit of 4u/0.5u with 1 kohm, about 23 uA a node at tt against the 25 uA master on NB
* A quarter of the plan's first node current keeps u near 0.005 V at slow_cold, and u sets the range edge a - u - T Ay.
xm1 A NB source_a VSS sg13_lv_nmos w=4u l=0.5u ng=1
xm2 B NB source_b VSS sg13_lv_nmos w=4u l=0.5u ng=1
xr1 source_a VSS VSS rppd w=1u l=3.5u
xr2 source_b VSS VSS rppd w=1u l=3.5u

.ends celtam_load

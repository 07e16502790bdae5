.subckt celtam_load A B NB OUTP OUTN VSS

* NODE SINKS
* one sink unit of 4u/0.5u with 1 kohm, about 23 uA a node (11.5 uA a quad device) at tt against the 25 uA master
* on NB, since the sink's drain sits near 0.18 V and the master's at 0.44 V
* A small node current keeps u near 0.004 V at slow_cold, and u sets the range edge a - u - T Ay.
xm1 A gate_a source_a VSS sg13_lv_nmos w=4u l=0.5u ng=1
xm2 B gate_b source_b VSS sg13_lv_nmos w=4u l=0.5u ng=1
xr1 source_a VSS VSS rppd w=1u l=3.5u
xr2 source_b VSS VSS rppd w=1u l=3.5u

* CROSS DRIVE
* Each sink's gate follows the opposite output above a few MHz, so the sinks add a negative differential
* conductance of about 6 % of the node's (gain about +0.5 to +0.6 dB) and leave every DC path as it was: no DC loop,
* so nothing latches and the DC offset is not multiplied. Below the corner (about 3 MHz) the gain is the plain one.
xr3 gate_a NB VSS rppd w=0.5u l=96u $ about 50 kohm from NB, corner near 3 MHz with the 1 pF
xr4 gate_b NB VSS rppd w=0.5u l=96u $ as xr3
* The bottom plate (MINUS) goes on the output, where the buffer swamps its substrate capacitance.
xc1 gate_a OUTN cap_cmim w=26u l=26u $ about 1 pF, against about 20 fF of sink gate, so the gate takes 98 % of OUTN
xc2 gate_b OUTP cap_cmim w=26u l=26u $ as xc1

.ends celtam_load

Celtam conversion gain, 4.0 and 3.9 GHz tones of 50 mV
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include ../spice/inbias.spice
.include ../spice/quad.spice
.include ../spice/load.spice
.include ../spice/core.spice
.include ../spice/buffer.spice
.include ../spice/power.spice
.include ../spice/reference.spice
.include ../spice/replica.spice
.include ../spice/celtam.spice
.param ax=0.05 ay=0.05 fx=4.0e9 fy=3.9e9
.option num_threads=1 klu method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0 $ PD low, active

* PIN SOURCES
* Each pin is driven through 50 ohm with twice its amplitude, into the 50 ohm termination on chip.
vxp sourcexp 0 dc 0 sin(0 {2*ax} {fx})
vxn sourcexn 0 dc 0 sin(0 {-2*ax} {fx})
vyp sourceyp 0 dc 0 sin(0 {2*ay} {fy})
vyn sourceyn 0 dc 0 sin(0 {-2*ay} {fy})
rxp sourcexp xp 50
rxn sourcexn xn 50
ryp sourceyp yp 50
ryn sourceyn yn 50

* OUTPUT LOADS
vcm cm 0 0.6
coutp outp 0 0.5p
coutn outn 0 0.5p
routp outp cm 10k
routn outn cm 10k

xdut xp xn yp yn outp outn iref pd vdd 0 celtam

* STARTED STATE
* The drawn reference is simulated from its extraction, which drops its subcircuit's nodeset, so the deck gives the
* same guesses of its started state, and the start-up bench's guess at kick.
.nodeset v(xdut.xreference.single_node)=0.65 v(xdut.xreference.ratio_node)=0.65
.nodeset v(xdut.xreference.ratio_emitter)=0.6 v(xdut.xreference.kick)=0.1

.control
save v(xp) v(xn) v(yp) v(yn) v(outp) v(outn)
* 15 ns at 5 ps: settled by 5 ns, and within 0.01 dB of 40 ns at 2.5 ps at every corner (doc/notes/ci-time.md).
tran 5p 15n 0 5p
wrdata sim.txt v(xp) v(xn) v(yp) v(yn) v(outp) v(outn)
.endc
.end

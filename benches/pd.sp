Celtam power-down current, PD high, with IREF off and then at 100 uA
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
.option num_threads=1 klu method=gear reltol=1e-4
.param iref_level=0

* SUPPLY AND REFERENCE
* IREF has a supply of its own here, so that the VDD source carries the macro's current alone.
vdd vdd 0 {vdd}
vtag tag 0 {vdd}
iref tag iref {iref_level}
vpd pd 0 {vdd} $ PD high, down

* PIN SOURCES
vxp sourcexp 0 dc 0
vxn sourcexn 0 dc 0
vyp sourceyp 0 dc 0
vyn sourceyn 0 dc 0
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
* VDD current, the loads' 0.6 V current, both outputs, the IREF pin and the IREF mirror gate
save i(vdd) i(vcm) v(outp) v(outn) v(iref) v(xdut.bias)
* An idle transient, since a failed .op would silently become a transient one.
tran 1n 200n 0 1n
wrdata pd_off.txt i(vdd) i(vcm) v(outp) v(outn) v(iref) v(xdut.bias)
alterparam iref_level=100u
reset
* reset drops the saved vectors, so they are named again
save i(vdd) i(vcm) v(outp) v(outn) v(iref) v(xdut.bias)
tran 1n 200n 0 1n
wrdata pd_on.txt i(vdd) i(vcm) v(outp) v(outn) v(iref) v(xdut.bias)
.endc
.end

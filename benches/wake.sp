Celtam wake-up, PD high for 1 us with the supply present, then falling in 1 ns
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

* SUPPLY, REFERENCE AND PD
* The dc value of PD serves the started operating point, its pwl the transient, whose own operating point is the
* power-down state.
vdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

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
* Guesses in the started state, as in the startup bench, so that .op finds the started operating point.
.nodeset v(xdut.reference_control)={vdd-0.5} v(xdut.y)=0.65
.nodeset v(xdut.xreference.single_node)=0.65 v(xdut.xreference.ratio_node)=0.65
.nodeset v(xdut.xreference.ratio_emitter)=0.6 v(xdut.xreference.kick)=0.1

.control
* Y, the drop across R_A (I_X, the reference's output current) and both outputs
save v(xdut.y) v(xdut.x) v(xdut.generator) v(outp) v(outn)
op
let drop = v(xdut.x) - v(xdut.generator)
let output = v(outp) - v(outn)
wrdata started.txt v(xdut.y) drop output
* 2.5 us after release, past the 2 us limit and the post's 100 ns final window
tran 0.1n 3.5u 0 1n
let drop = v(xdut.x) - v(xdut.generator)
let output = v(outp) - v(outn)
wrdata wake.txt v(xdut.y) drop output
.endc
.end

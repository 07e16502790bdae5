Celtam x, y and output paths by .ac at the operating point, for the model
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
.option num_threads=1 klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0 $ PD low, active

* PIN SOURCES
vxp sourcexp 0 dc 0 ac 0.5
vxn sourcexn 0 dc 0 ac 0.5 180
vyp sourceyp 0 dc 0 ac 0
vyn sourceyn 0 dc 0 ac 0 180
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

* PRODUCT CURRENT
* Opposite ac currents into A and B stand for the quad's product current, so the output path is seen from the nodes.
iproducta 0 xdut.a dc 0 ac 0
iproductb xdut.b 0 dc 0 ac 0

.control
* X PATH, PINS TO QUAD GATES
ac lin 41 3.5g 4.5g
let gates = v(xdut.gxp) - v(xdut.gxn)
let pins = v(xp) - v(xn)
wrdata paths_x.txt gates pins
* Y PATH, PINS TO QUAD DRAINS
alter @vxp[acmag]=0
alter @vxn[acmag]=0
alter @vyp[acmag]=0.5
alter @vyn[acmag]=0.5
ac lin 41 3.5g 4.5g
let drains = v(xdut.xcore.xquad_drain1) - v(xdut.xcore.xquad_drain3)
let pins = v(yp) - v(yn)
wrdata paths_y.txt drains pins
* OUTPUT PATH, NODE CURRENT TO PINS
alter @vyp[acmag]=0
alter @vyn[acmag]=0
alter @iproducta[acmag]=1
alter @iproductb[acmag]=1
ac dec 40 1meg 3g
let output = v(outp) - v(outn)
wrdata paths_output.txt output
.endc
.end

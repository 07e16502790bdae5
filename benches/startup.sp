Celtam start-up, VDD and IREF ramped from zero in 100 ns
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

* SUPPLY AND REFERENCE RAMPS
* The dc values serve the started operating point, the ramps the transient.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
iref vdd iref dc 100u pwl(0 0 100n 100u)
vpd pd 0 0 $ PD low, active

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

* MACRO FROM ITS BLOCKS
* The blocks are wired as in celtam, but the reference's two outputs, X and below R_A, pass through 0 V sources,
* so that its output current is read from sources: the drawn blocks are simulated from their extractions, whose
* devices are renumbered.
xinputx xp xn gxp gxn x 0 celtam_inbias
xinputy yp yn gyp gyn y 0 celtam_inbias
xcore gxp gxn gyp gyn a b nb outp outn vdd 0 celtam_core
xpower pd down active vdd 0 celtam_power
xbuffer a b outp outn pb active vdd 0 celtam_buffer
* follower well estimate, as in celtam
cwellp outp 0 53f
cwelln outn 0 53f
xreplica iref x generator y y reference_control bias nb pb down active vdd 0 celtam_replica
xreference reference_x reference_generator reference_control reference_control bias down active vdd 0 celtam_reference
vx reference_x x 0
vgenerator reference_generator generator 0

* STARTED STATE
* Guesses in the started state, so that the operating point is the started one and not the zero state.
* Y and the injector's gate are guessed too: with 288 junctions, and the injector moved by the startup_injector_node
* fault, the operating point at fast_hot otherwise settled with Y near VDD and 20 mV across R_1, which is not the
* started state. The injector's gate is guessed low, where the injector is off.
.nodeset v(reference_control)={vdd-0.5} v(y)=0.65
.nodeset v(xreference.single_node)=0.65 v(xreference.ratio_node)=0.65
.nodeset v(xreference.ratio_emitter)=0.6 v(xreference.kick)=0.1

.control
* Y, the reference's output current I_X, into X and through R_A, and the drop across R_1, which shows that the
* junctions conduct
save v(y) i(vx) i(vgenerator) v(xreference.ratio_node) v(xreference.ratio_emitter)
op
let output = i(vx) + i(vgenerator)
let ptat = v(xreference.ratio_node) - v(xreference.ratio_emitter)
wrdata started.txt v(y) output ptat
* The ramp takes no uic, since a uic transient takes every nodeset as its node's initial value (the junction nodes
* at 0.13 to 0.35 V at 1 ps). Its own operating point, at zero supply, is the zero state.
tran 0.1n 3u 0 1n
let output = i(vx) + i(vgenerator)
let ptat = v(xreference.ratio_node) - v(xreference.ratio_emitter)
wrdata startup.txt v(y) output ptat
.endc
.end

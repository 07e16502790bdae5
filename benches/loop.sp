Celtam replica loop gain by a Tian probe at the amplifier output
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
.param current=0
.option num_threads=1 klu method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u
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

* MACRO WITH THE LOOP OPEN AT Y
* The blocks are wired as in celtam, but the amplifier output (drive) reaches the followers' net (sense) through the probe.
xinputx xp xn gxp gxn x 0 celtam_inbias
xinputy yp yn gyp gyn sense 0 celtam_inbias
xcore gxp gxn gyp gyn a b nb outp outn vdd 0 celtam_core
xpower pd down active vdd 0 celtam_power
xbuffer a b outp outn pb active vdd 0 celtam_buffer
* follower well estimate, as in celtam
cwellp outp 0 53f
cwelln outn 0 53f
xreplica iref x generator drive sense reference_control bias nb pb down active vdd 0 celtam_replica
xreference x generator reference_control reference_control bias down active vdd 0 celtam_reference

* STARTED STATE
* The drawn reference is simulated from its extraction, which drops its subcircuit's nodeset, so the deck gives the
* same guesses of its started state, and the start-up bench's guess at kick.
.nodeset v(xreference.single_node)=0.65 v(xreference.ratio_node)=0.65
.nodeset v(xreference.ratio_emitter)=0.6 v(xreference.kick)=0.1

* TIAN PROBE
vprobe drive sense dc 0 ac {1-current}
iprobe 0 drive dc 0 ac {current}

.control
alterparam current = 0
reset
ac dec 40 1k 10g
wrdata loop_voltage.txt v(drive) i(vprobe)
alterparam current = 1
reset
ac dec 40 1k 10g
wrdata loop_current.txt v(drive) i(vprobe)
.endc
.end

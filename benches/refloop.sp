Celtam overdrive reference loop gain by a Tian probe between its amplifier output and its mirror gate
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

* MACRO WITH THE REFERENCE LOOP OPEN
* The blocks are wired as in celtam, but the reference's amplifier output (drive) reaches its mirror gate (sense)
* through the probe, so the mirror, the I_X copies and the X generator load the loop as in the macro.
xinputx xp xn gxp gxn x 0 celtam_inbias
xinputy yp yn gyp gyn y 0 celtam_inbias
xcore gxp gxn gyp gyn a b nb outp outn vdd 0 celtam_core
xpower pd down active vdd 0 celtam_power
xbuffer a b outp outn pb active vdd 0 celtam_buffer
* follower well estimate, as in celtam
cwellp outp 0 53f
cwelln outn 0 53f
xreplica iref x generator y y sense bias nb pb down active vdd 0 celtam_replica
xreference x generator drive sense bias down active vdd 0 celtam_reference

* TIAN PROBE
vprobe drive sense dc 0 ac {1-current}
iprobe 0 drive dc 0 ac {current}

.control
alterparam current = 0
reset
ac dec 40 10 10g
wrdata refloop_voltage.txt v(drive) i(vprobe)
alterparam current = 1
reset
ac dec 40 10 10g
wrdata refloop_current.txt v(drive) i(vprobe)
.endc
.end

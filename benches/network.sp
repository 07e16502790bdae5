Celtam input networks: loss from each pin pair to its gates, and the high-pass corner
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
.param drivex=1
.option num_threads=1 klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0 $ PD low, active

* PIN SOURCES
vxp sourcexp 0 dc 0 ac {drivex}
vxn sourcexn 0 dc 0 ac {drivex} 180
vyp sourceyp 0 dc 0 ac {1-drivex}
vyn sourceyn 0 dc 0 ac {1-drivex} 180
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
* x side, then y side
alterparam drivex = 1
reset
ac dec 40 1meg 5g
let network = mag((v(xdut.gxp) - v(xdut.gxn)) / (v(xp) - v(xn)))
let network_loss = -db(network)
meas ac loss_x_db find network_loss at=4.25e9
meas ac in_band_x find network at=4e9
let corner = 0.7071 * in_band_x
meas ac highpass_x when network=$&corner rise=1
let highpass_x_mhz = highpass_x / 1e6
echo "highpass_x_mhz = $&highpass_x_mhz"
let impedance = mag(v(xp) / i(vxp))
meas ac pin_impedance_ohm find impedance at=4.25e9
alterparam drivex = 0
reset
ac dec 40 1meg 5g
let network = mag((v(xdut.gyp) - v(xdut.gyn)) / (v(yp) - v(yn)))
let network_loss = -db(network)
meas ac loss_y_db find network_loss at=4.25e9
meas ac in_band_y find network at=4e9
let corner = 0.7071 * in_band_y
meas ac highpass_y when network=$&corner rise=1
let highpass_y_mhz = highpass_y / 1e6
echo "highpass_y_mhz = $&highpass_y_mhz"
.endc
.end

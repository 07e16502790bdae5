Celtam output node conductance, with the real sinks and with the load block alone, driven differentially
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

* DIFFERENTIAL CURRENT INTO A AND B
iinjecta 0 xdut.a dc 0 ac 1m
iinjectb 0 xdut.b dc 0 ac 1m 180

* LOAD BLOCK ALONE AT THE SAME NODE VOLTAGES
* The copies follow A, B and both outputs in DC and ac, so the copy's current is the load's own conductance, its
* cross drive included, and does not load the macro.
ecopya copya 0 xdut.a 0 1
ecopyb copyb 0 xdut.b 0 1
ecopyp copyp 0 outp 0 1
ecopyn copyn 0 outn 0 1
vsensea copya loada dc 0
xloadcopy loada copyb xdut.nb copyp copyn 0 celtam_load

.control
ac dec 10 10k 1g
let total = real(1m / v(xdut.a))
let sink = real(i(vsensea) / v(xdut.a))
let share = 100 * sink / (total - sink)
let cross = -share
let node_millisiemens = 1e3 * total
let sink_microsiemens = 1e6 * sink
* The cross drive is off at 10 kHz, so the sink's own output conductance is read there.
meas ac node_ms find node_millisiemens at=1e4
meas ac sink_us find sink_microsiemens at=1e4
meas ac sink_share_pct find share at=1e4
* negative conductance of the cross-driven sinks over the node's, in the band of the product
meas ac cross_share_pct find cross at=1e8
meas ac cross_low_pct find cross at=1e6
.endc
.end

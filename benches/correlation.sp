Celtam pulse correlation against template delay, sliding 4.0 GHz pulses, one transistor run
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
.param period=8n slide=20p start=-0.6n pulses=61 sigma=0.966n carrier=4.0e9 template=0.1 pulse=0.05
.option num_threads=1 klu method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0 $ PD low, active

* PIN SOURCES
* Carrier-locked Gaussian pulses after one idle period: the template every period on x, the received pulse every
* period plus slide on y, so that pulse k arrives start + k slide after its template. sigma puts the -10 dB band at
* 3.75 to 4.25 GHz. Each pin is driven through 50 ohm with twice its amplitude.
.param twopi=6.283185307179586
.func window(t, p) {t - p * floor(t / p) - period / 2}
.func shaped(t, p) {u(t) * exp(-pow(window(t, p), 2) / (2 * sigma * sigma)) * cos(twopi * carrier * window(t, p))}
bxp sourcexp 0 v = {2 * template} * shaped(time - period, period)
bxn sourcexn 0 v = {-2 * template} * shaped(time - period, period)
byp sourceyp 0 v = {2 * pulse} * shaped(time - period - start, period + slide)
byn sourceyn 0 v = {-2 * pulse} * shaped(time - period - start, period + slide)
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
save v(outp) v(outn)
tran 2.5p 496n 0 2.5p
wrdata correlation.txt v(outp) v(outn)
.endc
.end

Celtam quadrant test, 4.0 GHz tones of 50 mV in the four sign pairs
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
.param ax=0.05 ay=0.05 f=4.0e9 signx=0 signy=0
.option num_threads=1 klu method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0 $ PD low, active

* PIN SOURCES
vxp sourcexp 0 dc 0 sin(0 {2*ax*signx} {f})
vxn sourcexn 0 dc 0 sin(0 {-2*ax*signx} {f})
vyp sourceyp 0 dc 0 sin(0 {2*ay*signy} {f})
vyn sourceyn 0 dc 0 sin(0 {-2*ay*signy} {f})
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
* Signs are stored plus one, because compose reads "1 -1" as a subtraction.
compose signsx values 1 2 2 0 0
compose signsy values 1 2 0 2 0
let k = 0
foreach pair none plusplus plusminus minusplus minusminus
  let thisx = signsx[k] - 1
  let thisy = signsy[k] - 1
  alterparam signx = $&thisx
  alterparam signy = $&thisy
  reset
  * 15 ns at 5 ps, read from 5 ns: the shifts read 0.3 to 0.5 % above 20 ns at 2.5 ps read from 10 ns, and all four
  * quadrants count at every corner (doc/notes/ci-time.md).
  tran 5p 15n 0 5p
  wrdata quadrant_$pair v(outp) v(outn)
  let k = k + 1
end
.endc
.end

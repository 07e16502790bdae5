Celtam mode changes: a 50 ns PD pulse, PD high through the supply ramp, and IREF 200 ns after PD falls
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

* MODE CASES
* Each source's pwl is set from parameters for each case, whose last event (PD falling, or IREF arriving) the post
* counts from: 150 ns, 300 ns and 400 ns. The dc values serve the started operating point.
* Case one, the PD pulse, starts in the started state and is PD high from 100 to 150 ns.
.param s0=1 p0=0 p1=0 p2=1 p3=1 p4=0 t1=100n t2=101n t3=150n t4=151n i0=1 i1=1 i2=1 ti1=1n ti2=2n
vdd vdd 0 dc {vdd} pwl(0 {s0*vdd} 100n {vdd})
vpd pd 0 dc 0 pwl(0 {p0*vdd} {t1} {p1*vdd} {t2} {p2*vdd} {t3} {p3*vdd} {t4} {p4*vdd})
iref vdd iref dc 100u pwl(0 {i0*100u} {ti1} {i1*100u} {ti2} {i2*100u})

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
save v(xdut.y) v(xdut.x) v(xdut.generator) v(outp) v(outn)
op
let drop = v(xdut.x) - v(xdut.generator)
let output = v(outp) - v(outn)
wrdata started.txt v(xdut.y) drop output
* PD PULSE
tran 0.1n 2.65u 0 1n
let drop = v(xdut.x) - v(xdut.generator)
let output = v(outp) - v(outn)
wrdata modes_pulse.txt v(xdut.y) drop output
* SUPPLY RAMP WITH PD HIGH
* The supply and IREF ramp in 100 ns with PD following the supply, and PD falls at 300 ns. The transient's own
* operating point is at zero supply, so it starts from the zero state.
alterparam s0=0
alterparam p0=0
alterparam p1=1
alterparam p2=1
alterparam p3=0
alterparam p4=0
alterparam t1=100n
alterparam t2=300n
alterparam t3=301n
alterparam t4=302n
alterparam i0=0
alterparam ti1=100n
alterparam ti2=101n
reset
* reset drops the saved vectors, so they are named again
save v(xdut.y) v(xdut.x) v(xdut.generator) v(outp) v(outn)
tran 0.1n 2.8u 0 1n
let drop = v(xdut.x) - v(xdut.generator)
let output = v(outp) - v(outn)
wrdata modes_ramp.txt v(xdut.y) drop output
* IREF LATE
* PD high from the start with the supply present, falling at 200 ns; IREF arrives at 400 ns.
alterparam s0=1
alterparam p0=1
alterparam t2=200n
alterparam t3=201n
alterparam t4=202n
alterparam i1=0
alterparam ti1=400n
alterparam ti2=401n
reset
save v(xdut.y) v(xdut.x) v(xdut.generator) v(outp) v(outn)
tran 0.1n 2.9u 0 1n
let drop = v(xdut.x) - v(xdut.generator)
let output = v(outp) - v(outn)
wrdata modes_iref.txt v(xdut.y) drop output
.endc
.end

Celtam replica operating point: overdrive, drain-source voltage and headroom
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../spice/inbias.spice
.include ../spice/quad.spice
.include ../spice/load.spice
.include ../spice/buffer.spice
.include ../spice/replica.spice
.include ../spice/celtam.spice
.option num_threads=1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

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

xdut xp xn yp yn outp outn iref vdd 0 celtam

.control
* A failed operating point would fall back to a transient, so the settled end of a transient is read instead.
save v(xdut.x) v(xdut.y) v(xdut.a) v(xdut.xquad.drain1) v(xdut.xreplica.replica_node) v(xdut.xreplica.sref) v(xdut.xreplica.generator_gate) v(vdd)
save @n.xdut.xquad.xm1.nsg13_lv_nmos[vth] @n.xdut.xreplica.xm8.nsg13_lv_pmos[vdss]
tran 1n 2u 0 10n
let final = length(time) - 1
let x_v = v(xdut.x)[final]
let y_v = v(xdut.y)[final]
let source_v = v(xdut.a)[final]
let drain_v = v(xdut.xquad.drain1)[final]
let threshold_v = @n.xdut.xquad.xm1.nsg13_lv_nmos[vth][final]
let a_v = x_v - source_v - threshold_v
let u_v = drain_v - source_v
let x_headroom_v = v(vdd)[final] - x_v
let y_headroom_v = v(vdd)[final] - y_v
let generator_margin_v = x_headroom_v - abs(@n.xdut.xreplica.xm8.nsg13_lv_pmos[vdss][final])
let replica_error_mv = 1e3 * (v(xdut.xreplica.replica_node)[final] - v(xdut.xreplica.sref)[final])
print x_v y_v source_v drain_v threshold_v
echo "a_v = $&a_v"
echo "u_v = $&u_v"
echo "x_headroom_v = $&x_headroom_v"
echo "y_headroom_v = $&y_headroom_v"
echo "generator_margin_v = $&generator_margin_v"
echo "replica_error_mv = $&replica_error_mv"
.endc
.end

Celtam replica operating point: overdrive, drain-source voltage and headroom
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
.option num_threads=1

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

* THRESHOLD PROBE
* The core is simulated from its extracted layout, whose devices are renumbered, so V_T is read from a copy of M1
* outside the macro. Unity-gain sources hold its terminals at drain1, GXP and node A, and it loads none of them.
eprobedrain probe_drain 0 xdut.xcore.xquad_drain1 0 1
eprobegate probe_gate 0 xdut.gxp 0 1
eprobesource probe_source 0 xdut.a 0 1
xprobe probe_drain probe_gate probe_source 0 sg13_lv_nmos w=10u l=0.25u ng=4

* TEMPERATURE
btemperature temperature 0 v=temper

.control
* A failed operating point would fall back to a transient, so the settled end of a transient is read instead.
save v(xdut.x) v(xdut.y) v(xdut.a) v(xdut.xcore.xquad_drain1) v(xdut.xreplica.replica_node) v(xdut.xreplica.sref) v(vdd) v(temperature)
save v(xdut.xreplica.xreference.single_node) v(xdut.xreplica.xreference.ratio_node)
save @n.xprobe.nsg13_lv_nmos[vth] @n.xdut.xreplica.xreference.xm3.nsg13_lv_pmos[vdss]
save @n.xdut.xreplica.xreference.xm1.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm2.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm10.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm11.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm15.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm16.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm17.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm19.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm22.nsg13_lv_pmos[ids] @n.xdut.xreplica.xreference.xm23.nsg13_lv_pmos[ids]
tran 1n 2u 0 10n
let final = length(time) - 1
let x_v = v(xdut.x)[final]
let y_v = v(xdut.y)[final]
let source_v = v(xdut.a)[final]
let drain_v = v(xdut.xcore.xquad_drain1)[final]
let threshold_v = @n.xprobe.nsg13_lv_nmos[vth][final]
let a_v = x_v - source_v - threshold_v
let u_v = drain_v - source_v
* target a(T), set from gain and range at the five corners, tilted about 27 C for range under mismatch at 85 C
let heat = v(temperature)[final] - 27
let a_target_v = 0.1615 - 1.737e-4 * heat + 7.94e-7 * heat * heat
let a_error_pct = 100 * (a_v - a_target_v) / a_target_v
let x_headroom_v = v(vdd)[final] - x_v
let y_headroom_v = v(vdd)[final] - y_v
let generator_margin_v = x_headroom_v - abs(@n.xdut.xreplica.xreference.xm3.nsg13_lv_pmos[vdss][final])
let replica_error_mv = 1e3 * (v(xdut.xreplica.replica_node)[final] - v(xdut.xreplica.sref)[final])
* reference supply current, less its two I_X copies, threshold cell included
let reference_current_ua = 1e6 * (abs(@n.xdut.xreplica.xreference.xm1.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm2.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm10.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm11.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm15.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm16.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm17.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm19.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm22.nsg13_lv_pmos[ids][final]) + abs(@n.xdut.xreplica.xreference.xm23.nsg13_lv_pmos[ids][final]))
let reference_offset_mv = 1e3 * (v(xdut.xreplica.xreference.single_node)[final] - v(xdut.xreplica.xreference.ratio_node)[final])
print x_v y_v source_v drain_v threshold_v a_target_v
echo "a_v = $&a_v"
echo "u_v = $&u_v"
echo "a_error_pct = $&a_error_pct"
echo "x_headroom_v = $&x_headroom_v"
echo "y_headroom_v = $&y_headroom_v"
echo "generator_margin_v = $&generator_margin_v"
echo "replica_error_mv = $&replica_error_mv"
echo "reference_current_ua = $&reference_current_ua"
echo "reference_offset_mv = $&reference_offset_mv"
.endc
.end

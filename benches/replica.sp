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

* MACRO FROM ITS BLOCKS
* The blocks are wired as in celtam, but the reference takes VDD from its own source and hands I_X, below R_A, to
* the generator through a 0 V source, so that its supply current is read from sources: the drawn blocks are
* simulated from their extractions, whose devices are renumbered.
xinputx xp xn gxp gxn x 0 celtam_inbias
xinputy yp yn gyp gyn y 0 celtam_inbias
xcore gxp gxn gyp gyn a b nb outp outn vdd 0 celtam_core
xpower pd down active vdd 0 celtam_power
xbuffer a b outp outn pb active vdd 0 celtam_buffer
* follower well estimate, as in celtam
cwellp outp 0 53f
cwelln outn 0 53f
xreplica iref x generator y y reference_control bias nb pb down active vdd 0 celtam_replica
xreference x reference_generator reference_control reference_control bias down active reference_vdd 0 celtam_reference
vreference reference_vdd 0 {vdd}
vix reference_generator generator 0

* STARTED STATE
* The drawn reference is simulated from its extraction, which drops its subcircuit's nodeset, so the deck gives the
* same guesses of its started state, and the start-up bench's guess at kick.
.nodeset v(xreference.single_node)=0.65 v(xreference.ratio_node)=0.65
.nodeset v(xreference.ratio_emitter)=0.6 v(xreference.kick)=0.1

* PROBES
* Copies outside the macro, which load none of its nets: M1 of the quad for V_T, held by unity-gain sources at
* drain1, GXP and node A, and one of the reference's two output devices for its saturation voltage, at the mirror
* gate, VDD and X.
eprobedrain probe_drain 0 xcore.xquad_drain1 0 1
eprobegate probe_gate 0 gxp 0 1
eprobesource probe_source 0 a 0 1
xprobe probe_drain probe_gate probe_source 0 sg13_lv_nmos w=10u l=0.25u ng=4
eoutputgate output_gate 0 reference_control 0 1
eoutputdrain output_drain 0 x 0 1
xoutput output_drain output_gate vdd vdd sg13_lv_pmos w=64u l=4u ng=8

* TEMPERATURE
btemperature temperature 0 v=temper

.control
* A failed operating point would fall back to a transient, so the settled end of a transient is read instead.
save v(x) v(y) v(a) v(xcore.xquad_drain1) v(xreplica.replica_node) v(xreplica.sref) v(vdd) v(temperature)
save v(xreference.single_node) v(xreference.ratio_node) i(vreference) i(vix)
save @n.xprobe.nsg13_lv_nmos[vth] @n.xoutput.nsg13_lv_pmos[vdss]
tran 1n 2u 0 10n
let final = length(time) - 1
let x_v = v(x)[final]
let y_v = v(y)[final]
let source_v = v(a)[final]
let drain_v = v(xcore.xquad_drain1)[final]
let threshold_v = @n.xprobe.nsg13_lv_nmos[vth][final]
let a_v = x_v - source_v - threshold_v
let u_v = drain_v - source_v
* target a(T), set from gain and range at the five corners, tilted about 27 C for range under mismatch at 85 C
let heat = v(temperature)[final] - 27
let a_target_v = 0.1615 - 1.737e-4 * heat + 7.94e-7 * heat * heat
let a_error_pct = 100 * (a_v - a_target_v) / a_target_v
let x_headroom_v = v(vdd)[final] - x_v
let y_headroom_v = v(vdd)[final] - y_v
let generator_margin_v = x_headroom_v - abs(@n.xoutput.nsg13_lv_pmos[vdss][final])
let replica_error_mv = 1e3 * (v(xreplica.replica_node)[final] - v(xreplica.sref)[final])
* reference supply current less I_X, the threshold cell included
let reference_current_ua = 1e6 * (-i(vreference)[final] - i(vix)[final])
let reference_offset_mv = 1e3 * (v(xreference.single_node)[final] - v(xreference.ratio_node)[final])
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

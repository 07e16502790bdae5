Celtam output buffer gain into the pin load, A and B driven by a differential current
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

* CURRENT INTO NODES A AND B
iinjecta 0 xdut.a dc 0 ac 1u
iinjectb xdut.b 0 dc 0 ac 1u

* FOLLOWER GM
* The drawn buffer's devices lose their schematic names in extraction, so a copy of XMFP at its gate and source
* voltages gives gm. Its drain is at VSS like the follower's, and it loads no node.
egate probegate 0 xdut.a 0 1
esource probesource 0 outp 0 1
xprobe 0 probegate probesource probesource sg13_lv_pmos w=420u l=0.2u ng=42

.control
op
let gm_ms = 1e3 * @n.xprobe.nsg13_lv_pmos[gm]
echo "gm_ms = $&gm_ms"
ac dec 40 10meg 10g
let gain = mag((v(outp) - v(outn)) / (v(xdut.a) - v(xdut.b)))
meas ac gain_100mhz find gain at=100e6
let corner = 0.7071 * gain_100mhz
meas ac f3db when gain=$&corner fall=1
let f3db_ghz = f3db / 1e9
echo "f3db_ghz = $&f3db_ghz"
.endc
.end

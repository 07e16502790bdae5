# Overdrive reference and the replica around it

The replica now takes I_X from a current-mode bandgap (celtam_reference, spice/reference.spice) and sets
X = V_SREF + V_GS(diode) + I_X R_A. These are the failures we met on the way, each with its cause and fix. Figures
are schematic, from `signoff sim` (replica, loop, refloop, startup, supply) or from a plain replica deck at ss with
1.08 V and ff with 1.32 V and typical resistors.

## Injection into the R_1 node holds the core off

Cause: more mirror current raises node 2 (R_1 in series with the 64 junctions) above node 1, so the amplifier takes
node 2 on its non-inverting input. Current fed into node 2, or below R_1, reads to the amplifier as too much current
and turns the mirror further off. With the injector moved to node 2, the start-up bench at slow_cold and fast_hot
ended with Y at VDD and the core off, with either sign of a 3 mV amplifier offset.

Fix: the injector feeds node 1 (the single-junction node) and releases on the drop across R_1, as planned. Node 1
above node 2 turns the mirror on. With the injector removed, the bench fails as it should (Y at VDD).

## Start-up comparator that never let go

Cause: the 1 : 2 sense pair ran at 2 uA in 2u/2u, in moderate inversion, where its built-in threshold was far
above n V_T ln 2, and a 0.5 uA pull-up balanced its pull-down. The injector stayed half on (1.7 nA into node 1 at
85 C).

Fix: the pair is 8u/1u and 16u/1u (weak inversion) and the pull-up 0.15u/40u (0.07 to 0.26 uA). Started, the
injector's gate sits below its source; its current is 1e-15 A at tt and at most 1e-11 A (fast_hot).

## Diode overdrive spread a by 8 mV between the hot corners

Cause: with I_X alone in the X generator's four diodes, their V_GS follows I_X, and I_X goes as 1/R_sheet while
R_A I_X does not: a moved 8 mV between slow_hot and fast_hot. An IREF copy from pmos_gate in the diode took that
down, but that copy rose 4.4 % from 1.08 to 1.32 V (its NMOS drain follows VDD), and at 31 uA a device the diode's
V_GS - V_T moved 3.6 mV between ss and ff.

Fix: I_X leaves below R_A through a sink that copies it from the reference's gate, so the diode carries only an
IREF copy from its own master, whose NMOS copy is cascoded from the IREF pin. At about 6 uA a device the diode sits
in weak inversion, where ss against ff moves a least (4.4 mV at 85 C with 6 uA a device, 5.3 mV with 12 uA). The core and copy
PMOS went from 2u to 4u long, which took another 0.2 % of spread out.

## a(T) needed a PTAT share of 0.4

Cause: the diode's V_GS - V_T in weak inversion falls about 25 mV from -40 to 85 C against the 5 to 7 mV the plan
assumed, so a share of 0.16 gave a fall of 39 mV against the 20 mV targeted.

Fix: a PTAT share near 0.4 at 27 C (R_1 = 38.3 um) with R_A = 27.05 um. The target a(T) was then set from the
gain and range of the extracted core at the five corners (`gain-and-range.md`), which took R_1 to 44.7 um (share near 0.36) and R_A
to 28.75 um.

## Loop amplifier offset and margin

Cause: with its NMOS mirror at 6u/6u for low gm, the second stage at 24u/1u needed 0.14 V less gate voltage than the
mirror gave, and the first stage's imbalance put 11 mV between the replica node and V_SREF at 85 C. The second stage
at 36u/6u then left 55.7 deg at tt with the old 1.35 pF.

Fix: the second stage is six mirror units (36u/6u), Miller capacitor about 3 pF with 5.3 kohm. The node now sits
0.1 to 0.7 mV from V_SREF, and the margin is 70.7 deg or more.

## Reference loop margin and start-up time

Cause: at 12.5 uA of tail and 2u mirrors the reference loop had 40 deg at tt; at 3 uA and 4u mirrors (four times the
gate capacitance) the reference took 2.4 us to start at slow_cold. The 40u/8u input pair then cost 10 deg.

Fix: 12.5 uA of tail with the 4u mirror, and 1.35 pF on node 1 (node 2 carries less). Margin 60.5 deg at slow_cold.

## Y slow after the reference had started

Cause: X charges the x bias network (two 4 pF gates through 5.2 kohm) through R_A, the diodes and the V_SREF
resistor. With 23 uA alone in that resistor (8.4 kohm), Y took 1.7 us to settle at slow_cold.

Fix: two more IREF units (50 uA) into V_SREF bring the resistor to 2.5 kohm; Y settles in 1.12 us at slow_cold.

## Junction mismatch

Cause: the kit gives each npn13G2 instance 10 % sigma of area. With 2 against 16 the drop across R_1 had 2 mV of
sigma and I_X 1.6 % in ten tt samples.

Fix: 8 against 64 repeated instances; 1.05 mV and 0.9 % now. The junctions are still the largest source of the
reference's mismatch.

## Reference loop margin inside the macro

Cause: with the refloop bench opening the loop inside the whole macro, in place of a copy of the X generator with ideal IREF sources, and with R_1 raised for the target a(T), the margin fell to 56.2 deg at slow_cold with 1.35 pF on node 1.

Fix: 1.95 pF on node 1 (36u by 36u) gives 57.9 deg at slow_cold and 56.0 deg at the ff_wcs_cold crossing. 3 pF gave 60.4 deg but slowed the reference's start-up at slow_cold from 889 to 1766 ns, and 2.4 pF gave 57.1 deg at ff_wcs_cold with up to 1019 ns in ten samples at slow_cold. The margin was then the thinnest of the reference's rows; the degenerated input pair of the threshold-current change later raised it to at least 70.0 deg at every corner and crossing (reference-hbt-skew.md).

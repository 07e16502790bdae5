.subckt celtam_reference IX DRIVE GATE BIAS VDD VSS

* BANDGAP CORE
* I = dV_BE / R_1 + V_BE / R_2 + I_T in each branch, about 13 uA at tt: 0.38 PTAT, 0.56 V_BE and 0.06 threshold
* current. The PTAT share is not 0.16, because the X generator's diode (weak inversion) falls 25 mV from -40 to 85 C
* and the drop must make up for it. V_BE / R_2 is the only part that follows the HBT corner: it moves a by about 2 %
* between hbt bcs and wcs at 85 C, and no ratio of R_1 to R_2 takes that away while a keeps its fall (see
* doc/notes/reference-hbt-skew.md).
* npn13G2 in place of pnpMPA: 0.78 V at -40 C and wcs against 0.86 V leaves 0.3 V for the PMOS mirror at 1.08 V.
* Self-heating is off on every junction (selft=0), because the kit's thermal node stalls at zero current and in
* the cold; at 1 uA a junction it would add under 0.01 K.
* The unit junction is repeated, since each instance draws its own area mismatch (10 % sigma in the kit);
* with two against sixteen, the drop across R_1 had 2 mV of sigma in ten samples and I_X 1.6 %.
xm1 single_node GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8 $ Vdsat near 0.12 V under 0.3 V of headroom at slow_cold
xm2 ratio_node GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8 $ as xm1
xq1 single_node single_node VSS VSS npn13G2 Nx=1 selft=0 $ eight unit junctions against 64, N = 8
xq2 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq3 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq4 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq5 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq6 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq7 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq8 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq9 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq10 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq11 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq12 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq13 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq14 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq15 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq16 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq17 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq18 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq19 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq20 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq21 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq22 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq23 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq24 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq25 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq26 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq27 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq28 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq29 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq30 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq31 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq32 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq33 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq34 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq35 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq36 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq37 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq38 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq39 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq40 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq41 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq42 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq43 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq44 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq45 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq46 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq47 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq48 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq49 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq50 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq51 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq52 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq53 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq54 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq55 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq56 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq57 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq58 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq59 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq60 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq61 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq62 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq63 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq64 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq65 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq66 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq67 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq68 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq69 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq70 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq71 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq72 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
* R_1, R_2 and the X generator's R_A are rppd of one width, so a = R_A I_X is a ratio times junction voltages.
* R_1 sets the PTAT share and the slope of a(T), R_3 below the share that follows the MOS process.
xr1 ratio_node ratio_emitter VSS rppd w=1u l=42.3u $ R_1, about 11.0 kohm; sets the slope of a(T)
xr2 single_node VSS VSS rppd w=1u l=340u $ R_2, about 88 kohm; sets the V_BE share, 0.56 at tt
xr3 ratio_node VSS VSS rppd w=1u l=340u $ R_2, as xr2
* Node 1 carries more capacitance than node 2, so the positive path through node 1 fades first.
xc1 single_node VSS cap_cmim w=36u l=36u $ about 1.95 pF; 3 pF slowed the start-up at slow_cold to 1.8 us

* THRESHOLD CURRENT
* V_GS of a quad device over R_3, sunk equally from both nodes, so that I_X gains a falling term that follows the
* quad's process: it raises a at ss and lowers it at ff, where the rest of a sat 5.8 mV lower at ss (85 C, same HBT
* corner), so that the MOS and HBT spreads no longer add at the skews. Equal sinks leave the junction currents equal.
* Its share is small, because V_T moves 0.1 V between ss and ff.
xm19 threshold_drain GATE VDD VDD sg13_lv_pmos w=8u l=4u ng=1 $ an eighth of a core unit, so the cell is off while the core is
xm20 threshold_drain threshold_node VSS VSS sg13_lv_nmos w=10u l=0.25u ng=4 $ a quad device; V_GS 0.15 to 0.36 V in weak inversion
xm21 threshold_mirror threshold_drain threshold_node VSS sg13_lv_nmos w=4u l=2u ng=1 $ holds xm20's V_GS across R_3
xr4 threshold_node VSS VSS rppd w=1u l=338u $ R_3, about 87 kohm; about 2.9 uA at tt, a quarter of it sunk at each node
xm22 threshold_mirror threshold_mirror VDD VDD sg13_lv_pmos w=16u l=4u ng=2 $ two units
xm23 threshold_sink_gate threshold_mirror VDD VDD sg13_lv_pmos w=8u l=4u ng=1 $ one unit
* Each node has its own mirror output. Two followers on one R_3 steered its whole current to the higher node during
* start-up, pulled node 1 under node 2 and held the core in its dead zone for over 3 us at slow_cold.
xm24 threshold_sink_gate threshold_sink_gate VSS VSS sg13_lv_nmos w=4u l=16u ng=2 $ two long units, for matched sinks
xm25 single_node threshold_sink_gate VSS VSS sg13_lv_nmos w=2u l=16u ng=1 $ one unit, about 0.76 uA at tt
xm26 ratio_node threshold_sink_gate VSS VSS sg13_lv_nmos w=2u l=16u ng=1 $ as xm25

* OUTPUT MIRROR
* two core units, about 26 uA at tt. Its drain (X) moves with VDD as the core's drains do, so no cascode is needed
* (0.27 V at slow_cold leaves no room for one). At 2u long the copy error moved a by about 1.3 mV between ss and ff.
xm3 IX GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8
xm4 IX GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8

* AMPLIFIER
* NMOS input pair, since both inputs sit at 0.55 to 0.8 V. More current raises node 2 above node 1,
* so node 2 drives the mirror side and the output rises to turn the PMOS mirror down.
* The tail slews the mirror gate (about 12 pF) at start-up; 3 uA took 2.4 us at slow_cold.
xm7 amplifier_tail BIAS amplifier_degeneration VSS sg13_lv_nmos w=2u l=2u ng=1 $ half an IREF unit, 12.5 uA
xr7 amplifier_degeneration VSS VSS rppd w=0.5u l=3.5u
xm8 amplifier_mirror ratio_node amplifier_source2 VSS sg13_lv_nmos w=40u l=8u ng=8 $ 320 um^2 for 0.31 mV sigma of the pair
xm9 DRIVE single_node amplifier_source1 VSS sg13_lv_nmos w=40u l=8u ng=8
* The pair is degenerated to halve its gm and with it the crossover (about 1.6 MHz in place of 2.5 MHz cold), for
* 70 deg or more at every corner and crossing; without it, 56 deg at ff_wcs_cold. The slew current stays the tail's.
xr8 amplifier_source2 amplifier_tail VSS rppd w=2u l=30u $ about 3.9 kohm, wide for matching
xr9 amplifier_source1 amplifier_tail VSS rppd w=2u l=30u $ as xr8
* at the core mirror's current density, so the output rests at the core's gate voltage
xm10 amplifier_mirror amplifier_mirror VDD VDD sg13_lv_pmos w=32u l=4u ng=4
xm11 DRIVE amplifier_mirror VDD VDD sg13_lv_pmos w=32u l=4u ng=4

* START-UP
* A comparator senses the drop across R_1, which exists only when the junctions conduct. Its pair is 1 : 2, so it
* reads a drop below about 24 mV (27 C) as off, against 42 to 64 mV when started. While off, the injector feeds
* node 1 from VDD; node 1 above node 2 turns the mirror on. Started, the injector's gate falls below its source.
xm12 startup_tail BIAS startup_degeneration VSS sg13_lv_nmos w=1u l=4u ng=1 $ an eighth of an IREF unit, 3 uA
xr12 startup_degeneration VSS VSS rppd w=0.5u l=14u
xm13 kick ratio_node startup_tail VSS sg13_lv_nmos w=8u l=1u ng=2 $ wide for weak inversion, where the 1 : 2 ratio is n V_T ln 2
xm14 startup_mirror ratio_emitter startup_tail VSS sg13_lv_nmos w=16u l=1u ng=4 $ twice xm13
xm15 startup_mirror startup_mirror VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xm16 kick startup_mirror VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* With every node at 0 V the pair is off, so a weak pull-up holds the injector on.
xm17 kick VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 $ near 0.1 uA, well under the pair's pull-down when started
xm18 VDD kick single_node VSS sg13_lv_nmos w=0.5u l=2u ng=1 $ injector, its gate 0.14 to 0.36 V under its source when started

.ends celtam_reference

Design review
=============

The plan was reviewed before design work, and further rounds were held on the changed plan (findings 13 to 24) on the plan beyond the specification (findings 25 to 29 and the fourth review's minor items m1 to m3), and on the bias drawn, the macro assembled, the views and the mismatch at the worst corner (findings 30 to 36). Every finding is listed below with the test or run that covers it and what that run gave. Figures come from ``signoff sim signoff/celtam.toml BENCH`` at the five corners unless the row says otherwise.

- Rows 1 to 24 and S1 give the figures of the first signed design, where every bench simulated the extracted core and the other blocks as schematics; where a first-cut figure (schematic with wire estimates) is kept for comparison, the row says so.
- Rows 25, 26, 28, 29, m1 and m3 give the signed design before the mismatch levers; rows 27 and m2 give the power-down mode; rows 33, 35 and 36 give the design as it stands, with the core, the input networks and the buffer drawn and every bench simulating their extractions. Its figures at the five corners are in doc/datasheet.md and the README.

The plan's block budgets and the margin rows are stretch rows of the project's configuration, so every sign-off run prints them and none of them gates.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - 1
     - Follower y transfer short of its budget: a 0.1 mA quad device has 2.95 mS of drain conductance against 7 to 9 mS of follower gm, so the transfer is 0.65 to 0.72 and gain lands at 10 to 11.9 dBV^-1.
     - serious
     - 0.023 mA a quad device at tt (about half the corrected plan's 0.05 mA, see ``doc/notes/gain-and-range.md``), 0.44 mA a follower with 6.9 mS of gm, followers kept on the substrate after a comparison with isolboxes (``doc/notes/follower-wells.md``).
     - transfer bench (.ac, GYP to a quad drain at 3.9 GHz) as stretch row budget_y_transfer, sim bench
     - Final design: transfer 0.640 to 0.663 over the five corners, short of the 0.80 and 0.85 budgets, which finding 13 retired. The gain row is met all the same: 12.14 (fast_hot) to 12.64 dBV^-1 (tt). First cut: transfer 0.683 to 0.695, gain 12.25 to 13.79 dBV^-1.
   * - 2
     - Transfer falls at cold, where beta rises faster than follower gm; slow_cold gain 11.0 to 11.8 dBV^-1. The quad and gain budgets disagreed.
     - serious
     - One budget, 0.85 at -40 C and 0.80 at 85 C.
     - transfer bench at slow_cold and fast_cold (-40 C), sim bench at both
     - Final design: gain 12.55 dBV^-1 at slow_cold and 12.32 at fast_cold, above the hot corners' 12.14 and 12.54, so the cold corners are not the ones at risk; the transfer stays within 0.640 to 0.663 at every corner. First cut: transfer 0.683 and 0.692, gain 13.64 and 13.79 dBV^-1.
   * - 3
     - Linear range ends on expansion when follower gm/beta is 0.34 V.
     - serious
     - Range measured from the signed deviation in both directions.
     - linear bench (every corner, ten mismatch samples), ``make sweeps-linear`` for the signed curve from 25 to 250 mV at the five corners (doc/sweeps/linear.csv), measurement tests ``test_linear_range_expanding_curve`` and ``test_search_finds_expansion_edge``
     - Final design: the signed curve compresses from the first point at all five corners and never expands (about -2.0 % at fast_cold to -4.2 % at slow_hot near 100 mV, read from the curves of doc/sweeps/linear.csv). Range 152.3 mV (slow_hot) to 183.8 mV (fast_cold), met at every corner. First cut: -4.4 % at 100 mV at tt, range 140.6 to 152.6 mV.
   * - 4
     - Overdrive a follows the rppd sheet, because the X generator's drop is IREF times an rppd.
     - serious
     - Budgeted at 10 %; the resistor-ratio remedy waits for the corner work, and needs the reference of case S1 below.
     - replica bench as stretch rows budget_overdrive_low and _high, budget_drain_source_low and _high (every corner), ``make crossings`` (ss with res_bcs and ff with res_wcs, -40 C and 85 C, plain ngspice)
     - First cut: a = 0.143 to 0.154 V over the corners and 0.130 to 0.169 V at the crossings (-10 % to +17 %), so the case held. With the overdrive reference (case S1) a lies within 0.9 % of its target a(T) at the five corners (stretch row budget_overdrive), and ``make crossings`` gives the crossings in doc/crossings.md.
   * - 5
     - CI time: 430 transients at 2 core-minutes each would take 108 minutes on 8 cores.
     - serious
     - Linear range by a 25 mV reference and a search (six or seven runs), each 4 GHz transient about 14 s of one core.
     - the timed CI run
     - A clean clone of the first full commit ran ``.ci/run`` in 298 s on 8 cores, of which the spec check took 272 s. The final design (with the model bench, its fault and make datasheet) ran ``.ci/run`` on a clean clone in 2180 s (36 minutes) on 8 cores, of which the spec check took 1765 s and the faults 242 s, against the 30 minutes aimed at. The linear search now takes five runs where it took seven.
   * - 6
     - Extraction without wiring capacitance makes the extracted core read high.
     - serious
     - The core is drawn as celtam_core and every bench simulates Magic's extraction, with its wiring capacitance.
     - ``signoff extract`` of celtam_core, sim bench before and after extraction (doc/notes/core-wiring-capacitance.md)
     - The drains carry 25.2 to 27.8 fF against the 6 fF estimate, so the estimate was low. A and B carry 7.0 and 7.2 fF against 12 fF. The extracted core gives 0.16 to 0.20 dB less gain than the schematic with its estimates.
   * - 7
     - X headroom at slow_cold, with X near 0.97 V.
     - minor
     - V_S at 0.18 V, generator source device at Vdsat of 0.07 V or less.
     - replica bench at slow_cold, stretch row budget_x_headroom
     - Final design: VDD - X is 0.26 V at slow_cold with a at 0.175 V (finding 17). First cut: V_T at V_S = 0.18 V was 0.45 V at slow_cold, lower than the plan assumed, so X was 0.79 V and VDD - X 0.29 V; the generator's source device had Vdsat near 0.125 V, above the 0.07 V of the fix, with 0.165 V of margin (generator_margin_v).
   * - 8
     - Load budget taken on the wrong conductance.
     - minor
     - 3 % of the node conductance found with ideal sinks.
     - node bench (.ac into node A, the load block alone at the same node voltages), stretch row budget_sink_share
     - Final design (one sink unit at A and B): 0.42 % to 1.55 % (fast_hot), met at every corner. First cut: 0.97 % to 3.28 %, missed at fast_hot.
   * - 9
     - Buffer level against its gain.
     - minor
     - Wide PMOS near threshold, gm at least 5.5 mS.
     - buffer bench (.ac from a differential current into A and B, pin loads in place), stretch rows budget_buffer_gm, _gain and _bandwidth
     - Final design (followers 420u/0.2u): gm 6.03 to 8.66 mS, gain 0.955 to 0.963 at 100 MHz, -3 dB at 1.01 GHz (slow_hot) to 1.45 GHz, all met. OUT sits at 0.604 V at tt (supply bench), not 0.68 V, which leaves more headroom for the current source. First cut: gm 5.89 to 8.23 mS, gain 0.942 to 0.950, -3 dB at 1.16 to 1.61 GHz.
   * - 10
     - Sweep step biases the range.
     - minor
     - Interpolated crossing within a bracket of at most 10 mV. The search now places a pair 10 mV apart about the crossing that the last inside point predicts, so a typical corner takes five runs in place of seven.
     - ``test_linear_range_known_crossing`` (known crossing at 160 mV), ``test_search_finds_compression_edge``, ``test_search_finds_expansion_edge``, ``test_search_predicts_the_crossing_in_five_runs``
     - All pass.
   * - 11
     - Two centres: gain at 3.95 GHz, flatness about 4.0 GHz.
     - minor
     - The datasheet states the centre of each figure.
     - doc/datasheet.md (``make datasheet``) and the README results table
     - The gain row is stated at the 3.95 GHz centre, flatness and the gain sweep at centres from 3.75 to 4.25 GHz about 4.0 GHz, and gain_error_db at the 4.25 GHz centre.
   * - 12
     - Mismatch moves the range by about 1.5 mV.
     - minor
     - None.
     - linear bench, ten samples at tt; 100 samples at tt by ``make sweeps-mismatch`` (doc/sweeps/mismatch.csv)
     - Final design: 100 samples give a mean of 161.2 mV, sigma 3.84 mV and 154.5 to 172.9 mV, none below 150 mV and none failed; the ten samples of the row give 154.6 to 164.8 mV. First cut: sigma 6.4 mV, 135.2 to 157.4 mV in ten samples.
   * - S1
     - The resistor-ratio remedy of case 4 needs a V_REF that the macro does not have. IREF through rppd brings the sheet back, and a VDD divider passes the slow rows only because ss is paired with 1.08 V.
     - serious
     - celtam_reference, a current-mode bandgap of npn13G2 junctions inside celtam_replica, sets I_X, and a = R_A I_X plus the diode's overdrive. No VDD divider.
     - replica bench (budget_overdrive, budget_reference_current), refloop and startup benches, ``make crossings``
     - a within 0.9 % of a(T) at the corners. The reference draws 40.8 uA at tt (at most 60). Its rows are met (findings 15 and 19).
   * - 13
     - The transfer levers do not reach 0.78 within 4.2 mA, since the drain admittance is mostly conductance.
     - serious
     - The transfer is no target. a is held by the reference, the losses between quad and pins are recovered, and gain is traded into a.
     - transfer, sim and linear benches at every corner, doc/notes/gain-and-range.md (attempt 4)
     - Transfer 0.640 to 0.663 (extracted core). Gain 12.14 to 12.64 dBV^-1 and range 152.3 to 183.8 mV, both rows met at every corner.
   * - 14
     - The ten-sample range row has no margin: the lowest of ten samples lies near the mean less 1.54 sigma.
     - serious
     - a within 2 % of its target, reference amplifier offset at most 1 mV sigma, mismatch sized source by source.
     - linear bench, ten samples at tt, with a per-sample table of X - V_S, u and range in doc/notes/gain-and-range.md
     - Sigma 3.48 mV, lowest sample 154.7 mV. The reference amplifier's offset is 0.37 mV sigma (a copy with one V_T moved), and the junction nodes differ by 0.43 mV sigma in ten samples (budget_reference_offset).
   * - 15
     - The reference start-up has a dead zone in which the amplifier sees only its offset.
     - serious
     - The injector feeds node 1, the single-junction node, and releases on the drop across R_1. Current fed on the R_1 side reads to the amplifier as too much current and holds the core off, so that node is not used (doc/notes/overdrive-reference.md). Started, the injector carries at most 1e-11 A. The locked rows cover ten samples.
     - startup bench at every corner and in ten samples at each corner, against a started operating point; the planted fault startup_injector_node
     - reference_settle_ns 576 to 889 ns over the corners, and at most 903 ns in the ten samples at slow_cold and fast_hot (limit 2000). The fault, with the injector on the R_1 side, is caught by reference_startup.
   * - 16
     - LVS of the drawn core sees the wire estimates.
     - minor
     - The drawn cells lose their wire estimates.
     - LVS of celtam_core (``signoff run signoff/celtam_core.toml``)
     - LVS matches. The planted fault quad_source_swap is caught by LVS.
   * - 17
     - X headroom table out of date.
     - minor
     - The table carries the measured operating point.
     - replica bench at slow_cold after a is raised
     - VDD - X is 0.26 V and VDD - Y 0.32 V at slow_cold, with a at 0.175 V.
   * - 18
     - A flat a can not meet gain and range at both ends of the temperature range.
     - serious
     - a falls from 0.1757 V at -40 C to 0.1493 V at 85 C, set from the corners, and the hot corners' product is raised by a smaller u and recovered losses.
     - sim and linear at the five corners, doc/notes/gain-and-range.md
     - Gain and range met at every corner. Product of gain and range over the 0.597 needed: +15.9 % at tt, +27.0 and +27.1 % cold, +8.1 % at slow_hot and +6.1 % at fast_hot (first cut +0.9 %). The hot corners keep 1.5 to 1.6 % on their binding rows.
   * - 19
     - The bandgap fixes only the resistor part of a. The diode's overdrive, the I_X copy and the node against V_SREF move with process and supply.
     - serious
     - I_X leaves below R_A through a copy, so the four-device diode carries only an IREF copy from a cascoded master, in weak inversion. Mirrors are 4u long.
     - replica bench at the corners, at ss with 1.08 V and ff with 1.32 V with typical resistors, and at the crossings
     - a at the corners within 0.9 % of its target, and a at fast_hot 2.5 mV above slow_hot. The spread of a between ss at 1.08 V and ff at 1.32 V, typical resistors, was measured before the final R_1 and R_A: 1.8 to 1.9 % at worst.
   * - 20
     - A PTAT share of 0.3 gives about 5 % of fall, not 12 %.
     - serious
     - The share follows the whole a. The diode's V_GS - V_T in weak inversion falls about 25 mV over the range, so the share is near 0.4 and was then set with R_A from the corners.
     - replica bench at the five corners against a(T)
     - a = 0.175 and 0.176 V at -40 C, 0.1585 V at 27 C, 0.148 and 0.151 V at 85 C.
   * - 21
     - 0.6 dB of recovery is not within the current that is left.
     - serious
     - Longer buffer devices, one node sink unit, larger y coupling caps.
     - buffer, node and network benches at fast_hot, supply bench
     - Recovered at fast_hot: buffer 0.12 dB (gain 0.945 to 0.958), y network 0.13 dB (loss 0.257 to 0.128 dB), node sinks about 0.14 dB (share 3.28 to 1.66 %). Supply current 3.35 mA at tt. The buffer's -3 dB point is 1.01 GHz at slow_hot.
   * - 22
     - The sigma allowance was misstated, and the reference's mirror and R_2 pair were left out.
     - minor
     - Both stated, with a target near 2.5 mV.
     - linear bench, ten samples, per-sample table
     - Range sigma 3.48 mV in ten samples, above the 2.5 mV target, and the lowest sample (154.7 mV) holds 4.7 mV over the row. The junction area mismatch is the largest part of the reference's share (doc/notes/overdrive-reference.md).
   * - 23
     - The u bound was out of date.
     - minor
     - Replaced by finding 24.
     - replica bench at slow_cold
     - u = 0.0042 V at slow_cold.
   * - 24
     - u rises with temperature and costs the hot corners most of their product.
     - serious
     - Node current halved (one sink unit at A and B, half a unit in the half-scale replica). The u budget is now 0.003 to 0.012 V.
     - replica bench at the five corners and in ten samples, then sim and linear
     - u = 0.0042 V (slow_cold), 0.0063 V (tt) and 0.0085 V (fast_hot); 0.0046 to 0.0074 V in ten samples at tt.
   * - 25
     - Two gain levers were overstated (follower current, half-size bleed sinks), which left fast_hot's band near 12.2 dBV^-1.
     - serious
     - Each lever tried alone on a copy, one bench at one corner, priced as gain and range at 85 and -40 C; the node sinks cross-driven from the opposite output added, with its own review (finding 29).
     - the lever table of doc/notes/gain-and-range.md, one row per lever with its run
     - Cross drive kept (fast_hot 12.14 to 12.73 dBV^-1 on the extracted core, slow_hot range 152.3 to 151.2 mV). Half-size bleed sinks not kept: fast_hot 12.39 to 12.30 dBV^-1 on a schematic copy. Follower current +33 % not kept: +0.10 dB for 0.6 mA, 4.05 mA at tt. Threshold current in the reference kept for the skews (finding 28).
   * - 26
     - fast_cold misses the band target (12.22 dBV^-1 at the 4.25 GHz centre), and lowering a at -40 C also lowers it at 27 C, which costs the mismatch row.
     - serious
     - The cold gain came from the cross drive, not from a(T). a was then raised by 2.9 mV at every temperature (R_A 28.65u to 29.08u) to move gain into range, which raises the tt range that the mismatch row rests on.
     - ``make sweeps-gain`` (doc/sweeps/gain.csv), stretch rows margin_gain_band and margin_range_mismatch in the sign-off run
     - Lowest gain over the five centres: 12.91 (tt), 12.64 (slow_cold), 12.74 (slow_hot), 12.67 (fast_cold) and 12.51 dBV^-1 (fast_hot), so margin_gain_band (12.3) is met at every corner; fast_cold rose by 0.45 dB. margin_range_mismatch (153 mV): the lowest of ten samples at tt is 157.75 mV, with the tt range at 164.3 mV against 161.4 mV before the change.
   * - 27
     - In power-down the outputs would be pulled down to about 0.4 V through the followers.
     - serious
     - A minimum PMOS (0.15u/0.13u) on A and one on B in celtam_buffer, gate on ACTIVE, pull both to VDD in power-down; the buffer drawn, extracted and signed again (``doc/notes/power-down.md``).
     - pd bench at the five corners (``make sweeps-power``, doc/sweeps/power.csv); ``signoff run signoff/celtam_buffer.toml``; buffer bench at slow_hot
     - In power-down OUTP and OUTN rest at 0.6000 to 0.6004 V, and the loads' 0.6 V takes in 70 nA at most (fast_hot) rather than giving 20 uA. Buffer signed again: zero DRC errors, LVS match, buffer_gain 12.8427 dBV^-1 at fast_hot (12.8432 before), 12.8446 in the CI run of 5e87e5b with the bias switches as well; A and B gain 2.1 and 2.3 fF of wiring; -3 dB point at slow_hot 0.9536 GHz (0.9538 before).
   * - 28
     - A slow MOS with a fast HBT fails the rows at 85 C: a moved by -2.2 %, range near 149 mV at slow_hot, gain near 12.0 dBV^-1 at fast_hot.
     - serious
     - A threshold current from a quad-type device in the reference takes the MOS spread out of a, so the HBT share costs less (doc/notes/reference-hbt-skew.md); the four skews are crossings of their own with sim and linear.
     - ``make crossings`` (doc/crossings.md), replica, sim and linear at ss_hbt_bcs and ff_hbt_wcs, -40 and 85 C
     - Gain 12.86, 13.03, 12.66 and 12.50 dBV^-1 and range 183.2, 153.0, 188.4 and 159.9 mV at ss_hbt_bcs_cold, ss_hbt_bcs_hot, ff_hbt_wcs_cold and ff_hbt_wcs_hot: the gain and range rows hold. a lies within 1.6 % of its target there. The HBT difference at 85 C fell from 2.2 % to 2.0 %, not to the 0.5 % aimed at; ss_hbt_bcs_hot's 153.0 mV is under the 155 mV that margin_range asks of the corners.
   * - 29
     - Cross-driven node sinks raise the product by 5 to 6 %, measured on a schematic copy only; loop, start-up, mismatch, the other corners and the drawn core not run.
     - serious
     - Taken, with the coupling caps and gate resistors drawn in the core; stretch rows budget_cross_drive and budget_cross_drive_mismatch (at most 15 %) gate nothing but are printed in every run.
     - node bench (cross_share_pct) at the corners, in ten samples and at the crossings; loop, startup, noise and supply benches in the sign-off run
     - Cross share 5.42 % (slow_cold) to 6.19 % (slow_hot) at the corners, at most 6.28 % in ten samples at tt and 6.52 % at the crossings (ff_wcs_hot), against 15 %; at 1 MHz it lies within -1.2 to +0.4 % (node bench at the crossings), and no DC path changes, so nothing can latch. Replica loop at least 78.4 deg (fast_hot), reference loop 70.6 deg (slow_cold), start-up at most 1157 ns and the reference's 829 ns, noise at most 93.3 uVrms at 85 C, offset 3.71 mV (3 sigma of ten samples). Gain 12.65 to 13.03 dBV^-1 and range 156.2 to 186.2 mV at the corners.
   * - m1
     - Half-size bleed sinks may leave saturation at fast_hot.
     - minor
     - Half-size sinks not kept (finding 25). The full-size sink's margin was read at fast_hot.
     - probe copy of the replica deck at fast_hot, final design
     - The full-size sink works 38 mV inside its linear region (V_DS 0.159 V against V_DSS 0.197 V, gm / gds 5.8 a finger). It was so in the signed design too; the gain rows hold with it.
   * - m2
     - With IREF still at 100 uA in power-down, the mirror gate's pull-down must hold it under about 0.1 V at fast_hot.
     - minor
     - An NMOS of 4u/0.13u (xm50) pulls the IREF mirror gate to VSS in power-down and takes the whole 100 uA.
     - pd bench at the five corners, second run with IREF at 100 uA (``make sweeps-power``)
     - Mirror gate 16.2 mV at fast_hot, 22.3 mV at most (slow_hot); the IREF pin 0.086 to 0.112 V. The VDD current rises by 0.09 uA at most with IREF on (1.74 against 1.65 uA at fast_hot).
   * - m3
     - R_A can not be interleaved with R_1 and R_2 once the reference is its own leaf; the X generator's diodes should take the quad's finger pattern.
     - minor
     - None yet: the replica and reference are not drawn, so there is nothing to move. R_A stays in celtam_replica.
     - none
     - Open, not run.
   * - 30
     - Drawing the bias blocks voids the start-up and replica benches, which read devices inside them.
     - serious
     - Benches read sources and nets: startup.sp reads I_X through 0 V sources on the reference's two outputs, replica.sp the reference's supply current from its own source and the generator margin from a copy of the output device outside the macro, wake and modes the drop across R_A. The reference's junction nodes and kick, and the replica's node and SREF, are labelled in the drawn cells. Probes follow the rename to xdut.xreference, and every deck that places the reference sets its nodesets, which the extraction drops (``doc/notes/bias-layout.md``).
     - each changed bench at tt and slow_cold, old against new on the same design, bias blocks as schematics; startup, replica and wake at slow_cold with the bias drawn; refloop in celtam_reference.toml; the sign-off run of c5a6703
     - On the same design, the new benches give the old figures: a, the reference current, the generator margin and the junction offset to the printed digit, and reference_startup 1032 and 1143 ns against 1028 and 1140 ns (two devices' current in place of one's). With the bias drawn, every row of celtam.toml is met at the five corners and in the samples: reference_startup at most 1256 ns (slow_hot), loop_startup 1172 ns, wake_ns 1199 ns; refloop 70.9 deg at slow_cold in celtam_reference.toml (SIGNOFF PASS).
   * - 31
     - The circuit faults stop being caught once the bias is drawn.
     - serious
     - The two reference faults type their slip in the schematic and in layout/reference.py's start-up net table; layout/replica.py reads nb_master_width's width from the schematic. All three build with make layout, and nb_master_width stays on dynamic_range (model.dr_db).
     - the faults of celtam.toml in the sign-off run of c5a6703; startup_injector_node (startup) and startup_pullup_phase (wake) on patched copies at the five corners
     - Open. In the CI run of c5a6703 startup_pullup_phase was caught (wake_ns 2500 ns at four corners on the patched copy before it); startup_injector_node gave errors in place of a miss (its started operating point not started at four corners) and nb_master_width left dynamic_range met. Both are in signoff/pending.
   * - 32
     - The macro's LVS can not match, with the follower well estimates as ideal capacitors and no layout of the PD cell.
     - serious
     - The PD cell is drawn (layout/power.py) and signed in celtam_power.toml with the gain row. The top level still holds the two well estimates and is not drawn.
     - ``signoff run signoff/celtam_power.toml``
     - PD cell: zero DRC errors, LVS match, power_gain 12.90 dBV^-1 at fast_hot (12). The macro's own LVS is open, not run.
   * - 33
     - The mismatch budget did not close inside the supply row: four times the replica followers' area costs 1.3 mA, and the HBT term was left out.
     - serious
     - The full-scale replica node (0.43 mA), the unit junctions at four times (32 against 256), eight X generator diodes, and a raised at 85 C by tilting a(T) about 27 C only as far as margin_gain_band allows; the replica followers written by finger. The contributor table was measured first, at slow_hot with HBT area, rppd and mobility. No trim built.
     - contributor table and levers on the replica bench at slow_hot (doc/notes/replica-mismatch.md), supply at tt and flat at fast_hot after the levers, ``make sweeps-mismatch`` at tt and slow_hot
     - Contributor table 3.12 mV in root sum square against 3.04 mV in 96 samples; after the levers 2.40 mV of sigma(X - V_S) in 96 samples. Supply 3.809 mA at tt (4.2), lowest gain over the centres 12.404 dBV^-1 at fast_hot (12.3). Range over 100 samples: mean less three sigma 155.24 mV at tt and 149.67 mV at slow_hot (target 150), sigma 3.02 and 2.65 mV.
   * - 34
     - The Verilog-A comparison could not fail, being run at the model's own fit point.
     - serious
     - None yet: there is no Verilog-A view.
     - none
     - Open, not run.
   * - 35
     - Some parts miss the range at slow_hot: 24 samples gave a lowest of 149.68 mV and a mean less three sigma of 142.8 mV; CI samples tt only.
     - serious
     - Stretch row margin_range_mismatch_hot (lowest of ten samples at slow_hot, at least 153 mV) in every sign-off run; the contributors of X - V_S measured and cut in order of share (row 33); 100 samples at tt and slow_hot recorded.
     - ``make sweeps-mismatch`` (doc/sweeps/mismatch.csv), margin_range_mismatch_hot in the sign-off run
     - 100 samples at slow_hot: mean 157.63 mV, sigma 2.65 mV, lowest 150.65 mV, mean less three sigma 149.67 mV, 0.33 mV short of the 150 mV aimed at; none under 150 mV, five under 153 mV. At tt: mean 164.30 mV, sigma 3.02 mV, lowest 156.45 mV, mean less three sigma 155.24 mV. margin_range_mismatch_hot's ten samples: lowest 155.58 mV (153).
   * - 36
     - The junction area carries most of the bias chain's spread, about 2.6 mV of X - V_S by two 24-sample copies.
     - serious
     - The unit junctions at four times their number, 32 against 256, repeated instances so that each draws its own area; R_1 set again for the lower density (42.3u to 39.0u, then 35.1u with the tilt); a nodeset on the reference's core nodes, since the refloop operating point at slow_cold no longer converged in minutes. The common-centroid array belongs to the drawn reference.
     - contributor table on the replica bench at slow_hot; startup and refloop at slow_cold
     - The junctions' share measured 1.80 (node 1) and 0.57 mV (node 2), 1.89 mV together, not 2.6; with four times the units a 24-sample run fell from 3.77 to 2.78 mV. Reference loop 73.2 deg at slow_cold, start-up 961 ns (reference 819 ns) at slow_cold. Every macro transient now takes about half again as long (sim bench at tt, 35 against 53 s on an idle machine).

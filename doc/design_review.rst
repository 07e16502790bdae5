Design review
=============

The plan was reviewed before design work, and a second set of cases was raised later on the plan and the specification. Every finding is listed below with the test or run that covers it and what that run gave on the first cut. Figures are from the schematic (no layout exists yet) and come from ``signoff sim signoff/celtam.toml BENCH`` at the five corners unless the row says otherwise. The plan's block budgets are stretch rows of the project's configuration, so every sign-off run prints them and none of them gates.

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
     - Transfer 0.683 to 0.695 over the five corners, short of the 0.80 and 0.85 budgets. The gain row is met all the same: 12.25 to 13.79 dBV^-1.
   * - 2
     - Transfer falls at cold, where beta rises faster than follower gm; slow_cold gain 11.0 to 11.8 dBV^-1. The quad and gain budgets disagreed.
     - serious
     - One budget, 0.85 at -40 C and 0.80 at 85 C.
     - transfer bench at slow_cold and fast_cold (-40 C), sim bench at both
     - Transfer 0.683 at slow_cold and 0.692 at fast_cold, below 0.85. Gain 13.64 and 13.79 dBV^-1, the highest of the five corners, so the cold corners are not the ones at risk in this design.
   * - 3
     - Linear range ends on expansion when follower gm/beta is 0.34 V.
     - serious
     - Range measured from the signed deviation in both directions.
     - linear bench (every corner, ten mismatch samples), ``make linear`` for the signed curve at tt, slow_cold and fast_cold, measurement tests ``test_linear_range_expanding_curve`` and ``test_search_finds_expansion_edge``
     - gm/beta is about 0.54 V at tt. The signed curve compresses from the first point (-4.4 % at 100 mV at tt) and shows no expansion. Range 140.6 to 152.6 mV over corners, so the row is missed and stays pending.
   * - 4
     - Overdrive a follows the rppd sheet, because the X generator's drop is IREF times an rppd.
     - serious
     - Budgeted at 10 %; the resistor-ratio remedy waits for the corner work, and needs the reference of case S1 below.
     - replica bench as stretch rows budget_overdrive_low and _high, budget_drain_source_low and _high (every corner), ``make crossings`` (ss with res_bcs and ff with res_wcs, -40 C and 85 C, plain ngspice)
     - a = 0.143 to 0.154 V over the corners. At the crossings a = 0.130 to 0.169 V (-10 % to +17 %), u = 0.011 to 0.021 V. The case holds. u falls below the plan's 0.015 V at the cold corners (0.012 V at slow_cold) since the node current was halved.
   * - 5
     - CI time: 430 transients at 2 core-minutes each would take 108 minutes on 8 cores.
     - serious
     - Linear range by a 25 mV reference and a search (six or seven runs), each 4 GHz transient about 14 s of one core.
     - the timed CI run
     - A clean clone of the first full commit ran ``.ci/run`` in 298 s on 8 cores, of which the spec check took 272 s.
   * - 6
     - Extraction without wiring capacitance makes the extracted core read high.
     - serious
     - The extracted netlist will carry Magic's wiring capacitance.
     - the drawn core's extraction
     - Not run: the core is not drawn yet (listed in ``signoff/pending``).
   * - 7
     - X headroom at slow_cold, with X near 0.97 V.
     - minor
     - V_S at 0.18 V, generator source device at Vdsat of 0.07 V or less.
     - replica bench at slow_cold, stretch row budget_x_headroom
     - V_T at V_S = 0.18 V is 0.45 V at slow_cold, lower than the plan assumed, so X is 0.79 V and VDD - X is 0.29 V. The generator's source device has Vdsat near 0.125 V, above the 0.07 V of the fix, but 0.165 V of margin remains (generator_margin_v).
   * - 8
     - Load budget taken on the wrong conductance.
     - minor
     - 3 % of the node conductance found with ideal sinks.
     - node bench (.ac into node A, the load block alone at the same node voltages), stretch row budget_sink_share
     - 0.97 % to 3.28 %. Met except at fast_hot (3.28 %).
   * - 9
     - Buffer level against its gain.
     - minor
     - Wide PMOS near threshold, gm at least 5.5 mS.
     - buffer bench (.ac from a differential current into A and B, pin loads in place), stretch rows budget_buffer_gm, _gain and _bandwidth
     - gm 5.89 to 8.23 mS, gain 0.942 to 0.950 at 100 MHz, -3 dB at 1.16 to 1.61 GHz. OUT sits at 0.615 V at tt (supply bench), not 0.68 V, which leaves more headroom for the current source.
   * - 10
     - Sweep step biases the range.
     - minor
     - Interpolated crossing.
     - ``test_linear_range_known_crossing`` (known crossing at 160 mV), ``test_search_finds_compression_edge``
     - Both pass.
   * - 11
     - Two centres: gain at 3.95 GHz, flatness about 4.0 GHz.
     - minor
     - The datasheet states the centre of each figure.
     - README results table
     - Stated there.
   * - 12
     - Mismatch moves the range by about 1.5 mV.
     - minor
     - None.
     - linear bench, ten samples at tt
     - The spread is larger than estimated: sigma 6.4 mV, 135.2 to 157.4 mV. The mismatch row is missed and stays pending.
   * - S1
     - The resistor-ratio remedy of case 4 needs a V_REF that the macro does not have. IREF through rppd brings the sheet back, and a VDD divider passes the slow rows only because ss is paired with 1.08 V.
     - serious
     - Not built yet. The rule for the replica: V_REF is generated inside celtam_replica from kit devices, independent of VDD and of the rppd sheet, with its headroom budgeted at 1.08 V, its current, spread and start-up stated, and no VDD divider.
     - ``make crossings`` shows the spread that the reference must remove
     - a spans -10 % to +17 % at the crossings. The reference is listed in ``signoff/pending``.

# Crossings

`make crossings` runs each block's shortest bench as a plain ngspice deck at the crossings of doc/crossings.md, with the drawn blocks from their extractions (`signoff extract`) and the other blocks from their schematics. The sim and linear benches of the whole macro run through `signoff sim` on a configuration that the runner writes to build/crossings/crossings.toml, whose corners are the crossings and whose cells and benches are those of signoff/celtam.toml. On the design as it stands (doc/crossings.md, 100 runs) every run gives its figures and every row of the specification holds at every crossing and skew: gain at least 12.37 dBV^-1 (ss_bcs_hot), range at least 153.0 mV (ss_hbt_bcs_hot). The cells marked `miss` are stretch rows only:

- the range under the 200 mV stretch everywhere, and 153.0 mV at ss_hbt_bcs_hot under margin_range's 155 mV, which the issue asks of the corners;
- the buffer's -3 dB point at 0.961 GHz (ss_bcs_hot) and 0.954 GHz (ss_hbt_bcs_hot), under the plan's 1 GHz budget, as at slow_hot.

These are the failures we met on the way.

## Bare decks lacked the reference block

- Seen: network, transfer, node and buffer stopped at all six crossings with `unknown subckt ... celtam_reference`.
- Cause: celtam_replica places celtam_reference, and those decks did not include its file. signoff was not affected, since it supplies the cells of signoff/celtam.toml itself.
- Fix: the runner drops a deck's includes of listed cells and includes every [[cell]] of signoff/celtam.toml, as signoff does. Every bench now also includes spice/reference.spice and spice/core.spice. Run by hand on the schematic, transfer and replica still fail, since they probe the extracted core's nets.

## Probes of the extracted core

- Seen: transfer and replica failed at every crossing (`meas ... transfer_y ... failed`, no vector `xdut.xcore.xquad_drain1`).
- Cause: the benches probe the core's inner nets by their extracted names, which are flat (xquad_drain1), while the runner gave the core's schematic, where the net is xquad.drain1.
- Fix: the runner takes a drawn cell from build/extracted/CELL.spice, so the crossings simulate the same core as the corner runs, and `make crossings` extracts it first.

## HBT corner against the MOS corner

- Seen: with res, cap and hbt all at the passives' corner, a missed its target by -2.6 % at ss_bcs_hot and +2.5 % at ff_wcs_hot (budget_overdrive allows 2 %).
- Cause: a depends on the junctions' V_BE through the CTAT part V_BE / R_2. A copy of the ss_bcs_hot deck gave a = 0.1487 V with hbt wcs and 0.1454 V with hbt bcs, while the resistors moved it by only 0.6 mV (res wcs against bcs).
- Fix: the HBTs are transistors, so in the crossings of passives against transistors they stay with the MOS corner (hbt wcs with ss, bcs with ff), as the signoff corners pair them. a then lies within 1 % of its target at every crossing.
- Later: a slow MOS corner with a fast HBT corner moves a by about 2 % at 85 C, so the four MOS against HBT skews are now crossings of their own, with the sim and linear benches of the whole macro (doc/notes/reference-hbt-skew.md).

## Reference loop margin at ff_wcs_cold

The reference loop keeps 56.0 deg at ff_wcs_cold, the least of all runs (limit 55). With 2.4 pF on node 1 in place of 1.95 pF it rose to 57.1 deg on a copy, while the reference's start-up at slow_cold in ten samples rose from at most 903 ns to at most 1019 ns. We kept 1.95 pF (doc/notes/overdrive-reference.md).

Later the reference's input pair was degenerated for the threshold current of doc/notes/reference-hbt-skew.md, and its loop now keeps at least 70.0 deg at every crossing and skew (70.03 deg at ff_wcs_cold).

## Drawn blocks' schematics in the crossing decks

- Seen: once the input network and the buffer were drawn, transfer failed at every crossing (no vector `xdut.xcore.xquad_drain1`), and ngspice warned that celtam_core was defined twice.
- Cause: the runner dropped a deck's include only where it named a file of the cells' list, which for a drawn cell is its extraction. The decks' own includes of spice/core.spice and the other drawn schematics stayed, and they now came before the cells' netlists, so ngspice kept the schematic core and ignored the extracted one.
- Fix: the runner puts the cells' netlists, extractions of the drawn cells first, ahead of the first schematic of the configuration that a deck includes, so ngspice keeps the extracted definitions. A drawn cell's schematic stays behind them, for the children (celtam_quad, celtam_load) that a block bench places alone. Our first fix dropped the drawn schematics altogether, which took celtam_load away from the node bench's copy of the load.

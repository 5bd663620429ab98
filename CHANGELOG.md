# Changelog

Every release has an entry headed `## <version>` (the version in pyproject.toml);
`make release` refuses without it, and while signoff/open-figures.toml holds a row.

## 0.2.0

- CTLE sign-off sees the wiring resistance: the whole block is also extracted in RC mode
  (kpex 2.5D, TICER 1 ps) and that view (`ctle_pex_rc.spice`, run with KLU) signs off the peaking
  and peak-frequency rows at typical and ss/wcs/wcs/125 C; the report names each row's view. The source
  path's wiring was widened (3 um source tracks and trunks, 2.3 um bank source columns) and
  a resistance budget written beside the capacitance budget (hand_analysis.md s.11); the
  peak frequency at ss/wcs/wcs/125 C on the RC view is an open figure (a lower load would
  close it but costs the eye).
- Layouts of the CML driver and the phase detector, signed off through the one flow (kit DRC 0,
  LVS match on both tools, own rules, electromigration, kpex extraction, post-layout benches
  at typical and two extreme corners); what the extraction does not meet is on the
  open-figures list with its measured value.
- `drill.gen.cml_latch`: a compact CML latch cell (loads over the pairs, the tracking and
  cross pairs facing one channel, one short track per output, common-centroid pairs, end
  dummies, ptap ring) as a floorplan block; the phase detector's latches and XORs and the
  driver's flip-flops are drawn with it.
- CML driver: benches start from a logic state (the supply-current rows were a start-up
  artefact of the shared tail bias, hand_analysis.md s.6); FF2 samples the pre-driver output so
  FF1's slave drives only the main pre-driver; per-latch currents and loads; post legs 10/20/40
  units (even, so every matched device has half its fingers each way round).
- A sign-off cell declares the internal nets it labels for its benches (`Cell.probes`); the
  ngspice runner gives each process its own deck folder.
- One sign-off flow, `drill.signoff`: a cell is described once (`Cell`: GDS, top cell, LVS
  and simulation netlists, ports, own rules, post-layout benches with their spec rows) and
  one runner (`Flow`) takes it through kit DRC, LVS (KLayout and netgen), own rules,
  extraction and the benches, writing one report format (report.md + report.json).
  Capacitor banks and primitives sign off through it; blocks register their cells
  (`drill.signoff.register`); `drill signoff <set-or-cell>` runs it.
- Kit DRC runs once over all the cells of a test session side by side, split per cell;
  DRC, LVS and extraction results are shared between tests through a content-keyed cache.
- `check/` holds checkers only: the primitives' report and post-layout benches moved to
  `drill.signoff.prims` / `prims_post`, the capacitor-bank sign-off and its ratio bench to
  `drill.signoff.capbank` / `capbank_bench`.
- One list of open figures (signoff/open-figures.toml), read by the tests and printed by CI;
  no skipped or expected-to-fail test remains (a test scans for them).
- `make release` gate; `make bench-signoff` prints the time of each sign-off stage.
- CTLE laid out anew as a stack on one axis of symmetry (`blocks/ctle/layout/stack.py`):
  floating peaking bank between the sources (a quarter of the MIM), re-centred with the
  extraction in the loop (hand_analysis.md section 11), folded tails and offset DAC, the fast
  nets in mirror-image trunks, electromigration checked against the kit's limits
  (`drill.tech.em`). `make signoff` leaves the extracted view `build/ctle/signoff/ctle_pex.spice`
  and runs every bench on it at five corners; the CTLE signs off through `drill.signoff`.
- The floorplan stacker and the block contract are the library's (`drill.gen.floorplan`,
  routing choices as a `Routing`), shared by the CTLE, the CML driver and the phase detector.
- `make signoff` of the CTLE: the schematic view runs while kpex extracts, the offset Monte
  Carlo visits the 32 offset codes in one DC sweep (under 6 min on 2 cores with the CC view
  alone; the RC view adds its extraction, about 12 min, and its AC decks).
- Capacitor arrays: every R in [1, 2] at every unit (plain rectangle beside the slot and the
  stub), a centroid-keeping refinement against curved gradients with row-by-row and spiral
  baselines in every report, `drill ring --around` with the inner cell's CDL.
- Next release's blocks at schematic level: the 5 Gb/s CML driver with two-tap de-emphasis
  (`blocks/cml_driver`) and the bang-bang phase detector (`blocks/bbpd`), each with its
  hand analysis, specification, benches over corners and mismatch, views and datasheet.

## 0.1.0

- Matched layout primitives (pairs, mirrors, resistor strings, guard rings, shielded routes),
  common-centroid capacitor arrays (`cc_array`, `drill capbank`), the kit DRC/LVS/PEX runners,
  and the trimmable 1.2 V CTLE (design, benches, datasheet, layout).

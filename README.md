# drill-cells

Matched layout primitives for IHP SG13G2, drawn with gdstk, and a trimmable 1.2 V CTLE built
from them and signed off with the kit's own checks.

```bash
make ctle       # main job: sets everything up, runs the CTLE benches (CODE=0..7 CORNER=tt|ss|ff|sf|fs), prints the figures
make test       # sets everything up, runs every test and planted fault (what CI runs)
```

Both commands build their own Python environments (`.venv` with Python 3.11 for the library,
`.venv-kpex` with Python 3.12 for klayout-pex) from PyPI; the EDA tools (KLayout, Magic, Netgen,
ngspice, xschem) and the kit (`$PDK_ROOT/ihp-sg13g2`) are those of this machine kind.

## Capacitor arrays

`make capbank` writes the statement's example bank to `build/`.
`drill capbank --ratios 1.2,5.8,7,7,8 --unit cmim_u1 -o build/capbank.gds` (or, in Python,
`bank = cc_array(ratios=[1,2,4], unit="cmim_u1"); bank.place(); bank.route(shield=True);
bank.write("build/")`) writes the GDS, CDL, simulation subcircuit, xschem symbol and a report
with the library's own layout-rule check and gradient table; `--signoff` adds kit DRC, LVS and
the extracted-ratio bench. `make capbank-signoff` regenerates `src/drill/gen/capbank/signoff.md`
(through `drill.signoff.capbank`).
A non-unit part (1 < R < 2) is the paper's slotted rectangle, else its stub, else (R near 1
on a small unit) a plain rectangle with the unit's perimeter-to-area ratio, so every R draws
at every named unit. Reports give the linear-gradient and bowl error and the worst
correlation of the placement beside a row-by-row fill and a spiral (`drill.place.baselines`).

## The CTLE

`src/drill/blocks/ctle/` holds the block: parameter set (`params.json`), hand analysis,
specification table (`spec.json`, the statement's figure beside ours), Jinja2 netlists, xschem
views, benches, calibration and datasheet (`datasheet/`).

```bash
make ctle CODE=5 CORNER=ss   # benches at one code and corner, figures printed
make mc N=400                # offset Monte Carlo before/after trim (SEED=1)
make ctle-spec               # every row against its limit at every corner; non-zero on a failure
make signoff                 # layout: kit DRC, LVS (KLayout + netgen), own rules, electromigration,
                             # extraction and every bench on the extracted view at typical and four
                             # extreme corners (FORM=full: Monte Carlo N=400 instead of 100)
```

The layout (`blocks/ctle/layout/`) is one cell per function, each drawn by the library's
generators: cross-quad input pair, common-centroid tail mirror, interleaved rppd loads, the
degeneration with its gain trim, the 3-bit peaking bank placed by `cc_array` (floating between
the two sources), the offset DAC. They stack on one vertical axis of symmetry (`drill/gen/floorplan`, shared by every block):
bank, tails, degeneration, pair, DAC, loads, facing in pairs across three routing bands, with
the fast nets in mirror-image vertical trunks. `make signoff` leaves `build/ctle/signoff/ctle.gds`
(top cell `ctle`) and two extracted views, each a subcircuit `ctle` with the schematic's pins
in the schematic's order, simulatable with the kit models, to drop into a bench in place of
the schematic: `ctle_pex_rc.spice`, the whole block's kpex RC extraction (wiring resistance
and capacitance, TICER-reduced; it selects the KLU solver), which signs off the current,
peaking, peak-frequency, peaking-step and bank-code-step rows at
typical and ss/wcs/wcs/125 C, and `ctle_pex.spice`, capacitances only with the bank path's
resistance put back, for the other corners, the eye, PSRR and offset Monte Carlo. It
rewrites `blocks/ctle/layout/signoff.md` (per corner: schematic, extracted, which view,
limit, margin; what the wiring resistance costs; the capacitance and resistance budgets
against extraction) and `layout.png` from the measured results.

## The bang-bang phase detector (issue 13)

`src/drill/blocks/bbpd/` holds a 5 Gb/s full-rate Alexander phase detector from CML latches
(issue 13): parameter set, hand analysis, specification (`spec.json`, the issue's figure
beside ours), Jinja2 netlists, xschem views, benches and datasheet (`datasheet/`). Pins
`vdd vss dp dn clkp clkn upp upn dnp dnn qp qn iref`; input levels in the datasheet.

```bash
make bbpd CORNER=ss RES=wcs TEMP=125  # PD characteristic, lock point, latch tau and metastability
                                      # window, data decisions and sensitivity at one corner
make bbpd-mc N=100                    # sampler offsets (SEED=1) and the lock point's spread
make bbpd-spec                        # full form over cornerMOSlv x cornerRES x temperature;
                                      # non-zero while a row fails (unmet rows: signoff/open-figures.toml)
```

The link bench through the whole chain (driver, channel, CTLE, PD) is not built yet (issue 13).

```bash
make bbpd-signoff                     # layout: kit DRC, LVS (KLayout + netgen), own rules, kpex
                                      # extraction, post-layout benches at tt and two extremes,
                                      # clock-route mismatch; rewrites blocks/bbpd/layout/signoff.md
drill signoff bbpd                    # the same cell through the one sign-off flow
```

The layout (`blocks/bbpd/layout/`) draws every CML latch as one compact cell of the library's
`gen.cml_latch` (its two rppd loads directly over the tracking and cross pairs, which face one
channel holding their drain tracks, the cross gates' tracks just below it; clock pair and
folded tail underneath; common-centroid pairs, end dummies, one ptap ring; only the outputs,
inputs, clocks, bias, supply and vss leave the cell), each XOR as a `gen.mos_array` with its
loads (`gen.floorplan.rload`). The data half and the edge half are two tiers facing one
routing band, mirror images about it: each master beside its slave, the masters' outputs on
the band tracks nearest their tier, every sampler and its counterpart at the same x, so both
samplers take each clock from one track at the same x (no trunk). The parasitic budget per
latch output (`layout/parasitics.py`, hand analysis s.9) is reported beside the extraction.
It leaves `build/bbpd/signoff/bbpd.gds` and the extracted view
`build/bbpd/signoff/bbpd_pex.spice` (subcircuit `bbpd`, the schematic's pins in its order).

## The CML driver (issue 12)

`src/drill/blocks/cml_driver/` holds a 5 Gb/s CML driver with two-tap de-emphasis (pins
`vdd vss dp dn clkp clkn outp outn iref de0 de1 de2`): a CML flip-flop pair retimes the data
and makes the one-UI-delayed copy, main and post-cursor current-steering stages share 2 x 50 ohm
rppd back-terminations. Same layout of files as the CTLE: `params.json`, `hand_analysis.md`,
`spec.json` (the issue's figure beside ours; supply current revised to 21 mA there, with its
reason), Jinja2 netlists, xschem views, benches and a generated datasheet (`datasheet/`).

```bash
make driver CODE=5 CORNER=ss RES=wcs TEMP=125   # swing, de-emphasis per code, termination, current, eyes
make driver-link [CTLE_NETLIST=build/ctle/signoff/ctle_pex.spice]   # driver -> channel -> CTLE
make driver-spec [DRIVER_MC_N=100]               # full form; non-zero on a failing row
make driver-datasheet                            # datasheet/ from driver-spec's results
make driver-signoff                              # layout: kit DRC, LVS (both tools), own rules,
                                                 # electromigration, CC extraction, post-layout
                                                 # benches at typical and two extreme corners
```

The layout (`blocks/cml_driver/layout/`, issue 12) is built from the library: each latch is
one compact `drill.gen.cml_latch` cell (loads over its pairs, its own tail, each output one
short channel), FF1's master, slave and the main pre-driver abutting in data order; the
pre-driver with the post-tap switches and the output stage are `drill.gen.floorplan.arrayblock`
arrays of kit MOS fingers with their own rppd loads (`resblock`, interleaved strings) above
them inside one guard ring; the output stage's and pre-drivers' tails are one array on the
axis. The blocks are stacked with the shared floorplan (`gen/floorplan`): the bias block on
the axis, the MOS tier above it, the tails' drains, iref and vss in Metal5 trunks, every fast
net inside its block or on one short band track. `make driver-signoff` (or `drill signoff
cml_driver`) leaves `build/cml_driver/signoff/cml_driver.gds` and
`build/cml_driver/signoff/cml_driver_pex.spice` (subcircuit `cml_driver`, the schematic's
pins in its order) and rewrites `layout/signoff.md` and `layout/layout.png`; the report holds
each fast net's extracted wiring and largest couplings against the parasitic budget of the
hand analysis (`layout/parasitics.py`). Every bench starts from a logic state (both clocks
high at t = 0), not from a latch held with no history.

## Sign-off checks

| command | what it runs | passes when |
|---|---|---|
| `drill drc GDS [--top CELL] [--final]` | the kit's full KLayout DRC deck (`--no_density` unless `--final`), fresh run folder | zero violations in the report database |
| `drill lvs GDS NETLIST [--top CELL]` | the kit's KLayout LVS (deep) **and** Magic `ext2spice` compared by netgen with the kit's setup | both match: every net, pin (by name), device (W, L) and, on the netgen side, finger count |
| `drill pex GDS --top CELL` | klayout-pex 2.5D RC with MIM devices black-boxed, Magic C as cross-check | writes `build/pex/<cell>/<cell>_pex.spice`, simulatable with the kit models |

Kit quirks handled (see `../shared/sg13g2-toolchain.md`): the kit LVS exits 0 on a mismatch
and reports a stale PASS from a reused folder, so the verdict is read from the `.lvsdb`
cross-reference in a fresh folder; it also matches a renamed top pin and ignores `ng`, so pin
names are compared explicitly and netgen compares fingers one by one (the reference is
expanded to fingers, parallel merging off for MOS). Magic needs every sub-cell flattened
(`gds flatglob`) or it leaves black boxes. The PDK variable of this machine points at sky130A,
so every tool is run with `PDK=ihp-sg13g2`.

## One sign-off flow

`drill signoff NAME` (a set: `capbank`, `prims`, or a block that registered itself; or one
cell of a set, e.g. `pair_stmt`) takes every cell through kit DRC (one batched run for all
cells, split per cell), LVS (KLayout and netgen), own rules, kpex extraction (once per cell
content, shared) and the post-layout benches, and writes `report.md` + `report.json`.
Every figure is held against `signoff/open-figures.toml`, the one list of figures not yet
met (CI prints it at the end of every run); `make release` refuses while it holds a row.
`make bench-signoff CPUS=0,1` prints the time of each stage. A block describes its cells
with `drill.signoff.Cell` and registers them: see `src/drill/signoff/registry.py`. The CTLE
does (`blocks/ctle/signoff_cells.py`), and `make signoff` runs its checks and extractions
through the same flow, adding the CTLE's own report.

## Matched primitives

`drill pair | mirror | rstring | ring | route` write GDS, LVS netlist (.cdl), simulation
subcircuit (.spice) and xschem symbol (.sym) side by side; `drill primcheck` runs the
library's own rules (closed guard ring, end dummies, shared orientation). `make prims` runs
every size through the sign-off flow and writes `build/prims/report.md`.

## Layout of the code

```
src/drill/
  tech/     layer numbers and rule values read from the kit by name
  pcell/    kit SG13_dev PCells run under `klayout -zz`, exported per cell to build/pcells/
  check/    DRC, LVS, PEX runners, own-rule checkers and the reference-netlist reader
  sim/      ngspice runner: corners by name, reproducible mismatch Monte Carlo, parallel jobs
  place/    the common-centroid placer (pure, no I/O)
  gen/      generators: capacitor arrays, MOS rows/pairs/mirrors, rppd strings, rings, routes,
            the compact CML latch cell (cml_latch.py: sizes, fingers, load and net names in,
            a floorplan block out), block floorplans (floorplan/: blocks with escapes stacked
            on one axis, bands, trunks)
  signoff/  the one sign-off flow (cells, runner, report, registry), open figures, release gate
  blocks/   circuit blocks, each in its own folder (ctle/: design, benches, layout, datasheet)
  cli/      the `drill` command
tests/      tests; tests/cases/ holds inputs the project writes itself
```

Build products (GDS, reports, extraction, waveforms) go to `build/`, which is never committed.

## Packages

All Python packages the statement names are served by PyPI and pinned in `pyproject.toml`
(gdstk, klayout, numpy, scipy, jinja2, spicelib, pytest); klayout-pex is pinned in the
`Makefile`. pypdf reads the kit's electromigration limits from its process specification
(`drill.tech.em`).

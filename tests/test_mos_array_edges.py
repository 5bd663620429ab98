"""build_array at its edges: a single nmos row without spines (nothing beyond the row's
diffusion in x) at L = 6 um, and a one-gate row. Kit DRC 0 (one batch run for all),
LVS match. Planted faults, each the pre-fix geometry, must be caught:
  old_ring    ring at ring_gap() from the bbox only -> its pSD within pSD.d of the Activ
  old_gate    gate contact placed as if a one-gate row had no strips -> M1.b
  old_tracks  Metal2 tracks cut back to one track pitch past the end gates -> the end
              strips' Via1 land on nothing (LVS).
A three-row array (rows stacked channel to channel, then gate side to gate side; the walled-in
rows tie their dummy gates to a gate track) is DRC clean and LVS matches; a walled-in row
without that track is refused (its dummy stubs would have run across the rows above).
Two rows of long narrow fingers (L = 6 um, W = 0.35 um) over a narrow shared channel keep
their gates apart (LVS match); the pre-fix gate poly, drawn L/2 below the PCell's gate end,
ran across the diffusion into the channel onto the other row's gates (LVS must fail)."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

import drill.gen.mos as mos
import drill.gen.mos_array as mos_array
from drill.check.drc import run_drc_batch
from drill.check.lvs import run_lvs
from drill.errors import DrillError
from drill.gen.mos import Dims, RowPlan, um
from drill.gen.mos_array import ArraySpec, build_array, ring_gap
from drill.gen.pins import pin
from drill.tech import layer, snap

OUT = Path(__file__).resolve().parents[1] / "build" / "tests" / "mos_array_edges"
DEV = "sg13_lv_nmos"
WF = 1.0


def _long_spec(name: str) -> ArraySpec:
    """D M M D at L = 6 um: the outer strips lie far beyond a track pitch from the end gates."""
    plan = RowPlan(["B", "G", "G", "B"], ["MD", "M1", "M1", "MD"], ["S", "S", "D", "S", "S"],
                   ["S", "D"], ["G"])
    return ArraySpec(name, DEV, WF, 6.0, [plan], [], [], [], "B")


def _one_spec(name: str) -> ArraySpec:
    plan = RowPlan(["G"], ["M1"], ["S", "D"], ["S", "D"], ["G"])
    return ArraySpec(name, DEV, WF, 0.13, [plan], [], [], [], "B")


def _three_spec(name: str, walled_tie: bool = True) -> ArraySpec:
    """Three rows D M M D; dummy gates on S (a gate track S in every row, or, when not
    walled_tie, missing in the last row, which lies gate side up against the row above)."""
    plans = []
    for k in range(3):
        gt = ["G", "S"] if walled_tie or k < 2 else ["G"]
        plans.append(RowPlan(["S", "G", "G", "S"], ["MD", "M1", "M1", "MD"], ["S", "S", "D", "S", "S"],
                             ["S", "D"] if k % 2 == 0 else ["D", "S"], gt, "S"))
    return ArraySpec(name, DEV, WF, 0.5, plans, ["S", "D", "G"], ["G", "D", "S"], [], "B")


def _three_cdl(name: str, info) -> str:
    return "\n".join([f".SUBCKT {name} D G S B",
                      f"M1 D G S sub! {DEV} w={um(WF * 6)} l=0.5u ng=6 m=1",
                      f"MD S S S sub! {DEV} w={um(WF * 6)} l=0.5u ng=6 m=1",
                      f"R1 B sub! {info.ring.device} {info.ring.cdl_params()}", ".ENDS", ""])


def _narrow_spec(name: str) -> ArraySpec:
    """Two rows, G1 above and G2 below one shared channel, L = 6 um, W = 0.35 um fingers."""
    plans = [RowPlan(["B", g, g, "B"], ["MD", m, m, "MD"], ["S", "S", dn, "S", "S"], ["S", dn], [g])
             for g, m, dn in (("G1", "M1", "D1"), ("G2", "M2", "D2"))]
    return ArraySpec(name, DEV, 0.35, 6.0, plans, ["S"], ["S"], [], "B")


def _narrow_cdl(name: str, info) -> str:
    return "\n".join([f".SUBCKT {name} D1 D2 G1 G2 S B",
                      f"M1 D1 G1 S sub! {DEV} w=0.7u l=6u ng=2 m=1",
                      f"M2 D2 G2 S sub! {DEV} w=0.7u l=6u ng=2 m=1",
                      f"MD S B S sub! {DEV} w=1.4u l=6u ng=4 m=1",
                      f"R1 B sub! {info.ring.device} {info.ring.cdl_params()}", ".ENDS", ""])


def _old_poly_start(row):
    """Pre-fix: the gate poly started L/2 below the PCell gate's end, wherever that was."""
    return row.poly_y[1] - row.l / 2


def _cdl(name: str, info, l: float, ng: int, dummies: int) -> str:
    lines = [f".SUBCKT {name} D G S B",
             f"M1 D G S sub! {DEV} w={um(WF * ng)} l={um(l)} ng={ng} m=1"]
    if dummies:
        lines.append(f"MD S B S sub! {DEV} w={um(WF * dummies)} l={um(l)} ng={dummies} m=1")
    lines += [f"R1 B sub! {info.ring.device} {info.ring.cdl_params()}", ".ENDS"]
    return "\n".join(lines) + "\n"


def _old_ring(top, pol):
    """Pre-fix: ring_gap() around the bounding box only."""
    (x0, y0), (x1, y1) = top.bounding_box()
    g = ring_gap()
    return (x0 - g, y0 - g, x1 + g, y1 + g)


def _old_gate_y(row, d):
    """Pre-fix: a row without a pitch taken as having no strips beside the gate."""
    import math
    half_gap = row.pitch / 2 - d.m1_w if row.pitch else d.m1_s
    dy = math.sqrt(max(0.0, d.m1_s ** 2 - half_gap ** 2)) if half_gap < d.m1_s else 0.0
    return snap(max(row.act_y[1] + d.cont_poly_act, row.strip_y[1] + dy + d.m1_end), up=True)


def _cut_tracks(cell: gdstk.Cell, info):
    """Pre-fix track span: one track pitch past the end gates; Metal2 beyond it removed."""
    d = Dims()
    r = info.rows[0]
    keep = gdstk.rectangle((r.gates_x[0] - d.track_pitch, -1e3), (r.gates_x[-1] + d.track_pitch, 1e3))
    lay, dt = layer("Metal2")
    m2 = [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    cell.remove(*m2)
    cell.add(*gdstk.boolean(m2, keep, "and", layer=lay, datatype=dt))


def _write(spec: ArraySpec, l: float, ng: int | None, dummies: int, patch=None, post=None, cdl_of=None):
    with pytest.MonkeyPatch.context() as mp:
        for mod, attr, fn in patch or []:
            mp.setattr(mod, attr, fn)
        lib, info = build_array(spec)
    top = next(c for c in lib.cells if c.name == spec.name)
    # pins mid-track (away from the track ends, which old_tracks cuts)
    for net, ts in info.tracks.items():
        x0, y0, x1, y1 = ts[0]
        pin(top, net, snap((x0 + x1) / 2), (y0 + y1) / 2, "Metal2", Dims().track_w / 2)
    if post:
        post(top, info)
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{spec.name}.gds"
    lib.write_gds(str(gds))
    cdl = OUT / f"{spec.name}.cdl"
    cdl.write_text(cdl_of(spec.name, info) if cdl_of else _cdl(spec.name, info, l, ng, dummies))
    return gds, cdl, info


@pytest.fixture(scope="module")
def cases():
    return {
        "edge_long": _write(_long_spec("edge_long"), 6.0, 2, 2),
        "edge_one": _write(_one_spec("edge_one"), 0.13, 1, 0),
        "edge_three": _write(_three_spec("edge_three"), 0.5, None, 0, cdl_of=_three_cdl),
        "edge_narrow": _write(_narrow_spec("edge_narrow"), 6.0, None, 0, cdl_of=_narrow_cdl),
        "edge_narrow_old_poly": _write(_narrow_spec("edge_narrow_old_poly"), 6.0, None, 0,
                                       patch=[(mos, "gate_poly_start", _old_poly_start)],
                                       cdl_of=_narrow_cdl),
        "edge_long_old_ring": _write(_long_spec("edge_long_old_ring"), 6.0, 2, 2,
                                     patch=[(mos_array, "_ring_inner", _old_ring)]),
        "edge_one_old_gate": _write(_one_spec("edge_one_old_gate"), 0.13, 1, 0,
                                    patch=[(mos, "gate_contact_y", _old_gate_y)]),
        "edge_long_old_tracks": _write(_long_spec("edge_long_old_tracks"), 6.0, 2, 2,
                                       post=_cut_tracks),
    }


def test_no_spines_and_track_reach(cases):
    _, _, info = cases["edge_long"]
    assert not info.spines
    d, r = Dims(), info.rows[0]
    for x0, _, x1, _ in info.tracks["S"]:
        assert x0 <= r.strips_x[0] - d.v1 / 2 - d.vn_end + 1e-9
        assert x1 >= r.strips_x[-1] + d.v1 / 2 + d.vn_end - 1e-9


def test_drc_one_batch(cases):
    names = ["edge_long", "edge_one", "edge_three", "edge_narrow", "edge_long_old_ring",
             "edge_one_old_gate"]
    res = run_drc_batch({n: (cases[n][0], n) for n in names})
    for n in ("edge_long", "edge_one", "edge_three", "edge_narrow"):
        assert res[n].clean, res[n].table()
    assert res["edge_long_old_ring"].counts["pSD.d"] > 0, res["edge_long_old_ring"].table()
    assert res["edge_one_old_gate"].counts["M1.b"] > 0, res["edge_one_old_gate"].table()


@pytest.mark.parametrize("name", ["edge_long", "edge_one", "edge_three", "edge_narrow"])
def test_lvs_match(cases, name):
    gds, cdl, _ = cases[name]
    r = run_lvs(gds, cdl, name)
    assert r.ok, r.summary()


def test_lvs_catches_floating_end_strips(cases):
    gds, cdl, _ = cases["edge_long_old_tracks"]
    r = run_lvs(gds, cdl, "edge_long_old_tracks")
    assert not r.ok, r.summary()


def test_three_rows_stack(cases):
    """Row 1 mirrored below row 0 (channels facing), row 2 unmirrored below row 1 (gate
    sides facing): the rows' Activ do not overlap and keep their order downward."""
    _, _, info = cases["edge_three"]
    ys = sorted({round(t[1], 3) for t in info.tracks["D"]}, reverse=True)
    assert len(info.tracks["D"]) == 3 and len(ys) == 3
    assert len(info.tracks["S"]) == 3 + 3          # sd track and gate track per row


def test_walled_row_without_tie_track_is_refused():
    with pytest.raises(DrillError, match="row 2 faces another row"):
        build_array(_three_spec("edge_three_bad", walled_tie=False))


def test_lvs_catches_gate_poly_into_the_channel(cases):
    gds, cdl, _ = cases["edge_narrow_old_poly"]
    r = run_lvs(gds, cdl, "edge_narrow_old_poly")
    assert not r.ok, r.summary()

"""The phase detector's one parameter set (params.json) and its pins."""
from __future__ import annotations

import copy
import json
from pathlib import Path

from ...errors import DrillError
from ..common import with_entry
from ..ctle.design import rppd_ohm  # noqa: F401  (the kit's rppd formula, one copy)

HERE = Path(__file__).resolve().parent
PARAMS_FILE = HERE / "params.json"
PINS = ["vdd", "vss", "dp", "dn", "clkp", "clkn", "upp", "upn", "dnp", "dnn", "qp", "qn", "iref"]
DEVICES = ("ref", "tail", "clock", "track", "cross", "sampler_track", "sampler_cross",
           "sampler_tail", "sampler_load", "load", "xor_bottom", "xor_top", "shift")
LATCHES = ("d1m", "d1s", "d2m", "d2s", "e1m", "e1s", "e2m", "e2s")
XORS = ("xup", "xdn")
SAMPLERS = ("d1m", "e1m")         # the latches that see the line: data and edge samplers


def load(path: Path | str | None = None) -> dict:
    p = Path(path or PARAMS_FILE)
    try:
        data = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read BBPD parameter file {p}: {e}") from None
    validate(data)
    return data


def validate(p: dict):
    for key in DEVICES + ("bench", "supply_v", "iref_a"):
        if key not in p:
            raise DrillError(f"BBPD parameters: missing section {key!r}")
    for key in DEVICES:
        for k in ("w", "l"):
            if not p[key].get(k, 0) > 0:
                raise DrillError(f"BBPD parameters: {key}.{k} must be > 0, got {p[key].get(k)}")


def mutate(p: dict, path: str, value) -> dict:
    """A copy with one entry changed ('track.w' = 2.0): what-ifs."""
    q = with_entry(p, path, value, "BBPD")
    validate(q)
    return q


def with_fault(p: dict, inst: str, **sizes) -> dict:
    """A copy where one instance (e.g. 'd1m_tr1') is drawn with other sizes: planted faults."""
    q = copy.deepcopy(p)
    q.setdefault("_faults", {})[inst] = sizes
    return q


def ui(p: dict) -> float:
    return 1.0 / p["bench"]["data_rate_bps"]

"""Reading and rewriting the CDL/SPICE reference netlists the LVS checks compare against.

The kit's KLayout LVS wants the CDL conventions of its xschem symbols (M..., R... ptap1,
R... $[rppd], C... cap_cmim). Magic's ext2spice writes what netgen compares, where
taps are not devices and fingers are separate devices, so the reference is rewritten:
  * ptap1/ntap1 are removed and their two nets merged (Magic joins them by the tap); where
    two pins meet on one substrate (a guard ring around a tapped block) Magic extracts one
    port, named after the first label; the reference keeps the first of the two pins;
  * a MOS with ng=N (and m=M) becomes N*M devices of width w/N, so that netgen, with
    parallel merging off for MOS, compares finger count as well as total width;
  * a poly resistor in the kit's CDL form `R1 a b <value> $SUB=<body> $[rppd] w= l= b= m=`
    becomes m devices `X.. a b <body> rppd w= l=`, the form Magic's ext2spice writes
    (value and b are not compared: the kit's netgen setup deletes b).
  * a cap_cmim written in the kit's CDL form (C... cap_cmim w= l= m=M) becomes M subcircuit
    devices X... cap_cmim w= l=, the form Magic extracts. A non-rectangular MIM plate (the
    slotted and stub non-unit capacitors) is sized by neither kit extractor: KLayout gives
    w=l=0 and Magic the bounding box; such a line carries the bounding box as bw= bl=, which
    is what netgen is then given (the true area and perimeter are checked elsewhere, see
    drill.check.rules_capbank).
  * lines written as "*netgen: <device line>" are devices only Magic extracts: the kit's
    KLayout LVS drops a cap_cmim whose two plates share a net (a grounded dummy), so a CDL
    for both tools lists such dummies as this comment, which KLayout skips and netgen gets.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from ..errors import DrillError

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TAPS = ("ptap1", "ntap1")
POLY_RES = ("rsil", "rppd", "rhigh")
MIM_MODELS = ("cap_cmim",)
NETGEN_ONLY = re.compile(r"(?im)^\*netgen:[ \t]*")


def si(text: str) -> float:
    """'4u' -> 4e-6, '0.6084p' -> 6.084e-13, '1.5e-6' -> 1.5e-6."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise DrillError(f"not a number: {text!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


@dataclass
class Subckt:
    name: str
    pins: list[str]
    lines: list[str] = field(default_factory=list)  # body, continuation lines joined


def parse(text: str, keep_netgen: bool = False, exact_case: bool = False) -> dict[str, Subckt]:
    """Subcircuits of a SPICE/CDL text, keyed by upper-cased name (SPICE is case-blind).

    keep_netgen: keep "*netgen: <device>" lines in the bodies, prefix and all (the other
    comments are dropped); exact_case: key by the name as written."""
    joined: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or (line.startswith("*") and not (keep_netgen and NETGEN_ONLY.match(line))):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in joined:
        low = line.lower()
        if low.startswith(".subckt"):
            parts = line.split()
            cur = Subckt(parts[1], [p for p in parts[2:] if "=" not in p])
            subs[cur.name if exact_case else cur.name.upper()] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and not low.startswith("."):
            cur.lines.append(line)
    if not subs:
        raise DrillError("reference netlist has no .SUBCKT")
    return subs


def _params(tokens: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def for_netgen(text: str, top: str) -> str:
    """The reference rewritten for netgen against a Magic extraction (see module doc)."""
    subs = parse(NETGEN_ONLY.sub("", text))
    if top.upper() not in subs:
        raise DrillError(f"reference netlist has no .SUBCKT {top}")
    out = []
    for sub in subs.values():
        alias: dict[str, str] = {}

        def find(n: str) -> str:
            while n in alias:
                n = alias[n]
            return n

        body: list[str] = []
        for line in sub.lines:
            tok = line.split()
            model = next((t for t in tok[1:] if "=" not in t and t.lower() in TAPS), None)
            if tok[0][0] in "Rr" and model:
                a, b = find(tok[1]), find(tok[2])
                keep, drop = (a, b) if a in sub.pins else (b, a)
                if a in sub.pins and b in sub.pins and sub.pins.index(b) < sub.pins.index(a):
                    keep, drop = b, a   # two pins on one substrate: Magic keeps the first
                if drop != keep:
                    alias[drop] = keep
                continue
            body.append(line)
        lines = []
        for line in body:
            tok = line.split()
            name, rest = tok[0], tok[1:]
            nodes = [t for t in rest if "=" not in t]
            params = _params(rest)
            model = nodes[-1].lower()
            if name[0] in "Rr" and (res := _poly_res(rest)) is not None:
                a, b, body, model, w, l_, m = res
                for k in range(m):
                    suffix = f"_{k}" if m > 1 else ""
                    lines.append(f"X{name[1:]}{suffix} {find(a)} {find(b)} {find(body)} {model} "
                                 f"w={w} l={l_}")
            elif name[0] in "MmXx" and model in MOS_MODELS:
                ng = int(float(params.pop("ng", "1")))
                m = int(float(params.pop("m", "1")))
                w = si(params.pop("w")) / ng
                l_ = params.pop("l")
                d, g, s, b = (find(n) for n in nodes[:4])
                for k in range(ng * m):
                    lines.append(f"X{name[1:]}_{k} {d} {g} {s} {b} {model} w={w * 1e6:.6g}u l={l_}")
            elif name[0] in "CcXx" and model in MIM_MODELS:
                m = int(float(params.get("m", "1")))
                w = params.get("bw", params.get("w"))
                l_ = params.get("bl", params.get("l"))
                p, q = (find(n) for n in nodes[:2])
                for k in range(m):
                    lines.append(f"X{name[1:]}_{k} {p} {q} {model} w={w} l={l_}")
            else:
                lines.append(" ".join([name] + [find(n) if n in nodes[:-1] else n for n in rest]))
        pins = [p for p in sub.pins if p not in alias]   # a pin merged away is not a port
        out.append(f".subckt {sub.name} {' '.join(pins)}\n" + "\n".join(lines) + "\n.ends\n")
    return "\n".join(out)


def _poly_res(rest: list[str]):
    """(a, b, body, model, w, l, m) of a kit-CDL poly resistor line, else None."""
    model = next((t.strip("$[]").lower() for t in rest
                  if t.startswith("$") and t.strip("$[]").lower() in POLY_RES), None)
    body = next((t.split("=", 1)[1] for t in rest if t.upper().startswith("$SUB=")), None)
    if model is None or body is None or len(rest) < 2:
        return None
    params = _params([t for t in rest if not t.startswith("$")])
    try:
        m = int(float(params.get("m", "1")))
    except ValueError:
        raise DrillError(f"resistor multiplier not a number: m={params.get('m')}") from None
    if "w" not in params or "l" not in params:
        raise DrillError(f"{model} line without w= and l=: {' '.join(rest)}")
    return rest[0], rest[1], body, model, params["w"], params["l"], m

"""drill drc | lvs | pex: the sign-off checks on a GDS."""
from __future__ import annotations


def _drc(a) -> int:
    from ..check.drc import run_drc

    r = run_drc(a.gds, a.top, final=a.final)
    print(r.table())
    print(f"  ({'final tile, density on' if a.final else 'non-final tile, density off'}; "
          f"{r.seconds:.1f} s; run folder {r.run_dir})")
    return 0 if r.clean else 1


def _lvs(a) -> int:
    from ..check.lvs import run_lvs

    r = run_lvs(a.gds, a.netlist, a.top)
    print(r.summary())
    print(f"  ({r.seconds:.1f} s; run folder {r.run_dir})")
    return 0 if r.ok else 1


def _pex(a) -> int:
    from ..check.pex import run_pex

    r = run_pex(a.gds, a.top, a.netlist, a.out, magic=not a.no_magic)
    print(r.table())
    if r.magic_netlist:
        print(f"  Magic cross-check: {r.magic_netlist}")
    print(f"  ({r.seconds:.1f} s)")
    return 0


def register(sub):
    p = sub.add_parser("drc", help="the kit's full KLayout DRC deck; exit 0 only when clean")
    p.add_argument("gds")
    p.add_argument("--top", help="top cell (default: the file's single top cell)")
    p.add_argument("--final", action="store_true", help="finished tile: density and fill rules on")
    p.set_defaults(func=_drc)

    p = sub.add_parser("lvs", help="kit KLayout LVS and Magic+netgen; exit 0 only on a full match")
    p.add_argument("gds")
    p.add_argument("netlist", help="reference CDL/SPICE netlist with a .SUBCKT for the top cell")
    p.add_argument("--top")
    p.set_defaults(func=_lvs)

    p = sub.add_parser("pex", help="RC extraction (kpex 2.5D) with a Magic C cross-check")
    p.add_argument("gds")
    p.add_argument("--top")
    p.add_argument("--netlist", help="reference netlist, for kpex's net names")
    p.add_argument("-o", "--out", help="output folder (default build/pex/<top>)")
    p.add_argument("--no-magic", action="store_true")
    p.set_defaults(func=_pex)

"""The release gate: `make release` goes on only when the project is releasable.

    python -m drill.signoff.release [--root .] [--list signoff/open-figures.toml]

Refuses (exit 1, every reason printed) while the open-figures list holds a row (the rows
are printed as a table), when pyproject.toml has no version, when CHANGELOG.md has no
entry headed with that version ("## <version>"), or when a block's generated datasheet
(src/drill/blocks/<block>/datasheet/datasheet.md) is missing or empty.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import openfigs


def reasons(root: Path, listing: Path) -> list[str]:
    out = []
    try:
        rows = openfigs.load(listing)
    except (ValueError, tomllib.TOMLDecodeError) as e:
        return [f"open-figures list unreadable: {e}"]
    if rows:
        out.append(f"{len(rows)} open figure(s) on {listing.name}:\n{openfigs.table(rows)}")
    pyproject = root / "pyproject.toml"
    version = None
    if pyproject.exists():
        version = tomllib.loads(pyproject.read_text()).get("project", {}).get("version")
    if not version:
        out.append("pyproject.toml gives no [project] version")
    log = root / "CHANGELOG.md"
    if not log.exists():
        out.append("CHANGELOG.md missing")
    elif version and not re.search(rf"(?m)^##\s+\[?v?{re.escape(version)}\]?(\s|$)", log.read_text()):
        out.append(f"CHANGELOG.md has no entry '## {version}'")
    blocks = [p for p in (root / "src" / "drill" / "blocks").glob("*/") if (p / "__init__.py").exists()]
    if not blocks:
        out.append("no blocks found under src/drill/blocks")
    for b in sorted(blocks):
        ds = b / "datasheet" / "datasheet.md"
        if not ds.exists() or not ds.read_text().strip():
            out.append(f"generated datasheet missing: {ds.relative_to(root)}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drill.signoff.release", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--root", default=str(openfigs.ROOT), help="project folder")
    ap.add_argument("--list", help="open-figures list (default <root>/signoff/open-figures.toml)")
    a = ap.parse_args(argv)
    root = Path(a.root)
    listing = Path(a.list) if a.list else root / "signoff" / "open-figures.toml"
    bad = reasons(root, listing)
    if bad:
        print("release refused:", file=sys.stderr)
        for r in bad:
            print(f"- {r}", file=sys.stderr)
        return 1
    version = tomllib.loads((root / "pyproject.toml").read_text())["project"]["version"]
    print(f"release {version}: open-figures list empty, CHANGELOG entry and datasheets present")
    return 0


if __name__ == "__main__":
    sys.exit(main())

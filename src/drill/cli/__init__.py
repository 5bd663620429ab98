"""`drill` command line: one module per group of subcommands, each with register(sub)."""
from __future__ import annotations

import argparse
import importlib
import sys

from ..errors import DrillError
from ..tech import KitError

# Each module defines register(subparsers); add a module here to add its commands.
COMMAND_MODULES = ["checks", "cells", "prims", "capbank", "ctle", "signoff", "bbpd", "driver"]


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, non-zero exit, as for every other bad input
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        raise SystemExit(2)


def parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="drill", description="Matched layout primitives for IHP SG13G2.")
    sub = ap.add_subparsers(dest="command", required=True, parser_class=_Parser)
    for name in COMMAND_MODULES:
        importlib.import_module(f"{__name__}.{name}").register(sub)
    return ap


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return int(args.func(args) or 0)
    except (DrillError, KitError) as e:
        print(f"drill {args.command}: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130
    except BrokenPipeError:  # output piped into head and closed early
        sys.stderr.close()
        return 141


if __name__ == "__main__":
    raise SystemExit(main())

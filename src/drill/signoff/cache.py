"""Results shared between runs and test workers, keyed by what they were computed from.

A key hashes the input files' content (a GDS with its write timestamps blanked, so two
workers that draw the same cell share it), the options, and the source of the checker
that computed it (a changed checker never reads an old result). One process computes a
result under an exclusive file lock; the others wait for it and read it.
"""
from __future__ import annotations

import fcntl
import hashlib
import inspect
import json
import struct
from contextlib import contextmanager
from pathlib import Path

from ..files import build_dir, write_atomic

_DATED = (0x0102, 0x0502)       # BGNLIB, BGNSTR: 12 int16 of modification/access dates


def gds_bytes(path: Path) -> bytes:
    """The GDS stream with its dates blanked (other records unchanged)."""
    data = bytearray(Path(path).read_bytes())
    i = 0
    while i + 4 <= len(data):
        size, kind = struct.unpack_from(">HH", data, i)
        if size < 4:
            break
        if kind in _DATED:
            data[i + 4:i + size] = bytes(size - 4)
        i += size
    return bytes(data)


def key(*parts) -> str:
    """sha256 over parts: Paths by content (GDS dates blanked), modules by source, else repr."""
    h = hashlib.sha256()
    for p in parts:
        if isinstance(p, Path):
            h.update(gds_bytes(p) if p.suffix.lower() == ".gds" else p.read_bytes())
        elif inspect.ismodule(p):
            h.update(inspect.getsource(p).encode())
        else:
            h.update(repr(p).encode())
        h.update(b"\0")
    return h.hexdigest()[:20]


def root() -> Path:
    return build_dir().resolve() / "signoff" / "cache"


@contextmanager
def locked(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def read(path: Path) -> dict | None:
    return json.loads(path.read_text()) if path.exists() else None


def write(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(data, indent=1, default=str))

"""Generator commands (capbank, pair, mirror, rstring, ring) register here."""
from __future__ import annotations


def register(sub):
    pass

"""Planted CTLE faults: each must fail the spec check (tests/test_ctle_benches.py)."""
from drill.blocks.ctle import design


def bank_msb_wrong(p):
    """The MSB bank bit drawn with 2 units instead of 4 (one bank capacitor at the wrong
    value): CODE 3 -> 4 loses capacitance, the code step leaves its limit."""
    return design.mutate(p, "cap_bank.ratios.2", 2)


def bank_lsb_wrong(p):
    """The LSB unit drawn 50 % too large (wrong unit R in the statement's words): peaking
    stays monotonic but each code step is off by half an LSB."""
    return design.mutate(p, "cap_bank.ratios.0", 1.5)


def input_device_missized(p):
    """One input transistor drawn 10 % narrow: a systematic offset beyond the trim range."""
    q = dict(p)
    q["_faults"] = {"in1": {**p["pair"], "w": p["pair"]["w"] * 0.9}}
    return q

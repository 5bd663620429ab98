"""Planted BBPD faults: each must fail the spec check (tests/test_bbpd_benches.py)."""
from drill.blocks.bbpd import design


def edge_sampler_device_missized(p):
    """One tracking transistor of the edge sampler drawn at 60 % of its width (a latch device
    mis-sized): a systematic offset of the edge sampler, far beyond its 5 mV budget."""
    return design.with_fault(p, "e1m_tr1", **{**p["sampler_track"], "w": p["sampler_track"]["w"] * 0.6})

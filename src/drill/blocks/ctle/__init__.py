"""Trimmable 1.2 V CTLE: parameters, netlists, benches, calibration, spec check, datasheet."""

"""Moved to drill.signoff.capbank_bench (the extracted-ratio bench runs tools above gen/).
Kept only while blocks/ctle/layout/rules.py still imports it from here; remove then."""
from ...signoff.capbank_bench import BenchResult, measure, measure_extracted  # noqa: F401

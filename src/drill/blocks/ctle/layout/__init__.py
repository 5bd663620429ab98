"""CTLE layout: one cell per function, each drawn by the library's generators and signed
off on its own, placed in a row under one routing channel (see floorplan.py)."""

"""drill-cells: matched layout primitives for IHP SG13G2 and a trimmable CTLE."""

# Run by `klayout -zz -r` (see export.py): instantiates kit SG13_dev PCells and writes each
# as its own flat, named cell to its own GDS. Requests come as JSON in DRILL_PCELL_REQ.
import json
import os
import sys

import pya

for req in json.loads(os.environ["DRILL_PCELL_REQ"]):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    pcell = ly.create_cell(req["pcell"], "SG13_dev", req["params"])
    if pcell is None:
        sys.stderr.write(f"ERROR: no PCell {req['pcell']} in SG13_dev\n")
        sys.exit(3)
    top = ly.create_cell(req["name"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        c.delete()
    tmp = req["out"][:-4] + f".{os.getpid()}.tmp.gds"  # unique per process: parallel tests
    ly.write(tmp)
    os.replace(tmp, req["out"])

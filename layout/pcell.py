# One device from the kit's KLayout PCells, in its own GDS (klayout -zz -rd device= name= w= l= out=).
import os
import sys

import pya

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(device, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": 0})
if variant is None:
    sys.exit(f"pcell.py: SG13_dev has no PCell {device}")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
if top.bbox().empty():
    sys.exit(f"pcell.py: the {device} PCell drew nothing")
layout.write(out)

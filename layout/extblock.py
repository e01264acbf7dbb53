# ---------------------------------------------------------------------------
# extblock.py  EXTBlock over the rppd bodies of a Magic GDS
# ---------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), so the layer is added here:
# the resistor poly with its heads, grown by the enclosure rule Rppd.d and
# closed over the gaps between segments, which are narrower than EXTB.b.

import sys

import klayout.db as db

path, top = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
cell = layout.cell(top)
cell.flatten(True)

body = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
resistor = (body + poly.interacting(body)).merged()
block = resistor.sized(180).sized(200).sized(-200).merged()
cell.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)

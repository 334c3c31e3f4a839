# adds the implants that Magic leaves out of a resistor's GDS: nSD and EXTBlock
# on rhigh, EXTBlock on rppd, each equal to the pSD that it writes there
import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)
ADDED = {"rhigh_": [NSD, EXTBLOCK], "rppd_": [EXTBLOCK]}

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(*PSD)
changed = False
for cell in layout.each_cell():
    for prefix, layers in ADDED.items():
        if cell.name.startswith(prefix):
            for pair in layers:
                cell.shapes(layout.layer(*pair)).insert(db.Region(cell.shapes(psd)))
                changed = True
if changed:
    layout.write(sys.argv[1])

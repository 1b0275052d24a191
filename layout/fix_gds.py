import sys

import klayout.db as db

POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
margin = int(round(MARGIN_UM / layout.dbu))
polyres = layout.layer(*POLYRES)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)

for cell in layout.each_cell():
    if not cell.name.startswith(("rppd", "rhigh")):
        continue
    body = db.Region(cell.shapes(polyres))
    cell.shapes(extblock).insert(body.sized(margin))
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(body.sized(margin))

layout.write(target)

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
polyres = layout.find_layer(*POLYRES)
psd = layout.find_layer(*PSD)
extblock = layout.layer(*EXTBLOCK)
marked = 0

# Magic's rppd carries its pSD frame but no EXTBlock, which the kit's cell draws over the same area
for cell in layout.each_cell():
    if polyres is None or cell.shapes(polyres).is_empty():
        continue
    if not cell.shapes(extblock).is_empty():
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).interacting(db.Region(cell.shapes(polyres))))
    marked += 1

if marked == 0:
    sys.exit(f"{source}: no rppd body found")
layout.write(target)
print(f"{target}: EXTBlock added in {marked} resistor cells")

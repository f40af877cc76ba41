import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
# Magic writes rppd without EXTBlock (111/0), and LVS then finds no resistor.
extblock = layout.layer(111, 0)
found = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.bbox())
        found += 1
layout.write(target)
print(f"{target}: EXTBlock over {found} rppd cells")

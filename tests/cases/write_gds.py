import json
import sys

import klayout.db as db

spec_path, target = sys.argv[1:3]
with open(spec_path) as handle:
    spec = json.load(handle)

layout = db.Layout()
layout.dbu = spec.get("dbu", 0.001)
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in spec["shapes"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(target)

# Bias rail coupling layouts
import sys

import klayout.db as db

PITCH = 0.42
WIDTH = 0.20
VARIANTS = {
    "adjacent": {2: "VLOW", 4: "VBN", 5: "AGGRESSOR"},
    "blocked": {2: "VLOW", 4: "VBN", 6: "AGGRESSOR"},
    "shielded": {2: "VLOW", 3: "SHIELD_LOW", 4: "VBN", 5: "SHIELD_HIGH", 6: "AGGRESSOR"},
}

variant, length, path = sys.argv[1], float(sys.argv[2]), sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("row")
metal3, label = layout.layer(30, 0), layout.layer(30, 25)

# draw one Metal3 line per track
for track, net in VARIANTS[variant].items():
    y = track * PITCH
    top.shapes(metal3).insert(db.DBox(0, y - WIDTH / 2, length, y + WIDTH / 2))
    top.shapes(label).insert(db.DText(net, 1.0, y))
layout.write(path)
print(f"wrote {path}")

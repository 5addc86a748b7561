# KEET bridge implant layers

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ACTIV = (1, 0)

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

# find the rhigh areas
# Magic writes rhigh with pSD only. The rhigh pSD is the pSD that holds no
# Activ, so the substrate taps keep theirs alone.
psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
rhigh = psd.not_interacting(activ)
print(f"rhigh implant areas: {rhigh.count()}")

# add nSD and EXTBlock over them
for layer in (NSD, EXTBLOCK):
    top.shapes(layout.layer(*layer)).insert(rhigh)

layout.write(target)
print(f"wrote {target}")

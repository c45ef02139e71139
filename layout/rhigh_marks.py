# ==============================================================================
# rhigh_marks.py  Adds EXTBlock and nSD to Magic's rhigh resistors
# ==============================================================================

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
POLY      = (5, 0)
POLYRES   = (128, 0)
SALBLOCK  = (28, 0)
NSD       = (7, 0)
EXTBLOCK  = (111, 0)
OVERLAP   = 0.18

# ------------------------------------------------------------------------------
# Every cell that holds an rhigh body
# ------------------------------------------------------------------------------
# Magic writes rhigh with pSD and SalBlock only. The kit's PCell covers the
# body and both heads with nSD and EXTBlock as well, and the LVS deck needs
# EXTBlock to see a device, so both are added over the body and its heads.
# Magic draws no GatPoly under the body, so the heads alone would leave the
# body bare and cut the rhigh down to two 0.18 um slivers (Rhi.a, Rhi.f).
source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
index = {key: layout.layer(*key) for key in (POLY, POLYRES, SALBLOCK, NSD, EXTBLOCK)}
grow = int(round(OVERLAP / layout.dbu))

marked = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(index[POLYRES]))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(index[POLY])).interacting(body)
    cover = (heads + body).merged().sized(grow)
    cell.shapes(index[NSD]).insert(cover)
    cell.shapes(index[EXTBLOCK]).insert(cover)
    marked += 1

layout.write(target)
print(f"rhigh cells marked: {marked}")

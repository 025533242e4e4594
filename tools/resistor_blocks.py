# ----------------------------------------------------------------------------
# resistor_blocks.py    EXTBlock over the rppd resistors of a GDS
# ----------------------------------------------------------------------------

# Run with KLayout from the project root, for example
#   klayout -zz -rd gds=build/layout/zarect_sense.gds -r tools/resistor_blocks.py
# Magic writes rppd without its EXTBlock (111/0), which the kit's DRC deck
# (Rppd.d) and Magic's own GDS input both need to see the resistor. The
# block covers each resistor's body (PolyRes) and heads (GatPoly) by 0.18 um
# and closes gaps under 0.31 um (EXTB.b). It is drawn in the cell that holds
# the resistor, because Magic reads a GDS cell by cell and finds no resistor
# where the block sits in a parent. A file with no resistor is left as it is.

import os

import pya

# ---------------------------------------------------------------- options
gds = globals().get("gds")
if not gds or not os.path.isfile(gds):
    raise SystemExit(f"resistor_blocks.py: no GDS file '{gds}'")

GATPOLY   = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
ENCLOSURE = 0.18
CLOSE     = 0.155

# ---------------------------------------------------------------- resistors
layout = pya.Layout()
layout.read(gds)
grow = round(ENCLOSURE / layout.dbu)
close = round(CLOSE / layout.dbu)
gatpoly = layout.find_layer(*GATPOLY)
polyres = layout.find_layer(*POLYRES)
target = layout.layer(*EXTBLOCK)

count = 0
for cell in layout.each_cell():
    if polyres is None or gatpoly is None or cell.shapes(polyres).is_empty():
        continue
    bodies = pya.Region(cell.shapes(polyres))
    resistors = (pya.Region(cell.shapes(gatpoly)) + bodies).merged().interacting(bodies)
    cell.shapes(target).insert(resistors.sized(grow + close).sized(-close).merged())
    count += resistors.count()

# ---------------------------------------------------------------- output
if count == 0:
    print(f"{gds}: no rppd, left as written")
else:
    layout.write(gds)
    print(f"{gds}: EXTBlock over {count} rppd")

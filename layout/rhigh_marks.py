import sys

import klayout.db as db

source, target = sys.argv[1:]
layout = db.Layout()
layout.read(source)
if len(layout.top_cells()) != 1:
    sys.exit(f"error: {source} has {len(layout.top_cells())} top cells")
top = layout.top_cell()

# Magic writes pSD over the body and the heads of an rhigh but leaves out EXTBlock
# and nSD, without which the deck sees no resistor.
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
implant = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
marks = implant.interacting(bodies)
if bodies.is_empty() or marks.count() != bodies.merged().count():
    sys.exit(f"error: {bodies.count()} rhigh bodies under {marks.count()} pSD shapes in {source}")
for layer in ((111, 0), (7, 0)):
    top.shapes(layout.layer(*layer)).insert(marks)
layout.write(target)

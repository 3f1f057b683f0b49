import sys

import klayout.db as db

# Cells that hold only their prBoundary: folder, then name and width in dbu.
folder = sys.argv[1]
for name, width in zip(sys.argv[2::2], sys.argv[3::2]):
    layout = db.Layout()
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, int(width), 5040))
    layout.write(f"{folder}/{name}.gds")

# ----------------------------------------------------------------------------
# layoutcheck_flatten.py  copy of a GDS with one cell flattened alone
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE: layoutcheck_flatten.py GDS CELL COPY

import sys

import klayout.db as db

source, name, copy = sys.argv[1:]
layout = db.Layout()
layout.read(source)
cell = layout.cell(name)
if cell is None:
    sys.exit(source + " has no cell " + name + " to flatten")

# Flatten the cell and drop every other cell
cell.flatten(-1, True)
for other in [each.cell_index() for each in layout.each_cell() if each.name != name]:
    layout.delete_cell(other)
layout.write(copy)

# ----------------------------------------------------------------------------
# picture_cells.py  GDS of plain test cells for picture.test
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE: picture_cells.py GDS

import sys

import klayout.db as db

# Cell name, width and height in um
CELLS = [
    ("tall",      12.0,  24.0),
    ("taller",    12.0,  24.01),
    ("wide",      24.01, 12.0),
    ("long",      12.0,  75.0),
    ("longer",    12.0,  75.5),
    ("strip",     12.0, 250.0),
]

layout = db.Layout()
layout.dbu = 0.001
met1 = layout.layer(68, 20)
for name, width, height in CELLS:
    cell = layout.create_cell(name)
    cell.shapes(met1).insert(db.DBox(0, 0, width, height))

# Empty cell, and one on a layer that the kit's colours leave out
layout.create_cell("blank")
unlit = layout.create_cell("unlit")
unlit.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 12, 12))

layout.write(sys.argv[1])

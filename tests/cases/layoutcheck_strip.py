# ----------------------------------------------------------------------------
# layoutcheck_strip.py  copy of a GDS without one layer
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE: layoutcheck_strip.py GDS COPY LAYER DATATYPE

import sys

import klayout.db as db

source, copy, number, datatype = sys.argv[1:]
layout = db.Layout()
layout.read(source)
index = layout.find_layer(int(number), int(datatype))
if index is None:
    sys.exit(source + " has no layer " + number + "/" + datatype + " to strip")
layout.delete_layer(index)
layout.write(copy)

# ----------------------------------------------------------------------------
# layoutcheck_cells.py  GDS of guard-ring test cells for layoutcheck.test
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE: layoutcheck_cells.py GDS

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
LAYER = {
    "diff": layout.layer(65, 20),
    "tap":  layout.layer(65, 44),
    "psdm": layout.layer(94, 20),
    "nsdm": layout.layer(93, 44),
    "poly": layout.layer(66, 20),
    "met1": layout.layer(68, 20),
}

# Half widths of the tap and metal1 rings about their centreline, the
# implant's overlap of the tap, and the centreline's clearance of the
# diffusion, all in um
TAP_HALF   = 0.085
MET1_HALF  = 0.145
IMPLANT    = 0.125
CLEARANCE  = 1.0
CONTACT    = 0.5


def region(box):
    return db.Region(db.DBox(*box).to_itype(layout.dbu))


# ---- drawing ---------------------------------------------------------------

# Diffusion crossed by FINGERS upright poly gates of LENGTH and WIDTH from
# (x, y); TURNED lays the gates on their side. Returns the diffusion box.
def device(cell, x, y, fingers, length, width, turned=False):
    span = fingers * length + (fingers + 1) * CONTACT
    boxes = [("diff", (x, y, x + span, y + width))]
    for finger in range(fingers):
        left = x + CONTACT + finger * (length + CONTACT)
        boxes.append(("poly", (left, y - 0.3, left + length, y + width + 0.3)))
    for name, (x1, y1, x2, y2) in boxes:
        if turned:
            x1, y1, x2, y2 = x + (y1 - y), y + (x1 - x), x + (y2 - y), y + (x2 - x)
        cell.shapes(LAYER[name]).insert(region((x1, y1, x2, y2)))
    if turned:
        return (x, y, x + width, y + span)
    return (x, y, x + span, y + width)


# Frame of HALF width about the centreline box (x1, y1, x2, y2), less the
# box CUT
def frame(box, half, cut=None):
    x1, y1, x2, y2 = box
    outer = region((x1 - half, y1 - half, x2 + half, y2 + half))
    inner = region((x1 + half, y1 + half, x2 - half, y2 - half))
    shape = outer - inner
    if cut is not None:
        shape -= region(cut)
    return shape


# Centreline box CLEARANCE out from a diffusion box, or MORE further
def centreline(around, more=0.0):
    x1, y1, x2, y2 = around
    reach = CLEARANCE + more
    return (x1 - reach, y1 - reach, x2 + reach, y2 + reach)


# Cut of HEIGHT (um) across the right side of a centreline box
def right_cut(line, height=1.0):
    x1, y1, x2, y2 = line
    middle = (y1 + y2) / 2.0
    return (x2 - 0.4, middle, x2 + 0.4, middle + height)


def tap_ring(cell, line, cut=None, implant="psdm"):
    tap = frame(line, TAP_HALF, cut)
    cell.shapes(LAYER["tap"]).insert(tap)
    cell.shapes(LAYER[implant]).insert(tap.sized(round(IMPLANT / layout.dbu)))


def met1_ring(cell, line, cut=None):
    cell.shapes(LAYER["met1"]).insert(frame(line, MET1_HALF, cut))


def rings(cell, line, tap_cut=None, met1_cut=None):
    tap_ring(cell, line, tap_cut)
    met1_ring(cell, line, met1_cut)


# ---- cells -----------------------------------------------------------------

# Four fingers of 12 x 2 um in closed rings; metal1 strips from the
# sources to the ring's bottom side and a line leaving it to the left
cell = layout.create_cell("closed")
around = device(cell, 2.0, 2.0, 4, 2.0, 12.0)
line = centreline(around)
rings(cell, line)
for finger in (0, 2, 4):
    x = around[0] + 0.25 + finger * 2.5
    cell.shapes(LAYER["met1"]).insert(region((x - 0.115, line[1], x + 0.115, around[3] - 0.2)))
cell.shapes(LAYER["met1"]).insert(region((line[0] - 3.0, line[1] - 0.15, line[0], line[1] + 0.15)))

# Cut through the tap ring only, then through the metal1 ring only
cell = layout.create_cell("tap_gap")
line = centreline(device(cell, 2.0, 2.0, 4, 2.0, 12.0))
rings(cell, line, tap_cut=right_cut(line))

cell = layout.create_cell("met1_gap")
line = centreline(device(cell, 2.0, 2.0, 4, 2.0, 12.0))
rings(cell, line, met1_cut=right_cut(line))

# Rings far from the device, which has none
cell = layout.create_cell("no_ring")
device(cell, 2.0, 2.0, 4, 2.0, 12.0)
rings(cell, (40.0, 2.0, 50.0, 12.0))

# A ring of n-tap in place of p-tap, with p implant elsewhere
cell = layout.create_cell("ntap")
line = centreline(device(cell, 2.0, 2.0, 4, 2.0, 12.0))
tap_ring(cell, line, implant="nsdm")
met1_ring(cell, line)
cell.shapes(LAYER["psdm"]).insert(region((40.0, 2.0, 41.0, 3.0)))

# Cut of one database unit through both rings
cell = layout.create_cell("hairline")
line = centreline(device(cell, 2.0, 2.0, 4, 2.0, 12.0))
rings(cell, line, right_cut(line, 0.001), right_cut(line, 0.001))

# Nested rings, the open one inside and then outside
cell = layout.create_cell("open_inside")
around = device(cell, 2.0, 2.0, 4, 2.0, 12.0)
inner = centreline(around)
rings(cell, inner, right_cut(inner), right_cut(inner))
rings(cell, centreline(around, 2.0))

cell = layout.create_cell("open_outside")
around = device(cell, 2.0, 2.0, 4, 2.0, 12.0)
outer = centreline(around, 2.0)
rings(cell, centreline(around))
rings(cell, outer, right_cut(outer), right_cut(outer))

# Gates on their side, and gates just longer than 2 um
cell = layout.create_cell("turned")
rings(cell, centreline(device(cell, 2.0, 2.0, 4, 2.0, 12.0, turned=True)))

cell = layout.create_cell("longer")
rings(cell, centreline(device(cell, 2.0, 2.0, 4, 2.005, 12.0)))

# Gates 2 um wide and 1 um long, which are not of L = 2 um
cell = layout.create_cell("narrow")
rings(cell, centreline(device(cell, 2.0, 2.0, 2, 1.0, 2.0)))

# Two devices side by side, the ring on the right cut
cell = layout.create_cell("pair")
rings(cell, centreline(device(cell, 2.0, 2.0, 4, 2.0, 12.0)))
line = centreline(device(cell, 30.0, 2.0, 4, 2.0, 12.0))
rings(cell, line, tap_cut=right_cut(line))

# Two devices one above the other in rings that share a side, a metal1
# line along the shared side and one across the top side, both running on
# past the rings; then the same with the upper ring cut on tap and metal1
for name in ("shared", "shared_gap"):
    cell = layout.create_cell(name)
    device(cell, 2.0, 2.0, 4, 2.0, 12.0)
    device(cell, 2.0, 18.0, 4, 2.0, 12.0)
    lower = (1.0, 1.0, 13.5, 16.0)
    upper = (1.0, 16.0, 13.5, 31.0)
    rings(cell, lower)
    cut = right_cut(upper) if name == "shared_gap" else None
    rings(cell, upper, cut, cut)
    cell.shapes(LAYER["met1"]).insert(region((-5.0, 15.85, 20.0, 16.15)))
    cell.shapes(LAYER["met1"]).insert(region((6.0, 28.0, 6.3, 35.0)))

# A closed ring bent round a corner, whose hole is no rectangle
cell = layout.create_cell("bent")
device(cell, 2.0, 2.0, 4, 2.0, 12.0)
outline = region((0.0, 0.0, 16.0, 18.0)) + region((0.0, 0.0, 30.0, 8.0))
for name, width in (("tap", 2 * TAP_HALF), ("met1", 2 * MET1_HALF)):
    shape = outline - outline.sized(-round(width / layout.dbu))
    cell.shapes(LAYER[name]).insert(shape)
    if name == "tap":
        cell.shapes(LAYER["psdm"]).insert(shape.sized(round(IMPLANT / layout.dbu)))

layout.write(sys.argv[1])

# ----------------------------------------------------------------------------
# layoutcheck.py  guard rings and cell pitch by KLayout
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE: layoutcheck.py GDS CELL LENGTH [ARRAY PIXEL COLUMN]

import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("layoutcheck: " + sys.executable + " has no klayout.db module\n")
    sys.exit(1)

# ---- layers ----------------------------------------------------------------

# Layers the check reads: name -> GDS layer and datatype
LAYERS = {
    "diff": (65, 20),
    "tap":  (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "met1": (68, 20),
}

# Metal2 and the labels on it, read by the pitch part
MET2       = (69, 20)
MET2_LABEL = (69, 5)

# The first record of every GDS stream: length 6, HEADER
GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    sys.stderr.write("layoutcheck: " + message + "\n")
    sys.exit(1)


# ---- inputs ----------------------------------------------------------------

def read_layout(gds):
    if not os.path.isfile(gds):
        fail(gds + " is missing")
    with open(gds, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        fail(gds + " is not a GDS file: it does not start with a stream header")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(gds + " is garbled: " + str(error).splitlines()[0])
    return layout


def find_cell(layout, gds, name):
    cell = layout.cell(name)
    if cell is None:
        held = " ".join(sorted(each.name for each in layout.each_cell())) or "no cell"
        fail(gds + " has no cell " + name + " (it holds " + held + ")")
    return cell


# Layers of the cell, flattened and merged
def read_layers(layout, cell, gds):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        where = name + " " + str(number) + "/" + str(datatype)
        if index is None:
            fail(gds + " has no layer " + where)
        region = db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            fail("cell " + cell.name + " of " + gds + " has nothing on " + where)
        regions[name] = region.merged()
    return regions


def length_units(layout, text):
    try:
        length = float(text)
    except ValueError:
        fail("length '" + text + "' is not a number")
    if not length > 0.0:
        fail("length " + text + " um is not positive")
    units = length / layout.dbu
    if abs(units - round(units)) > 1e-6:
        fail("length " + text + " um is not a whole number of the database unit "
             + str(layout.dbu) + " um")
    return round(units)


# ---- gates -----------------------------------------------------------------

# Poly past one side of a gate
def poly_beyond(poly, box, side):
    strips = {
        "top":    db.Box(box.left, box.top, box.right, box.top + 1),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "left":   db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right":  db.Box(box.right, box.bottom, box.right + 1, box.top),
    }
    return not (poly & db.Region(strips[side])).is_empty()


# Gate length across its poly, in database units
def gate_length(layout, gate, poly):
    box = gate.bbox()
    where = um_box(layout, box)
    if not gate.is_box():
        fail("the gate at " + where + " um is not a rectangle")
    upright = poly_beyond(poly, box, "top") or poly_beyond(poly, box, "bottom")
    level = poly_beyond(poly, box, "left") or poly_beyond(poly, box, "right")
    if upright == level:
        fail("the gate at " + where + " um has no single direction of its poly")
    return box.width() if upright else box.height()


# Diffusions with gates of LENGTH, bottom up
def long_diffusions(layout, regions, length):
    gates = (regions["diff"] & regions["poly"]).merged()
    long_gates = [gate for gate in gates.each()
                  if gate_length(layout, gate, regions["poly"]) == length]
    found = []
    for diffusion in regions["diff"].each():
        inside = db.Region(diffusion)
        count = sum(1 for gate in long_gates if not (inside & db.Region(gate)).is_empty())
        if count > 0:
            found.append((diffusion, count))
    found.sort(key=lambda pair: (pair[0].bbox().bottom, pair[0].bbox().left))
    return found


# ---- rings -----------------------------------------------------------------

SIDES = ("left", "bottom", "right", "top")


# Holes of the polygons of a region, each as a polygon
def holes_of(region):
    holes = []
    for polygon in region.each():
        for index in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


# Smallest hole of a region that holds the whole diffusion
def enclosing_hole(region, diffusion):
    around = diffusion.bbox()
    inside = db.Region(diffusion)
    holes = [hole for hole in holes_of(region)
             if hole.bbox().contains(around.p1) and hole.bbox().contains(around.p2)
             and (inside - db.Region(hole)).is_empty()]
    return min(holes, key=lambda hole: hole.area()) if holes else None


# Distance from one side of a box, outward or inward, over which the region
# covers the side's whole length
def reach(region, box, side, outward):
    limit = (region.bbox() + box).enlarged(1, 1)
    if outward:
        band = {
            "left":   db.Box(limit.left, box.bottom, box.left, box.top),
            "bottom": db.Box(box.left, limit.bottom, box.right, box.bottom),
            "right":  db.Box(box.right, box.bottom, limit.right, box.top),
            "top":    db.Box(box.left, box.top, box.right, limit.top),
        }[side]
    else:
        band = box
    rest = (db.Region(band) - region).bbox()
    if rest.empty():
        return band.width() if side in ("left", "right") else band.height()
    if outward:
        return {"left": box.left - rest.right, "bottom": box.bottom - rest.top,
                "right": rest.left - box.right, "top": rest.bottom - box.top}[side]
    return {"left": rest.left - box.left, "bottom": rest.bottom - box.bottom,
            "right": box.right - rest.right, "top": box.top - rest.top}[side]


# Region closed by sizing up and down by SIZE, each size made once
def closings(region):
    made = {0: region}

    def closed(size):
        if size not in made:
            made[size] = region.sized(size).sized(-size)
        return made[size]
    return closed


# Frame of the ring round a diffusion: the inner box is the box of the
# smallest hole round it, the outer box that grown by the ring's narrowest
# side. An open ring is closed by the least sizing, doubled from one
# database unit, that makes such a hole; sizing past the diffusion's own
# size would fill any hole, so the search stops there. Returns the outer
# and inner box and whether the ring is closed as drawn, or None.
def frame_around(layout, closed, diffusion):
    box = diffusion.bbox()
    size = 0
    while size <= max(box.width(), box.height()):
        region = closed(size)
        hole = enclosing_hole(region, diffusion)
        if hole is not None:
            inner = hole.bbox()
            width = min(reach(region, inner, side, True) for side in SIDES)
            if width <= 0:
                fail("the ring round the diffusion at " + um_box(layout, box)
                     + " um does not run along every side of the box of its hole, "
                     + um_box(layout, inner) + " um, so its width cannot be measured")
            return inner.enlarged(width, width), inner, size == 0
        size = 1 if size == 0 else 2 * size
    return None


# Pieces of a frame that a layer does not cover
def gaps_of(region, outer, inner):
    return ((db.Region(outer) - db.Region(inner)) - region).merged().count()


# Frame widened on each side as far as the layer covers that whole side
def covered_boxes(region, outer, inner):
    out = [reach(region, outer, side, True) for side in SIDES]
    into = [reach(region, inner, side, False) for side in SIDES]
    return (db.Box(outer.left - out[0], outer.bottom - out[1],
                   outer.right + out[2], outer.top + out[3]),
            db.Box(inner.left + into[0], inner.bottom + into[1],
                   inner.right - into[2], inner.top - into[3]))


# ---- pitch -----------------------------------------------------------------

# Length in um to six places
def um(value, layout):
    return "%.6f" % (value * layout.dbu)


# Places of the instances of CHILD in PARENT, each a plain translation
def places(layout, parent, child):
    found = []
    for instance in parent.each_inst():
        if instance.cell_index != child.cell_index():
            continue
        if instance.is_complex():
            fail("an instance of " + child.name + " in " + parent.name + " is magnified")
        for trans in instance.cell_inst.each_trans():
            if trans.rot != 0 or trans.is_mirror():
                fail("the instance of " + child.name + " in " + parent.name + " at "
                     + um(trans.disp.x, layout) + " " + um(trans.disp.y, layout)
                     + " um is turned or mirrored")
            found.append(trans.disp)
    return found


# Labels of CELL itself whose text matches PATTERN, each on metal2: name -> x
def labels(layout, cell, pattern, gds):
    text_layer = layout.find_layer(*MET2_LABEL)
    metal_layer = layout.find_layer(*MET2)
    if text_layer is None or metal_layer is None:
        fail(gds + " has no metal2 layer " + "%d/%d" % MET2 + " and its labels "
             + "%d/%d" % MET2_LABEL)
    metal = db.Region(cell.begin_shapes_rec(metal_layer))
    found = {}
    for shape in cell.shapes(text_layer).each():
        if not shape.is_text() or not re.fullmatch(pattern, shape.text_string):
            continue
        name = shape.text_string
        point = shape.text_trans.disp
        if name in found:
            fail("cell " + cell.name + " of " + gds + " has more than one label " + name)
        if metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
            fail("the label " + name + " of cell " + cell.name + " at "
                 + um(point.x, layout) + " " + um(point.y, layout) + " um is not on metal2")
        found[name] = point.x
    return found


# Bounding boxes, instance places and column labels of the block of CELL,
# the array ARRAY of PIXEL above the columns COLUMN
def report_pitch(layout, gds, cell, names):
    array, pixel, column = [find_cell(layout, gds, name) for name in names]
    for each in (pixel, array, column):
        if each.bbox().empty():
            fail("cell " + each.name + " of " + gds + " is empty")
        print("bounds " + each.name + " " + " ".join(
            um(value, layout) for value in (each.bbox().left, each.bbox().bottom,
                                            each.bbox().right, each.bbox().top)))
    for parent, child in ((array, pixel), (cell, array), (cell, column)):
        for point in places(layout, parent, child):
            print("place " + parent.name + " " + child.name + " "
                  + um(point.x, layout) + " " + um(point.y, layout))
    for each, pattern in ((array, "COL[0-9]+"), (column, "COL")):
        for name, x in sorted(labels(layout, each, pattern, gds).items()):
            print("label " + each.name + " " + name + " " + um(x, layout))


# ---- output ----------------------------------------------------------------

def um_box(layout, box):
    return " ".join("%.3f" % (value * layout.dbu)
                    for value in (box.left, box.bottom, box.right, box.top))


# The metal1 ring is judged on the tap ring's frame, since in a block it
# merges with lines that cross or run along it. Without a tap ring round
# the diffusion it is found by its own holes, as the tap ring is.
def report(layout, regions, found):
    taps = (regions["tap"] & regions["psdm"]).merged()
    closed = {"tap": closings(taps), "met1": closings(regions["met1"])}
    for diffusion, count in found:
        print("diffusion " + um_box(layout, diffusion.bbox()) + " gates " + str(count))
        tap = frame_around(layout, closed["tap"], diffusion)
        met1 = tap if tap is not None else frame_around(layout, closed["met1"], diffusion)
        for name, region, frame in (("tap", taps, tap), ("met1", regions["met1"], met1)):
            if frame is None:
                print("ring " + name + " none")
                continue
            outer, inner, drawn = frame
            gaps = gaps_of(region, outer, inner)
            if name == "tap":
                enclosed = drawn
            else:
                enclosed = gaps == 0
                outer, inner = covered_boxes(region, outer, inner)
            print("ring " + name + " " + um_box(layout, outer) + " " + um_box(layout, inner)
                  + " enclosed " + str(int(enclosed)) + " gaps " + str(gaps))


# ---- main ------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (3, 6):
        fail("usage: layoutcheck.py GDS CELL LENGTH [ARRAY PIXEL COLUMN]")
    gds, name, text = arguments[:3]
    layout = read_layout(gds)
    cell = find_cell(layout, gds, name)
    regions = read_layers(layout, cell, gds)
    length = length_units(layout, text)
    found = long_diffusions(layout, regions, length)
    if not found:
        fail("cell " + name + " of " + gds + " has no diffusion with a gate of L = "
             + text + " um")
    report(layout, regions, found)
    if len(arguments) == 6:
        report_pitch(layout, gds, cell, arguments[3:])


main(sys.argv[1:])

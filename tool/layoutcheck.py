# ----------------------------------------------------------------------------
# layoutcheck.py  p-tap guard rings of long-gate diffusions by KLayout
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE: layoutcheck.py GDS CELL LENGTH

import os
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

# Longest run of edges, the nearest on a tie
def longest(runs, reach):
    if not runs:
        return None
    return max(runs, key=lambda value: (runs[value], -abs(value - reach)))


# Edges of a polygon by the side on which the polygon lies. The hull runs
# clockwise and the holes counter-clockwise, so the polygon is on the right.
def sided_edges(polygon):
    edges = {"below": [], "above": [], "right": [], "left": []}
    for edge in polygon.each_edge():
        if edge.dy() == 0 and edge.dx() != 0:
            side = "below" if edge.dx() > 0 else "above"
            edges[side].append((edge.y1, abs(edge.dx())))
        elif edge.dx() == 0 and edge.dy() != 0:
            side = "right" if edge.dy() > 0 else "left"
            edges[side].append((edge.x1, abs(edge.dy())))
    return edges


def runs_of(edges, keep):
    runs = {}
    for value, length in edges:
        if keep(value):
            runs[value] = runs.get(value, 0) + length
    return runs


# Outer and inner box of a ring. Each side is the longest run of edges
# facing the right way, so that a line merged into the ring, shorter than
# the side, does not move it. An open ring gets its boxes the same way.
def ring_boxes(polygon, around):
    edges = sided_edges(polygon)
    top = longest(runs_of(edges["above"], lambda y: y >= around.top), around.top)
    bottom = longest(runs_of(edges["below"], lambda y: y <= around.bottom), around.bottom)
    left = longest(runs_of(edges["left"], lambda x: x <= around.left), around.left)
    right = longest(runs_of(edges["right"], lambda x: x >= around.right), around.right)
    if None in (top, bottom, left, right):
        return None
    outer_top = longest(runs_of(edges["below"], lambda y: y > top), top)
    outer_bottom = longest(runs_of(edges["above"], lambda y: y < bottom), bottom)
    outer_left = longest(runs_of(edges["right"], lambda x: x < left), left)
    outer_right = longest(runs_of(edges["left"], lambda x: x > right), right)
    if None in (outer_top, outer_bottom, outer_left, outer_right):
        return None
    return (db.Box(outer_left, outer_bottom, outer_right, outer_top),
            db.Box(left, bottom, right, top))


# Closed ring round a diffusion, else the least open one
def ring_around(region, diffusion):
    around = diffusion.bbox()
    inside = db.Region(diffusion)
    candidates = [polygon for polygon in region.each() if around.inside(polygon.bbox())]
    candidates.sort(key=lambda polygon: polygon.bbox().area())
    rings = []
    for polygon in candidates:
        boxes = ring_boxes(polygon, around)
        if boxes is None:
            continue
        outer, inner = boxes
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        enclosed = (polygon.holes() > 0 and (inside - hull).is_empty()
                    and not (inside - db.Region(polygon)).is_empty())
        frame = db.Region(outer) - db.Region(inner)
        gaps = (frame - region).merged().count()
        rings.append((outer, inner, enclosed, gaps))
    closed = [ring for ring in rings if ring[2] and ring[3] == 0]
    if closed:
        return closed[0]
    return rings[0] if rings else None


# ---- output ----------------------------------------------------------------

def um_box(layout, box):
    return " ".join("%.3f" % (value * layout.dbu)
                    for value in (box.left, box.bottom, box.right, box.top))


def report(layout, regions, found):
    taps = (regions["tap"] & regions["psdm"]).merged()
    for diffusion, count in found:
        print("diffusion " + um_box(layout, diffusion.bbox()) + " gates " + str(count))
        for name, region in (("tap", taps), ("met1", regions["met1"])):
            ring = ring_around(region, diffusion)
            if ring is None:
                print("ring " + name + " none")
                continue
            outer, inner, enclosed, gaps = ring
            print("ring " + name + " " + um_box(layout, outer) + " " + um_box(layout, inner)
                  + " enclosed " + str(int(enclosed)) + " gaps " + str(gaps))


# ---- main ------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        fail("usage: layoutcheck.py GDS CELL LENGTH")
    gds, name, text = arguments
    layout = read_layout(gds)
    cell = find_cell(layout, gds, name)
    regions = read_layers(layout, cell, gds)
    length = length_units(layout, text)
    found = long_diffusions(layout, regions, length)
    if not found:
        fail("cell " + name + " of " + gds + " has no diffusion with a gate of L = "
             + text + " um")
    report(layout, regions, found)


main(sys.argv[1:])

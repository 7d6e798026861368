# ----------------------------------------------------------------------------
# picture.py  PNG picture of one built cell by KLayout
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE: picture.py GDS CELL PNG

import os
import sys

import klayout.db as db
import klayout.lay as lay

# ---- scale -----------------------------------------------------------------

# The short side of the cell spans SHORT_SIDE pixels unless the long side
# would then pass LONG_SIDE, which caps the scale of long thin cells
SHORT_SIDE   = 480
LONG_SIDE    = 3000

# Blank border around the cell, in pixels
MARGIN       = 32

# A cell taller than this many widths is turned on its side
TALL_RATIO   = 2.0

OVERSAMPLING = 2

# The first record of every GDS stream: length 6, HEADER
GDS_HEADER   = b"\x00\x06\x00\x02"


def fail(message):
    sys.stderr.write("picture: " + message + "\n")
    sys.exit(1)


# Picture size in pixels and the drawn box in um
def frame(box):
    width  = box.width()
    height = box.height()
    scale  = min(SHORT_SIDE / min(width, height), LONG_SIDE / max(width, height))
    pixels_x = round(width * scale) + 2 * MARGIN
    pixels_y = round(height * scale) + 2 * MARGIN
    centre = box.center()
    half_x = pixels_x / scale / 2
    half_y = pixels_y / scale / 2
    target = db.DBox(centre.x - half_x, centre.y - half_y,
                     centre.x + half_x, centre.y + half_y)
    return pixels_x, pixels_y, target


# ---- inputs ----------------------------------------------------------------

def properties_path():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    kit  = os.environ.get("PDK") or "sky130A"
    path = os.path.join(root, kit, "libs.tech", "klayout", "tech", kit + ".lyp")
    if not os.path.isfile(path):
        fail("layer properties " + path + " are missing: the kit has no KLayout colours")
    return path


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
        fail("cell " + name + " is not in " + gds + ", which holds " + held)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("cell " + name + " in " + gds + " is empty or has no area")
    return cell


# Fails unless some layer with shapes in the cell has a visible colour
def check_drawn(view, cell, name):
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        index = node.layer_index()
        if index >= 0 and node.visible and not cell.bbox_per_layer(index).empty():
            return
        it.next()
    fail("no layer of cell " + name + " has a visible colour in the layer properties")


# ---- drawing ---------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        fail("usage: picture.py GDS CELL PNG")
    gds, name, png = arguments
    folder = os.path.dirname(os.path.abspath(png))
    if not os.path.isdir(folder):
        fail("folder " + folder + " of the picture is missing")

    properties = properties_path()
    layout     = read_layout(gds)
    cell       = find_cell(layout, gds, name)

    # Tall cell on its side, top to the left
    box    = cell.dbbox()
    turned = box.height() > TALL_RATIO * box.width()
    if turned:
        holder = layout.create_cell(layout.unique_cell_name(name + "_turned"))
        holder.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90)))
        cell = holder
        box  = cell.dbbox()

    # View of the cell
    view = lay.LayoutView()
    # The grid stays on for its scale bar, with its dots hidden
    view.set_config("grid-style0", "invisible")
    view.set_config("grid-style1", "invisible")
    view.set_config("grid-style2", "invisible")
    view.set_config("background-color", "#000000")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    view.load_layer_props(properties)
    view.max_hier()
    check_drawn(view, cell, name)

    # Picture
    pixels_x, pixels_y, target = frame(box)
    image = view.get_pixels_with_options(pixels_x, pixels_y, 0, OVERSAMPLING, 0, target)
    if image.width() != pixels_x or image.height() != pixels_y:
        fail("KLayout drew " + str(image.width()) + " x " + str(image.height())
             + " pixels instead of " + str(pixels_x) + " x " + str(pixels_y))

    # Written beside the target and renamed, so a failed run leaves no picture
    part = png + ".part"
    try:
        image.write_png(part)
        if os.path.getsize(part) == 0:
            fail("KLayout wrote an empty " + part)
        os.replace(part, png)
    finally:
        if os.path.exists(part):
            os.remove(part)
    print("picture: " + png + " " + str(pixels_x) + " x " + str(pixels_y)
          + " pixels of " + name + (" turned by 90 degrees" if turned else ""))


main(sys.argv[1:])

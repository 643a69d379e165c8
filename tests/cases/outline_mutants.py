# ------------------------------------------------------------------------------
# outline_mutants.py    moved and missing outline boxes of a built cell
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

STEP = 5
LAYERS = {
    "nwell":      (64, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "hvtp":       (78, 44),
    "standardc":  (81, 4),
    "boundary":   (235, 4),
}
KIT_BOUNDARY = (236, 0)
EDGES = ("left", "bottom", "right", "top")


def fail(message):
    sys.stderr.write("outline_mutants: %s\n" % message)
    sys.exit(1)


# ------------------------------------------------------------------------------
# changes to one layer's box, in nm
# ------------------------------------------------------------------------------

def moved_edge(edge, steps):
    def change(box):
        left, bottom, right, top = box
        delta = steps * STEP
        values = {"left": left, "bottom": bottom, "right": right, "top": top}
        values[edge] += delta
        return [(values["left"], values["bottom"], values["right"], values["top"])]
    return change


def shifted(dx, dy):
    def change(box):
        left, bottom, right, top = box
        return [(left + dx, bottom + dy, right + dx, top + dy)]
    return change


def missing(box):
    return []


def split_off(box):
    left, bottom, right, top = box
    return [box, (right + 500, bottom, right + 700, top)]


def notched(box):
    left, bottom, right, top = box
    middle = (left + right) // 2
    return [(left, bottom, middle, top), (middle, bottom, right, top - 100)]


MUTANTS = {}
for name in LAYERS:
    for edge in EDGES:
        MUTANTS["%s_%s_out" % (name, edge)] = (name, moved_edge(edge, -1 if edge in ("left", "bottom") else 1))
        MUTANTS["%s_%s_in" % (name, edge)] = (name, moved_edge(edge, 1 if edge in ("left", "bottom") else -1))
    MUTANTS[name + "_missing"] = (name, missing)
MUTANTS["nwell_right_10nm"] = ("nwell", shifted(10, 0))
MUTANTS["hvtp_up_5nm"] = ("hvtp", shifted(0, 5))
MUTANTS["nsdm_split"] = ("nsdm", split_off)
MUTANTS["psdm_notched"] = ("psdm", notched)


# ------------------------------------------------------------------------------
# copies of the cell
# ------------------------------------------------------------------------------

# -rd name=value under klayout -b -r, name=value under a plain Python
values = {name: globals().get(name) for name in ("gds", "cell", "out")}
for word in sys.argv[1:]:
    name, equals, value = word.partition("=")
    if name not in values or not equals:
        fail("argument %s is not one of gds=PATH, cell=NAME, out=PATH" % word)
    values[name] = value
gds, cell_name, out = values["gds"], values["cell"], values["out"]
if not gds or not cell_name or not out:
    fail("give gds=PATH cell=NAME out=PATH")
if not os.path.isfile(gds):
    fail("GDS file %s not found" % gds)

source = db.Layout()
source.read(gds)
original = source.cell(cell_name)
if original is None:
    fail("cell %s not found in %s" % (cell_name, gds))
if original.child_instances():
    fail("cell %s holds instances; the mutants need a flat cell" % cell_name)

layout = db.Layout()
layout.dbu = source.dbu
indexes = {}


def index_of(layer):
    if layer not in indexes:
        indexes[layer] = layout.layer(*layer)
    return indexes[layer]


def copy(name):
    cell = layout.create_cell(name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        cell.shapes(index_of((info.layer, info.datatype))).insert(original.shapes(index))
    return cell


def box_nm(cell, layer):
    region = db.Region(cell.shapes(index_of(layer)))
    polygons = list(region.each_merged())
    if len(polygons) != 1 or not polygons[0].is_box():
        fail("%d/%d of %s is not one box" % (layer[0], layer[1], cell_name))
    bbox = polygons[0].bbox()
    scale = layout.dbu * 1000.0
    return tuple(int(round(value * scale)) for value in (bbox.left, bbox.bottom, bbox.right, bbox.top))


def replace(cell, layer, boxes):
    cell.shapes(index_of(layer)).clear()
    scale = 1.0 / (layout.dbu * 1000.0)
    for box in boxes:
        cell.shapes(index_of(layer)).insert(db.Box(*[int(round(value * scale)) for value in box]))


copy(cell_name)
for suffix, (name, change) in MUTANTS.items():
    cell = copy("%s__%s" % (cell_name, suffix))
    layer = LAYERS[name]
    replace(cell, layer, change(box_nm(cell, layer)))

# boundary on the kit's layer alone, and on both layers with different boxes
cell = copy(cell_name + "__boundary_kit_layer")
box = box_nm(cell, LAYERS["boundary"])
replace(cell, LAYERS["boundary"], [])
replace(cell, KIT_BOUNDARY, [box])
cell = copy(cell_name + "__boundary_layers_differ")
left, bottom, right, top = box_nm(cell, LAYERS["boundary"])
replace(cell, KIT_BOUNDARY, [(left, bottom, right + 460, top)])

os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
print("\n".join(cell.name for cell in layout.each_cell()))

# ------------------------------------------------------------------------------
# template_cells.py     probe cells for the template measurement tests
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

WIDTH = 1380
HEIGHT = 2720

LAYERS = {
    "boundary":  (235, 4),
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "li1":       (67, 20),
    "met1":      (68, 20),
    "hvtp":      (78, 44),
    "standardc": (81, 4),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "npc":       (95, 20),
}


# ------------------------------------------------------------------------------
# probe cell in nm, edges of the row template
# ------------------------------------------------------------------------------

def probe():
    return {
        "boundary":  [(0, 0, WIDTH, HEIGHT)],
        "met1":      [(0, -240, WIDTH, 240), (0, 2480, WIDTH, 2960)],
        "li1":       [(0, -85, WIDTH, 85), (0, 2635, WIDTH, 2805),
                      (320, 5, 550, 905), (340, 1495, 550, 2675)],
        "nwell":     [(-190, 1305, WIDTH + 190, 2910)],
        "nsdm":      [(0, -190, WIDTH, 1015)],
        "psdm":      [(0, 1355, WIDTH, 2910)],
        "hvtp":      [(0, 1250, WIDTH, 2720)],
        "standardc": [(0, 0, WIDTH, HEIGHT)],
        "diff":      [(340, 235, 1010, 885), (340, 1485, 1010, 2485)],
        "poly":      [(600, 105, 750, 2615), (320, 995, 750, 1325)],
        "licon":     [(400, 1075, 570, 1245), (380, 315, 550, 485), (380, 1575, 550, 1745)],
        "npc":       [(0, 975, WIDTH, 1345)],
    }


def variant(change):
    shapes = probe()
    change(shapes)
    return shapes


def notched_nsdm(shapes):
    shapes["nsdm"] = [[(0, -190), (0, 1015), (600, 1015), (600, 900), (WIDTH, 900), (WIDTH, -190)]]


def second_boundary(shapes):
    shapes["boundary_kit"] = [(0, 0, WIDTH + 460, HEIGHT)]


CELLS = {
    "eg_probe":                 probe(),
    "eg_probe_no_hvtp":         variant(lambda s: s.pop("hvtp")),
    "eg_probe_no_boundary":     variant(lambda s: s.pop("boundary")),
    "eg_probe_split_nwell":     variant(lambda s: s.update(nwell=[(-190, 1305, 600, 2910),
                                                                  (800, 1305, WIDTH + 190, 2910)])),
    "eg_probe_notched_nsdm":    variant(notched_nsdm),
    "eg_probe_off_grid":        variant(lambda s: s.update(nwell=[(-190, 1305, WIDTH + 190, 2912)])),
    "eg_probe_tall":            variant(lambda s: s.update(boundary=[(0, 0, WIDTH, HEIGHT + 10)])),
    "eg_probe_wide":            variant(lambda s: s.update(boundary=[(0, 0, WIDTH + 20, HEIGHT)])),
    "eg_probe_no_vpwr_li1":     variant(lambda s: s["li1"].pop(1)),
    "eg_probe_no_polycont":     variant(lambda s: s["licon"].pop(0)),
    "eg_probe_two_boundaries":  variant(second_boundary),
}


# ------------------------------------------------------------------------------
# GDS output
# ------------------------------------------------------------------------------

def fail(message):
    sys.stderr.write("template_cells: %s\n" % message)
    sys.exit(1)


# -rd out=PATH under klayout -b -r, out=PATH under a plain Python
out = globals().get("out")
for word in sys.argv[1:]:
    name, equals, value = word.partition("=")
    if name != "out" or not equals:
        fail("argument %s is not out=PATH" % word)
    out = value
if not out:
    fail("no output file given (out=PATH)")

layout = db.Layout()
layout.dbu = 0.001
indexes = {name: layout.layer(*layer) for name, layer in LAYERS.items()}
indexes["boundary_kit"] = layout.layer(236, 0)

for cell_name, shapes in CELLS.items():
    cell = layout.create_cell(cell_name)
    for name, items in shapes.items():
        for item in items:
            if isinstance(item, tuple):
                cell.shapes(indexes[name]).insert(db.Box(*item))
            else:
                cell.shapes(indexes[name]).insert(db.Polygon([db.Point(x, y) for x, y in item]))

os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)

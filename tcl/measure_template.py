# ------------------------------------------------------------------------------
# measure_template.py   row template from the kit's inv_1 GDS
# ------------------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db


class MeasureError(Exception):
    pass


GRID_NM = 5
SITE = "unithd"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
BOUNDARY_LAYERS = [(235, 4), (236, 0)]
LAYERS = {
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
# settings
# ------------------------------------------------------------------------------

# Settings are globals under klayout -b -r (-rd name=value) and name=value
# words after the script under a plain Python.
def settings(names):
    values = {name: globals().get(name) for name in names}
    for word in sys.argv[1:]:
        name, equals, value = word.partition("=")
        if not equals or name not in names:
            raise MeasureError("argument %s is not one of %s"
                               % (word, ", ".join(known + "=VALUE" for known in names)))
        values[name] = value
    return {name: value or None for name, value in values.items()}


def kit_file(relative):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the kit's %s cannot be found" % relative)
    return os.path.join(pdk_root, KIT_LIBRARY, relative)


# ------------------------------------------------------------------------------
# units
# ------------------------------------------------------------------------------

class Grid:

    def __init__(self, dbu):
        self.nm_per_dbu = dbu * 1000.0

    def nm(self, what, coordinate):
        exact = coordinate * self.nm_per_dbu
        value = int(round(exact))
        if abs(exact - value) > 1e-6 or value % GRID_NM:
            raise MeasureError("%s at %.4f um is off the %d nm grid" % (what, exact / 1000.0, GRID_NM))
        return value


def um(nm):
    sign = "-" if nm < 0 else ""
    text = "%d.%03d" % (abs(nm) // 1000, abs(nm) % 1000)
    return sign + text.rstrip("0").rstrip(".")


# ------------------------------------------------------------------------------
# shapes
# ------------------------------------------------------------------------------

class Cell:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.grid = Grid(layout.dbu)

    def region(self, name, layer):
        index = self.layout.find_layer(layer[0], layer[1])
        region = db.Region()
        if index is not None:
            region = db.Region(self.cell.begin_shapes_rec(index))
        if region.is_empty():
            raise MeasureError("%s %d/%d has no shape in %s" % (name, layer[0], layer[1], self.cell.name))
        return region

    def layer(self, name):
        return self.region(name, LAYERS[name])


def single_box(name, region):
    polygons = list(region.each_merged())
    if len(polygons) != 1:
        raise MeasureError("%s is %d shapes, not the single box expected" % (name, len(polygons)))
    if not polygons[0].is_box():
        raise MeasureError("%s is a polygon of %d points, not the single box expected"
                           % (name, polygons[0].num_points()))
    return polygons[0].bbox()


def rail(name, polygons, y):
    crossing = [p for p in polygons if p.bbox().bottom < y < p.bbox().top]
    if not crossing:
        raise MeasureError("%s is missing" % name)
    if len(crossing) != 1:
        raise MeasureError("%s is %d shapes, not the single box expected" % (name, len(crossing)))
    if not crossing[0].is_box():
        raise MeasureError("%s is a polygon of %d points, not the single box expected"
                           % (name, crossing[0].num_points()))
    return crossing[0].bbox()


# ------------------------------------------------------------------------------
# kit site
# ------------------------------------------------------------------------------

def site_size(path):
    if not os.path.isfile(path):
        raise MeasureError("technology LEF %s not found" % path)
    with open(path) as lef:
        text = lef.read()
    block = re.search(r"^\s*SITE\s+%s\s*$(.*?)^\s*END\s+%s\b" % (SITE, SITE), text, re.M | re.S)
    if not block:
        raise MeasureError("site %s not found in %s" % (SITE, path))
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1), re.M)
    if not size:
        raise MeasureError("site %s in %s has no SIZE line" % (SITE, path))
    sizes = []
    for what, text_value in (("site width", size.group(1)), ("site height", size.group(2))):
        exact = float(text_value) * 1000.0
        value = int(round(exact))
        if abs(exact - value) > 1e-6 or value % GRID_NM:
            raise MeasureError("%s %s in %s is off the %d nm grid" % (what, text_value, path, GRID_NM))
        sizes.append(value)
    return sizes


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------

def measure(layout_cell, site_width, site_height):
    grid = layout_cell.grid
    sections = []

    # cell boundary
    boundary = None
    for layer in BOUNDARY_LAYERS:
        try:
            region = layout_cell.region("prBoundary", layer)
        except MeasureError:
            continue
        box = single_box("prBoundary %d/%d" % layer, region)
        if boundary and box != boundary[1]:
            raise MeasureError("prBoundary 235/4 and 236/0 differ")
        if not boundary:
            boundary = (layer, box)
    if not boundary:
        raise MeasureError("prBoundary (235/4 or 236/0) has no shape in %s" % layout_cell.cell.name)
    boundary_layer, boundary_box = boundary
    x0 = grid.nm("prBoundary left", boundary_box.left)
    y0 = grid.nm("prBoundary bottom", boundary_box.bottom)
    width = grid.nm("prBoundary right", boundary_box.right) - x0
    height = grid.nm("prBoundary top", boundary_box.top) - y0

    # site
    if height != site_height:
        raise MeasureError("cell height %s differs from the height %s of site %s"
                           % (um(height), um(site_height), SITE))
    if width % site_width:
        raise MeasureError("cell width %s is not a whole number of %s sites (%s)"
                           % (um(width), SITE, um(site_width)))
    sections.append(("cell and site", [
        ("cell_width",     um(width)),
        ("height",         um(height)),
        ("site_width",     um(site_width)),
        ("boundary_layer", '"%d %d"' % boundary_layer),
    ]))

    def x_edges(name, box):
        left = grid.nm(name + " left", box.left) - x0
        right = grid.nm(name + " right", box.right) - x0
        return left, right - width

    def y_edges(name, box):
        return grid.nm(name + " bottom", box.bottom) - y0, grid.nm(name + " top", box.top) - y0

    # power rails
    rails = []
    for metal in ("met1", "li1"):
        region = layout_cell.layer(metal)
        polygons = list(region.each_merged()) if metal == "met1" else list(region.each())
        widths = set()
        x_extents = set()
        values = []
        for net, y in (("vgnd", boundary_box.bottom), ("vpwr", boundary_box.top)):
            name = "%s %s rail" % (net.upper(), metal)
            box = rail(name, polygons, y)
            bottom, top = y_edges(name, box)
            widths.add(top - bottom)
            x_extents.add(x_edges(name, box))
            values += [("%s_%s_bottom" % (net, metal), um(bottom)), ("%s_%s_top" % (net, metal), um(top))]
        if len(widths) != 1:
            raise MeasureError("VGND and VPWR %s rails differ in width" % metal)
        if len(x_extents) != 1:
            raise MeasureError("VGND and VPWR %s rails differ in x extent" % metal)
        left, right_beyond = x_extents.pop()
        rails += [
            ("rail_%s_width" % metal,        um(widths.pop())),
            ("rail_%s_left" % metal,         um(left)),
            ("rail_%s_right_beyond" % metal, um(right_beyond)),
        ] + values
    sections.append(("power rails", rails))

    # wells and implants
    wells = []
    for name in ("nwell", "nsdm", "psdm", "hvtp", "standardc"):
        box = single_box(name, layout_cell.layer(name))
        left, right_beyond = x_edges(name, box)
        bottom, top = y_edges(name, box)
        wells += [
            (name + "_left",         um(left)),
            (name + "_right_beyond", um(right_beyond)),
            (name + "_bottom",       um(bottom)),
            (name + "_top",          um(top)),
        ]
    sections.append(("wells and implants", wells))

    # device rows
    nwell = layout_cell.layer("nwell")
    diff = layout_cell.layer("diff").merged()
    if diff.count() != 2:
        raise MeasureError("diff is %d shapes, not the nfet and pfet diffusions expected" % diff.count())
    ndiff = single_box("nfet diff", diff.inside(layout_cell.layer("nsdm")).outside(nwell))
    pdiff = single_box("pfet diff", diff.inside(layout_cell.layer("psdm")).inside(nwell))
    polycont = single_box("licon on poly",
                          layout_cell.layer("licon").inside(layout_cell.layer("poly")).outside(diff))
    npc = single_box("npc", layout_cell.layer("npc"))
    ndiff_edges = y_edges("nfet diff", ndiff)
    pdiff_edges = y_edges("pfet diff", pdiff)
    polycont_edges = y_edges("licon on poly", polycont)
    npc_x = x_edges("npc", npc)
    npc_y = y_edges("npc", npc)
    sections.append(("device rows", [
        ("ndiff_bottom",     um(ndiff_edges[0])),
        ("ndiff_top",        um(ndiff_edges[1])),
        ("pdiff_bottom",     um(pdiff_edges[0])),
        ("pdiff_top",        um(pdiff_edges[1])),
        ("polycont_bottom",  um(polycont_edges[0])),
        ("polycont_top",     um(polycont_edges[1])),
        ("npc_left",         um(npc_x[0])),
        ("npc_right_beyond", um(npc_x[1])),
        ("npc_bottom",       um(npc_y[0])),
        ("npc_top",          um(npc_y[1])),
    ]))
    return sections


# ------------------------------------------------------------------------------
# Tcl output
# ------------------------------------------------------------------------------

def rule(indent):
    return indent + "# " + "-" * (78 - len(indent)) + "\n"


def tcl_text(file_name, cell_name, sections):
    text = rule("")
    text += "# %s row template from the GDS of %s\n" % (file_name.ljust(17), cell_name)
    text += "#                   generated by tcl/measure_template.py, do not edit\n"
    text += rule("")
    text += "\n"
    text += "# Lengths are in um from the lower left corner of the cell boundary. A name\n"
    text += "# ending in _right_beyond gives that edge as a distance past the cell width.\n"
    text += "# The site width is the kit's technology LEF site %s.\n" % SITE
    text += "\n"
    text += "namespace eval eg::template {\n"
    names = []
    column = max(len(name) for _, values in sections for name, _ in values) + 2
    for title, values in sections:
        text += "\n" + rule("    ") + "    # %s\n" % title + rule("    ")
        for name, value in values:
            text += "    variable %s%s\n" % (name.ljust(column), value)
            names.append(name)
    text += "\n" + rule("    ") + "    # names of the measured values\n" + rule("    ")
    text += "    variable measured {\n"
    for name in names:
        text += "        %s\n" % name
    text += "    }\n"
    text += "}\n"
    return text


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def main():
    values = settings(("gds", "lef", "cell", "out"))
    gds = values["gds"] or kit_file("gds/sky130_fd_sc_hd.gds")
    lef = values["lef"] or kit_file("techlef/sky130_fd_sc_hd__nom.tlef")
    cell_name = values["cell"] or "sky130_fd_sc_hd__inv_1"
    out = values["out"]
    if not out:
        raise MeasureError("no output file given (out=PATH)")

    site_width, site_height = site_size(lef)

    if not os.path.isfile(gds):
        raise MeasureError("GDS file %s not found" % gds)
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError("cell %s not found in %s" % (cell_name, gds))

    sections = measure(Cell(layout, cell), site_width, site_height)

    # Written beside the target and renamed, so a failed run leaves no partial file.
    directory = os.path.dirname(os.path.abspath(out))
    os.makedirs(directory, exist_ok=True)
    partial = out + ".partial"
    with open(partial, "w") as stream:
        stream.write(tcl_text(os.path.basename(out), cell_name, sections))
    os.replace(partial, out)
    print("measure_template: %s written from %s in %s" % (out, cell_name, gds))


try:
    main()
except MeasureError as error:
    sys.stderr.write("measure_template: %s\n" % error)
    sys.exit(1)

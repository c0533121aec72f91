import json
import os
import sys

import klayout.db as db

CELLS = ("sg13g2_inv_1", "sg13g2_fill_1")
BOUNDARY = (189, 4)
ACTIV = (1, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
RULES = ("NW_b1", "NW_e", "TGO_a", "TGO_b", "TGO_e")
EXTREMES = (("nwell_overhang", max), ("nwell_bottom", min), ("nwell_top", max), ("psd_overhang", max))


class MeasureError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", *parts)
    if not os.path.isfile(path):
        raise MeasureError("no %s under $PDK_ROOT/ihp-sg13g2" % "/".join(parts))
    return path


def kit_gds():
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def kit_rules():
    path = kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as source:
        rules = json.load(source).get("drc_rules", {})
    values = {}
    for name in RULES:
        if name not in rules:
            raise MeasureError("rule %s is not in the kit's DRC rule values" % name)
        values[name] = round(float(rules[name]) * 1000)
    return values


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def boxes(layout, cell, layer):
    # merged and cut into horizontal slabs, so a rail drawn as one polygon with its stubs splits off
    result = []
    for polygon in region(layout, cell, layer).merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                continue
            result.append(piece.bbox())
    return result


def label_points(layout, cell):
    index = layout.find_layer(*METAL1_TEXT)
    points = {}
    if index is None:
        return points
    for it in cell.begin_shapes_rec(index):
        shape = it.shape()
        if shape.is_text():
            points[shape.text_string] = it.trans() * (db.Point() + shape.text_pos)
    return points


def one(items, what):
    if len(items) != 1:
        raise MeasureError("%s: expected one, found %d" % (what, len(items)))
    return items[0]


def rail(layout, cell, name, width):
    points = label_points(layout, cell)
    if name not in points:
        raise MeasureError("%s: no %s label on Metal1" % (cell.name, name))
    point = points[name]
    for layer in (METAL1_PIN, METAL1):
        found = [b for b in boxes(layout, cell, layer)
                 if b.contains(point) and b.left <= 0 and b.right >= width]
        if found:
            return one(found, "%s %s rail" % (cell.name, name))
    raise MeasureError("%s: no full-width Metal1 box under the %s label" % (cell.name, name))


def tie(layout, cell, rail_box, width):
    centre = rail_box.center().y
    found = [b for b in boxes(layout, cell, ACTIV)
             if b.bottom < centre < b.top and b.left <= 0 and b.right >= width]
    return one(found, "%s tie Activ across y = %d nm" % (cell.name, centre))


def measure_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError("cell %s is not in the kit GDS" % name)

    boundary = one(boxes(layout, cell, BOUNDARY), "%s prBoundary" % name)
    if boundary.left != 0 or boundary.bottom != 0:
        raise MeasureError("%s: prBoundary does not start at 0, 0" % name)
    width = boundary.width()

    vss = rail(layout, cell, "VSS", width)
    vdd = rail(layout, cell, "VDD", width)
    ptap = tie(layout, cell, vss, width)
    ntap = tie(layout, cell, vdd, width)

    nwell = one(boxes(layout, cell, NWELL), "%s NWell" % name)
    psd = sorted(boxes(layout, cell, PSD), key=lambda b: b.bottom)
    if len(psd) != 2:
        raise MeasureError("%s: expected two pSD bands, found %d" % (name, len(psd)))

    return {
        "width": width,
        "row_height": boundary.height(),
        "vss_rail_y": vss.center().y,
        "vss_rail_width": vss.height(),
        "vdd_rail_y": vdd.center().y,
        "vdd_rail_width": vdd.height(),
        "ptap_activ_y": (ptap.bottom, ptap.top),
        "ntap_activ_y": (ntap.bottom, ntap.top),
        "nwell_y": (nwell.bottom, nwell.top),
        "nwell_overhang_left": -nwell.left,
        "nwell_overhang_right": nwell.right - width,
        "psd_tie_y": (psd[0].bottom, psd[0].top),
        "psd_band_y": (psd[1].bottom, psd[1].top),
        "psd_overhang_left": -min(b.left for b in psd),
        "psd_overhang_right": max(b.right for b in psd) - width,
    }


def outline(width, nwell, psd):
    # boxes as (left, bottom, right, top) in nm, None where the cell has no such layer
    result = {}
    if nwell is not None:
        left, bottom, right, top = nwell
        result["nwell_overhang"] = max(-left, right - width)
        result["nwell_bottom"] = bottom
        result["nwell_top"] = top
    if psd is not None:
        left, bottom, right, top = psd
        result["psd_overhang"] = max(-left, right - width)
    return result


def extremes(outlines):
    # ties go to the first cell by name, so the fixture does not depend on the GDS order
    names = sorted(outlines)
    if not names:
        raise MeasureError("no cell to measure")
    result = {}
    for key, pick in EXTREMES:
        having = [name for name in names if key in outlines[name]]
        if not having:
            raise MeasureError("no cell has a %s" % key)
        name = pick(having, key=lambda n: outlines[n][key])
        result[key] = (outlines[name][key], name)
    return result


def bbox_or_none(layout, cell, layer):
    shapes = region(layout, cell, layer)
    if shapes.is_empty():
        return None
    box = shapes.bbox()
    return (box.left, box.bottom, box.right, box.top)


def measure_library(layout):
    outlines = {}
    heights = set()
    for cell in sorted(layout.top_cells(), key=lambda c: c.name):
        boundary = region(layout, cell, BOUNDARY).bbox()
        if boundary.empty():
            raise MeasureError("%s: no prBoundary" % cell.name)
        if boundary.left != 0 or boundary.bottom != 0:
            raise MeasureError("%s: prBoundary does not start at 0, 0" % cell.name)
        heights.add(boundary.height())
        if len(heights) > 1:
            raise MeasureError("%s: prBoundary height differs from the cells before it" % cell.name)
        outlines[cell.name] = outline(boundary.width(),
                                      bbox_or_none(layout, cell, NWELL),
                                      bbox_or_none(layout, cell, PSD))
    return extremes(outlines)


def microns(value):
    if isinstance(value, tuple):
        return "{%s}" % " ".join(microns(v) for v in value)
    return "%.3f" % (value / 1000.0)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: measure_kit.py OUT")
    path = kit_gds()

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise MeasureError("cannot read the kit GDS: %s" % problem)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise MeasureError("kit GDS database unit is %g um, not 0.001" % layout.dbu)

    library = measure_library(layout)
    inverter = measure_cell(layout, "sg13g2_inv_1")
    filler = measure_cell(layout, "sg13g2_fill_1")

    # both cells must agree on every row number, only their widths differ
    for key in inverter:
        if key != "width" and inverter[key] != filler[key]:
            raise MeasureError("%s differs: inv_1 %s, fill_1 %s" % (key, inverter[key], filler[key]))

    rules = kit_rules()

    lines = ["# written by spec/measure_kit.py from the kit's sg13g2_stdcell.gds (row numbers of %s,"
             " NWell and pSD extremes over all of its %d cells) and its KLayout DRC rule values"
             % (" and ".join(CELLS), len(layout.top_cells()))]
    lines.append("site_width %s" % microns(filler["width"]))
    for key in inverter:
        if key != "width":
            lines.append("%s %s" % (key, microns(inverter[key])))
    for key, _ in EXTREMES:
        value, cell = library[key]
        lines.append("library_%s %s" % (key, microns(value)))
        lines.append("library_%s_cell %s" % (key, cell))
    for name in RULES:
        lines.append("rule_%s %s" % (name, microns(rules[name])))

    with open(argv[1], "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as problem:
        sys.stderr.write("measure_kit: %s\n" % problem)
        sys.exit(1)

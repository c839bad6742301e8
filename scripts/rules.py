# Kit rules measured on a GDS: LU.b substrate-tie reach and wide-metal spacing
#
# Run: $PYTHON_EXE scripts/rules.py [--kit NAME] FILE.gds [REPORT], the kit under $PDK_ROOT (default ihp-sg13g2)
# Exit 0 with no violation, 1 with violations, 2 when the input or a kit layer is missing.

import math
import os
import re
import sys

import klayout.db as db

# Layers by the names of the kit's KLayout rule deck
NEEDED = ["activ", "psd", "nwell", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]

# Wide-metal spacing: rule, layer, line wider than (um), parallel run above (um), space (um)
SPACING = [("M1.e", "metal1", 0.30, 1.0, 0.22), ("M1.f", "metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    SPACING += [(f"M{n}.e", f"metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"metal{n}", 10.0, 10.0, 0.60)]
SPACING.append(("TM2.bR", "topmetal2", 5.0, 50.0, 5.0))

# LU.b reach from a substrate tie (um); the circle has this many sides, drawn inside the true circle
REACH = 20.0
SIDES = 256


def fail(words):
    print(f"rules: {words}")
    sys.exit(2)


def kit_layers(name):
    """(layer, datatype) of each needed drawing layer, read from the kit's layer definitions."""
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], name)
    path = os.path.join(kit, "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc")
    if not os.path.isfile(path):
        fail(f"no layer definitions at {path}")
    text = open(path).read()
    layers = {}
    for name in NEEDED:
        found = re.search(rf"^{name}_drw\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)
        if not found:
            fail(f"the kit defines no {name}_drw layer in {path}")
        layers[name] = (int(found.group(1)), int(found.group(2)))
    return layers


def read(path):
    """The flattened shapes of the single top cell, by layer name."""
    if not os.path.isfile(path):
        fail(f"no input {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)), round(radius * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def lu_b(shapes, dbu):
    """N+ areas outside NWell with a part beyond REACH of every substrate tie."""
    ties = (shapes["activ"] & shapes["psd"]) - shapes["nwell"]
    nplus = ((shapes["activ"] - shapes["psd"]) - shapes["nwell"]).merged()
    reach = ties.minkowski_sum(circle(REACH / dbu)) if not ties.is_empty() else db.Region()
    return nplus.interacting(nplus - reach)


def spacing(metal, width, run, space, dbu):
    """Markers where a line wider than width lies closer than space to metal over a run above run."""
    half = round(width / 2 / dbu)
    wide = metal.merged().sized(-half).sized(half) & metal
    # Unshielded: where both lines are wide, their own coincident edges would shield the pair
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False)
    return pairs.polygons(1).merged()


def main():
    args, kit = sys.argv[1:], "ihp-sg13g2"
    if args[:1] == ["--kit"]:
        kit, args = (args[1], args[2:]) if len(args) > 1 else (None, [])
    if kit is None or len(args) not in (1, 2):
        fail("usage: rules.py [--kit NAME] FILE.gds [REPORT]")
    layers = kit_layers(kit)
    layout, top = read(args[0])
    dbu = layout.dbu
    shapes = {name: region(layout, top, spec) for name, spec in layers.items()}
    print(f"rules: {args[0]}, top cell {top.name}, kit {kit}")
    for name in NEEDED:
        if shapes[name].is_empty():
            print(f"rules: no {name} shapes ({layers[name][0]}/{layers[name][1]})")
    found = []
    markers = lu_b(shapes, dbu)
    print(f"LU.b: {markers.count()} violations (N+ outside NWell farther than {REACH:g} um from a substrate tie)")
    found.append(("LU.b", markers))
    for rule, name, width, run, space in SPACING:
        markers = spacing(shapes[name], width, run, space, dbu)
        print(f"{rule}: {markers.count()} violations ({space:g} um beside {name} wider than {width:g} um, run above {run:g} um)")
        found.append((rule, markers))
    total = sum(markers.count() for _, markers in found)
    if len(args) == 2:
        with open(args[1], "w") as report:
            for rule, markers in found:
                for polygon in markers.each():
                    box = polygon.bbox()
                    report.write(f"{rule} {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}\n")
    print(f"rules: {total} violations")
    sys.exit(1 if total else 0)


main()

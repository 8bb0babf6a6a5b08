"""Writes the facts of a routed block that our own checks judge, as JSON.

Run by OpenROAD's Python, which has the odb module:

    openroad -python -no_init -exit bislice/block_dump.py DATABASE.odb OUT.json

It imports nothing of the project, since OpenROAD's Python is not the venv's.
"""

import json
import sys

import odb

# Orientations as OpenDB applies them to a master's point before the origin is added
ORIENTATIONS = {
    "R0": lambda x, y: (x, y),
    "R90": lambda x, y: (-y, x),
    "R180": lambda x, y: (-x, -y),
    "R270": lambda x, y: (y, -x),
    "MY": lambda x, y: (-x, y),
    "MX": lambda x, y: (x, -y),
    "MXR90": lambda x, y: (y, x),
    "MYR90": lambda x, y: (-y, -x),
}


def placed_box(instance, box):
    orient = str(instance.getOrient())
    if orient not in ORIENTATIONS:
        raise SystemExit(f"{instance.getName()}: unknown orientation {orient}")
    turn = ORIENTATIONS[orient]
    origin_x, origin_y = instance.getOrigin()
    corners = [turn(box.xMin(), box.yMin()), turn(box.xMax(), box.yMax())]
    xs = [x + origin_x for x, _ in corners]
    ys = [y + origin_y for _, y in corners]
    return [min(xs), min(ys), max(xs), max(ys)]


def track_patterns(grid):
    return {
        "x": [list(grid.getGridPatternX(index)) for index in range(grid.getNumGridPatternsX())],
        "y": [list(grid.getGridPatternY(index)) for index in range(grid.getNumGridPatternsY())],
    }


def wire_shapes(net):
    shapes = []
    wire = net.getWire() if net else None
    if wire is None:
        return shapes
    paths = odb.dbWirePathItr()
    path = odb.dbWirePath()
    step = odb.dbWirePathShape()
    paths.begin(wire)
    while paths.getNextPath(path):
        while paths.getNextShape(step):
            shape = step.shape
            if shape.isVia():
                via = shape.getTechVia() or shape.getVia()
                for layer in (via.getBottomLayer(), via.getTopLayer()):
                    shapes.append({"layer": layer.getName(), "box": [shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()], "via": True})
            else:
                shapes.append({"layer": shape.getTechLayer().getName(), "box": [shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()], "via": False})
    return shapes


def macro_record(instance):
    master = instance.getMaster()
    origin_x, origin_y = instance.getOrigin()
    pins = []
    for term in instance.getITerms():
        mterm = term.getMTerm()
        if mterm.getSigType() in ("POWER", "GROUND"):
            continue
        net = term.getNet()
        shapes = []
        for mpin in mterm.getMPins():
            for box in mpin.getGeometry():
                layer = box.getTechLayer()
                shapes.append({
                    "layer": layer.getName() if layer else None,
                    "master_box": [box.xMin(), box.yMin(), box.xMax(), box.yMax()],
                    "box": placed_box(instance, box),
                })
        pins.append({
            "name": mterm.getName(),
            "direction": mterm.getIoType(),
            "use": mterm.getSigType(),
            "net": net.getName() if net else None,
            "shapes": shapes,
            "wires": wire_shapes(net),
        })
    return {
        "name": instance.getName(),
        "master": master.getName(),
        "origin": [origin_x, origin_y],
        "orient": str(instance.getOrient()),
        "placement": str(instance.getPlacementStatus()),
        "pins": pins,
    }


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: block_dump.py DATABASE.odb OUT.json")
    database_path, out_path = arguments[1], arguments[2]

    database = odb.dbDatabase.create()
    if odb.read_db(database, database_path) is None:
        raise SystemExit(f"{database_path}: OpenDB could not read it")
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise SystemExit(f"{database_path}: no block in the database")

    facts = {
        "database": database_path,
        "design": block.getName(),
        "dbu_per_micron": block.getDbUnitsPerMicron(),
        "tracks": {grid.getTechLayer().getName(): track_patterns(grid) for grid in block.getTrackGrids()},
        "macros": [macro_record(instance) for instance in block.getInsts() if instance.getMaster().isBlock()],
    }
    with open(out_path, "w") as out:
        json.dump(facts, out, indent=1)


main(sys.argv)

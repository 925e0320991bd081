"""Two of the kit's layout rules measured on a GDS: latch-up tie distance (LU.b) and the space beside wide metal."""

import argparse
import math
import re
import sys

import numpy as np
import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# WIDE-LINE SPACING: layer, line wider than, parallel run above, least space (um)
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    *[(name, width, run, space)
      for name in ("Metal2", "Metal3", "Metal4", "Metal5")
      for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# N+ areas are sampled on this grid, so the distance reads at most STEP/sqrt(2) short.
STEP_UM = 0.05
CHUNK = 4096


class RuleError(Exception):
    """A layout the rules can't be measured on."""


# INPUT
def read_layout(path, cell_name=None):
    """The layout and its top cell (the named one, or the only top cell)."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


# LU.B
def sample_points(area, dbu):
    """Grid points over every part of `area`, edges and corners included, in um."""
    batches = []
    for polygon in area.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            xs = grid(box.left * dbu, box.right * dbu)
            ys = grid(box.bottom * dbu, box.top * dbu)
            points = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
            if not piece.is_box():
                inside = [piece.inside(db.Point(round(x / dbu), round(y / dbu))) for x, y in points]
                points = points[np.array(inside, dtype=bool)]
            batches.append(points)
    return np.concatenate(batches)


def grid(low, high):
    count = max(int(math.ceil((high - low) / STEP_UM)), 1) + 1
    return np.linspace(low, high, count)


def tie_segments(ties, dbu):
    segments = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(segments, dtype=float) * dbu


def nearest_distance(points, segments):
    """Distance from each point to the nearest segment."""
    start = segments[None, :, 0:2]
    direction = segments[None, :, 2:4] - start
    length2 = np.maximum((direction ** 2).sum(axis=2), 1e-30)
    nearest = np.empty(len(points))
    for first in range(0, len(points), CHUNK):
        chunk = points[first:first + CHUNK, None, :]
        along = np.clip(((chunk - start) * direction).sum(axis=2) / length2, 0.0, 1.0)
        gap = chunk - (start + along[:, :, None] * direction)
        nearest[first:first + CHUNK] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def lub_max_distance(layout, top):
    """Largest distance from any part of N+ active outside NWell to a substrate tie, in um."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise RuleError("no N+ active outside NWell: wrong layer map or empty layout")
    if ties.is_empty():
        raise RuleError("no substrate tie (pSD active outside NWell)")
    dbu = layout.dbu
    return float(nearest_distance(sample_points(nplus, dbu), tie_segments(ties, dbu)).max())


# WIDE-LINE SPACING
def wide_space_errors(layout, top):
    """Violations of each wide-line spacing rule, keyed by (layer, width, run, space)."""
    dbu = layout.dbu
    errors = {}
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, top, METALS[name])
        # shrinking by half the width and growing back keeps only what is wider
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                                       int(round(run / dbu)) + 1, None)
        errors[(name, width, run, space)] = pairs.count()
    return errors


# SAME CIRCUIT AS EXTRACTED
def check_extracted(layout, top, netlist):
    """The GDS must be the layout that was extracted into `netlist`: the same ports, labelled in the top cell,
    and one MOS in the netlist for each gate drawn."""
    try:
        with open(netlist, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"can't read netlist {netlist}: {error}") from None
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(top.name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise RuleError(f"{netlist} has no .subckt {top.name}")
    ports = set(found[1].split())
    devices = len(re.findall(r"(?im)^x\S*\s.*\ssg13_lv_[np]mos\s", found[2]))
    labels = set()
    for index in layout.layer_indexes():
        labels.update(shape.text.string for shape in top.shapes(index).each() if shape.is_text())
    gates = region(layout, top, ACTIV) & region(layout, top, GATPOLY)
    if labels != ports:
        raise RuleError(f"the GDS labels {sorted(labels)} but the extracted {top.name} has ports {sorted(ports)}")
    if gates.count() != devices:
        raise RuleError(f"the GDS draws {gates.count()} gates but the extracted {top.name} has {devices} MOS")


# REPORT
def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist", help="the extracted netlist of the same layout, checked against it")
    args = parser.parse_args(argv[1:])
    try:
        layout, top = read_layout(args.gds, args.cell)
        if args.netlist:
            check_extracted(layout, top, args.netlist)
        distance = lub_max_distance(layout, top)
        errors = wide_space_errors(layout, top)
    except RuleError as error:
        sys.exit(f"rules.py: {error}")
    for (name, width, run, space), count in errors.items():
        print(f"{name} wider than {width} um, run above {run} um, space {space} um: {count}", file=sys.stderr)
    print(f"lub_max_um = {distance:.4f}")
    print(f"wide_space_errors = {sum(errors.values())}")


if __name__ == "__main__":
    main(sys.argv)

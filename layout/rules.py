"""Layout rule checks of the synapse array."""

import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

# Keep numpy to one thread, because the checks need no BLAS and its thread
# pool would otherwise take every core of the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

# GDS layers of the PDK
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
LABEL_PURPOSES = {0: "drawing", 2: "pin", 25: "text"}

# Latch-up rule LU.b
LU_DISTANCE = 20.0
CIRCLE_POINTS = 1024

# Wide-metal spacing: rule, layer, figure, width and run above, space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", "metal1_wide_space_violations", 0.30, 1.0, 0.22),
    ("M2.e", "Metal2", "metal2_wide_space_violations", 0.39, 1.0, 0.24),
    ("M3.e", "Metal3", "metal3_wide_space_violations", 0.39, 1.0, 0.24),
    ("M4.e", "Metal4", "metal4_wide_space_violations", 0.39, 1.0, 0.24),
    ("M5.e", "Metal5", "metal5_wide_space_violations", 0.39, 1.0, 0.24),
    ("M1.f", "Metal1", "metal1_very_wide_space_violations", 10.0, 10.0, 0.60),
    ("M2.f", "Metal2", "metal2_very_wide_space_violations", 10.0, 10.0, 0.60),
    ("M3.f", "Metal3", "metal3_very_wide_space_violations", 10.0, 10.0, 0.60),
    ("M4.f", "Metal4", "metal4_very_wide_space_violations", 10.0, 10.0, 0.60),
    ("M5.f", "Metal5", "metal5_very_wide_space_violations", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", "topmetal2_wide_space_violations", 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"Error: rules.py: {message}", flush=True)
        sys.exit(1)


def say(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


@contextmanager
def stdout_to_stderr():
    # The GDS reader prints its warnings on stdout, so they are moved to
    # stderr to keep stdout for violations and figures.
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


# Netlist ports

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    if not path.is_file():
        raise CheckError(f"netlist {path} does not exist")
    definitions = []
    for line in logical_lines(path.read_text(errors="replace")):
        tokens = line.split()
        if len(tokens) < 2 or tokens[0].lower() != ".subckt":
            continue
        if tokens[1].lower() != name.lower():
            continue
        ports = []
        for token in tokens[2:]:
            if "=" in token or token.lower() == "params:":
                break
            ports.append(token)
        definitions.append(ports)
    if not definitions:
        raise CheckError(f"netlist {path} has no subcircuit {name}")
    if any(ports != definitions[0] for ports in definitions):
        raise CheckError(f"netlist {path} defines {name} twice with "
                         f"different ports")
    if not definitions[0]:
        raise CheckError(f"subcircuit {name} in {path} has no ports")
    return definitions[0]


# Layout input

def read_cell(path, name):
    if not path.is_file():
        raise CheckError(f"layout {path} does not exist")
    if path.stat().st_size == 0:
        raise CheckError(f"layout {path} is empty")
    with open(path, "rb") as stream:
        header = stream.read(4)
    if header != b"\x00\x06\x00\x02":
        raise CheckError(f"layout {path} is not a GDSII file")

    layout = db.Layout()
    try:
        with stdout_to_stderr():
            layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise CheckError(f"cannot read {path}: {message}") from None

    cell = layout.cell(name)
    if cell is None:
        found = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise CheckError(f"layout {path} has no cell {name} (cells: {found})")
    if cell.bbox().empty():
        raise CheckError(f"cell {name} in {path} contains no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return round(value / layout.dbu)


def place(layout, point):
    return f"({um(layout, point[0]):.3f}, {um(layout, point[1]):.3f}) um"


# Latch-up LU.b

def circle(radius, points):
    # Vertices lie outside the true circle with one database unit to spare,
    # so no point within reach is flagged. A point less than 2 units beyond
    # the limit can go unflagged.
    outer = (radius + 1) / math.cos(math.pi / points)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * (i + 0.5) / points)),
                 round(outer * math.sin(2 * math.pi * (i + 0.5) / points)))
        for i in range(points)
    ])


def edge_arrays(polygons):
    segments = []
    for polygon in polygons:
        for edge in polygon.each_edge():
            segments.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return np.array(segments, dtype=float).reshape(-1, 4)


def nearest(points, segments):
    px = points[:, 0:1]
    py = points[:, 1:2]
    x1, y1, x2, y2 = (segments[:, i] for i in range(4))
    dx = x2 - x1
    dy = y2 - y1
    length = np.maximum(dx * dx + dy * dy, 1e-12)
    t = np.clip(((px - x1) * dx + (py - y1) * dy) / length, 0.0, 1.0)
    distance = np.hypot(px - (x1 + t * dx), py - (y1 + t * dy))
    return distance.min(axis=1)


def near_segments(box, segments):
    # Keep only the tie edges that can be nearest to some point of the box
    corner = np.array([[box.left, box.bottom]], dtype=float)
    bound = nearest(corner, segments)[0] + math.hypot(box.width(),
                                                      box.height())
    gap_x = np.maximum(np.minimum(segments[:, 0], segments[:, 2]) - box.right,
                       box.left - np.maximum(segments[:, 0], segments[:, 2]))
    gap_y = np.maximum(np.minimum(segments[:, 1], segments[:, 3]) - box.top,
                       box.bottom - np.maximum(segments[:, 1], segments[:, 3]))
    gap = np.hypot(np.maximum(gap_x, 0.0), np.maximum(gap_y, 0.0))
    return segments[gap <= bound]


def samples(polygon, pitch, most=16):
    # Corners alone can miss the farthest point when two ties share a piece,
    # so a coarse grid inside the piece is added.
    points = [(p.x, p.y) for p in polygon.each_point_hull()]
    box = polygon.bbox()
    steps = min(most, max(1, math.ceil(max(box.width(), box.height())
                                       / pitch)))
    for i in range(steps + 1):
        for j in range(steps + 1):
            x = box.left + box.width() * i // steps
            y = box.bottom + box.height() * j // steps
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return np.array(points, dtype=float)


def check_latchup(layout, cell):
    say("LU.b: deriving N+ areas and substrate ties")
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nsd_block = region(layout, cell, NSD_BLOCK)
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)
    digisub = region(layout, cell, DIGISUB)
    cont = region(layout, cell, CONT)

    # Derive wells and diffusions as the PDK deck does, keep contacted ties
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    nplus = (nactiv & pwell).merged()
    ties = (pactiv & pwell).merged().overlapping(cont)
    say(f"LU.b: {nplus.count()} N+ areas, {ties.count()} contacted ties")
    if nplus.is_empty():
        return []

    # Find N+ parts beyond reach of every tie
    limit = dbu(layout, LU_DISTANCE)
    if ties.is_empty():
        bare = nplus
    else:
        reach = ties.minkowski_sum(circle(limit, CIRCLE_POINTS)).merged()
        bare = (nplus - reach).merged()

    # Measure the farthest point of every part
    segments = edge_arrays(ties.each())
    violations = []
    pitch = dbu(layout, 0.25)
    for polygon in bare.each():
        points = samples(polygon, pitch)
        if len(segments):
            near = near_segments(polygon.bbox(), segments)
            distance = nearest(points, near)
            worst = int(np.argmax(distance))
            where = place(layout, points[worst])
            text = (f"{um(layout, distance[worst]):.3f} um from the nearest "
                    f"substrate tie")
        else:
            where = place(layout, points[0])
            text = "no contacted substrate tie in the cell"
        violations.append((
            (points[0][1], points[0][0]),
            f"LU.b N+ area at {where}: {text} (max {LU_DISTANCE:.3f} um)"))
    say(f"LU.b: {len(violations)} violations")
    return [line for _, line in sorted(violations)]


# Wide-metal spacing

def line_key(x1, y1, x2, y2):
    dx, dy = x2 - x1, y2 - y1
    common = math.gcd(dx, dy)
    dx, dy = dx // common, dy // common
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * x1 - dx * y1


def edge_index(edges):
    index = {}
    for edge in edges.each():
        if edge.is_degenerate():
            continue
        key = line_key(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
        dx, dy = key[0], key[1]
        start = dx * edge.p1.x + dy * edge.p1.y
        end = dx * edge.p2.x + dy * edge.p2.y
        index.setdefault(key, []).append((min(start, end), max(start, end)))
    return index


def coincident_parts(edge, index):
    if edge.is_degenerate():
        return []
    key = line_key(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
    dx, dy = key[0], key[1]
    start = dx * edge.p1.x + dy * edge.p1.y
    end = dx * edge.p2.x + dy * edge.p2.y
    parts = []
    for low, high in index.get(key, []):
        a = max(low, min(start, end))
        b = min(high, max(start, end))
        if b > a:
            # Map line positions back to points on the edge
            span = end - start
            ex = edge.p2.x - edge.p1.x
            ey = edge.p2.y - edge.p1.y
            points = [(edge.p1.x + (t - start) / span * ex,
                       edge.p1.y + (t - start) / span * ey)
                      for t in (a, b)]
            parts.append(points)
    return parts


def projection(segment, edge):
    (ax, ay), (bx, by) = segment
    ex, ey = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = math.hypot(ex, ey)
    if length == 0:
        return 0.0
    ux, uy = ex / length, ey / length
    ta = (ax - edge.p1.x) * ux + (ay - edge.p1.y) * uy
    tb = (bx - edge.p1.x) * ux + (by - edge.p1.y) * uy
    low = min(max(min(ta, tb), 0.0), length)
    high = min(max(max(ta, tb), 0.0), length)
    return high - low


def parallel_run(part, other):
    as_edge = db.Edge(db.Point(round(part[0][0]), round(part[0][1])),
                      db.Point(round(part[1][0]), round(part[1][1])))
    whole = ((other.p1.x, other.p1.y), (other.p2.x, other.p2.y))
    return max(projection(part, other), projection(whole, as_edge))


def check_spacing(layout, cell, rule):
    name, layer, _, width, run, space = rule
    metal = region(layout, cell, (METALS[layer], 0))
    if metal.is_empty():
        say(f"{name}: no {layer} shapes")
        return []

    # Keep the parts wider than the width limit
    half = dbu(layout, width / 2)
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        say(f"{name}: no {layer} line wider than {width:.2f} um")
        return []
    index = edge_index(wide.edges() & metal.edges())

    # Check every space of the layer, then keep those beside a wide part
    least_run = dbu(layout, run) + 1
    pairs = metal.space_check(dbu(layout, space), False, db.Metrics.Euclidian,
                              None, least_run, None)
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second),
                            (pair.second, pair.first)):
            if any(parallel_run(part, other) >= least_run
                   for part in coincident_parts(edge, index)):
                found.append(pair)
                break

    # Merge touching markers into one violation each
    markers = db.Region()
    for pair in found:
        markers.insert(pair.polygon(0))
    violations = []
    for marker in markers.merged().each():
        box = marker.bbox()
        inside = db.Region(marker)
        distance = min(
            pair.distance() for pair in found
            if box.touches(pair.bbox())
            and not inside.interacting(db.Region(pair.polygon(0))).is_empty())
        center = box.center()
        violations.append((
            (center.y, center.x),
            f"{name} {layer} at {place(layout, (center.x, center.y))}: space "
            f"{um(layout, distance):.3f} um beside a line wider than "
            f"{width:.2f} um (min {space:.3f} um)"))
    say(f"{name}: {len(pairs)} spaces below {space:.3f} um, "
        f"{len(violations)} violations")
    return [line for _, line in sorted(violations)]


# Port labels

def check_labels(layout, cell, ports):
    labels = {}
    for layer, number in METALS.items():
        for purpose, kind in LABEL_PURPOSES.items():
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.setdefault(text.string, []).append(
                    f"{layer} {kind} at "
                    f"{place(layout, (text.x, text.y))}")
    say(f"labels: {len(labels)} names on metal, {len(ports)} ports")

    # Compare without case, as SPICE names carry none
    wanted = {port.lower(): port for port in ports}
    present = {label.lower() for label in labels}
    lines = []
    for port in ports:
        if port.lower() not in present:
            lines.append(f"port {port} has no label on metal")
    for label in sorted(labels):
        if label.lower() not in wanted:
            lines.append(f"label {label} ({labels[label][0]}) is no port")
    return lines


def main():
    parser = Parser(
        prog="rules.py",
        description="Check LU.b, wide-metal spacing and port labels "
                    "on a GDS layout.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", default="synapse_array",
                        help="cell to check (default synapse_array)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist (default $SIGNOFF_NETLIST)")
    args = parser.parse_args()

    try:
        # Read the inputs
        if not args.netlist:
            raise CheckError("no netlist given and SIGNOFF_NETLIST is not set")
        ports = subckt_ports(Path(args.netlist), args.cell)
        say(f"{args.netlist}: {args.cell} has {len(ports)} ports")
        layout, cell = read_cell(Path(args.gds), args.cell)
        box = cell.dbbox()
        say(f"{args.gds}: cell {args.cell}, {box.width():.3f} x "
            f"{box.height():.3f} um, dbu {layout.dbu} um")

        # Run every check before printing anything
        figures = {}
        lines = check_latchup(layout, cell)
        figures["lub_violations"] = len(lines)
        for rule in SPACING_RULES:
            found = check_spacing(layout, cell, rule)
            figures[rule[2]] = len(found)
            lines += found
        mismatches = check_labels(layout, cell, ports)
        figures["port_label_mismatches"] = len(mismatches)
        lines += mismatches
    except CheckError as error:
        print(f"Error: rules.py: {error}", flush=True)
        return 1
    except Exception as error:
        print(f"Error: rules.py: {type(error).__name__}: {error}", flush=True)
        return 1

    for line in lines:
        print(line)
    for name, count in figures.items():
        print(f"{name} = {count}")
    say(f"{sum(figures.values())} findings in total")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS LAYERS (sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}

# LATCH-UP
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 128


@dataclass
class WideRule:
    width: float  # um, the line must be wider
    run: float  # um, the parallel run must be longer
    space: float  # um


@dataclass
class Family:
    layers: list
    rules: list
    exclude: tuple = None  # kept out of the wide area


# WIDE-METAL SPACING (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
FAMILIES = {
    "metal1_wide_space_violations": Family([METAL1], [WideRule(0.3, 1.0, 0.22), WideRule(10.0, 10.0, 0.6)]),
    "metal2_5_wide_space_violations": Family([METAL2, METAL3, METAL4, METAL5],
                                             [WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.6)]),
    "topmetal2_wide_space_violations": Family([TOPMETAL2], [WideRule(5.0, 50.0, 5.0)], exclude=IND),
}


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    if layout.layers() == 0:
        raise LayoutError(f"{path}: the layout has no layers")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def region(top, layer):
    layout = top.layout()
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(top, value):
    return int(round(value / top.layout().dbu))


def check_layers(top):
    empty = [name for name, layer in REQUIRED.items() if region(top, layer).is_empty()]
    if empty:
        raise LayoutError(f"cell {top.name} has no shapes on {', '.join(empty)}")


# LU.B
def tie_reach(ties, radius):
    # Circle vertices lie 1 dbu inside the radius, so the reach is never overstated.
    radius -= 1
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle).merged()


def lu_b_violations(top):
    """Merged N+ Activ polygons in the substrate of which some part lies farther than 20 um from every substrate tie."""
    substrate = region(top, ACTIV) - region(top, NWELL) - region(top, PWELL_BLOCK)
    nplus = substrate - (region(top, PSD) + region(top, NSD_BLOCK))
    if nplus.is_empty():
        return 0

    # A p+ island without a contact ties nothing, so ties must hold a contact.
    ties = (substrate & region(top, PSD)).overlapping(region(top, CONT))
    far = nplus - tie_reach(ties, to_dbu(top, TIE_REACH_UM))
    return nplus.overlapping(far).count()


# WIDE-METAL SPACING
def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * edge.p1.x - dx * edge.p1.y


def along(key, point):
    return key[0] * point.x + key[1] * point.y


def boundary_index(wide):
    # Wide edges are matched to metal edges by exact collinearity, which holds for Manhattan shapes.
    index = {}
    for edge in wide.edges():
        key = line_key(edge)
        ends = sorted((along(key, edge.p1), along(key, edge.p2)))
        index.setdefault(key, []).append(ends)
    return index


def projection(start, end, other):
    length = other.length()
    ux, uy = other.dx() / length, other.dy() / length
    first = (start[0] - other.p1.x) * ux + (start[1] - other.p1.y) * uy
    second = (end[0] - other.p1.x) * ux + (end[1] - other.p1.y) * uy
    low, high = max(min(first, second), 0.0), min(max(first, second), length)
    return max(high - low, 0.0)


def wide_run(edge, other, index):
    """Longest projection onto other of a part of edge that borders a wide area."""
    key = line_key(edge)
    first, second = along(key, edge.p1), along(key, edge.p2)
    low, high = min(first, second), max(first, second)
    if low == high:
        return 0.0
    best = 0.0
    for start, end in index.get(key, []):
        start, end = max(start, low), min(end, high)
        if end <= start:
            continue
        points = [(edge.p1.x + edge.dx() * (t - first) / (second - first),
                   edge.p1.y + edge.dy() * (t - first) / (second - first)) for t in (start, end)]
        best = max(best, projection(*points, other))
    return best


def wide_space_layer(top, layer, family):
    metal = region(top, layer)
    if metal.is_empty():
        return 0
    widened = metal - region(top, family.exclude) if family.exclude else metal

    # Each rule's wide area is the metal opened by its width, which removes every part of width or less.
    rules = []
    for rule in family.rules:
        half = to_dbu(top, rule.width / 2)
        rules.append((to_dbu(top, rule.run), to_dbu(top, rule.space),
                      boundary_index(widened.sized(-half).sized(half))))

    # In KLayout 0.30.12 a separation check against the opened metal misses two wide lines facing each other,
    # because their own edges shield them. The space check runs on the metal alone instead, notches included as
    # in the kit's deck, and a pair counts where it breaks a rule along a wide part.
    pairs = metal.space_check(max(space for _, space, _ in rules), False, db.Region.Euclidian, None,
                              min(run for run, _, _ in rules) + 1, None)
    count = 0
    for pair in pairs:
        distance = pair.distance()
        if any(distance < space and max(wide_run(pair.first, pair.second, index),
                                        wide_run(pair.second, pair.first, index)) > run
               for run, space, index in rules):
            count += 1
    return count


def wide_space_violations(top, name):
    """Metal edge pairs (space or notch) breaking a rule of the family along a wide part, each once, on all its layers."""
    family = FAMILIES[name]
    return sum(wide_space_layer(top, layer, family) for layer in family.layers)


# FIGURES
def measure(top):
    figures = {"lu_b_violations": lu_b_violations(top)}
    for name in FAMILIES:
        figures[name] = wide_space_violations(top, name)
    return figures


def measure_file(path, top_name=None):
    _, top = load(path, top_name)
    check_layers(top)
    return measure(top)


def report(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py FILE.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        figures = measure_file(*arguments)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

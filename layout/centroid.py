import math

import klayout.db as db

from layout.rules import LayoutError, load, region

# GDS LAYERS (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
BOUNDARY = (189, 4)

# Every finger of a matched group carries an instance of the cell mark_ROLE, whose boundary covers its gate.
MARKER_PREFIX = "mark_"

# figure: (copy, mirror it copies)
PAIRS = {
    "gain_p_offset_um": ("a_gain_p", "a_mirror_p"),
    "gain_n_offset_um": ("a_gain_n", "a_mirror_n"),
    "copy_p_offset_um": ("b_copy_p", "b_mirror_p"),
    "copy_n_offset_um": ("b_copy_n", "b_mirror_n"),
}


def markers(top):
    """Boundary boxes of the role markers under top, by role, in top's coordinates."""
    layout = top.layout()
    index = layout.find_layer(db.LayerInfo(*BOUNDARY))
    found = {}
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        name = shapes.cell().name
        if name.startswith(MARKER_PREFIX):
            box = shapes.shape().bbox().transformed(shapes.trans())
            found.setdefault(name[len(MARKER_PREFIX):], []).append(box)
        shapes.next()
    return found


def polygon_moments(polygon):
    """Area and first moments of a polygon, holes subtracted (shoelace)."""
    area = sx = sy = 0.0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for number, points in enumerate(contours):
        sign = 1.0 if number == 0 else -1.0
        part = px = py = 0.0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            part += cross
            px += (first.x + second.x) * cross
            py += (first.y + second.y) * cross
        # Hull and holes are taken by magnitude, whatever their winding.
        orientation = 1.0 if part >= 0 else -1.0
        area += sign * orientation * part / 2.0
        sx += sign * orientation * px / 6.0
        sy += sign * orientation * py / 6.0
    return area, sx, sy


def gate_centroid(gates, boxes, role):
    """Area-weighted centroid, in dbu, of the gates under one role's markers."""
    area = sx = sy = 0.0
    for box in boxes:
        inside = gates & db.Region(box)
        if inside.is_empty():
            raise LayoutError(f"a marker of {role} at {box.center()} covers no gate")
        for polygon in inside.each():
            moments = polygon_moments(polygon)
            area += moments[0]
            sx += moments[1]
            sy += moments[2]
    return sx / area, sy / area


def aspect(top):
    """Long side over short side of the cell's bounding box."""
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"cell {top.name} has no extent")
    return max(box.width(), box.height()) / min(box.width(), box.height())


def measure(top):
    found = markers(top)
    missing = sorted({role for pair in PAIRS.values() for role in pair} - set(found))
    if missing:
        raise LayoutError(f"cell {top.name} has no markers of {', '.join(missing)}")
    gates = region(top, GATPOLY) & region(top, ACTIV)
    dbu = top.layout().dbu
    figures = {}
    for name, (copy, mirror) in PAIRS.items():
        first = gate_centroid(gates, found[copy], copy)
        second = gate_centroid(gates, found[mirror], mirror)
        figures[name] = math.hypot(first[0] - second[0], first[1] - second[1]) * dbu
    figures["aspect"] = aspect(top)
    return figures


def measure_file(path, top_name=None):
    _, top = load(path, top_name)
    return measure(top)


def report(figures):
    return "".join(f"{name} = {value:.3f}\n" for name, value in figures.items())

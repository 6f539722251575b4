import argparse
import datetime
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import schematic  # noqa: E402

CELLS = ["cccii", "gain_mirror"]
SCALE = 0.72        # pixels a sheet unit
DPI = 100
TEXT_HEIGHT = 60    # sheet units of a text of size 1, larger than xschem draws it
NOTE_SCALE = 1.25   # notes drawn a little larger than in xschem, to stay legible in the picture
WIRE, SYMBOL, NOTE = "#1f3f8f", "#1a1a1a", "#6a6a6a"
KIT_DEVICES = {entry[0] for entry in schematic.SYMBOLS.values()}


def arc_points(centre, radius, start, sweep, count=24):
    angles = [math.radians(start + sweep * step / count) for step in range(count + 1)]
    return [(centre[0] + radius * math.cos(angle), centre[1] - radius * math.sin(angle)) for angle in angles]


def size_text(values):
    if "C" in values:
        return values["C"]
    fingers = f" x{values['ng']}" if values.get("ng", "1") != "1" else ""
    return f"{values['w']}/{values['l']}{fingers}"


class Page:
    def __init__(self, extent):
        left, top, right, bottom = extent
        width, height = SCALE * (right - left) / DPI, SCALE * (bottom - top) / DPI
        self.figure = plt.figure(figsize=(width, height), dpi=DPI)
        self.axes = self.figure.add_axes([0, 0, 1, 1])
        self.axes.set_xlim(left, right)
        self.axes.set_ylim(bottom, top)
        self.axes.set_aspect("equal")
        self.axes.axis("off")
        self.points = SCALE * 72 / DPI  # points of type a sheet unit

    def line(self, points, colour, width):
        xs, ys = zip(*points)
        self.axes.plot(xs, ys, color=colour, linewidth=width, solid_capstyle="butt")

    def text(self, text, point, size, colour=SYMBOL, align="left", valign="top", **style):
        self.axes.text(point[0], point[1], text, fontsize=size * TEXT_HEIGHT * self.points, color=colour,
                       ha=align, va=valign, linespacing=1.1, **style)


def draw_symbol(page, instance):
    name, origin, rotation, flip, _ = instance
    shapes, _ = schematic.symbol(name)

    def place(x, y):
        return schematic.transform((x, y), origin, rotation, flip)

    for _, (x1, y1, x2, y2) in shapes["L"]:
        page.line([place(x1, y1), place(x2, y2)], SYMBOL, 1.0)
    for _, (x1, y1, x2, y2) in shapes["B"]:
        corners = [place(x1, y1), place(x2, y1), place(x2, y2), place(x1, y2)]
        page.axes.add_patch(Polygon(corners, closed=True, facecolor=SYMBOL, edgecolor=SYMBOL, linewidth=0.5))
    for _, numbers in shapes["P"]:
        corners = [place(numbers[index], numbers[index + 1]) for index in range(0, len(numbers), 2)]
        page.axes.add_patch(Polygon(corners, closed=True, facecolor=SYMBOL, edgecolor=SYMBOL, linewidth=0.5))
    for _, (x, y, radius, start, sweep) in shapes["A"]:
        points = arc_points((x, y), radius, start, sweep)
        page.line([place(*point) for point in points], SYMBOL, 1.0)


def draw_mark(page, instance):
    name, origin, rotation, flip, values = instance
    label = values.get("lab", "")
    # A port's text stands on the side of its arrow, a label's opposite, both mirrored by flip.
    side = -1 if flip else 1
    if name == schematic.MARKS["port"]:
        shape = [(3.1, 0), (6.9, 5), (13.75, 5), (17.5, 0), (13.75, -5), (6.9, -5)]
        corners = [schematic.transform(point, origin, rotation, flip) for point in shape]
        page.axes.add_patch(Polygon(corners, closed=True, facecolor="#c03020", edgecolor="#c03020", linewidth=0.5))
        if rotation % 2:
            page.text(label, (origin[0], origin[1] + 22), 0.3, "#c03020", "center", "top", fontweight="bold")
        else:
            page.text(label, (origin[0] + side * 22, origin[1]), 0.3, "#c03020", "left" if side > 0 else "right",
                      "center", fontweight="bold")
    elif name == schematic.MARKS["label"]:
        page.text(label, (origin[0] - side * 6, origin[1] - 2), 0.24, WIRE, "right" if side > 0 else "left", "bottom")
    elif name == schematic.MARKS["name"]:
        page.text(label, (origin[0] - side * 4, origin[1] - 2), 0.2, WIRE, "right" if side > 0 else "left", "bottom",
                  style="italic")


def draw_device(page, instance):
    name, origin, rotation, flip, values = instance
    if "C" in values:
        page.text(f"{values['name']}  {values['C']}", (origin[0] + 12, origin[1] - 28), 0.22)
        return
    # Name and size go beside the source and drain line, away from the gate and its wiring.
    outward = -1 if flip else 1
    channel = origin[0] + 20 * outward
    anchor = "right" if flip else "left"
    page.text(values["name"], (channel + outward * 8, origin[1] - 5), 0.24, align=anchor, valign="bottom",
              fontweight="bold")
    page.text(size_text(values), (channel + outward * 8, origin[1] + 5), 0.2, align=anchor)


def junctions(wires):
    ends = {}
    for start, end in wires:
        for point in (start, end):
            ends[point] = ends.get(point, 0) + 1
    return [point for point, count in ends.items() if count >= 3]


def render(sheet, png, caption, notes=True):
    instances, wires, texts = schematic.read(sheet)
    xs = [point[0] for wire in wires for point in wire] + [instance[1][0] for instance in instances]
    ys = [point[1] for wire in wires for point in wire] + [instance[1][1] for instance in instances]
    ys += [text[1][1] for text in texts]
    page = Page((min(xs) - 90, min(ys) - 30, max(xs) + 90, max(ys) + 90))
    page.text(caption, (min(xs) - 80, max(ys) + 80), 0.22, NOTE, valign="bottom")

    for start, end in wires:
        page.line([start, end], WIRE, 1.3)
    for point in junctions(wires):
        page.axes.plot(*point, "o", color=WIRE, markersize=3.2)
    for instance in instances:
        if instance[0] in KIT_DEVICES:
            draw_symbol(page, instance)
            draw_device(page, instance)
        elif instance[0] in schematic.MARKS.values():
            draw_mark(page, instance)
        else:
            raise schematic.SheetError(f"{sheet}: no drawing for symbol {instance[0]}")
    for text, point, _, flip, size in texts:
        if size >= 0.3:
            page.text(text, point, 0.3, SYMBOL, fontweight="bold")
        elif notes:
            page.text(text, point, size * NOTE_SCALE, NOTE, "right" if flip else "left", style="italic")
    page.figure.savefig(png, dpi=DPI)
    plt.close(page.figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/schematic_plot.py", description="Pictures of the drawn xschem sheets.")
    parser.add_argument("cells", nargs="*", default=CELLS, help=f"cells to draw (default {' '.join(CELLS)})")
    parser.add_argument("--folder", default=str(ROOT / "doc"), help="where the pictures go (default doc/)")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        sheet, png = ROOT / "xschem" / f"{cell}.sch", Path(arguments.folder) / f"{cell}_schematic.png"
        caption = f"{png.name}: xschem/{cell}.sch drawn by doc/schematic_plot.py on {datetime.date.today().isoformat()}"
        try:
            render(sheet, png, caption)
        except schematic.SheetError as error:
            print(f"schematic_plot: {error}", file=sys.stderr)
            return 1
        print(caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import shutil
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/sg13g2_pr"
COLUMN_HEIGHT = 8
PITCH_X = 520
PITCH_Y = 140
STUB = 20

# kit symbols and their defaults
SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "XM", {"model": "sg13_hv_nmos", "spiceprefix": "X", "ng": "1", "m": "1"}),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "XM", {"model": "sg13_hv_pmos", "spiceprefix": "X", "ng": "1", "m": "1"}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "XC", {"model": "cap_cmim", "spiceprefix": "X", "m": "1"}),
    "rppd": ("sg13g2_pr/rppd.sym", "XR", {"model": "rppd", "spiceprefix": "X", "m": "1", "b": "0", "body": "vss"}),
    "rhigh": ("sg13g2_pr/rhigh.sym", "XR", {"model": "rhigh", "spiceprefix": "X", "m": "1", "b": "0", "body": "vss"}),
    "cpara": ("sg13g2_pr/cap_cpara.sym", "XC", {"model": "cparasitic", "spiceprefix": "X"}),
}
PINS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "cmim": ("c0", "c1"),
    "rppd": ("p", "m"),
    "rhigh": ("p", "m"),
    "cpara": ("c0", "c1"),
}


def _pin_places(symbol):
    """Pin name (lower case) to the centre of its box, from the kit's symbol file."""
    text = (KIT / Path(symbol).name).read_text()
    places = {}
    for x1, y1, x2, y2, name in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text):
        places[name.lower()] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    return places


def _number(value):
    return f"{value:g}"


class Schematic:
    def __init__(self, name, ports, generator):
        self.name = name
        self.ports = ports
        self.generator = generator
        self.devices = []

    def add(self, kind, name, nets, note="", **params):
        """One kit device. nets maps the kind's pins in order (d g s b, c0 c1, p m) to net names."""
        if len(nets) != len(PINS[kind]):
            raise ValueError(f"{name}: {kind} takes {len(PINS[kind])} nets")
        if "m" in params and str(params["m"]) != "1":
            raise ValueError(f"{name}: repeat the instance instead of m")
        self.devices.append((kind, name, list(nets), note, params))

    def text(self):
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append(f"T {{Typed out by {self.generator}: edit that file, not this one.}} -400 -260 0 0 0.3 0.3 {{}}")
        for index, port in enumerate(self.ports):
            x, y = -400, -200 + 30 * index
            lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={port}}}")
        used = set()
        for index, (kind, name, nets, note, params) in enumerate(self.devices):
            symbol, _, defaults = SYMBOLS[kind]
            x0 = PITCH_X * (index // COLUMN_HEIGHT)
            y0 = PITCH_Y * (index % COLUMN_HEIGHT)
            attributes = defaults | {key: str(value) for key, value in params.items()}
            body = " ".join([f"name={name}"] + [f"{key}={value}" for key, value in attributes.items()])
            lines.append(f"C {{{symbol}}} {x0} {y0} 0 0 {{{body}}}")
            places = _pin_places(symbol)
            for pin, net in zip(PINS[kind], nets):
                px, py = places[pin]
                x, y = x0 + px, y0 + py
                tx = x - STUB if px < 0 else x + STUB if px > 0 else x
                ty = y if px != 0 else (y - STUB if py < 0 else y + STUB)
                lines.append(f"N {_number(x)} {_number(y)} {_number(tx)} {_number(ty)} {{lab={net}}}")
                flip = "1" if tx < x else "0"
                label = f"l{len(used)}"
                used.add(label)
                lines.append(f"C {{lab_pin.sym}} {_number(tx)} {_number(ty)} 0 {flip} {{name={label} lab={net}}}")
            if note:
                lines.append(f"T {{{note}}} {x0 + 110} {y0 - 20} 0 0 0.18 0.18 {{}}")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        path = Path(folder) / f"{self.name}.sch"
        path.write_text(self.text())
        return path


# DRAWN SHEETS
XSCHEM = shutil.which("xschem")
SHARE = Path(os.environ.get("XSCHEM_SHAREDIR") or (Path(XSCHEM).resolve().parents[1] / "share/xschem" if XSCHEM else
                                                  "/usr/local/share/xschem"))
DEVICES = SHARE / "xschem_library/devices"
MARKS = {"port": "iopin.sym", "label": "lab_pin.sym", "name": "lab_wire.sym"}
NOTE_SIZE = 0.15
NOTE_WIDTH = 30  # characters a line
STUB_OUT = 60    # bulk label stub, clear of the symbol's size texts
NOTE_OUT = 100   # note from the source and drain line


class DrawingError(Exception):
    pass


def transform(point, origin, rotation=0, flip=0):
    """xschem's placement of a symbol point: mirror in x, then turn by quarter turns, then move."""
    x, y = point
    x = -x if flip else x
    x, y = [(x, y), (-y, x), (-x, -y), (y, -x)][rotation % 4]
    return origin[0] + x, origin[1] + y


def _on(point, start, end):
    """True if point lies on the segment from start to end, ends included."""
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if x1 == x2:
        return x == x1 and min(y1, y2) <= y <= max(y1, y2)
    return y == y1 and min(x1, x2) <= x <= max(x1, x2)


def wrap(text, width=NOTE_WIDTH):
    lines = []
    for word in text.split():
        if lines and len(lines[-1]) + 1 + len(word) <= width:
            lines[-1] += " " + word
        else:
            lines.append(word)
    return lines


class Sheet:
    """A schematic drawn on a grid: kit devices placed by hand, joined by wires, ports as pins at the edges."""

    def __init__(self, name, ports, generator):
        self.name = name
        self.ports = ports
        self.generator = generator
        self.devices = []  # kind, name, nets, params, origin, flip
        self.wires = []    # net, start, end
        self.marks = []    # kind, net, point, flip, rotation
        self.texts = []    # text, point, size, flip
        self.points = []   # net, point, owner: every pin that must sit on the net

    # DEVICES
    def mos(self, kind, name, nets, x, y, gate="left", bulk=None, note="", **params):
        """A MOS device with its source and drain on the line x, centred on y. Returns its pin points.

        A bulk on the source is strapped along the source lead. bulk="label" ties a bulk that is not on the source
        to its rail by a short stub and label on the side away from the gate.
        """
        flip = int(gate == "right")
        origin = (x + 20 if flip else x - 20, y)
        pins = self._place(kind, name, nets, origin, flip, params)
        _, _, source, body = nets
        if body == source:
            self.wire(body, pins["b"], pins["s"])
        elif bulk == "label":
            outward = -STUB_OUT if flip else STUB_OUT
            end = (pins["b"][0] + outward, pins["b"][1])
            self.wire(body, pins["b"], end)
            self.label(body, *end, "left" if flip else "right")
        if note:
            self.note(note, x - NOTE_OUT if flip else x + NOTE_OUT, y - 30, "left" if flip else "right")
        return pins

    def cap(self, name, nets, x, y, note="", **params):
        pins = self._place("cpara", name, nets, (x, y), 0, params)
        if note:
            self.note(note, x + 12, y + 18)
        return pins

    def _place(self, kind, name, nets, origin, flip, params):
        if len(nets) != len(PINS[kind]):
            raise DrawingError(f"{name}: {kind} takes {len(PINS[kind])} nets")
        if "m" in params and str(params["m"]) != "1":
            raise DrawingError(f"{name}: repeat the instance instead of m")
        self.devices.append((kind, name, list(nets), params, origin, flip))
        places = _pin_places(SYMBOLS[kind][0])
        pins = {}
        for pin, net in zip(PINS[kind], nets):
            pins[pin] = transform(places[pin], origin, 0, flip)
            self.points.append((net, pins[pin], f"{name}.{pin}"))
        return pins

    # WIRES AND NAMES
    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise DrawingError(f"wire of {net} from {start} to {end} is not straight")
            if start != end:
                self.wires.append((net, tuple(start), tuple(end)))

    def port(self, net, x, y, side):
        """A port pin at the edge of the sheet; side is the edge it sits on (left, right or bottom)."""
        if net not in self.ports:
            raise DrawingError(f"{net} is not a port of {self.name}")
        placing = {"left": (1, 0), "right": (0, 0), "bottom": (0, 1)}
        if side not in placing:
            raise DrawingError(f"port {net}: no edge {side}")
        self.marks.append(("port", net, (x, y), *placing[side]))
        self.points.append((net, (x, y), f"port {net}"))

    def label(self, net, x, y, side="left"):
        """A net label at the end of a wire; its text goes to the given side."""
        self.marks.append(("label", net, (x, y), 1 if side == "right" else 0, 0))
        self.points.append((net, (x, y), f"label {net}"))

    def name_wire(self, net, x, y, side="left"):
        """The name of the net written over its wire at the point."""
        self.marks.append(("name", net, (x, y), 1 if side == "right" else 0, 0))
        self.points.append((net, (x, y), f"name {net}"))

    def note(self, text, x, y, side="right", size=NOTE_SIZE):
        """A note that starts at the point and runs to the given side."""
        self.texts.append(("\n".join(wrap(text)), (x, y), size, 1 if side == "left" else 0))

    def heading(self, text, x, y):
        self.texts.append((text, (x, y), 0.3, 0))

    # CHECKS
    def split(self):
        """Wires cut at every pin or wire end of their own net that lies inside them, as xschem joins them."""
        stops = {}
        for net, point, _ in self.points:
            stops.setdefault(net, set()).add(point)
        for net, start, end in self.wires:
            stops.setdefault(net, set()).update((start, end))
        pieces = []
        for net, start, end in self.wires:
            inside = sorted(point for point in stops[net] if point not in (start, end) and _on(point, start, end))
            corners = sorted([start, *inside, end], reverse=start > end)
            pieces.extend((net, a, b) for a, b in zip(corners, corners[1:]))
        return pieces

    def check(self):
        """Every pin on a wire end or another pin, no net touching another, and every net named once drawn."""
        wires = self.split()
        owners = {}
        for net, point, owner in self.points:
            owners.setdefault(point, []).append((net, owner))
        for net, start, end in wires:
            for point, found in owners.items():
                for other, owner in found:
                    if other != net and _on(point, start, end):
                        raise DrawingError(f"{owner} ({other}) touches the wire of {net} from {start} to {end}")
        ends = {}
        for net, start, end in wires:
            for point in (start, end):
                ends.setdefault(point, set()).add(net)
        for point, nets in ends.items():
            for net, start, end in wires:
                if net not in nets and _on(point, start, end):
                    raise DrawingError(f"a wire of {', '.join(sorted(nets))} ends on the wire of {net} from {start} to {end}")
        for point, nets in ends.items():
            if len(nets) > 1:
                raise DrawingError(f"wires of {', '.join(sorted(nets))} meet at {point}")
        for point, found in owners.items():
            if len({net for net, _ in found}) > 1:
                raise DrawingError(f"{', '.join(owner for _, owner in found)} share the point {point}")
            if point not in ends and len(found) < 2:
                raise DrawingError(f"{found[0][1]} at {point} is on no wire")

        # NETS AS XSCHEM SEES THEM
        parent = {}

        def root(point):
            while parent.setdefault(point, point) != point:
                point = parent[point]
            return point

        for _, start, end in wires:
            parent[root(start)] = root(end)
        named = {}
        for kind, net, point, _, _ in self.marks:
            named.setdefault(net, set()).add(root(point))
        for net, point, owner in self.points:
            if root(point) not in named.get(net, set()):
                raise DrawingError(f"{owner} is on a piece of {net} that carries no port, label or name")
        return wires

    # XSCHEM TEXT
    def text(self):
        wires = self.check()
        lines = [f"v {{xschem version=3.4.7 file_version=1.2 generated by {self.generator}; edit that file, not this one}}",
                 "G {}", "K {}", "V {}", "S {}", "E {}"]
        # Ports come first and in order, because xschem takes the subcircuit's pin order from them.
        ports = sorted((mark for mark in self.marks if mark[0] == "port"), key=lambda mark: self.ports.index(mark[1]))
        missing = [net for net in self.ports if net not in {mark[1] for mark in ports}]
        if missing or len(ports) != len(self.ports):
            raise DrawingError(f"ports drawn {[mark[1] for mark in ports]}, ports of {self.name} {self.ports}")
        for index, (_, net, (x, y), flip, rotation) in enumerate(ports):
            lines.append(f"C {{{MARKS['port']}}} {_number(x)} {_number(y)} {rotation} {flip} {{name=p{index} lab={net}}}")
        for net, start, end in wires:
            lines.append(f"N {_number(start[0])} {_number(start[1])} {_number(end[0])} {_number(end[1])} {{lab={net}}}")
        for kind, name, nets, params, origin, flip in self.devices:
            symbol, _, defaults = SYMBOLS[kind]
            attributes = defaults | {key: str(value) for key, value in params.items()}
            body = " ".join([f"name={name}"] + [f"{key}={value}" for key, value in attributes.items()])
            lines.append(f"C {{{symbol}}} {_number(origin[0])} {_number(origin[1])} 0 {flip} {{{body}}}")
        count = 0
        for kind, net, (x, y), flip, _ in self.marks:
            if kind != "port":
                lines.append(f"C {{{MARKS[kind]}}} {_number(x)} {_number(y)} 0 {flip} {{name=l{count} lab={net}}}")
                count += 1
        for text, (x, y), size, flip in self.texts:
            lines.append(f"T {{{text}}} {_number(x)} {_number(y)} 0 {flip} {size:g} {size:g} {{}}")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        path = Path(folder) / f"{self.name}.sch"
        path.write_text(self.text())
        return path


# READING SHEETS
class SheetError(Exception):
    pass


def records(text, source="sheet"):
    """xschem records as (tag, fields); a braced field is one field, without its braces."""
    found, index, size = [], 0, len(text)
    while index < size:
        while index < size and text[index] in " \t\r\n":
            index += 1
        if index >= size:
            break
        tag, index, fields = text[index], index + 1, []
        while True:
            while index < size and text[index] in " \t":
                index += 1
            if index >= size or text[index] in "\r\n":
                break
            if text[index] == "{":
                depth, start, index = 1, index + 1, index + 1
                while index < size and depth:
                    if text[index] == "\\":
                        index += 1
                    elif text[index] == "{":
                        depth += 1
                    elif text[index] == "}":
                        depth -= 1
                    index += 1
                if depth:
                    raise SheetError(f"{source}: unclosed brace in a {tag} record")
                fields.append(text[start:index - 1])
            else:
                start = index
                while index < size and text[index] not in " \t\r\n":
                    index += 1
                fields.append(text[start:index])
        found.append((tag, fields))
    return found


def attributes(text):
    return dict(item.split("=", 1) for item in text.split() if "=" in item)


def symbol_path(name):
    for folder in (KIT.parent, DEVICES):
        if (folder / name).is_file():
            return folder / name
    raise SheetError(f"no symbol {name} under {KIT.parent} or {DEVICES}")


def symbol(name):
    """Drawing and pins of a symbol: lines, boxes, polygons and arcs as (layer, numbers), pins by name."""
    shapes = {"L": [], "B": [], "P": [], "A": []}
    pins = {}
    path = symbol_path(name)
    for tag, fields in records(path.read_text(), path.name):
        if tag not in shapes:
            continue
        try:
            if tag == "P":
                count = int(fields[1])
                numbers = [float(value) for value in fields[2:2 + 2 * count]]
            else:
                numbers = [float(value) for value in fields[1:{"L": 5, "B": 5, "A": 6}[tag]]]
        except (ValueError, IndexError):
            raise SheetError(f"{path.name}: cannot read {tag} record {fields}") from None
        layer = int(fields[0])
        if tag == "B" and layer == 5 and "name=" in (fields[-1] if len(fields) > 5 else ""):
            x1, y1, x2, y2 = numbers
            pins[attributes(fields[5])["name"].lower()] = ((x1 + x2) / 2, (y1 + y2) / 2)
        else:
            shapes[tag].append((layer, numbers))
    return shapes, pins


def read(path):
    """Instances, wires and texts of a sheet. Instances are (symbol, origin, rotation, flip, attributes)."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"no sheet {path}")
    text = path.read_text()
    if not text.startswith("v {xschem version="):
        raise SheetError(f"{path} does not start with an xschem version line")
    instances, wires, texts = [], [], []
    for tag, fields in records(text, path.name):
        try:
            if tag == "C":
                origin = (float(fields[1]), float(fields[2]))
                instances.append((fields[0], origin, int(fields[3]), int(fields[4]), attributes(fields[5])))
            elif tag == "N":
                wires.append(((float(fields[0]), float(fields[1])), (float(fields[2]), float(fields[3]))))
            elif tag == "T":
                texts.append((fields[0], (float(fields[1]), float(fields[2])), int(fields[3]), int(fields[4]),
                              float(fields[5])))
            elif tag not in "vGKVSEFL":
                raise SheetError(f"{path.name}: unknown record {tag}")
        except (ValueError, IndexError):
            raise SheetError(f"{path.name}: cannot read {tag} record {fields}") from None
    return instances, wires, texts


def pin_points(instance):
    name, origin, rotation, flip, _ = instance
    return {pin: transform(point, origin, rotation, flip) for pin, point in symbol(name)[1].items()}


def _pieces(path):
    """Instances, their pins as (index, pin, point, piece) and the names on each piece, where a piece is what
    wires join: wire ends on wires or pins, and pins on wires or on each other, as xschem joins them."""
    instances, wires, _ = read(path)
    parent = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    def join(a, b):
        parent[root(a)] = root(b)

    pins = []
    for index, instance in enumerate(instances):
        for pin, point in pin_points(instance).items():
            pins.append((index, pin, point))
    for number, (start, end) in enumerate(wires):
        join(("wire", number), ("wire", number))
        for other, (a, b) in enumerate(wires):
            if other != number and (_on(a, start, end) or _on(b, start, end)):
                join(("wire", number), ("wire", other))
        for index, pin, point in pins:
            if _on(point, start, end):
                join(("wire", number), ("pin", index, pin))
    places = {}
    for index, pin, point in pins:
        join(("pin", index, pin), places.setdefault(point, ("pin", index, pin)))

    pins = [(index, pin, point, root(("pin", index, pin))) for index, pin, point in pins]
    names = {}
    for index, _, _, piece in pins:
        if instances[index][0] in MARKS.values():
            names.setdefault(piece, set()).add(instances[index][4].get("lab", "?"))
    return instances, pins, names


def connections(path):
    """Each device's pins and their nets as xschem joins them."""
    instances, pins, names = _pieces(path)
    devices = {}
    for index, pin, point, piece in pins:
        symbol_name, _, _, _, values = instances[index]
        if symbol_name in MARKS.values():
            continue
        found = names.get(piece, set())
        if len(found) != 1:
            what = "no name" if not found else f"names {', '.join(sorted(found))}"
            raise SheetError(f"{Path(path).name}: pin {pin} of {values.get('name')} at {point} is on a net with {what}")
        devices.setdefault(values.get("name"), (symbol_name, values, {}))[2][pin] = next(iter(found))
    return devices


def strays(path):
    """Device pins joined to the rest of their net by a label alone: those outside the net's largest wired piece."""
    instances, pins, names = _pieces(path)
    members = {}
    for index, pin, _, piece in pins:
        if instances[index][0] not in MARKS.values():
            members.setdefault(piece, []).append(f"{instances[index][4].get('name')}.{pin}")
    by_net = {}
    for piece, owners in members.items():
        for net in names.get(piece, {"?"}):
            by_net.setdefault(net, []).append(sorted(owners))
    found = []
    for groups in by_net.values():
        groups.sort(key=len, reverse=True)
        found.extend(owner for group in groups[1:] for owner in group)
    return sorted(found)


def device_lines(path):
    """The sheet's devices as netlist lines, in the form xschem writes them."""
    lines = []
    for name, (symbol_name, values, nets) in connections(path).items():
        kind = next((kind for kind, entry in SYMBOLS.items() if entry[0] == symbol_name), None)
        if kind is None:
            raise SheetError(f"{Path(path).name}: {name} is a {symbol_name}, not a kit device of this project")
        order = " ".join(nets[pin] for pin in PINS[kind])
        if kind == "cpara":
            lines.append(f"{values.get('spiceprefix', '')}{name} {order} {values['model']} C={values['C']}")
        else:
            lines.append(f"{values.get('spiceprefix', '')}{name} {order} {values['model']} w={values['w']} l={values['l']} "
                         f"ng={values['ng']} m={values['m']}")
    return sorted(lines)


def loose_pins(path):
    """Device pins that sit neither on a wire end nor on another pin, as 'name.pin at (x, y)'."""
    instances, wires, _ = read(path)
    ends = {point for wire in wires for point in wire}
    places = {}
    for index, instance in enumerate(instances):
        for point in pin_points(instance).values():
            places.setdefault(point, set()).add(index)
    loose = []
    for index, instance in enumerate(instances):
        if instance[0] in MARKS.values():
            continue
        for pin, point in pin_points(instance).items():
            if point not in ends and len(places[point]) < 2:
                loose.append(f"{instance[4].get('name')}.{pin} at ({point[0]:g}, {point[1]:g})")
    return loose

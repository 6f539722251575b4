import os
import re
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
    "cpara": ("sg13g2_pr/cap_cpara.sym", "XC", {"model": "cparasitic", "spiceprefix": "X"}),
}
PINS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "cmim": ("c0", "c1"),
    "rppd": ("p", "m"),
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

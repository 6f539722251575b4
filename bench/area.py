import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"bias_dist": "bias distributor and vag driver", "rx_dac": "Rx DAC", "ofs_dac": "offset DAC"}
TOP = ROOT / "netlist/medtrimfilter.spice"
CORE_REPORT = ROOT / "build/signoff/core/report.json"
BUDGET_UM2 = 65000

# LAYOUT FACTORS
# An undrawn block is its gate, resistor and capacitor area times these. The MOS factor is near that of the
# drawn core (its bounding box over its gate area). A MOS capacitor (drain, source and bulk on one net) is one
# plate of long fingers with contacts between them, about 1.3 times its gate. The MIM factor takes a 63.7 um
# unit to a 65.1 um pitch (0.6 um MIM space and 0.6 um Metal5 enclosure each side); the units are joined on
# Metal5 and TopMetal1 over the array.
MOS_FACTOR = 3.0
MOSCAP_FACTOR = 1.3
RESISTOR_FACTOR = 2.0
MIM_FACTOR = 1.05

# FLOORPLAN
# The bias distributor and both DACs are static and wired on Metal1 to Metal4, so they sit under the MIM
# array, whose Metal5 plates are on vss. The core keeps Metal5 for its vdd return and sits beside it.
UNDER_MIM = ("bias_dist", "rx_dac", "ofs_dac")

SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DEVICE = re.compile(r"^x\S+\s.*?\b(sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|cap_cmim)\b(.*)$", re.IGNORECASE)


class AreaError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|k|m|u|n|p|f)?", text.lower())
    if not match:
        raise AreaError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def areas(lines):
    """Gate, resistor and MIM area (um²) of the device lines of one subcircuit; w holds every finger."""
    found = {"mos": 0.0, "moscap": 0.0, "resistor": 0.0, "mim": 0.0}
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", match[2]))
        try:
            width, length = number(values["w"]), number(values["l"])
        except KeyError as missing:
            raise AreaError(f"no {missing} in {line.strip()!r}") from None
        count = number(values.get("m", "1"))
        kind = {"rppd": "resistor", "rhigh": "resistor", "cap_cmim": "mim"}.get(match[1].lower(), "mos")
        nodes = line.split()[1:5]
        if kind == "mos" and nodes[0] == nodes[2] == nodes[3]:
            kind = "moscap"
        found[kind] += width * length * count * 1e12
    return found


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise AreaError(f"no subcircuit {name}")
    return match[1].splitlines()


def core_area(path=CORE_REPORT):
    """Area (um²) of the drawn core from the sign-off's report."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise AreaError(f"no readable core report at {path}: {error}") from None
    try:
        value = float(report["figures"]["core.area_um2"])
    except (KeyError, TypeError, ValueError):
        raise AreaError(f"{path} has no figure core.area_um2") from None
    if not value > 0:
        raise AreaError(f"{path} gives a core area of {value}")
    return value


def drawn(found):
    """Estimated layout area (um²) of an undrawn block from its device areas."""
    return (found["mos"] * MOS_FACTOR + found["moscap"] * MOSCAP_FACTOR + found["resistor"] * RESISTOR_FACTOR
            + found["mim"] * MIM_FACTOR)


def table(cells, top_text, core):
    rows = []
    for cell, name in BLOCKS.items():
        found = areas(subcircuit(cells[cell], cell))
        rows.append((cell, name, found, drawn(found), "estimated"))
    rows.append(("core", "core, drawn", None, core, "sign-off of signoff/core.toml"))
    passives = areas(subcircuit(top_text, "medtrimfilter"))
    mim = dict(passives, resistor=0.0)
    resistor = dict(passives, mim=0.0)
    rows.append(("mim", "C1 and C2", mim, drawn(mim), "estimated"))
    rows.append(("lead", "lead resistor", resistor, drawn(resistor), "estimated"))
    return rows


def macro(rows):
    """Area of the blocks side by side, and of the floorplan with the UNDER_MIM blocks under the MIM array.

    A block's own MIM cannot lie under the array and stays beside it.
    """
    side_by_side = sum(row[3] for row in rows)
    under = sum(drawn(dict(row[2], mim=0.0)) for row in rows if row[0] in UNDER_MIM)
    mim = sum(row[3] for row in rows if row[0] == "mim")
    return side_by_side, side_by_side - under - mim + max(under, mim)


def main():
    try:
        cells = {cell: (ROOT / f"build/{cell}.spice").read_text() for cell in BLOCKS}
        rows = table(cells, TOP.read_text(), core_area())
    except (OSError, AreaError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{'block':32s} {'gate':>8s} {'MOS cap':>8s} {'resistor':>8s} {'MIM':>8s} {'area':>9s}  source")
    for _, name, found, total, source in rows:
        parts = [f"{found[kind]:8.0f}" if found else f"{'':8s}" for kind in ("mos", "moscap", "resistor", "mim")]
        print(f"{name:32s} {' '.join(parts)} {total:9.0f}  {source}")
    side_by_side, stacked = macro(rows)
    print(f"{'blocks side by side':32s} {'':35s} {side_by_side:9.0f}")
    print(f"{'whole macro, blocks under MIM':32s} {'':35s} {stacked:9.0f}  budget {BUDGET_UM2} um²")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
DIFFUSION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NOTE = "core, extracted by Magic, parallel fingers merged into m devices by layout/merge.py (generated, do not edit)"


class MergeError(Exception):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def device(line, where):
    """Nets, model and parameters of one extracted MOS line (X name d g s b model key=value ...)."""
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[1:6]):
        raise MergeError(f"{where}: a device needs four nets and a model: {line.strip()}")
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or not key or not text:
            raise MergeError(f"{where}: garbled parameter '{field}'")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{where}: device {fields[0]} has no {key}")
        value(parameters[key], where)
    if "m" in parameters and value(parameters["m"], where) != 1:
        raise MergeError(f"{where}: device {fields[0]} already has m={parameters['m']}")
    for key in DIFFUSION:
        value(parameters.get(key, "0"), where)
    return fields[0], fields[1:5], fields[5], parameters


def merge(text, name="core"):
    """The subcircuit with every group of parallel equal devices written as one device with m = count.

    Drain and source may be swapped within a group (the diffusion areas swap with them). Devices with all four
    pins on one net carry no current and are dropped. Every other line is kept as it was.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MergeError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise MergeError(f"subcircuit {name} has no .ends")
    end = ends[0]
    if any(line.startswith("+") for line in lines[start + 1:end]):
        raise MergeError(f"subcircuit {name} has continuation lines, which this script does not read")

    groups = OrderedDict()
    others = []
    for index in range(start + 1, end):
        line, where = lines[index], f"line {index + 1}"
        if not line.strip() or line.startswith("*"):
            others.append(line)
            continue
        kind = line[0].lower()
        if kind in "cr":
            others.append(line)
            continue
        if kind != "x":
            raise MergeError(f"{where}: unexpected element '{line.split()[0]}'")
        label, (drain, gate, source, bulk), model, parameters = device(line, where)
        if drain == gate == source == bulk:
            continue
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): text for key, text in parameters.items()}
        shape = tuple(sorted((key, text) for key, text in parameters.items() if key not in DIFFUSION))
        groups.setdefault((drain, gate, source, bulk, model, shape), []).append((label, parameters))

    merged = []
    for (drain, gate, source, bulk, model, shape), members in groups.items():
        count = len(members)
        label = members[0][0]
        diffusion = {key: sum(value(parameters.get(key, "0"), label) for _, parameters in members) / count
                     for key in DIFFUSION}
        fields = [f"{key}={diffusion[key]:.9g}" for key in DIFFUSION]
        fields += [f"{key}={text}" for key, text in shape] + [f"m={count}"]
        merged.append(f"{label} {drain} {gate} {source} {bulk} {model} " + " ".join(fields))

    header = [line for line in lines[:start] if not line.startswith("*")]
    return "\n".join([*header, f"* {NOTE}", lines[start], *merged, *others, *lines[end:]]) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        if not source.is_file():
            raise MergeError(f"no extracted netlist {source}")
        text = merge(source.read_text())
    except MergeError as error:
        print(f"merge.py: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

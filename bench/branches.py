import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import procedure  # noqa: E402
from trim.measure import MeasureError  # noqa: E402
from trim.testbench import (Setup, SimulationError, environment, kit_header, plot, run_folder,  # noqa: E402
                            simulate)
from trim.tester import IDLE_STOP, SpiceTester, end_average  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cccii", "gain_mirror", "z_copy", "rx_dac", "ofs_dac", "bias_dist"]
TOP = ROOT / "netlist/medtrimfilter.spice"
CORE = ROOT / "netlist/core.spice"
BLOCKS = {"xa": "conveyor A", "xb": "conveyor B", "xz": "second Z copy of B", "xg": "gain copy",
          "xbias": "bias distributor", "xvag": "vag driver", "xrx": "Rx DAC", "xofs": "offset DAC"}
BIAS = ROOT / "build/bias_dist.spice"
VAG_DRIVER = "xmv"  # device names of the vag amplifier and follower inside bias_dist

# The DACs sink their reference and output currents from the bias distributor's mirrors, so the current on
# these nets is moved from the distributor's row to the DAC's.
DAC_NETS = {"xrx": ("iref_rx", "ibdac"), "xofs": ("iref_ofs",)}


def body(path, name):
    """Port list and element lines of one subcircuit in a netlist file."""
    text = path.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise SimulationError(f"no subcircuit {name} in {path}")
    lines = [line.split() for line in match[2].splitlines() if line.strip() and not line.startswith("*")]
    return match[1].split(), lines


def split_top():
    """The top level flattened to its blocks, each block's vdd pin on a net of its own (vdd_<instance>)."""
    top_ports, top_lines = body(TOP, "medtrimfilter")
    core_ports, core_lines = body(CORE, "core")
    bias_ports, bias_lines = body(BIAS, "bias_dist")
    outer = ["vdd", "0", "ref", "in", "out", *(f"{pin}_pin" for pin in
             ["r0", "r1", "r2", "r3", "r4", "r5", "g0", "g1", "g2", "g3", "s0", "s1", "s2", "s3", "s4", "s5"])]
    if len(top_ports) != len(outer):
        raise SimulationError(f"medtrimfilter has {len(top_ports)} ports, the bench drives {len(outer)}")
    top_map = dict(zip(top_ports, outer))

    def net(name, mapping, prefix):
        return mapping.get(name, f"{prefix}{name}")

    lines, supplies, senses = [], [], []
    for words in top_lines:
        name = words[0].lower()
        for pin in DAC_NETS.get(name, ()):
            if pin not in words[1:-1]:
                raise SimulationError(f"{words[0]} has no net {pin}")
            words = [f"s_{name}_{pin}" if word == pin and index else word for index, word in enumerate(words)]
            top_map[f"s_{name}_{pin}"] = f"s_{name}_{pin}"
            senses.append((name, f"vsense_{name}_{pin}"))
            lines.append(f"vsense_{name}_{pin} t_{pin} s_{name}_{pin} 0")
        if words[-1] == "core" and words[0].lower() == "xcore":
            core_map = {port: net(word, top_map, "t_") for port, word in zip(core_ports, words[1:-1])}
            for inner in core_lines:
                lines.append(block_line(inner, core_map, "c_", supplies))
        elif words[-1] == "bias_dist" and words[0].lower() == "xbias":
            # The vag driver's devices draw from a supply of their own.
            bias_map = {port: net(word, top_map, "t_") for port, word in zip(bias_ports, words[1:-1])}
            for block in ("xbias", "xvag"):
                supplies.append((block, f"vdd_{block}"))
            for inner in bias_lines:
                block = "xvag" if inner[0].lower().startswith(VAG_DRIVER) else "xbias"
                model = next((index for index, word in enumerate(inner) if "=" in word), len(inner)) - 1
                if model < 2:
                    raise SimulationError(f"bias_dist line {' '.join(inner)!r} has no nodes")
                nodes = [f"vdd_{block}" if word == "vdd" else net(word, bias_map, "b_") for word in inner[1:model]]
                lines.append(" ".join([inner[0], *nodes, *inner[model:]]))
        elif words[0].lower() in BLOCKS:
            lines.append(block_line(words, top_map, "t_", supplies))
        else:
            lines.append(" ".join([words[0], *(net(word, top_map, "t_") if index < 3 else word
                                              for index, word in enumerate(words[1:], 1))]))
    missing = set(BLOCKS) - {name for name, _ in supplies}
    if missing:
        raise SimulationError(f"blocks {sorted(missing)} not found in the top level")
    return lines, supplies, senses


def block_line(words, mapping, prefix, supplies):
    name = words[0].lower()
    if name not in BLOCKS or words[1] != "vdd":
        raise SimulationError(f"instance {words[0]} is no known block with vdd as its first pin")
    supplies.append((name, f"vdd_{name}"))
    nets = [f"vdd_{name}", *(mapping.get(word, f"{prefix}{word}") for word in words[2:-1])]
    return " ".join([words[0], *nets, words[-1]])


def measure(setup, codes):
    lines, supplies, senses = split_top()
    saved = [f"i(v{supply})" for _, supply in supplies] + [f"i({sense})" for _, sense in senses]
    analysis = (f".save i(vdd) {' '.join(saved)}\n"
                f".tran 1u {IDLE_STOP:g} 0 5u uic")
    # The flattened blocks have no xdut node names for the nodeset, so the run is a power-up from zero.
    environ = environment(codes, power_up=(10e-6, 50e-6))
    environ = "\n".join(line for line in environ.splitlines() if not line.startswith("xdut "))
    text = "\n".join([f"* supply current by block at {codes}",
                      *(f'.include "{Path(path).resolve()}"' for path in [setup.header, *setup.includes]), "",
                      environ, "* BLOCKS, EACH FROM ITS OWN SUPPLY SOURCE",
                      *(f"v{supply} vdd {supply} 0" for _, supply in supplies), *lines, analysis, ".end"]) + "\n"
    wave = plot(simulate(setup, f"branches_{codes.tag}", text), "tran", "branches")
    found = {name: end_average(wave, f"i(v{supply})") * 1e6 for name, supply in supplies}
    for name, sense in senses:
        moved = end_average(wave, f"i({sense})") * 1e6
        found[name] += moved
        found["xbias"] -= moved
    total = -end_average(wave, "i(vdd)") * 1e6
    return found, total


def main():
    folder = run_folder(ROOT / "build/branches")
    header = folder / "header.spice"
    header.write_text(kit_header("tt", 3.3, 27))
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / f"build/{cell}.spice").read_text() for cell in CELLS))
    setup = Setup(header, [cells, CORE, TOP], folder)
    try:
        result = procedure.trim(SpiceTester(setup), strict=False)
        found, total = measure(setup, result.codes)
    except (procedure.TrimError, SimulationError, MeasureError) as error:
        print(f"branches: {error}", file=sys.stderr)
        return 1
    print(f"supply current by block at tt, 3.3 V, 27 C, codes {result.codes}, schematic cells, 1 ms idle transient")
    for name, current in found.items():
        print(f"{BLOCKS[name]:34s} {current:6.3f} uA")
    print(f"{'sum of the blocks':34s} {sum(found.values()):6.3f} uA")
    print(f"{'from vdd, iref not counted':34s} {total:6.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())

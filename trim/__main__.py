import argparse
import os
import sys
from pathlib import Path

from . import log, procedure
from .command import FAILURES
from .limits import LIMITS, binding_rows, corners
from .testbench import ROOT, Setup, SimulationError, kit_header, run_folder
from .tester import SpiceTester

CELLS = ["cccii", "gain_mirror", "z_copy", "rx_dac", "ofs_dac", "bias_dist"]


def setup_from(arguments):
    if os.environ.get("SIGNOFF_HEADER") and not (arguments.header or arguments.netlist):
        return Setup.from_signoff()
    # ngspice runs inside the folder, so a relative folder is made absolute before any deck names it.
    folder = Path(arguments.folder or ROOT / "build/trim" / (arguments.corner + (f"_seed{arguments.seed}" if arguments.seed else ""))).resolve()
    run_folder(folder)
    if arguments.header:
        header = Path(arguments.header)
    else:
        known = corners()
        if arguments.corner not in known:
            raise SimulationError(f"no corner {arguments.corner} in {LIMITS} (it has {', '.join(known)})")
        corner = known[arguments.corner]
        header = folder / "header.spice"
        header.write_text(kit_header(corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                                     corner.get("cap", "typ"), corner.get("hbt", "typ"), arguments.seed))
    netlist = arguments.netlist or [ROOT / f"build/{cell}.spice" for cell in CELLS] + \
        [ROOT / "netlist/core.spice", ROOT / "netlist/medtrimfilter.spice"]
    setup = Setup(header, [Path(path) for path in netlist], folder)
    setup.check()
    return setup


def table(result, corner):
    codes, search = result.codes, result.search
    final = search.response(codes)
    trimmed = search.offset(codes)
    rows = [("corner", corner, ""), ("rx code", codes.rx, ""), ("gain code", codes.gain, ""),
            ("offset code", codes.offset, "sign and magnitude"), ("f0", f"{final.f0 / 1e3:.3f}", "kHz"),
            ("q", f"{final.q:.3f}", ""), ("gain", f"{final.gain_db:+.3f}", "dB"),
            ("offset, trimmed", f"{trimmed:+.3f}", "nA"), ("offset, untrimmed", f"{result.offset_untrimmed_na:+.3f}", "nA"),
            ("simulations", len(search.responses) + len(search.offsets), "")]
    width = max(len(name) for name, _, _ in rows)
    return "\n".join(f"{name:<{width}}  {value!s:>10}  {unit}".rstrip() for name, value, unit in rows)


def misses(result, limits):
    codes, search = result.codes, result.search
    final = search.response(codes)
    figures = {"f0": final.f0 / 1e3, "q": final.q, "gain": final.gain_db, "offset": abs(search.offset(codes))}
    return [f"{name} {value:.4g} outside {limits[name][0]:g} to {limits[name][1]:g}"
            for name, value in figures.items() if not limits[name][0] <= value <= limits[name][1]]


def from_log(arguments):
    """One step of the tester's procedure on its log: the next reading to take, or the codes to store."""
    try:
        limits = binding_rows()
        tester = log.LogTester(log.read(arguments.log))
        result = procedure.trim(tester, strict=True)
        failed = misses(result, limits)
        text = table(result, f"log {Path(arguments.log).name}")
    except log.NextMeasurement as need:
        codes = need.codes
        print(f"next rx={codes.rx} gain={codes.gain} offset={codes.offset} measure={need.kind}")
        return 0
    except (log.LogError, *FAILURES) as error:
        print(f"trim: {arguments.log}: {error}", file=sys.stderr)
        return 1
    unused = tester.unused()
    if unused:
        print(f"trim: {arguments.log}: readings the procedure never asked for, so the log is of another part or "
              f"procedure: {', '.join(unused)}", file=sys.stderr)
        return 1
    print(text)
    if failed:
        print(f"reject: {'; '.join(failed)}")
        return 2
    print(f"store rx={result.codes.rx} gain={result.codes.gain} offset={result.codes.offset}")
    if arguments.store:
        Path(arguments.store).write_text("rx,gain,offset\n"
                                         f"{result.codes.rx},{result.codes.gain},{result.codes.offset}\n")
    return 0


def main(argv=None, tester=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Trim medtrimfilter as the production tester does.")
    parser.add_argument("--corner", default="tt", help="a corner of the limits file (default tt)")
    parser.add_argument("--seed", type=int, help="mismatch sample (default none)")
    parser.add_argument("--header", help="model header to use instead of the corner's")
    parser.add_argument("--netlist", nargs="+", help="circuit files after the header (default: build cells, core, top)")
    parser.add_argument("--folder", help="run folder (default build/trim/CORNER)")
    parser.add_argument("--log", help="a tester's log (CSV): decide the next reading, or the codes to store")
    parser.add_argument("--store", help="with --log, a CSV file for the codes to store, written only for a good part")
    arguments = parser.parse_args(argv)
    if arguments.store and not arguments.log:
        parser.error("--store needs --log")
    if arguments.log:
        return from_log(arguments)

    progress = None
    try:
        if tester is None:
            setup = setup_from(arguments)
            tester = SpiceTester(setup)
            log = Path(setup.folder) / "trim.progress.log"
            log.write_text("")

            def progress(text):
                with open(log, "a") as stream:
                    print(text, file=stream)

        result = procedure.trim(tester, strict=True, progress=progress)
        print(table(result, "own header" if arguments.header else arguments.corner + (f", seed {arguments.seed}" if arguments.seed else "")))
    except FAILURES as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import sys
from pathlib import Path

from . import procedure
from .measure import MeasureError
from .raw import RawError
from .testbench import Setup, SimulationError
from .tester import SpiceTester

FAILURES = (procedure.TrimError, SimulationError, MeasureError, RawError)


def run(name, measure):
    """Trim at the corner, then measure; figures go to stdout, progress and ngspice logs to the run folder."""
    try:
        setup = Setup.from_signoff()
    except SimulationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    progress_log = open(Path(setup.folder) / f"{name}.progress.log", "w")

    def progress(text):
        print(text, file=progress_log, flush=True)

    try:
        result = procedure.trim(SpiceTester(setup), strict=False, progress=progress)
        progress(f"codes {result.codes}")
        # A code that cannot reach its target stays at the nearest end, so the miss is measured and shown.
        for miss in result.misses:
            progress(miss)
            print(f"{name}: {miss}", file=sys.stderr, flush=True)
        figures = measure(setup, result, progress)
    except FAILURES as error:
        progress(f"failed: {error}")
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        progress_log.close()

    lines = figure_lines(name, figures)
    if lines is None:
        return 1
    print("\n".join(lines), flush=True)
    return 0


def figure_lines(name, figures):
    """The lines 'figure = value' for the signoff tool, or None (with the reason on stderr) for a bad value."""
    lines = []
    for figure, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            print(f"{name}: figure {figure} came out as {value!r}", file=sys.stderr)
            return None
        lines.append(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.6g}")
    return lines

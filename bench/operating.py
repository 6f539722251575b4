import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from trim.measure import MeasureError, window_edges  # noqa: E402
from trim.raw import RawError  # noqa: E402
from trim.testbench import Codes, Setup, SimulationError, check_operating_point, deck, plot, simulate  # noqa: E402

CODES = (Codes(0, 8, 0), Codes(63, 8, 0))
SLOPE_SWEEP = 0.5e-6  # A either way, for Rx of conveyor B
ROOM_CAP = 0.30       # V, swing of m either way at the sweep's ends
POINTS = 90           # a side
PARTS = 6             # runs a side
N_LIMIT = 5e-3        # V, node n off its rest value


def window(setup, codes):
    """vag over vdd, and the swing of node m either side of vag while conveyor B still takes the input."""
    point = check_operating_point(setup, codes)
    vdd, vag = point["v(vdd)"][0].real, point["v(xdut.vag)"][0].real

    # At DC node m carries no current, so A's X current is zero and n rests at vagq. The input current
    # then flows through B's Z, whose ratio kB = 2 leaves half of it in B's X, and m moves by Rx_B/kB times
    # it. Where B's Y window ends, B can no longer take the current and n leaves its rest value.
    # Past the window's edge the DC points need gmin stepping or worse, and some fall back to a transient
    # op, so the sweep is sized from the slope of m to end at a swing of 300 mV either way, 100 mV past the
    # row. A side that holds to the end reads about 300 mV, a bound.
    name = f"slope_{codes.tag}"
    analysis = f".save v(xdut.m)\n.dc Iin1 {-SLOPE_SWEEP:g} {SLOPE_SWEEP:g} {SLOPE_SWEEP / 10:g}"
    slope = plot(simulate(setup, name, deck(setup, codes, analysis, title="Rx of conveyor B at DC")), "dc", name)
    rx = abs(float(np.polyfit(slope.scale.real, slope["v(xdut.m)"].real, 1)[0]))
    if not 10e3 < rx < 1e6:
        raise MeasureError(f"{name}: node m moves {rx:.4g} Ohm times the input current, no conveyor's Rx")

    # Each side is swept from 0 outward, because ngspice finds no operating point at the far end. Past the
    # edge m runs to a rail and the next points need the transient-op fallback, so a side is swept in
    # parts and stops after the part in which n leaves its rest value.
    sides = []
    for side, sign in (("low", -1), ("high", 1)):
        end = sign * ROOM_CAP / rx
        sweep, node_n, node_m = [], [], []
        for part in range(PARTS):
            name = f"window_{side}{part}_{codes.tag}"
            start, stop = end * part / PARTS, end * (part + 1) / PARTS
            analysis = f".save v(in) v(xdut.m)\n.dc Iin1 {start:.6g} {stop:.6g} {end / POINTS:.6g}"
            found = plot(simulate(setup, name, deck(setup, codes, analysis, title="Y window at DC")), "dc", name)
            first = 0 if part == 0 else 1
            sweep.extend(found.scale.real[first:])
            node_n.extend(found["v(in)"].real[first:])
            node_m.extend(found["v(xdut.m)"].real[first:])
            if np.max(np.abs(np.asarray(node_n) - node_n[0])) > N_LIMIT:
                break
        sides.append((np.asarray(sweep), np.asarray(node_n), np.asarray(node_m)))
    (low_sweep, low_n, low_m), (high_sweep, high_n, high_m) = sides
    current = np.concatenate((low_sweep[:0:-1], high_sweep))
    node_n = np.concatenate((low_n[:0:-1], high_n))
    node_m = np.concatenate((low_m[:0:-1], high_m))
    edges = window_edges(current, node_n, node_m, N_LIMIT, ends=True)
    low, high = min(edges), max(edges)
    if not low < vag < high:
        raise MeasureError(f"{name}: the window of m, {low:.4f} to {high:.4f} V, does not hold vag at {vag:.4f} V")
    return {"vag_ratio": vag / vdd, "y_room_low_mv": (vag - low) * 1e3, "y_room_high_mv": (high - vag) * 1e3}


def main():
    try:
        setup = Setup.from_signoff()
        found = [window(setup, codes) for codes in CODES]
    except (SimulationError, MeasureError, RawError) as error:
        print(f"operating: {error}", file=sys.stderr)
        return 1
    with open(Path(setup.folder) / "operating.progress.log", "w") as log:
        for codes, figures in zip(CODES, found):
            print(f"{codes}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()), file=log)
    # Each figure is printed once for each code, and the signoff tool judges every value printed.
    for name in found[0]:
        for figures in found:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

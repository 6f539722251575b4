import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.measure import MeasureError, window_edges  # noqa: E402
from trim.raw import RawError  # noqa: E402
from trim.testbench import Codes, Setup, SimulationError, check_operating_point, deck, plot, simulate  # noqa: E402

CODES = (Codes(0, 8, 0), Codes(63, 8, 0))
SWEEP = 20e-6   # A, input current either way
STEP = 20e-9
N_LIMIT = 5e-3  # V, node n off its rest value


def window(setup, codes):
    """vag over vdd, and the swing of node m either side of vag while conveyor B still takes the input."""
    point = check_operating_point(setup, codes)
    vdd, vag = point["v(vdd)"][0].real, point["v(xdut.vag)"][0].real

    # At DC node m carries no current, so A's X current is zero and n rests at vagq. The input current
    # then flows through B's Z and X, and m moves by Rx_B times it. Where B's Y window ends, B can no
    # longer take the current and n leaves its rest value.
    name = f"window_{codes.tag}"
    analysis = f".save v(in) v(xdut.m)\n.dc Iin1 {-SWEEP:g} {SWEEP:g} {STEP:g}"
    sweep = plot(simulate(setup, name, deck(setup, codes, analysis, title="Y window at DC")), "dc", name)
    edges = window_edges(sweep.scale.real, sweep["v(in)"].real, sweep["v(xdut.m)"].real, N_LIMIT)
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

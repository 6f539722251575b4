import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim import limits, measure, raw  # noqa: E402
from trim.command import FAILURES  # noqa: E402
from trim.testbench import LOAD_FARADS, LOAD_OHMS, Codes, Setup, deck, kit_header, plot, run_folder, simulate  # noqa: E402
from trim.tester import SpiceTester  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CELLS = ["rx_dac", "ofs_dac", "bias_dist"]
CORE = ROOT / "build/core_merged.spice"  # make extracted
FOLDER = ROOT / "build/plots"
WORKERS = 2  # ngspice runs at a time

RX_SWEEP = (0, 7, 14, 21, 28, 35, 42, 49, 56, 63)
SWEEP_GAIN, SWEEP_OFFSET = 8, 0
NOISE_LOW, NOISE_HIGH = 1.0, 200e3  # Hz, the noise bench's band

FIGURES = ("response", "rx", "noise")


class PlotError(Exception):
    pass


def netlist():
    return [ROOT / f"build/{cell}.spice" for cell in CELLS] + [CORE, ROOT / "netlist/medtrimfilter.spice"]


def stamp():
    return f"{datetime.date.today().isoformat()}, extracted core with fingers merged"


def setup_at(corner, folder):
    """A run folder and bench setup at a corner of the limits file, outside the signoff tool."""
    known = limits.corners()
    if corner not in known:
        raise PlotError(f"no corner {corner} in {limits.LIMITS}")
    row = known[corner]
    folder = run_folder(folder)
    header = folder / "header.spice"
    header.write_text(kit_header(row["process"], row["vdd"], row["temp"], row.get("res", "typ"), row.get("cap", "typ"),
                                 row.get("hbt", "typ")))
    setup = Setup(header, netlist(), folder)
    setup.check()
    return setup


# TRIMMED RESPONSE
def trimmed_response(corner):
    folder = FOLDER / corner
    files = [str(path) for path in netlist()]
    done = subprocess.run([sys.executable, "-m", "trim", "--corner", corner, "--folder", str(folder), "--netlist", *files],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"trim failed at {corner}: {done.stderr.strip()}")
    table = dict(re.findall(r"(?m)^(rx code|gain code|offset code)\s+(-?\d+)", done.stdout))
    if len(table) != 3:
        raise PlotError(f"trim at {corner} printed no codes:\n{done.stdout}")
    codes = Codes(int(table["rx code"]), int(table["gain code"]), int(table["offset code"]))
    sweep = raw.read(folder / f"ac_{codes.tag}.raw")[0]
    return sweep.scale.real, np.abs(sweep["i(vout)"]), codes


def response_figure(responses):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (frequency, magnitude, codes) in responses.items():
        axes.semilogx(frequency / 1e3, 20 * np.log10(magnitude), label=f"{corner} ({codes})")
    axes.set_xlim(2, 1000)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("|iout / iin| (dB)")
    axes.set_title(f"Trimmed response, codes found at each corner\n({stamp()})", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    return figure, f"response.png: AC at the codes trimmed at each corner, {stamp()}"


# F0 AGAINST THE RX CODE
def rx_sweep(setup):
    tester = SpiceTester(setup)
    codes = [Codes(rx, SWEEP_GAIN, SWEEP_OFFSET) for rx in RX_SWEEP]
    with ThreadPoolExecutor(WORKERS) as pool:
        # The first code warms the folder's nodeset if it needs one, so it runs alone.
        first = tester.response(codes[0])
        rest = list(pool.map(tester.response, codes[1:]))
    return codes, [first, *rest]


def rx_figure(codes, responses):
    rx = np.array([code.rx for code in codes])
    f0 = np.array([response.f0 for response in responses]) / 1e3
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(rx, f0, "o-")
    axes.axhline(50, color="grey", linewidth=0.8, linestyle="--")
    axes.text(1, 50.6, "target 50 kHz", fontsize=8, color="grey")
    axes.set_xlim(-2, 65)
    axes.set_xlabel("Rx code")
    axes.set_ylabel("f0 (kHz)")
    axes.set_title(f"f0 against the Rx code at tt, gain code {SWEEP_GAIN}, offset code {SWEEP_OFFSET}\n({stamp()})",
                   fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    table = ", ".join(f"r{code.rx} {value:.2f}" for code, value in zip(codes, f0))
    return figure, f"f0_rx.png: AC at tt, gain {SWEEP_GAIN}, offset {SWEEP_OFFSET}, {stamp()}; f0 in kHz: {table}"


# OUTPUT NOISE
def noise_density(setup, codes):
    """Frequency and the density of the noise current into the load (A per root hertz) at the codes."""
    SpiceTester(setup).alive(codes)
    name = f"noise_{codes.tag}"
    # ngspice stops at the last point of a decade sweep below its end, so the sweep runs a little past the band.
    analysis = f".noise v(load,mid) Iin1 dec 100 {NOISE_LOW:g} {NOISE_HIGH * 1.05:g}"
    spectrum = plot(simulate(setup, name, deck(setup, codes, analysis, title="output noise")), "noise spectral", name)
    frequency = spectrum.scale.real
    return frequency, measure.load_current(frequency, spectrum["onoise_spectrum"].real, LOAD_OHMS, LOAD_FARADS)


def noise_figure(codes, frequency, density):
    total = measure.noise_rms(frequency, density, NOISE_LOW, NOISE_HIGH)
    inside = frequency <= NOISE_HIGH * (1 + 1e-9)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.loglog(frequency[inside], density[inside] * 1e12)
    axes.set_xlim(NOISE_LOW, NOISE_HIGH)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise current (pA/sqrt(Hz))")
    axes.set_title(f"Output noise into the load at tt, trimmed codes {codes}\n"
                   f"{total * 1e9:.2f} nA rms from 1 Hz to 200 kHz\n({stamp()})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    return figure, (f"noise.png: .noise at tt, codes {codes}, {stamp()}; {total * 1e9:.3f} nA rms from "
                    f"{NOISE_LOW:g} Hz to {NOISE_HIGH / 1e3:g} kHz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="The datasheet's curves from transistor runs.")
    parser.add_argument("figures", nargs="*", help=f"figures to make (default all: {', '.join(FIGURES)})")
    parser.add_argument("--folder", default=str(ROOT / "doc"), help="where the pictures go (default doc/)")
    arguments = parser.parse_args(argv)
    wanted = arguments.figures or list(FIGURES)
    unknown = [name for name in wanted if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)} (choose from {', '.join(FIGURES)})")
    missing = [path for path in netlist() if not Path(path).is_file()]
    if missing:
        print(f"plots: missing {', '.join(map(str, missing))}: run make all and make extracted", file=sys.stderr)
        return 1

    # Every run is made before any picture is written, so a failed run leaves the old pictures in place.
    figures = {}
    try:
        if "response" in wanted or "noise" in wanted:
            corners = CORNERS if "response" in wanted else ["tt"]
            with ThreadPoolExecutor(WORKERS) as pool:
                responses = dict(zip(corners, pool.map(trimmed_response, corners)))
            if "response" in wanted:
                figures["response.png"] = response_figure(responses)
        if "rx" in wanted:
            figures["f0_rx.png"] = rx_figure(*rx_sweep(setup_at("tt", FOLDER / "rx_tt")))
        if "noise" in wanted:
            codes = responses["tt"][2]
            figures["noise.png"] = noise_figure(codes, *noise_density(setup_at("tt", FOLDER / "noise_tt"), codes))
    except (PlotError, *FAILURES) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name, (figure, caption) in figures.items():
        figure.savefig(Path(arguments.folder) / name)
        print(caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

from trim import raw  # noqa: E402
from trim.testbench import Codes  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CELLS = ["rx_dac", "ofs_dac", "bias_dist"]
EXTRACTED = ROOT / "build/extracted/core.spice"  # signoff extract signoff/core.toml


def trimmed_response(corner):
    folder = ROOT / "build/plots" / corner
    netlist = [str(ROOT / f"build/{cell}.spice") for cell in CELLS] + [str(EXTRACTED), str(ROOT / "netlist/medtrimfilter.spice")]
    done = subprocess.run([sys.executable, "-m", "trim", "--corner", corner, "--folder", str(folder), "--netlist", *netlist],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"trim failed at {corner}: {done.stderr.strip()}")
    table = dict(re.findall(r"(?m)^(rx code|gain code|offset code)\s+(-?\d+)", done.stdout))
    codes = Codes(int(table["rx code"]), int(table["gain code"]), int(table["offset code"]))
    sweep = raw.read(folder / f"ac_{codes.tag}.raw")[0]
    return sweep.scale.real, np.abs(sweep["i(vout)"]), codes


def main():
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} is missing: run signoff extract signoff/core.toml")
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        responses = list(pool.map(trimmed_response, CORNERS))
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (frequency, magnitude, codes) in zip(CORNERS, responses):
        axes.semilogx(frequency / 1e3, 20 * np.log10(magnitude), label=f"{corner} ({codes})")
    axes.set_xlim(2, 1000)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("|iout / iin| (dB)")
    axes.set_title("Trimmed response, codes found at each corner (extracted core)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response.png")


if __name__ == "__main__":
    main()

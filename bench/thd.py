import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import measure as measures  # noqa: E402
from trim.command import run  # noqa: E402
from trim.tester import transient  # noqa: E402

TONE = 50e3        # Hz
AMPLITUDE = 0.5e-6  # A peak
SETTLE = 200e-6
WINDOW = 100e-6
HARMONICS = 9


def measure(setup, result, progress):
    inputs = (f"dc 0 ac 0 sin(0 {AMPLITUDE:g} {TONE:g})", "dc 0", "dc 0")
    wave = transient(setup, result.codes, "thd", inputs, SETTLE + WINDOW, 100e-9)
    level = measures.thd(wave.scale.real, wave["i(vout)"].real, TONE, SETTLE, SETTLE + WINDOW, HARMONICS)
    return {"thd_db": level}


if __name__ == "__main__":
    sys.exit(run("thd", measure))

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import measure as measures  # noqa: E402
from trim.command import run  # noqa: E402
from trim.tester import transient  # noqa: E402

TONES = (10e3, 50e3, 250e3)  # Hz
AMPLITUDE = 0.1e-6           # A peak, each tone
SETTLE = 200e-6
WINDOW = 200e-6              # whole periods of every tone


def measure(setup, result, progress):
    inputs = tuple(f"dc 0 ac 0 sin(0 {AMPLITUDE:g} {tone:g})" for tone in TONES)
    wave = transient(setup, result.codes, "function", inputs, SETTLE + WINDOW, 50e-9)
    amplitudes = measures.tones(wave.scale.real, wave["i(vout)"].real, TONES, SETTLE, SETTLE + WINDOW)
    responses = [20 * math.log10(abs(value) / AMPLITUDE) for value in amplitudes]
    progress("tone responses: " + ", ".join(f"{tone / 1e3:g} kHz {level:+.3f} dB" for tone, level in zip(TONES, responses)))
    return {"pass_db": responses[1], "select_db": measures.selectivity(responses[1], [responses[0], responses[2]])}


if __name__ == "__main__":
    sys.exit(run("function", measure))

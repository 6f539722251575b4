import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.command import run  # noqa: E402
from trim.tester import end_average, idle  # noqa: E402


def measure(setup, result, progress):
    # ngspice gives the current into the source's positive terminal, so the drawn current is its negative.
    wave = idle(setup, result.codes, saves=("i(vdd)",), name=f"supply_{result.codes.tag}")
    return {"idd_ua": -end_average(wave, "i(vdd)") * 1e6}


if __name__ == "__main__":
    sys.exit(run("supply", measure))

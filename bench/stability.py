import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import measure as measures  # noqa: E402
from trim.command import run  # noqa: E402
from trim.tester import transient  # noqa: E402

STEP = 0.2e-6       # A
STEP_TIME = 20e-6   # s
EDGE = 10e-9        # s
CYCLES = 20         # run length after the step, in cycles of f0
FINAL_CYCLES = 5    # averaged at the end for the final value


def measure(setup, result, progress):
    f0 = result.search.response(result.codes).f0
    period = 1 / f0
    inputs = (f"dc 0 ac 0 pwl(0 0 {STEP_TIME:g} 0 {STEP_TIME + EDGE:g} {STEP:g})", "dc 0", "dc 0")
    stop = STEP_TIME + CYCLES * period
    wave = transient(setup, result.codes, "stability", inputs, stop, period / 100)
    time = wave.scale.real
    decay = measures.ringing_decay(time, wave["i(vout)"].real, STEP_TIME + EDGE / 2, f0,
                                   time[-1] - FINAL_CYCLES * period, time[-1])
    return {"decay_db": decay}


if __name__ == "__main__":
    sys.exit(run("stability", measure))

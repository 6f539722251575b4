import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.command import run  # noqa: E402
from trim.measure import average, settle_time  # noqa: E402
from trim.testbench import VAG_ALIVE, SimulationError, deck, plot, simulate  # noqa: E402

RAMP = 10e-6        # s, vdd from 0 to its corner value
IREF_DELAY = 50e-6  # s, iref after vdd is up
STOP = 2e-3
MAX_STEP = 0.5e-6   # s
FINAL = 200e-6      # s, averaged at the end for the final values
VAG_BAND = 0.01     # of the final vag
IOUT_BAND = 3e-9    # A


def measure(setup, result, progress):
    codes = result.codes

    # Every capacitor starts empty (uic), so the run is a true power-up and not a start from the op.
    # A 1 us step limit stalled at fast_cold (timestep too small on node in, 6 us after iref arrives).
    name = f"startup_{codes.tag}"
    analysis = f".save v(vdd) v(xdut.vag) i(vout)\n.tran {MAX_STEP / 4:g} {STOP:g} 0 {MAX_STEP:g} uic"
    text = deck(setup, codes, analysis, title="power-up", power_up=(RAMP, IREF_DELAY))
    wave = plot(simulate(setup, name, text), "tran", name)
    time = wave.scale.real

    vag = wave["v(xdut.vag)"].real
    iout = wave["i(vout)"].real
    vag_final = average(time, vag, STOP - FINAL, STOP)
    iout_final = average(time, iout, STOP - FINAL, STOP)
    vdd = average(time, wave["v(vdd)"].real, STOP - FINAL, STOP)
    if not VAG_ALIVE[0] <= vag_final / vdd <= VAG_ALIVE[1]:
        raise SimulationError(f"{name}: vag ends at {vag_final / vdd:.4f} vdd, so the filter did not start")
    vag_settle = settle_time(time, vag, vag_final, VAG_BAND * abs(vag_final), RAMP)
    iout_settle = settle_time(time, iout, iout_final, IOUT_BAND, RAMP)
    progress(f"vag {vag_final:.4f} V after {vag_settle * 1e6:.1f} us, iout {iout_final * 1e9:.2f} nA "
             f"after {iout_settle * 1e6:.1f} us")
    return {"settle_us": max(vag_settle, iout_settle) * 1e6,
            "vag_settle_us": vag_settle * 1e6,
            "iout_settle_us": iout_settle * 1e6}


if __name__ == "__main__":
    sys.exit(run("startup", measure))

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.command import run  # noqa: E402
from trim.testbench import GAIN_CODES, RX_CODES, Codes  # noqa: E402


def measure(setup, result, progress):
    codes, search = result.codes, result.search
    final = search.response(codes)
    trimmed = search.offset(codes)

    # INTERACTIONS
    # At the top code the step below is taken instead, still as the change for one step up.
    gain_low = codes.gain if codes.gain + 1 in GAIN_CODES else codes.gain - 1
    rx_low = codes.rx if codes.rx + 1 in RX_CODES else codes.rx - 1
    f0_low = search.response(Codes(codes.rx, gain_low, codes.offset)).f0
    f0_high = search.response(Codes(codes.rx, gain_low + 1, codes.offset)).f0
    gain_before = search.response(Codes(rx_low, codes.gain, codes.offset)).gain_db
    gain_after = search.response(Codes(rx_low + 1, codes.gain, codes.offset)).gain_db

    return {
        "f0_khz": final.f0 / 1e3,
        "q": final.q,
        "gain_db": final.gain_db,
        "offset_na": abs(trimmed),
        "offset_untrimmed_na": abs(result.offset_untrimmed_na),
        "rx_code": codes.rx,
        "gain_code": codes.gain,
        "gain_spare_low": codes.gain - GAIN_CODES.start,
        "gain_spare_high": GAIN_CODES.stop - 1 - codes.gain,
        "ofs_code": codes.offset,
        "f0_per_gain_step_pct": (f0_high / f0_low - 1) * 100,
        "gain_per_rx_step_db": gain_after - gain_before,
    }


if __name__ == "__main__":
    sys.exit(run("trim", measure))

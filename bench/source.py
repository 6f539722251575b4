import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.command import run  # noqa: E402
from trim.tester import SpiceTester  # noqa: E402

# DRIVER CASES
# The codes are found with the bench driver (10 MOhm, 1 pF) and kept while the driver changes, as they
# would be in the application. The datasheet asks for at least 5 MOhm (29 Rx_A) and no more than 0.5 pF
# over the trim condition. 3.5 MOhm (20 Rx_A) and 1 pF more are recorded beside them.
CASES = {
    "limit": ("5meg", "1p"),
    "low_r": ("3.5meg", "1p"),
    "more_c": ("10meg", "1.5p"),
    "much_c": ("10meg", "2p"),
}


def measure(setup, result, progress):
    trimmed = result.search.response(result.codes)
    found = {}
    for case, source in CASES.items():
        driver = dataclasses.replace(setup, source=source)
        found[case] = SpiceTester(driver, case).response(result.codes)
        progress(f"driver {source[0]} {source[1]}: {found[case]}")
    return {
        "gain_at_5meg_db": found["limit"].gain_db - trimmed.gain_db,
        "gain_at_3p5meg_db": found["low_r"].gain_db - trimmed.gain_db,
        "f0_at_plus_0p5pf_pct": (found["more_c"].f0 / trimmed.f0 - 1) * 100,
        "f0_at_plus_1pf_pct": (found["much_c"].f0 / trimmed.f0 - 1) * 100,
    }


if __name__ == "__main__":
    sys.exit(run("source", measure))

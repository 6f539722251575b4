import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from conftest import BOLTZMANN, ROOT

RESISTANCE = 2.9e6
CAPACITANCE = 9e-12
RX = 171e3

# A stand-in for the cell and for the kit's MOS, so that the deck's own arithmetic can be checked on a known
# quiet tap: an RC from an ideal level, with every other pin fed from vdd through a resistor.
def standin(capacitance):
    return f"""
.subckt bias_dist vdd vss iref ibdac iref_rx iref_ofs iba ibb vag vagq
vlevel tap vss 1.43
rtap tap vagq {RESISTANCE:g}
ctap vagq vss {capacitance:g}
rvag vag tap 1k
rdac vdd ibdac 1meg
rrx vdd iref_rx 10meg
rofs vdd iref_ofs 10meg
ra vdd iba 5meg
rb vdd ibb 5meg
rref iref vss 1meg
.ends bias_dist
.subckt sg13_hv_nmos d g s b w=1u l=1u
rload d s 1meg
.ends sg13_hv_nmos
"""


def expected_share(capacitance, temperature=300.15):
    """Quiet-tap noise at the output in nA, integrated finely in Python."""
    frequency = np.logspace(3, math.log10(200e3), 200001)
    x = frequency / 50e3
    tap = 4 * BOLTZMANN * temperature * RESISTANCE / (1 + (2 * math.pi * frequency * RESISTANCE * capacitance) ** 2)
    weight = x ** 4 / ((1 - x ** 2) ** 2 + (x / 2) ** 2) / RX ** 2
    return math.sqrt(np.trapezoid(tap * weight, frequency)) * 1e9


def run_deck(folder, capacitance=CAPACITANCE, change=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (ROOT / "bench/bias_dist.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".lib "))
    text = text.replace(".include ../build/bias_dist.spice", ".include standin.spice")
    if change:
        text = change(text)
    (folder / "standin.spice").write_text(standin(capacitance))
    (folder / "deck.sp").write_text(text + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def share(output):
    match = re.search(r"^vagq_noise_na = (\S+)$", output, re.MULTILINE)
    return float(match[1]) if match else None


def test_quiet_tap_noise_known_answer(tmp_path):
    found = share(run_deck(tmp_path))
    assert found == pytest.approx(expected_share(CAPACITANCE), rel=0.02)


def test_quiet_tap_noise_follows_the_capacitor(tmp_path):
    # Above the RC corner the tap's noise falls as 1/C, so a doubled capacitor must nearly halve the share.
    doubled = tmp_path / "doubled"
    doubled.mkdir()
    base = share(run_deck(tmp_path))
    larger = share(run_deck(doubled, 2 * CAPACITANCE))
    assert larger == pytest.approx(expected_share(2 * CAPACITANCE), rel=0.02)
    assert 0.45 < larger / base < 0.6


def test_quiet_tap_noise_without_a_noise_run_fails(tmp_path):
    output = run_deck(tmp_path, change=lambda text: re.sub(r"(?m)^noise .*$", "", text))
    assert share(output) is None
    assert "rror" in output

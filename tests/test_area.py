import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import area  # noqa: E402

CELL = """.subckt demo vdd vss a b
XM1 a b vss vss sg13_hv_nmos w=2u l=3u ng=2 m=2
XM2 a b vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XR1 a b vss rppd w=0.5u l=10u b=0 m=1
XR2 a b vss rhigh w=0.5u l=20u b=0 m=2
XC1 a vss cap_cmim w=10u l=20u m=1
XCF vss a vss vss sg13_hv_nmos w=10u l=10u ng=1 m=1
XCW1 a vss cparasitic C=20f
.ends
"""


def test_known_areas():
    found = area.areas(area.subcircuit(CELL, "demo"))
    assert found["mos"] == pytest.approx(2 * 3 * 2 + 0.5 * 10)
    assert found["moscap"] == pytest.approx(100)
    assert found["resistor"] == pytest.approx(5 + 20)
    assert found["mim"] == pytest.approx(200)


def test_garbled_size_fails():
    with pytest.raises(area.AreaError):
        area.areas(["XM1 a b vss vss sg13_hv_nmos w=2x l=3u"])


def test_missing_length_fails():
    with pytest.raises(area.AreaError):
        area.areas(["XM1 a b vss vss sg13_hv_nmos w=2u"])


def test_missing_subcircuit_fails():
    with pytest.raises(area.AreaError):
        area.subcircuit(CELL, "other")


def test_core_area_from_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"core.area_um2": 12345.6}}))
    assert area.core_area(report) == pytest.approx(12345.6)


@pytest.mark.parametrize("text", [None, "{", json.dumps({"figures": {}}), json.dumps({"figures": {"core.area_um2": 0}})])
def test_core_area_refuses_missing_or_garbled_reports(tmp_path, text):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(area.AreaError):
        area.core_area(report)


def block(kind, total, mim=0.0):
    found = {"mos": 0.0, "moscap": 0.0, "resistor": 0.0, "mim": mim}
    return (kind, kind, found, total, "estimated")


@pytest.mark.parametrize("under, array, stacked", [(30000, 40000, 55000), (40000, 30000, 55000)])
def test_macro_takes_the_larger_of_the_array_and_the_blocks_under_it(under, array, stacked):
    rows = [block("bias_dist", under), block("core", 15000), block("mim", array, mim=array / area.MIM_FACTOR)]
    rows[0][2]["mos"] = under / area.MOS_FACTOR
    side_by_side, found = area.macro(rows)
    assert side_by_side == pytest.approx(under + array + 15000)
    assert found == pytest.approx(stacked)


def test_own_mim_of_a_block_stays_beside_the_array():
    rows = [block("bias_dist", 3000 + 105, mim=100), block("mim", 40000, mim=40000 / area.MIM_FACTOR)]
    rows[0][2]["mos"] = 1000
    assert area.macro(rows)[1] == pytest.approx(40000 + 105)

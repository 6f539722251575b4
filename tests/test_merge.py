import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge import MergeError, merge  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

EXTRACTED = """* core, extracted by Magic
.subckt core vdd vss a b
X0 a g vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=0.3u l=5u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=0.3u l=5u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=0.3u l=5u pre_layout=0
X3 a h vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=0.3u l=5u pre_layout=0
X4 a g vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=0.6u l=5u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=0.3u l=5u pre_layout=0
C0 a vss 5f
.ends core
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_device_with_m():
    merged = devices(merge(EXTRACTED))
    assert sorted(merged) == ["X0", "X3", "X4"]
    finger = parameters(merged["X0"])
    assert finger["m"] == "3" and finger["w"] == "0.3u" and finger["l"] == "5u"
    assert parameters(merged["X3"])["m"] == "1" and parameters(merged["X4"])["m"] == "1"


def close(expected):
    return pytest.approx(expected, rel=1e-6, abs=0)


def test_swapped_drain_and_source_swap_their_diffusion():
    finger = parameters(devices(merge(EXTRACTED))["X0"])
    # X1 lists vss as its drain, so its as and ps belong to net a
    assert float(finger["ad"]) == close((1e-12 + 7e-12 + 1e-12) / 3)
    assert float(finger["as"]) == close((3e-12 + 5e-12 + 3e-12) / 3)
    assert float(finger["pd"]) == close((2e-6 + 8e-6 + 2e-6) / 3)
    assert float(finger["ps"]) == close((4e-6 + 6e-6 + 4e-6) / 3)


def test_total_diffusion_is_kept():
    finger = parameters(devices(merge(EXTRACTED))["X0"])
    total = float(finger["ad"]) * 3 + float(finger["as"]) * 3
    assert total == close((1 + 3 + 5 + 7 + 1 + 3) * 1e-12)


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    text = merge(EXTRACTED)
    assert "X5" not in devices(text)
    assert "C0 a vss 5f" in text.splitlines()
    assert text.splitlines()[0].startswith("* core, extracted by Magic, parallel fingers merged")


@pytest.mark.parametrize("broken, says", [
    (EXTRACTED.replace("w=0.6u", "w=abc"), "not a number"),
    (EXTRACTED.replace("ad=5p", "ad5p"), "garbled"),
    (EXTRACTED.replace("X3 a h vss vss", "X3 a h vss"), "four nets"),
    (EXTRACTED.replace("pre_layout=0\nX4", "pre_layout=0 m=2\nX4"), "already has m"),
    (EXTRACTED.replace(".subckt core", ".subckt other"), "expected one .subckt core"),
    (EXTRACTED.replace(".ends core\n", ""), "no .ends"),
    (EXTRACTED.replace("C0 a vss 5f", "M0 a g vss vss nmos"), "unexpected element"),
])
def test_garbled_netlist_fails(broken, says):
    with pytest.raises(MergeError, match=says):
        merge(broken)


def test_command_writes_nothing_on_a_missing_or_broken_input(tmp_path):
    target = tmp_path / "out.spice"
    missing = subprocess.run([sys.executable, ROOT / "layout/merge.py", tmp_path / "none.spice", target],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "no extracted netlist" in missing.stderr and not target.exists()
    broken = tmp_path / "broken.spice"
    broken.write_text(EXTRACTED.replace("w=0.6u", "w=abc"))
    garbled = subprocess.run([sys.executable, ROOT / "layout/merge.py", broken, target], capture_output=True, text=True)
    assert garbled.returncode == 1 and not target.exists()

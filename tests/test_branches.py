import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import branches  # noqa: E402
from trim.testbench import SimulationError  # noqa: E402


def test_every_block_gets_its_own_supply_and_the_dac_nets_a_sense():
    lines, supplies, senses = branches.split_top()
    assert sorted(name for name, _ in supplies) == sorted(branches.BLOCKS)
    instances = [supply for name, supply in supplies if name not in ("xbias", "xvag")]
    assert all(sum(line.split()[1] == supply for line in lines) == 1 for supply in instances)
    vag = [line.split()[0] for line in lines if "vdd_xvag" in line.split()]
    bias = [line.split()[0] for line in lines if "vdd_xbias" in line.split()]
    assert sorted(vag) == ["XMV2", "XMV3", "XMV5"]
    assert bias and not any(name.startswith("XMV") for name in bias)
    assert sorted(sense for _, sense in senses) == ["vsense_xofs_iref_ofs", "vsense_xrx_ibdac", "vsense_xrx_iref_rx"]
    rx = next(line for line in lines if line.lower().startswith("xrx "))
    assert "s_xrx_ibdac" in rx.split() and "t_ibdac" not in rx.split()


def without_xofs(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith("xofs "))


@pytest.mark.parametrize("name, edit", [
    ("TOP", without_xofs),
    ("TOP", lambda text: text.replace("xrx vdd vss iref_rx ibdac", "xrx vdd vss iref_rx other")),
    ("BIAS", lambda text: text.replace("XCC drive vss cap_cmim", "XCC cap_cmim")),
], ids=["missing block", "DAC without its net", "bias line without nodes"])
def test_broken_netlist_fails(tmp_path, monkeypatch, name, edit):
    source = getattr(branches, name)
    broken = tmp_path / source.name
    text = source.read_text()
    assert edit(text) != text
    broken.write_text(edit(text))
    monkeypatch.setattr(branches, name, broken)
    with pytest.raises(SimulationError):
        branches.split_top()

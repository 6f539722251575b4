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
    assert all(sum(line.split()[1] == supply for line in lines) == 1 for _, supply in supplies)
    assert sorted(sense for _, sense in senses) == ["vsense_xofs_iref_ofs", "vsense_xrx_ibdac", "vsense_xrx_iref_rx"]
    rx = next(line for line in lines if line.lower().startswith("xrx "))
    assert "s_xrx_ibdac" in rx.split() and "t_ibdac" not in rx.split()


def test_missing_block_fails(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    text = branches.TOP.read_text()
    top.write_text("\n".join(line for line in text.splitlines() if not line.lower().startswith("xofs ")))
    monkeypatch.setattr(branches, "TOP", top)
    with pytest.raises(SimulationError):
        branches.split_top()


def test_dac_without_its_net_fails(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text(branches.TOP.read_text().replace("xrx vdd vss iref_rx ibdac", "xrx vdd vss iref_rx other"))
    monkeypatch.setattr(branches, "TOP", top)
    with pytest.raises(SimulationError):
        branches.split_top()

import math
import sys

import pytest
from conftest import BOLTZMANN, ROOT, STANDIN, fake_ngspice, write_header

from trim.testbench import Codes, Setup, run_folder

sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
import schematic_plot  # noqa: E402


def standin_density(standin, temp=27):
    """The stand-in's one noisy path: a resistor's voltage noise turned into current at iout by a VCCS."""
    return standin.p["standin_gn"] * math.sqrt(4 * BOLTZMANN * (temp + 273.15) * standin.p["standin_rn"])


@pytest.fixture
def standin_plots(tmp_path, monkeypatch):
    """plots.py with the stand-in for the filter and its run folders under tmp_path."""
    environ = {}

    def setup_at(corner, folder):
        folder = run_folder(folder)
        return Setup(write_header(folder), [STANDIN], folder, environ=environ)

    monkeypatch.setattr(plots, "FOLDER", tmp_path / "runs")
    monkeypatch.setattr(plots, "netlist", lambda: [STANDIN])
    monkeypatch.setattr(plots, "setup_at", setup_at)
    (tmp_path / "pictures").mkdir()
    return tmp_path / "pictures", environ


def test_rx_sweep_known_answer(standin_setup, standin):
    codes, responses = plots.rx_sweep(standin_setup)
    assert [code.rx for code in codes] == list(plots.RX_SWEEP)
    assert {(code.gain, code.offset) for code in codes} == {(8, 0)}
    for code, response in zip(codes, responses):
        assert response.f0 == pytest.approx(standin.peak(code)[0], rel=1e-4)

    figure, caption = plots.rx_figure(codes, responses)
    assert list(figure.axes[0].lines[0].get_ydata()) == pytest.approx([standin.peak(code)[0] / 1e3 for code in codes],
                                                                      rel=1e-4)
    assert "at tt, gain 8, offset 0" in caption


def test_noise_density_known_answer(standin_setup, standin):
    codes = Codes(22, 8, 0)
    frequency, density = plots.noise_density(standin_setup, codes)
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] >= 200e3
    assert density == pytest.approx(standin_density(standin), rel=2e-3)

    figure, caption = plots.noise_figure(codes, frequency, density)
    shown = figure.axes[0].lines[0].get_ydata()
    assert shown == pytest.approx(standin_density(standin) * 1e12, rel=2e-3)  # pA per root hertz
    total = standin_density(standin) * math.sqrt(200e3 - 1) * 1e9
    assert f"{total:.3f} nA rms" in caption


def test_pictures_are_written_after_the_runs(standin_plots, capsys):
    pictures, _ = standin_plots
    assert plots.main(["rx", "--folder", str(pictures)]) == 0
    assert [path.name for path in pictures.iterdir()] == ["f0_rx.png"]
    assert capsys.readouterr().out.startswith("f0_rx.png: AC at tt, gain 8, offset 0")


def test_a_failed_run_writes_no_picture(standin_plots, tmp_path, capsys):
    pictures, environ = standin_plots
    environ.update(fake_ngspice(tmp_path, "error-log", only="ac_"))
    assert plots.main(["rx", "--folder", str(pictures)]) == 1
    assert list(pictures.iterdir()) == []
    assert "ngspice failed" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "CORE", tmp_path / "core_merged.spice")
    assert plots.main(["rx", "--folder", str(tmp_path)]) == 1
    assert "core_merged.spice" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_an_unknown_figure_is_refused():
    with pytest.raises(SystemExit) as stop:
        plots.main(["bode"])
    assert stop.value.code == 2


def test_schematic_pictures_are_small(tmp_path):
    assert schematic_plot.main(["--folder", str(tmp_path)]) == 0
    for cell in schematic_plot.CELLS:
        picture = tmp_path / f"{cell}_schematic.png"
        assert 20e3 < picture.stat().st_size < 150e3


def test_a_garbled_sheet_draws_no_picture(tmp_path, monkeypatch, capsys):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem/cccii.sch").write_text((ROOT / "xschem/cccii.sch").read_text() + "N 0 0 10 {lab=vss}\n")
    monkeypatch.setattr(schematic_plot, "ROOT", tmp_path)
    assert schematic_plot.main(["cccii", "--folder", str(tmp_path)]) == 1
    assert "cannot read N record" in capsys.readouterr().err
    assert not (tmp_path / "cccii_schematic.png").exists()

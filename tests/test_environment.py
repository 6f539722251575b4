import importlib.util
import math
import types

import numpy as np
import pytest
from conftest import BOLTZMANN, CASES, ROOT, STANDIN, write_header

from trim import measure, raw
from trim.testbench import Codes, Setup, deck, kit_header, plot, simulate
from trim.tester import idle


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / f"bench/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RESISTOR NOISE
@pytest.mark.parametrize("flag, expected", [("", 1.0), (" noisy=0", 0.0)])
def test_lone_resistor_noise(spice_folder, flag, expected):
    setup = Setup(write_header(spice_folder), [], spice_folder)
    text = f"* lone resistor\n.temp 27\nI1 0 a dc 0 ac 1\nR1 a 0 10k{flag}\n.noise v(a) I1 dec 10 1k 10k\n.end\n"
    spectrum = plot(simulate(setup, "resistor", text), "noise spectral", "resistor")
    current = spectrum["onoise_spectrum"].real / 10e3
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 / 10e3)
    assert np.allclose(current, expected * thermal, rtol=1e-3, atol=1e-3 * thermal)


@pytest.mark.parametrize("noisy_load", [False, True])
def test_noise_bench_environment_adds_no_noise(spice_folder, monkeypatch, noisy_load):
    quiet = spice_folder / "quiet.spice"
    quiet.write_text(STANDIN.read_text().replace("standin_gn=10u", "standin_gn=0"))
    setup = Setup(write_header(spice_folder), [quiet], spice_folder)
    bench = load_bench("noise")
    if noisy_load:
        monkeypatch.setattr(bench, "deck", lambda *arguments, **options: deck(*arguments, **options).replace(
            "Rload load mid 20000 noisy=0", "Rload load mid 20000"))
    result = types.SimpleNamespace(codes=Codes(16, 14, -7))
    found = bench.measure(setup, result, lambda text: None)["noise_na"]
    # a noisy load's own current noise circulates in the load and reads as 4kT/R
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 20e3 * (200e3 - 1)) * 1e9 if noisy_load else 0.0
    assert found == pytest.approx(expected, rel=2e-3, abs=1e-6)


# DECKS
def test_deck_order_and_environment(standin_setup):
    text = deck(standin_setup, Codes(22, 8, -7), ".ac dec 10 1k 1meg")
    includes = [line.split('"')[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [str(standin_setup.header.resolve()), str(STANDIN.resolve())]
    for line in ["Vdd vdd 0 {vdd}", "Vmid mid 0 {vdd/2}", "Rsource in mid 10meg noisy=0", "Csource in mid 1p",
                 "Vout out load 0", "Rload load mid 20000 noisy=0", "Cload load mid 2e-12", "Vrefsup refsup 0 {vdd}",
                 "Iref refsup ref 1u", "Rref ref 0 10meg noisy=0", "Cref ref 0 1p", "Vr1 r1_drive 0 {vdd}",
                 "Vs5 s5_drive 0 {0}", "Rs5 s5_drive s5_pin 1k", ".option method=gear reltol=1e-4"]:
        assert line in text.splitlines(), line


def test_decks_of_one_bench_share_their_netlist(standin_setup):
    first = deck(standin_setup, Codes(22, 8, 0), ".ac dec 10 1k 1meg").splitlines()
    second = deck(standin_setup, Codes(40, 3, -9), ".tran 1u 1m", inputs=("dc 0 sin(0 1u 50k)", "dc 0", "dc 0")).splitlines()
    assert len(first) == len(second)
    differ = [(one, two) for one, two in zip(first, second) if one != two]
    sources = [(one, two) for one, two in differ if one[0] in "VI"]
    assert all(one.split()[:3] == two.split()[:3] for one, two in sources)
    assert all(one[0] in "*." and two[0] in "*." for one, two in differ if (one, two) not in sources)
    assert len(sources) >= 5


def test_mismatch_sample_is_the_same_in_every_run(spice_folder):
    probe = CASES / "mismatch_probe.spice"
    gates = {}
    for seed in (5, 6):
        header = spice_folder / f"header{seed}.spice"
        header.write_text(kit_header("tt", 3.3, 27, seed=seed))
        setup = Setup(header, [probe], spice_folder)
        for codes in (Codes(22, 8, 0), Codes(41, 2, -13)):
            run = idle(setup, codes, saves=("v(ref)",), name=f"probe{seed}_{codes.tag}")
            gates[seed, codes] = measure.average(run.scale.real, run["v(ref)"].real, 0.8e-3, 1e-3)
    assert gates[5, Codes(22, 8, 0)] == gates[5, Codes(41, 2, -13)]
    assert gates[6, Codes(22, 8, 0)] == gates[6, Codes(41, 2, -13)]
    assert abs(gates[5, Codes(22, 8, 0)] - gates[6, Codes(22, 8, 0)]) > 2e-4


def test_failed_deck_raises(standin_setup):
    with pytest.raises(Exception, match="ngspice failed"):
        simulate(standin_setup, "broken", "* broken\n.include /nonexistent/file.spice\n.op\n.end\n")


def test_raw_module_reads_bench_output(standin_setup):
    text = deck(standin_setup, Codes(22, 8, 0), ".save i(vout)\n.ac dec 10 1k 1meg")
    plots = simulate(standin_setup, "read", text)
    assert plots[0]["i(vout)"].dtype == complex
    assert isinstance(raw.read(standin_setup.folder / "read.raw")[0].scale[0], complex)


def test_deck_names_where_the_core_came_from(standin_setup, tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* cccii\n.subckt cccii a b\n.ends\n* core, extracted by Magic\n.subckt core vdd vss\n.ends\n")
    setup = Setup(standin_setup.header, [extracted, *standin_setup.includes], standin_setup.folder)
    assert "* core from cells.spice: core, extracted by Magic" in deck(setup, Codes(22, 8, 0), ".op").splitlines()
    assert "* core from no core subcircuit in the included netlists" in deck(standin_setup, Codes(22, 8, 0), ".op")


def test_deck_names_the_project_extraction_past_the_name_line(standin_setup, tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* The cells of bench trim\n* core, extracted by the project\n* core\n.subckt core vdd vss\n.ends\n")
    setup = Setup(standin_setup.header, [extracted, *standin_setup.includes], standin_setup.folder)
    assert "* core from cells.spice: core, extracted by the project" in deck(setup, Codes(22, 8, 0), ".op").splitlines()

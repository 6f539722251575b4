import math
import re

import numpy as np
import pytest
from conftest import BOLTZMANN, STANDIN, Project, StandIn, fake_ngspice, figures

from trim import measure
from trim.testbench import Codes

TRIM_FIGURES = ["f0_khz", "q", "gain_db", "offset_na", "offset_untrimmed_na", "rx_code", "gain_code", "gain_spare_low",
                "gain_spare_high", "ofs_code", "f0_per_gain_step_pct", "gain_per_rx_step_db"]


def run(project, name):
    code, stdout, stderr = project.bench(name)
    assert code == 0, stderr
    assert stderr == ""
    return figures(stdout)


def test_trim_bench_known_answers(project, standin):
    found = run(project, "trim")
    assert list(found) == TRIM_FIGURES
    codes = standin.codes()
    assert (found["rx_code"], found["gain_code"], found["ofs_code"]) == (codes.rx, codes.gain, codes.offset)
    assert (found["gain_spare_low"], found["gain_spare_high"]) == (codes.gain, 15 - codes.gain)
    assert codes.offset < 0 and codes.rx != 22 and codes.gain != 8

    f0, q, gain = standin.peak(codes)
    assert found["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-4)
    assert found["q"] == pytest.approx(q, rel=1e-3)
    assert found["gain_db"] == pytest.approx(gain, abs=3e-3)
    assert found["offset_na"] == pytest.approx(abs(standin.offset_na(codes)), abs=1e-3)
    assert found["offset_untrimmed_na"] == pytest.approx(abs(standin.offset_na(Codes(codes.rx, codes.gain, 0))), abs=1e-3)

    # INTERACTIONS
    gain_step = standin.peak(Codes(codes.rx, codes.gain + 1, codes.offset))[0] / f0 * 100 - 100
    rx_step = standin.peak(Codes(codes.rx + 1, codes.gain, codes.offset))[2] - gain
    assert found["f0_per_gain_step_pct"] == pytest.approx(gain_step, abs=3e-3)
    assert found["gain_per_rx_step_db"] == pytest.approx(rx_step, abs=1e-3)


def test_function_bench_known_answers(project, standin):
    found = run(project, "function")
    assert list(found) == ["pass_db", "select_db"]
    levels = [20 * math.log10(abs(standin.response(tone, standin.codes()))) for tone in (10e3, 50e3, 250e3)]
    assert found["pass_db"] == pytest.approx(levels[1], abs=0.01)
    assert found["select_db"] == pytest.approx(levels[1] - max(levels[0], levels[2]), abs=0.05)


def test_thd_bench_known_answer(project, standin):
    found = run(project, "thd")
    # the stand-in's output is -k*ix*(1 + ix/i2), so HD2 is the peak of ix over 2*i2 and nothing else
    peak = 0.5e-6 * abs(standin.band_pass(50e3, standin.codes()))
    assert found == {"thd_db": pytest.approx(20 * math.log10(peak / (2 * standin.p["standin_i2"])), abs=0.1)}


def test_noise_bench_known_answer(project, standin):
    found = run(project, "noise")
    # the stand-in's one noisy path: a resistor's voltage noise turned into current at iout by a VCCS
    density = standin.p["standin_gn"] * math.sqrt(4 * BOLTZMANN * 300.15 * standin.p["standin_rn"])
    assert found == {"noise_na": pytest.approx(density * math.sqrt(200e3 - 1) * 1e9, rel=2e-3)}


def test_noise_bench_follows_temperature(tmp_path, standin):
    found = run(Project(tmp_path, temp=70), "noise")
    density = standin.p["standin_gn"] * math.sqrt(4 * BOLTZMANN * 343.15 * standin.p["standin_rn"])
    assert found["noise_na"] == pytest.approx(density * math.sqrt(200e3 - 1) * 1e9, rel=2e-3)


def test_supply_bench_known_answer(project, standin):
    assert run(project, "supply") == {"idd_ua": pytest.approx(standin.p["standin_idd"] * 1e6, abs=1e-4)}


def test_stability_bench_known_answer(project, standin):
    found = run(project, "stability")
    codes = standin.codes()
    f0 = standin.peak(codes)[0]
    step = 20e-6 + 5e-9
    time = np.linspace(0, step + 30 / f0, 300001)
    wave = standin.step_response(time, codes, 0.2e-6, step) + standin.offset_na(codes) * 1e-9
    expected = measure.ringing_decay(time, wave, step, f0, time[-1] - 5 / f0, time[-1])
    assert 60 < expected < 70
    assert found == {"decay_db": pytest.approx(expected, abs=0.5)}


# OUT OF RANGE
def test_trim_bench_out_of_range_prints_figures_at_the_end_code(tmp_path, standin):
    text = STANDIN.read_text().replace("standin_f0=55k", "standin_f0=120k")
    project = Project(tmp_path, text)
    code, stdout, stderr = project.bench("trim")
    assert code == 0
    found = figures(stdout)
    assert list(found) == TRIM_FIGURES and found["rx_code"] == 0
    fast = StandIn(text)
    end = fast.peak(Codes(0, 8, 0))[0]
    assert found["f0_khz"] > 60
    reported = re.search(r"code 0 gives f0 (\S+) kHz, above 50 kHz", stderr)
    assert reported and float(reported[1]) == pytest.approx(end / 1e3, rel=2e-4)
    assert not any(line.lower().startswith("error") for line in stderr.splitlines())


# FAILED SIMULATIONS
@pytest.mark.parametrize("name, deck", [("trim", "ac_"), ("trim", "idle_"), ("function", "function_"), ("thd", "thd_"),
                                        ("noise", "noise_"), ("supply", "supply_"), ("stability", "stability_"),
                                        ("source", "ac_")])
@pytest.mark.parametrize("mode", ["truncated", "error-log"])
def test_bench_fails_when_its_simulation_fails(project, tmp_path, name, deck, mode):
    code, stdout, stderr = project.bench(name, fake_ngspice(tmp_path, mode, deck))
    assert code != 0
    assert stdout == ""
    assert ("truncated" if mode == "truncated" else "ngspice failed") in stderr


@pytest.mark.parametrize("mode", ["nan", "no-vector", "no-raw", "exit-code"])
def test_trim_bench_fails_on_garbled_output(project, tmp_path, mode):
    code, stdout, stderr = project.bench("trim", fake_ngspice(tmp_path, mode, "ac_"))
    assert code != 0 and stdout == "" and stderr.startswith("trim: ")


def test_bench_outside_the_signoff_tool_fails(project):
    code, stdout, stderr = project.bench("trim", {"SIGNOFF_HEADER": ""})
    assert code != 0 and "SIGNOFF_HEADER" in stderr


def test_source_bench_known_answers(project, standin):
    found = run(project, "source")
    assert list(found) == ["gain_at_5meg_db", "gain_at_3p5meg_db", "f0_at_plus_0p5pf_pct", "f0_at_plus_1pf_pct"]
    codes = standin.codes()
    f0, _, gain = standin.peak(codes)

    def driver(ohms, farads):
        other = StandIn()
        other.source_siemens, other.source_farads = 1 / ohms, farads
        return other.peak(codes)

    assert found["gain_at_5meg_db"] == pytest.approx(driver(5e6, 1e-12)[2] - gain, abs=3e-3)
    assert found["gain_at_3p5meg_db"] == pytest.approx(driver(3.5e6, 1e-12)[2] - gain, abs=3e-3)
    assert found["f0_at_plus_0p5pf_pct"] == pytest.approx((driver(10e6, 1.5e-12)[0] / f0 - 1) * 100, abs=0.02)
    assert found["f0_at_plus_1pf_pct"] == pytest.approx((driver(10e6, 2e-12)[0] / f0 - 1) * 100, abs=0.02)
    # a lower driver resistance damps the resonator, and more capacitance lowers f0
    assert found["gain_at_3p5meg_db"] < found["gain_at_5meg_db"] < 0
    assert found["f0_at_plus_1pf_pct"] < found["f0_at_plus_0p5pf_pct"] < 0


# OPERATING POINT AND POWER-UP
@pytest.mark.parametrize("name", ["trim", "noise"])
@pytest.mark.parametrize("change", [("Eag vag vss vdd vss 0.45", "Eag vag vss vdd vss 0.05"),
                                    ("Eagq vagq vss vdd vss 0.45", "Eagq vagq vss vdd vss 0.40"),
                                    ("Idd vdd vss {standin_idd}", "Idd vdd vss 1u")])
def test_bench_refuses_a_dead_operating_point(tmp_path, name, change):
    text = STANDIN.read_text()
    assert change[0] in text
    code, stdout, stderr = Project(tmp_path, text.replace(*change)).bench(name)
    assert code != 0 and stdout == ""
    assert "dead operating point" in stderr


def test_startup_bench_known_answer(project):
    found = run(project, "startup")
    assert list(found) == ["settle_us", "vag_settle_us", "iout_settle_us"]
    # The stand-in's vag follows vdd, and its output rings down from about 10 uA at f0 / 2Q, 12.7 us a
    # neper, to 3 nA in about 8 nepers after the ramp.
    assert found["vag_settle_us"] == 0
    assert 80 < found["iout_settle_us"] < 120
    assert found["settle_us"] == found["iout_settle_us"]


def test_startup_bench_refuses_a_filter_that_never_starts(tmp_path):
    text = STANDIN.read_text().replace("Eag vag vss vdd vss 0.45", "Eag vag vss vdd vss 0.05")
    code, stdout, stderr = Project(tmp_path, text).bench("startup")
    assert code != 0 and stdout == ""


def test_operating_bench_on_the_ideal_stand_in(project):
    # The stand-in's conveyors are ideal, so node n never leaves its rest value and both rooms read the
    # 300 mV at the sweep's ends, within the few percent by which the slope fit near 0 misses the ends. Its vag is 0.45 vdd.
    found = {}
    code, stdout, stderr = project.bench("operating")
    assert code == 0, stderr
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    assert found["vag_ratio"] == [pytest.approx(0.45, abs=1e-4)] * 2
    assert found["y_room_low_mv"] == [pytest.approx(300, rel=0.05)] * 2
    assert found["y_room_high_mv"] == [pytest.approx(300, rel=0.05)] * 2


def test_operating_bench_refuses_a_node_m_that_does_not_move(tmp_path):
    text = STANDIN.read_text().replace("C2 m vss {standin_c2}", "C2 m vss {standin_c2}\nRstuck m vss 1")
    code, stdout, stderr = Project(tmp_path, text).bench("operating")
    assert code != 0 and stdout == ""

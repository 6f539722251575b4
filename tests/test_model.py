import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import Draw, Filter, ModelError, Parameters, draws
from model import noise
from model.blocks import header_at, passive_devices
from model.filter import Held
from model.record import main as record
from trim import procedure
from trim.testbench import Codes

C1, C2, RX = 60e-12, 15e-12, 106e3
POINTS = [0.2e-6, 0.4e-6, 0.8e-6]
CODES = Codes(22, 8, 0)


def ideal(**changes):
    """An ideal loop: equal conveyors with Rx fixed, unity mirrors with no lag, no lead, no node terms."""
    count = len(POINTS)
    table = dict(
        generated="typed in by tests/test_model.py", corner="tt", temperature_c=27.0, vdd_volt=3.3,
        c1_farad=C1, c2_farad=C2, lead_ohm=1e-6, source_ohm=1e18, source_farad=0.0,
        vag_volt=1.435, vagq_volt=1.435, vag_ohm=0.0, vag_henry=0.0, vagq_ohm=1.0, vagq_farad=0.0,
        vag_follow=1.0, vag_follow_pole_hz=1e15,
        loop_bias_a_amp=[0.5e-6] * 64, loop_bias_b_amp=[0.5e-6] * 64,
        bias_points_amp=POINTS, rx_a_ohm=[RX] * count, rx_b_ohm=[RX] * count, mirror_a=[1.0] * count,
        mirror_b=[1.0] * count, mirror_pole_a_hz=[1e15] * count, mirror_pole_b_hz=[1e15] * count,
        copy_gain=[1.0] * count, copy_pole_hz=[1e15] * count, node_n_farad=[0.0] * count,
        node_m_farad=[0.0] * count, node_m_siemens=[0.0] * count, coupling_n_farad=[0.0] * count,
        coupling_n_siemens=[0.0] * count, coupling_m_farad=[0.0] * count, coupling_m_siemens=[0.0] * count,
        dc_n_amp=[0.0] * count, dc_m_amp=[0.0] * count, dc_out_amp=[0.0] * count,
        gain_reference_amp=0.5e-6, gain_k=[1.0] * 16,
        offset_dac_amp=[2e-9 * code for code in range(-31, 32)])
    table |= changes
    return Parameters(**table)


def formula_f0(rx_a=RX, rx_b=RX, c1=C1, c2=C2):
    return 1 / (2 * math.pi * math.sqrt(rx_a * rx_b * c1 * c2))


# IDEAL LOOP
def test_ideal_loop_f0_q_and_gain_against_the_formula():
    model = Filter(ideal())
    found = model.response(CODES)
    assert found.f0 == pytest.approx(formula_f0(), rel=2e-4)
    assert model.ideal_f0(CODES) == pytest.approx(formula_f0(), rel=1e-12)
    assert found.q == pytest.approx(2.0, rel=2e-3)
    assert found.gain_db == pytest.approx(0.0, abs=0.01)


def test_admittance_at_n_is_real_at_f0():
    model = Filter(ideal())
    admittance = model.admittance([formula_f0()], CODES)[0]
    assert abs(admittance.imag) < 1e-6 * admittance.real
    assert admittance.real == pytest.approx(1 / RX, rel=1e-6)


@pytest.mark.parametrize("c1, c2", [(2 * C1, C2), (C1, 2 * C2), (C1 / 2, C2)])
def test_capacitors_set_f0_and_q(c1, c2):
    found = Filter(ideal(c1_farad=c1, c2_farad=c2)).response(CODES)
    assert found.f0 == pytest.approx(formula_f0(c1=c1, c2=c2), rel=2e-4)
    assert found.q == pytest.approx(math.sqrt(c1 / c2), rel=2e-3)


@pytest.mark.parametrize("mirror_a, mirror_b", [(1.1, 1.0), (1.0, 0.9)])
def test_mirror_gains_set_f0_but_not_the_gain(mirror_a, mirror_b):
    count = len(POINTS)
    found = Filter(ideal(mirror_a=[mirror_a] * count, mirror_b=[mirror_b] * count)).response(CODES)
    assert found.f0 == pytest.approx(formula_f0() * math.sqrt(mirror_a * mirror_b), rel=3e-4)
    assert found.gain_db == pytest.approx(0.0, abs=0.01)


def test_z_ratio_of_two_with_c1_twice_c2_gives_q_of_two():
    count = len(POINTS)
    model = Filter(ideal(mirror_b=[2.0] * count, c1_farad=2 * C2))
    found = model.response(CODES)
    assert model.ideal_f0(CODES) == pytest.approx(formula_f0(c1=2 * C2) * math.sqrt(2), rel=1e-12)
    assert found.f0 == pytest.approx(formula_f0(c1=2 * C2) * math.sqrt(2), rel=3e-4)
    assert found.q == pytest.approx(2.0, rel=2e-3)
    assert found.gain_db == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("rx_a, rx_b", [(1.1 * RX, RX), (RX, 1.1 * RX)])
def test_unequal_conveyors_in_either_order(rx_a, rx_b):
    count = len(POINTS)
    found = Filter(ideal(rx_a_ohm=[rx_a] * count, rx_b_ohm=[rx_b] * count)).response(CODES)
    assert found.f0 == pytest.approx(formula_f0(rx_a, rx_b), rel=2e-4)
    assert found.q == pytest.approx(2 * math.sqrt(rx_a / rx_b), rel=2e-3)


def test_loop_bias_law_follows_the_fitted_curve():
    # Rx = RX (0.4 uA / Ib)^0.6, so f0 goes as Ib^0.6 through the Rx code table
    curve = [RX * (0.4e-6 / point) ** 0.6 for point in POINTS]
    table = [0.25e-6 * (1 + code / 40) for code in range(64)]
    model = Filter(ideal(rx_a_ohm=curve, rx_b_ohm=curve, loop_bias_a_amp=table, loop_bias_b_amp=table))
    for code in (0, 30, 63):
        rx = RX * (0.4e-6 / table[code]) ** 0.6
        assert model.response(Codes(code, 8, 0)).f0 == pytest.approx(formula_f0(rx, rx), rel=3e-4)


def test_gain_code_scales_the_output_copy():
    law = [(34 + code) / 40 for code in range(16)]
    model = Filter(ideal(gain_k=law))
    for code in (0, 15):
        assert model.response(Codes(22, code, 0)).gain_db == pytest.approx(20 * math.log10(law[code]), abs=0.01)


# LAG AND LEAD
def q_with(pole_hz=1e15, lead_ohm=1e-6):
    count = len(POINTS)
    return Filter(ideal(mirror_pole_a_hz=[pole_hz] * count, mirror_pole_b_hz=[pole_hz] * count,
                        lead_ohm=lead_ohm)).response(CODES).q


def test_mirror_lag_raises_q_and_the_lead_lowers_it():
    assert q_with(pole_hz=800e3) > 1.05 * q_with()
    assert q_with(lead_ohm=20e3) < 0.95 * q_with()


def test_lead_cancels_a_given_lag():
    # H^2 (1 + s R C2) has no first-order term in s when R C2 = 2 / wp
    pole = 800e3
    lead = 2 / (2 * math.pi * pole * C2)
    assert q_with(pole_hz=pole, lead_ohm=lead) == pytest.approx(q_with(), rel=0.01)
    assert q_with(pole_hz=pole) > 1.05 * q_with()


def test_quiet_tap_moves_f0_by_the_coupling():
    # vagq following N by 1% in phase lowers A's X current by 1%, so f0 falls by half of that
    count = len(POINTS)
    coupling = 0.01 / 1e6
    found = Filter(ideal(vagq_ohm=1e6, vag_follow=1e-6, coupling_n_siemens=[coupling] * count)).response(CODES)
    assert found.f0 == pytest.approx(formula_f0(rx_a=RX / 0.99), rel=3e-4)


# OFFSET
@pytest.mark.parametrize("dc_out, dc_m, expected", [(5e-9, 2e-9, 3e-9), (2e-9, 5e-9, -3e-9)])
def test_held_offset_is_cancelled_through_the_loop(dc_out, dc_m, expected):
    # M has no DC path, so A's X current moves by -dc_m and the copy carries it to the output
    held = Held(dc_n=0.0, dc_m=dc_m, dc_out=dc_out, rx_a=RX, rx_b=RX, mirror_a=1.0, mirror_b=1.0,
                node_m_siemens=0.0, copy=1.0)
    assert held.output(0.0, 1e18) == pytest.approx(expected, rel=1e-6)


def test_offset_adds_the_dac_step():
    count = len(POINTS)
    model = Filter(ideal(dc_out_amp=[5e-9] * count, dc_m_amp=[2e-9] * count))
    assert model.offset(Codes(22, 8, 0)) == pytest.approx(3.0, rel=1e-6)
    assert model.offset(Codes(22, 8, -2)) == pytest.approx(-1.0, rel=1e-6)
    assert model.offset(Codes(22, 8, 0)) - Filter(ideal()).offset(Codes(22, 8, 0)) == pytest.approx(3.0)


# NOISE
PAIRS = {"xz": ("xa", "za"), "xo": ("xa", "out"), "zo": ("za", "out"), "xy": ("xa", "ya"), "zy": ("za", "ya"),
         "oy": ("out", "ya"), "bb": ("zb", "yb")}


def noisy(ports, **changes):
    """The ideal loop with white port densities (A^2/Hz) and no tap noise. A pair not given is uncorrelated."""
    frequency = list(np.logspace(0, 5.5, 56))
    singles = {name: ports.get(name, 1e-40) for name in ("xa", "za", "out", "ya", "zb", "yb", "offset_dac")}
    pairs = {name: ports.get(name, singles[first] + singles[second]) for name, (first, second) in PAIRS.items()}
    flat = {name: [value] * len(frequency) for name, value in (singles | pairs).items()}
    return ideal(noise_codes=[22, 8, 0], noise_frequency_hz=frequency,
                 **{f"noise_{name}_amp2": values for name, values in flat.items()},
                 noise_vag_volt2=[1e-40] * len(frequency), noise_vagq_volt2=[1e-40] * len(frequency), **changes)


def integral(function, low=noise.LOW_HZ, high=noise.HIGH_HZ):
    frequency = np.logspace(math.log10(low), math.log10(high), 200001)
    values = function(frequency)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)


def test_noise_at_n_goes_through_the_band_pass():
    density = 1e-24
    model = Filter(noisy({"zb": density}))
    w0, q = 2 * math.pi * formula_f0(), 2.0

    def band_pass(frequency):
        s = 2j * math.pi * frequency
        return abs((s / (w0 * q)) / (1 + s / (w0 * q) + (s / w0) ** 2)) ** 2 * density

    assert noise.output_noise(model, CODES)["conveyor B"] == pytest.approx(math.sqrt(integral(band_pass)), rel=0.01)


@pytest.mark.parametrize("lead", [1e-6, 20e3])
def test_coherent_x_noise_of_a_is_high_passed(lead):
    # out-of-pin currents -i (1, 1, k) at N, M and iout, with Z_M = R + 1/(s C2):
    # out = -k i s C1 Rx / (s C1 Rx + 1 + Z_M / Rx), a gain of 2 at f0 without the lead
    density, k = 1e-24, 1.2
    ports = {"xa": density, "za": density, "out": k * k * density, "xz": 4 * density,
             "xo": (1 + k) ** 2 * density, "zo": (1 + k) ** 2 * density}
    model = Filter(noisy(ports, gain_k=[k] * 16, lead_ohm=lead))
    grid, paths = noise.paths(model, CODES)
    s = 2j * math.pi * grid
    expected = k * k * abs(s * C1 * RX / (s * C1 * RX + 1 + (lead + 1 / (s * C2)) / RX)) ** 2 * density
    assert np.allclose(paths["conveyor A and output copy"], expected, rtol=0.01, atol=1e-3 * density)
    if lead < 1:
        top = np.argmin(abs(grid - formula_f0()))
        assert paths["conveyor A and output copy"][top] == pytest.approx(4 * k * k * density, rel=0.01)


def test_noise_at_m_goes_through_a_low_pass():
    # a current into M reaches the output as -k I / (1 + s C2 Rx + s^2 C1 C2 Rx^2) for unity mirrors
    density = 1e-24
    model = Filter(noisy({"yb": density}))
    grid, paths = noise.paths(model, CODES)
    s = 2j * math.pi * grid
    expected = abs(1 / (1 + s * C2 * RX + s * s * C1 * C2 * RX * RX)) ** 2 * density
    assert np.allclose(paths["conveyor B"], expected, rtol=0.01, atol=1e-3 * density)


def test_y_noise_of_a_goes_through_the_quiet_tap():
    # vagq moves Y of A and, through the vag driver, X of B alike, so it cancels at N and drives M:
    # out = k V_q (s C2 Rx + s^2 C1 C2 Rx^2) / (Rx (1 + s C2 Rx + s^2 C1 C2 Rx^2)), V_q = Z_tap I_y
    density, tap_ohm, tap_farad = 1e-26, 1e6, 10e-12
    model = Filter(noisy({"ya": density}, vagq_ohm=tap_ohm, vagq_farad=tap_farad))
    grid, paths = noise.paths(model, CODES)
    s = 2j * math.pi * grid
    tap = tap_ohm / (1 + s * tap_ohm * tap_farad)
    high = s * C2 * RX + s * s * C1 * C2 * RX * RX
    expected = abs(tap * high / (RX * (1 + high))) ** 2 * density
    assert np.allclose(paths["conveyor A and output copy"], expected, rtol=0.01, atol=1e-3 * expected.max())


def test_output_port_noise_passes_unfiltered():
    density = 3e-26
    found = noise.output_noise(Filter(noisy({"offset_dac": density})), CODES)
    assert found["offset DAC"] == pytest.approx(math.sqrt(density * (noise.HIGH_HZ - noise.LOW_HZ)), rel=1e-3)


def test_noise_without_a_noise_run_fails():
    with pytest.raises(ModelError, match="no noise run"):
        noise.output_noise(Filter(ideal()), CODES)


# MISMATCH
def with_sigmas(**changes):
    sigmas = dict(mismatch_samples=12, mismatch_seed=1, sigma_rx_a=0.004, sigma_rx_b=0.002, sigma_mirror_a=0.001,
                  sigma_mirror_b=0.001, sigma_copy=0.003, sigma_bias=0.002, sigma_capacitor=1e-4,
                  sigma_offset_amp=8e-9, mean_offset_amp=-1e-9)
    return ideal(**(sigmas | changes))


def test_draws_are_fixed_by_the_seed_and_carry_the_sigmas():
    parameters = with_sigmas()
    first, second = draws(parameters, 4000, 7), draws(parameters, 4000, 7)
    assert first == second
    assert first != draws(parameters, 4000, 8)
    assert np.std([draw.rx_a for draw in first]) == pytest.approx(0.004, rel=0.05)
    assert np.std([draw.rx_b for draw in first]) == pytest.approx(0.002, rel=0.05)
    assert np.std([draw.offset_amp for draw in first]) == pytest.approx(8e-9, rel=0.05)


def test_draw_moves_f0_q_and_offset_as_the_terms_say():
    model = Filter(ideal())
    drawn = model.drawn(Draw(rx_a=0.1, offset_amp=4e-9))
    assert drawn.response(CODES).f0 == pytest.approx(formula_f0(rx_a=RX * math.exp(0.1)), rel=3e-4)
    assert drawn.response(CODES).q == pytest.approx(2 * math.exp(0.05), rel=3e-3)
    assert drawn.offset(CODES) - model.offset(CODES) == pytest.approx(4.0)


def test_draws_need_a_mismatch_run_and_a_count():
    with pytest.raises(ModelError, match="no mismatch run"):
        draws(ideal(), 10, 1)
    with pytest.raises(ModelError, match="positive integer"):
        draws(with_sigmas(), 0, 1)


# TRIM ON THE MODEL
def test_trim_search_on_an_ideal_model_lands_within_the_rows():
    count = len(POINTS)
    curve = [RX * 1.3 * (0.4e-6 / point) ** 0.6 for point in POINTS]
    table = [0.4e-6 * (20 + code) / 42 for code in range(64)]
    model = Filter(ideal(rx_a_ohm=curve, rx_b_ohm=curve, loop_bias_a_amp=table, loop_bias_b_amp=table,
                         gain_k=[(34 + code) / 40 / 1.05 * 0.97 for code in range(16)],
                         dc_out_amp=[7.3e-9] * count))
    result = procedure.trim(model)
    final = model.response(result.codes)
    assert 48.5e3 <= final.f0 <= 51.5e3
    assert abs(final.gain_db) <= 0.5
    assert abs(model.offset(result.codes)) <= 1.0
    assert result.codes.offset == -4


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"])
def test_trim_search_on_each_corner_model_lands_within_the_rows(corner):
    path = CASES / f"model_{corner}.json"
    parameters = Parameters.read(path)
    assert parameters.generated.startswith("generated by bench/model.py")
    model = Filter(parameters)
    result = procedure.trim(model)
    final = model.response(result.codes)
    assert 48.5e3 <= final.f0 <= 51.5e3
    assert 1.7 <= final.q <= 2.3
    assert abs(final.gain_db) <= 0.5
    assert abs(model.offset(result.codes)) <= 3
    assert noise.output_noise(model, result.codes)["total"] < 2e-9


# PARAMETER FILES
def test_parameters_round_trip(tmp_path):
    parameters = with_sigmas()
    parameters.write(tmp_path / "set.json")
    assert Parameters.read(tmp_path / "set.json") == parameters
    assert next(iter(json.loads((tmp_path / "set.json").read_text()))) == "generated"


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        Parameters.read(tmp_path / "none.json")


@pytest.mark.parametrize("garble, match", [
    (lambda text: text[: len(text) // 2], "not JSON"),
    (lambda text: text.replace('"c2_farad"', '"c2_farads"'), "unknown c2_farads; missing c2_farad"),
    (lambda text: text.replace('"lead_ohm": 1e-06', '"lead_ohm": "23k"'), "lead_ohm must be a finite number"),
    (lambda text: text.replace('"lead_ohm": 1e-06', '"lead_ohm": NaN'), "lead_ohm must be a finite number"),
    (lambda text: text.replace('"c1_farad": 6e-11', '"c1_farad": -6e-11'), "c1_farad must be positive"),
    (lambda text: "[1, 2]", "no table"),
])
def test_garbled_parameter_file_fails(tmp_path, garble, match):
    path = tmp_path / "set.json"
    ideal().write(path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(ModelError, match=match):
        Parameters.read(path)


def test_short_tables_and_half_groups_fail():
    with pytest.raises(ModelError, match="gain_k has 15 entries"):
        ideal(gain_k=[1.0] * 15)
    with pytest.raises(ModelError, match="rx_b_ohm has 2 entries for 3"):
        ideal(rx_b_ohm=[RX] * 2)
    with pytest.raises(ModelError, match="mismatch parameters are incomplete"):
        ideal(sigma_rx_a=0.01)


# BLOCK DECK INPUTS
HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
"""


def test_header_at_another_temperature_and_with_mismatch():
    warm = header_at(HEADER, temperature=70)
    assert ".temp 70\n" in warm and ".temp 27" not in warm
    matched = header_at(HEADER, seed=5)
    assert "mos_tt_mismatch" in matched and "res_wcs_mismatch" in matched and "cap_typ_mismatch" in matched
    assert "dio_tt_mismatch" not in matched and "seed=5 method=gear" in matched
    assert header_at(matched, seed=5) == matched


def test_header_without_a_temperature_fails():
    with pytest.raises(ModelError, match="0 .temp lines"):
        header_at(HEADER.replace(".temp 27\n", ""), temperature=-20)


def test_passives_come_from_the_top_level():
    text = passive_devices(ROOT / "netlist/medtrimfilter.spice")
    assert text.count("cap_cmim") == 9 and text.count("rppd") == 1
    assert text.startswith(".subckt passives iin mc m vss")


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("xrz m mc vss rppd", "xrz m vss vss rppd"), "neither C1, C2 nor the lead"),
    (lambda text: text.replace("xrz m mc vss rppd", "* xrz m mc vss rppd"), "one lead resistor"),
    (lambda text: text.replace(".subckt medtrimfilter", ".subckt other"), "no subcircuit medtrimfilter"),
])
def test_changed_top_level_fails(tmp_path, edit, match):
    path = tmp_path / "top.spice"
    path.write_text(edit((ROOT / "netlist/medtrimfilter.spice").read_text()))
    with pytest.raises(ModelError, match=match):
        passive_devices(path)


# COMMAND BENCH
def test_bench_outside_the_signoff_tool_fails_and_prints_nothing(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "bench/model.py")], cwd=ROOT, env=environ, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_HEADER" in done.stderr


def test_bench_with_a_missing_netlist_fails_and_writes_nothing(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER)
    environ = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "none.spice"),
                            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
                            "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(ROOT / "bench/model.py")], cwd=ROOT, env=environ, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "none.spice" in done.stderr
    assert not (folder / "model_parameters.json").exists()


# RECORD
def run_folders(tmp_path, corners, report_edit=None):
    """A runs folder in the layout of signoff sim, one corner a folder, from the tt parameter set."""
    parameters = Parameters.read(CASES / "model_tt.json")
    for corner in corners:
        folder = tmp_path / "runs" / corner / "spec/model" / corner
        folder.mkdir(parents=True)
        parameters.write(folder / "model_parameters.json")
        report = {"corner": corner, "date": "2026-12-24", "commit": "commit 0000000",
                  "figures": {"f0_error_pct": 0.1, "drift_pct": 8.0, "yield_pct": 100.0, "noise_na": 0.8},
                  "codes": [25, 6, 1], "model": {"f0_hz": 50.2e3, "q": 1.98, "gain_db": 0.05},
                  "transistors": {"f0_hz": 50.1e3, "q": 1.97, "gain_db": 0.03},
                  "f0_by_rx_code_hz": [30e3 + 400 * code for code in range(64)],
                  "ideal_f0_by_rx_code_hz": [30e3 + 400 * code for code in range(64)],
                  "drift": {"codes": [25, 6, 1], "f0_hz": {"-20": 54e3, "27": 50e3, "70": 46e3}},
                  "noise_na": dict.fromkeys(("conveyor A and output copy", "conveyor B", "vag", "vagq", "offset DAC",
                                             "total"), 0.3),
                  "yield": {"draws": 2000, "seed": 1, "percent": 100.0}}
        text = json.dumps(report)
        (folder / "model_report.json").write_text(report_edit(text) if report_edit else text)
    return tmp_path / "runs"


CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def test_record_writes_the_cases_and_the_document(tmp_path):
    runs = run_folders(tmp_path, CORNERS)
    assert record([str(runs), str(tmp_path), str(tmp_path / "model.rst")]) == 0
    text = (tmp_path / "model.rst").read_text()
    assert text.startswith(".. Generated by make model")
    assert "slow_hot" in text and "50.200" in text and "50.100" in text
    for corner in CORNERS:
        assert Parameters.read(tmp_path / f"model_{corner}.json") == Parameters.read(CASES / "model_tt.json")


@pytest.mark.parametrize("corners, edit, match", [
    (CORNERS[:4], None, "no model bench run at fast_hot"),
    (CORNERS, lambda text: text[:-10], "not JSON"),
    (CORNERS, lambda text: text.replace('"drift_pct"', '"drift"'), "incomplete"),
])
def test_record_with_a_missing_or_garbled_run_fails_and_writes_nothing(tmp_path, capsys, corners, edit, match):
    runs = run_folders(tmp_path, corners, edit)
    assert record([str(runs), str(tmp_path), str(tmp_path / "model.rst")]) == 1
    assert match in capsys.readouterr().err
    assert not (tmp_path / "model.rst").exists()
    assert not list(tmp_path.glob("model_*.json"))


# SEEDED BIAS RUN
def test_seed_nodes_takes_named_nodes_at_the_point():
    from model.blocks import seed_nodes
    from trim.raw import Plot
    data = np.array([[1e-6, 1.3, 0.2, 2.5], [2e-6, 1.4, 0.3, 2.6]])
    plot = Plot("dc", "real", ["i(sweep)", "v(vag)", "v(n.xbias.xcf.nsg13_hv_nmos#bi)", "v(xbias.drive)"], data)
    assert seed_nodes(plot, 1) == ".nodeset v(vag)=1.4 v(xbias.drive)=2.6\n"
    assert seed_nodes(plot, 0) == ".nodeset v(vag)=1.3 v(xbias.drive)=2.5\n"


def test_seed_nodes_without_node_voltages_fails():
    from model.blocks import seed_nodes
    from trim.raw import Plot
    plot = Plot("dc", "real", ["i(sweep)", "v(n.xbias.xcf.nsg13_hv_nmos#bi)"], np.array([[1e-6, 0.2]]))
    with pytest.raises(ModelError):
        seed_nodes(plot, 0)

import math

import pytest

from trim import procedure
from trim.__main__ import main
from trim.procedure import MeasurementError, OutOfRange, Response, TrimError
from trim.testbench import Codes, SimulationError


class Plant:
    """f0 = K (20 + r)^alpha, gain (N + g)/D, offset I0 + 2 nA a code, with optional DAC step errors."""

    def __init__(self, alpha=0.6, f0_at_22=50e3 / 0.76, gain_at_8=1.0, gain_step=0.013, offset_na=0.0,
                 rx_errors=None, offset_errors=None):
        self.alpha, self.k = alpha, f0_at_22 / 42 ** alpha
        self.gain_at_8, self.gain_step = gain_at_8, gain_step
        self.offset_na = offset_na
        self.rx_errors, self.offset_errors = rx_errors or {}, offset_errors or {}
        self.asked = []

    def f0(self, codes):
        return self.k * (20 + codes.rx) ** self.alpha * (1 + self.rx_errors.get(codes.rx, 0))

    def gain_db(self, codes):
        return 20 * math.log10(self.gain_at_8 * (1 + self.gain_step * (codes.gain - 8)))

    def current(self, codes):
        return self.offset_na + 2.0 * codes.offset + self.offset_errors.get(codes.offset, 0)

    def response(self, codes):
        self.asked.append(codes)
        return Response(self.f0(codes), 2.0, self.gain_db(codes))

    def offset(self, codes):
        self.asked.append(codes)
        return self.current(codes)


def nearest_rx(plant):
    return min(range(64), key=lambda code: abs(plant.f0(Codes(code, 8, 0)) - 50e3))


# RX
def test_rx_lands_on_the_nearest_code_for_a_076_correction():
    plant = Plant(alpha=0.6, f0_at_22=50e3 / 0.76)
    search = procedure.Search(plant)
    code = procedure.trim_rx(search)
    assert code == nearest_rx(plant)
    assert abs(plant.f0(Codes(code, 8, 0)) - 50e3) < abs(plant.f0(Codes(code + 1, 8, 0)) - 50e3)
    assert abs(plant.f0(Codes(code, 8, 0)) - 50e3) < abs(plant.f0(Codes(code - 1, 8, 0)) - 50e3)
    assert len(search.responses) <= 5


@pytest.mark.parametrize("alpha", [0.5, 0.55, 0.6])
@pytest.mark.parametrize("correction", [0.71, 0.76, 0.83, 0.92, 0.985, 1.0, 1.012, 1.1, 1.2, 1.3, 1.39])
def test_rx_nearest_code_across_the_range(alpha, correction):
    plant = Plant(alpha=alpha, f0_at_22=50e3 / correction)
    search = procedure.Search(plant)
    assert procedure.trim_rx(search) == nearest_rx(plant)
    assert len(search.responses) <= 7


def test_rx_keeps_the_nearer_of_the_bracket_in_either_order():
    # code 16 and 17 bracket 50 kHz; step errors put 50 kHz nearer one, then the other
    base = Plant(alpha=0.55, f0_at_22=50e3 * (42 / 36.5) ** 0.55)
    lower = Plant(alpha=0.55, f0_at_22=base.f0(Codes(22, 8, 0)), rx_errors={16: 0.004})
    upper = Plant(alpha=0.55, f0_at_22=base.f0(Codes(22, 8, 0)), rx_errors={16: -0.004})
    assert lower.f0(Codes(16, 8, 0)) < 50e3 < lower.f0(Codes(17, 8, 0))
    assert procedure.trim_rx(procedure.Search(lower)) == 16
    assert procedure.trim_rx(procedure.Search(upper)) == 17


def test_rx_with_uneven_dac_steps():
    errors = {code: 0.004 * math.sin(code * 1.7) for code in range(64)}
    for correction in (0.74, 0.9, 1.05, 1.3):
        plant = Plant(alpha=0.57, f0_at_22=50e3 / correction, rx_errors=errors)
        assert procedure.trim_rx(procedure.Search(plant)) == nearest_rx(plant)


def test_rx_out_of_range_high_names_code_0():
    plant = Plant(alpha=0.6, f0_at_22=50e3 * (42 / 19) ** 0.6)
    assert plant.f0(Codes(0, 8, 0)) > 50e3
    with pytest.raises(OutOfRange) as caught:
        procedure.trim_rx(procedure.Search(plant))
    assert caught.value.code == 0
    assert "code 0" in str(caught.value)
    assert f"{plant.f0(Codes(0, 8, 0)) / 1e3:.4f} kHz" in str(caught.value)


def test_rx_out_of_range_low_names_code_63():
    plant = Plant(alpha=0.5, f0_at_22=50e3 * (42 / 84) ** 0.5)
    with pytest.raises(OutOfRange) as caught:
        procedure.trim_rx(procedure.Search(plant))
    assert caught.value.code == 63
    assert f"code 63 gives f0 {plant.f0(Codes(63, 8, 0)) / 1e3:.4f} kHz" in str(caught.value)


def test_rx_that_barely_rises_reaches_the_end_code():
    plant = Plant(alpha=1e-4, f0_at_22=40e3)
    with pytest.raises(OutOfRange) as caught:
        procedure.trim_rx(procedure.Search(plant))
    assert caught.value.code == 63


def test_rx_that_does_not_rise_fails():
    plant = Plant(alpha=-0.5, f0_at_22=60e3)
    with pytest.raises(TrimError, match="does not rise"):
        procedure.trim_rx(procedure.Search(plant))


# GAIN
@pytest.mark.parametrize("gain_at_8, expected", [(1.0, 8), (0.95, 12), (1.05, 4), (0.92, 15), (1.11, 0)])
def test_gain_known_answer(gain_at_8, expected):
    plant = Plant(gain_at_8=gain_at_8)
    code = procedure.trim_gain(procedure.Search(plant), 10)
    assert code == min(range(16), key=lambda g: abs(plant.gain_db(Codes(10, g, 0))))
    assert code == expected


def test_gain_keeps_the_nearer_in_either_order():
    # 0 dB at 11.3 keeps 11, at 11.7 keeps 12
    for position, expected in ((11.3, 11), (11.7, 12)):
        plant = Plant(gain_at_8=1 / (1 + 0.013 * (position - 8)))
        assert procedure.trim_gain(procedure.Search(plant), 10) == expected


@pytest.mark.parametrize("gain_at_8, end", [(0.85, 15), (1.2, 0)])
def test_gain_out_of_range(gain_at_8, end):
    plant = Plant(gain_at_8=gain_at_8)
    with pytest.raises(OutOfRange) as caught:
        procedure.trim_gain(procedure.Search(plant), 10)
    assert caught.value.code == end
    assert f"code {end} gives a gain of {plant.gain_db(Codes(10, end, 0)):+.4f} dB" in str(caught.value)


# OFFSET
@pytest.mark.parametrize("untrimmed, expected", [(13.3, -7), (-13.3, 7), (0.4, 0), (-0.9, 0), (-1.2, 1), (61.5, -31)])
def test_offset_known_answer(untrimmed, expected):
    plant = Plant(offset_na=untrimmed)
    assert procedure.trim_offset(procedure.Search(plant), 10, 8) == expected


def test_offset_keeps_the_smaller_magnitude_in_either_order():
    # the residue at -7 and -6 straddles zero: DAC errors make one, then the other, the smaller
    assert procedure.trim_offset(procedure.Search(Plant(offset_na=13.0, offset_errors={-7: 0.4})), 10, 8) == -7
    assert procedure.trim_offset(procedure.Search(Plant(offset_na=13.0, offset_errors={-7: -0.4})), 10, 8) == -6


@pytest.mark.parametrize("untrimmed, end", [(80.0, -31), (-70.0, 31)])
def test_offset_out_of_range(untrimmed, end):
    with pytest.raises(OutOfRange) as caught:
        procedure.trim_offset(procedure.Search(Plant(offset_na=untrimmed)), 10, 8)
    assert caught.value.code == end
    assert f"code {end} gives {untrimmed + 2 * end:+.4f} nA" in str(caught.value)


@pytest.mark.parametrize("untrimmed", [5.2, -0.6])
def test_offset_dac_that_does_not_move_fails(untrimmed):
    plant = Plant(offset_na=untrimmed)
    plant.current = lambda codes: untrimmed + 0.1 * codes.offset
    with pytest.raises(TrimError, match="does not move"):
        procedure.trim_offset(procedure.Search(plant), 10, 8)
    assert len(plant.asked) == 2


# WHOLE PROCEDURE
def test_trim_order_and_codes():
    plant = Plant(alpha=0.6, f0_at_22=50e3 / 0.76, gain_at_8=0.96, offset_na=-9.1)
    result = procedure.trim(plant)
    assert result.codes == Codes(nearest_rx(plant), 11, 5)
    assert result.offset_untrimmed_na == pytest.approx(-9.1)
    rx_done = max(index for index, codes in enumerate(plant.asked) if codes.gain == 8 and codes.offset == 0)
    assert all(codes.rx == result.codes.rx for codes in plant.asked[rx_done + 1:])


def test_trim_not_strict_keeps_the_end_code_and_goes_on():
    plant = Plant(alpha=0.6, f0_at_22=50e3 * (42 / 19) ** 0.6, offset_na=5.0)
    result = procedure.trim(plant, strict=False)
    assert result.codes.rx == 0
    assert len(result.misses) == 1 and "code 0" in result.misses[0]
    assert result.codes.offset == -2 or result.codes.offset == -3


# GARBLED MEASUREMENTS
class Garbled(Plant):
    def __init__(self, how):
        super().__init__()
        self.how = how

    def response(self, codes):
        if self.how == "nan-f0":
            return Response(float("nan"), 2.0, 0.0)
        if self.how == "none":
            return None
        if self.how == "negative-f0":
            return Response(-5e4, 2.0, 0.0)
        if self.how == "raises":
            raise SimulationError("ngspice failed in ac_r22_g8_sp0: Timestep too small")
        if self.how == "text":
            return Response("50k", 2.0, 0.0)
        return super().response(codes)

    def offset(self, codes):
        if self.how == "nan-offset":
            return float("nan")
        if self.how == "missing-offset":
            return None
        return super().offset(codes)


@pytest.mark.parametrize("how", ["nan-f0", "none", "negative-f0", "raises", "text", "nan-offset", "missing-offset"])
def test_garbled_measurement_fails(how):
    with pytest.raises(MeasurementError):
        procedure.trim(Garbled(how))


@pytest.mark.parametrize("how", ["nan-f0", "raises", "missing-offset"])
def test_command_line_exits_non_zero_on_garbled_measurement(how, capsys):
    assert main([], tester=Garbled(how)) != 0
    error = capsys.readouterr().err
    assert error.startswith("trim: ") and len(error.strip()) > 20


def test_command_line_exits_non_zero_out_of_range(capsys):
    plant = Plant(alpha=0.6, f0_at_22=50e3 * (42 / 19) ** 0.6)
    assert main([], tester=plant) == 1
    assert f"code 0 gives f0 {plant.f0(Codes(0, 8, 0)) / 1e3:.4f} kHz" in capsys.readouterr().err


def test_command_line_prints_the_codes(capsys):
    plant = Plant(alpha=0.6, f0_at_22=50e3 / 0.76, gain_at_8=0.96, offset_na=-9.1)
    assert main([], tester=plant) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["rx", "code", str(nearest_rx(plant))] in rows
    assert ["gain", "code", "11"] in rows


# CODES
def test_code_pins():
    pins = Codes(22, 9, -7).pins()
    assert [pins[f"r{bit}"] for bit in range(6)] == [0, 1, 1, 0, 1, 0]
    assert [pins[f"g{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [pins[f"s{bit}"] for bit in range(6)] == [1, 1, 1, 0, 0, 0]
    assert Codes(0, 0, 31).pins()["s5"] == 1 and Codes(0, 0, 0).pins()["s5"] == 0


@pytest.mark.parametrize("codes", [(64, 8, 0), (-1, 8, 0), (22, 16, 0), (22, 8, 32), (22, 8, -32), (22.0, 8, 0)])
def test_codes_outside_their_range_fail(codes):
    with pytest.raises(ValueError):
        Codes(*codes)

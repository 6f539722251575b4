import math

import numpy as np
import pytest

from trim import measure
from trim.measure import MeasureError


def band_pass(frequency, f0, q, gain_db, sign=-1):
    x = np.asarray(frequency) / f0
    return sign * 10 ** (gain_db / 20) / (1 + 1j * q * (x - 1 / x))


SWEEP = np.logspace(np.log10(2e3), 6, 271)


# PEAK, Q AND GAIN
@pytest.mark.parametrize("f0, q, gain_db", [(47.3e3, 2.2, -1.3), (61.9e3, 1.6, 0.8), (26e3, 2.0, 0.0)])
def test_peak_known_answer(f0, q, gain_db):
    centre, quality, gain = measure.peak(SWEEP, band_pass(SWEEP, f0, q, gain_db))
    assert centre == pytest.approx(f0, rel=2e-4)
    assert quality == pytest.approx(q, rel=2e-3)
    assert gain == pytest.approx(gain_db, abs=2e-3)


def test_peak_picks_the_larger_of_two_resonances_in_either_order():
    low, high = band_pass(SWEEP, 20e3, 8, 0.0), band_pass(SWEEP, 200e3, 8, -6.0)
    assert measure.peak(SWEEP, low + high)[0] == pytest.approx(20e3, rel=2e-3)
    low, high = band_pass(SWEEP, 20e3, 8, -6.0), band_pass(SWEEP, 200e3, 8, 0.0)
    assert measure.peak(SWEEP, low + high)[0] == pytest.approx(200e3, rel=2e-3)


@pytest.mark.parametrize("f0", [1e3, 2e6])
def test_peak_outside_the_sweep_fails(f0):
    with pytest.raises(MeasureError, match="edge"):
        measure.peak(SWEEP, band_pass(SWEEP, f0, 2, 0))


def test_peak_without_half_power_points_fails():
    with pytest.raises(MeasureError, match="3 dB"):
        measure.peak(SWEEP, band_pass(SWEEP, 100e3, 0.05, 0))


@pytest.mark.parametrize("garble", ["nan", "short", "reversed", "zero", "shape"])
def test_peak_garbled_input_fails(garble):
    frequency, response = SWEEP.copy(), band_pass(SWEEP, 50e3, 2, 0)
    if garble == "nan":
        response[100] = np.nan
    elif garble == "short":
        frequency, response = frequency[:3], response[:3]
    elif garble == "reversed":
        frequency = frequency[::-1]
    elif garble == "zero":
        response[50] = 0
    else:
        response = response[:-1]
    with pytest.raises(MeasureError):
        measure.peak(frequency, response)


# TIME AVERAGE
def test_average_known_answer():
    time = np.linspace(0, 1e-3, 1001)
    values = 3e-9 + 1e-9 * time / 1e-3 + 0.5e-9 * np.sin(2 * np.pi * 50e3 * time)
    # ramp mean over 0.8 to 1.0 ms is 0.9 nA; the tone averages out over ten periods
    assert measure.average(time, values, 0.8e-3, 1e-3) == pytest.approx(3.9e-9, rel=1e-5)
    assert measure.average(time, -values, 0.8e-3, 1e-3) == pytest.approx(-3.9e-9, rel=1e-5)


def test_average_uneven_steps():
    time = np.sort(np.concatenate(([0, 1], np.random.default_rng(5).uniform(0, 1, 400))))
    assert measure.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(0.5, 1.5), (-0.1, 0.5), (0.6, 0.4), (0.5, 0.501)])
def test_average_bad_window_fails(start, stop):
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        measure.average(time, time, start, stop)


def test_average_nan_fails():
    time = np.linspace(0, 1, 101)
    values = np.ones(101)
    values[-3] = np.nan
    with pytest.raises(MeasureError, match="not numbers"):
        measure.average(time, values, 0.5, 1)


# DFT
def test_tones_known_amplitude_and_phase_on_uneven_steps():
    rng = np.random.default_rng(11)
    time = np.sort(np.concatenate(([0, 500e-6], rng.uniform(0, 500e-6, 30000))))
    values = (1e-7 * np.sin(2 * np.pi * 10e3 * time) - 3e-8 * np.cos(2 * np.pi * 50e3 * time)
              + 1e-8 * np.sin(2 * np.pi * 250e3 * time + 0.3) + 4e-9)
    found = measure.tones(time, values, [10e3, 50e3, 250e3], 300e-6, 500e-6)
    assert abs(found[0]) == pytest.approx(1e-7, rel=1e-3)
    assert abs(found[1]) == pytest.approx(3e-8, rel=1e-3)
    assert abs(found[2]) == pytest.approx(1e-8, rel=1e-2)
    # sin has phase -90 degrees, -cos 180 degrees, in the e^(-jwt) convention
    assert np.angle(found[0]) == pytest.approx(-np.pi / 2, abs=1e-3)
    assert abs(np.angle(found[1])) == pytest.approx(np.pi, abs=1e-3)


def test_tones_partial_periods_fail():
    time = np.linspace(0, 1e-3, 20001)
    with pytest.raises(MeasureError, match="whole"):
        measure.tones(time, np.sin(2 * np.pi * 50e3 * time), [50e3], 0, 0.51e-3)


@pytest.mark.parametrize("garble", ["nan", "outside", "sparse"])
def test_tones_garbled_input_fails(garble):
    time = np.linspace(0, 1e-3, 20001)
    values = np.sin(2 * np.pi * 50e3 * time)
    stop = 1e-3
    if garble == "nan":
        values[-10] = np.inf
    elif garble == "outside":
        stop = 1.2e-3
    else:
        time, values = time[::500], values[::500]
    with pytest.raises(MeasureError):
        measure.tones(time, values, [50e3], 0.4e-3, stop)


def test_thd_known_answer():
    time = np.linspace(0, 400e-6, 40001)
    phase = 2 * np.pi * 50e3 * time
    values = 5e-7 * np.sin(phase) + 5e-9 * np.cos(2 * phase) + 2.5e-9 * np.sin(3 * phase) + 1e-9
    expected = 20 * math.log10(math.sqrt(0.01 ** 2 + 0.005 ** 2))
    assert measure.thd(time, values, 50e3, 200e-6, 400e-6) == pytest.approx(expected, abs=0.01)


def test_thd_without_a_fundamental_fails():
    time = np.linspace(0, 400e-6, 40001)
    with pytest.raises(MeasureError):
        measure.thd(time, np.zeros_like(time), 50e3, 200e-6, 400e-6)


def test_selectivity_takes_the_larger_side_in_either_order():
    assert measure.selectivity(-0.2, [-20.0, -25.0]) == pytest.approx(19.8)
    assert measure.selectivity(-0.2, [-25.0, -20.0]) == pytest.approx(19.8)


def test_selectivity_garbled_fails():
    with pytest.raises(MeasureError):
        measure.selectivity(-0.2, [float("nan"), -20.0])
    with pytest.raises(MeasureError):
        measure.selectivity(-0.2, [])


# NOISE
def test_noise_white_and_flicker_known_answers():
    frequency = np.logspace(0, np.log10(200e3), 531)
    assert measure.noise_rms(frequency, np.full_like(frequency, 1e-12), 1, 200e3) == pytest.approx(
        1e-12 * math.sqrt(200e3 - 1), rel=1e-9)
    flicker = 1e-11 / np.sqrt(frequency)
    assert measure.noise_rms(frequency, flicker, 1, 200e3) == pytest.approx(
        1e-11 * math.sqrt(math.log(200e3)), rel=1e-3)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.logspace(1, 5, 100)
    with pytest.raises(MeasureError, match="outside"):
        measure.noise_rms(frequency, np.ones(100), 1, 200e3)


def test_noise_nan_fails():
    frequency = np.logspace(0, np.log10(200e3), 100)
    density = np.ones(100)
    density[40] = np.nan
    with pytest.raises(MeasureError):
        measure.noise_rms(frequency, density, 1, 200e3)


def test_load_current_divides_by_the_load_impedance():
    frequency = np.array([1.0, 1 / (2 * np.pi * 20e3 * 2e-12)])
    current = measure.load_current(frequency, [2e-8, 2e-8], 20e3, 2e-12)
    assert current[0] == pytest.approx(1e-12, rel=1e-9)
    assert current[1] == pytest.approx(math.sqrt(2) * 1e-12, rel=1e-9)


# RINGING
def ringing(decay_per_cycle_db, negative_first=False, f0=50e3, step_time=20e-6):
    time = np.linspace(0, step_time + 30 / f0, 200001)
    after = np.clip(time - step_time, 0, None)
    rate = decay_per_cycle_db / 20 * math.log(10) * f0
    sign = -1 if negative_first else 1
    values = 2e-9 + sign * 2e-7 * np.exp(-rate * after) * np.sin(2 * np.pi * f0 * after)
    return time, values


@pytest.mark.parametrize("per_cycle", [13.6, 4.0, 0.0])
@pytest.mark.parametrize("negative_first", [False, True])
def test_ringing_decay_known_answer(per_cycle, negative_first):
    time, values = ringing(per_cycle, negative_first)
    stop = time[-1]
    decay = measure.ringing_decay(time, values, 20e-6, 50e3, stop - 5 / 50e3, stop)
    assert decay == pytest.approx(5 * per_cycle, abs=0.02)


def test_ringing_growth_is_negative():
    time, values = ringing(-2.0)
    stop = time[-1]
    assert measure.ringing_decay(time, values, 20e-6, 50e3, stop - 5 / 50e3, stop) < 0


def test_ringing_takes_the_larger_deviation_in_either_direction():
    f0, step = 50e3, 20e-6
    time = np.linspace(0, step + 30 / f0, 300001)
    after = time - step
    for sign in (1, -1):
        values = np.zeros_like(time)
        second = (after > 1 / f0) & (after < 2 / f0)
        values[second] = sign * np.where(np.sin(2 * np.pi * f0 * after[second]) > 0, 4e-8, 1e-8) * np.sin(2 * np.pi * f0 * after[second])
        seventh = (after > 6 / f0) & (after < 7 / f0)
        values[seventh] = -sign * np.where(np.sin(2 * np.pi * f0 * after[seventh]) > 0, 1e-9, 4e-9) * np.sin(2 * np.pi * f0 * after[seventh])
        decay = measure.ringing_decay(time, values, step, f0, time[-1] - 5 / f0, time[-1])
        assert decay == pytest.approx(20, abs=0.01)


def test_ringing_without_deviation_or_data_fails():
    time = np.linspace(0, 700e-6, 70001)
    with pytest.raises(MeasureError, match="ratio"):
        measure.ringing_decay(time, np.ones_like(time), 20e-6, 50e3, 600e-6, 700e-6)
    with pytest.raises(MeasureError):
        measure.ringing_decay(time[:5000], np.ones(5000), 20e-6, 50e3, 600e-6, 700e-6)
    values = np.sin(time * 1e5)
    values[3000] = np.nan
    with pytest.raises(MeasureError):
        measure.ringing_decay(time, values, 20e-6, 50e3, 600e-6, 700e-6)


# SETTLING
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_known_answer(sign):
    time = np.linspace(0, 10e-3, 2001)
    values = 1.0 - sign * np.exp(-time / 1e-3)
    # exp(-t/tau) = 0.01 at t = 4.605 tau
    assert measure.settle_time(time, values, 1.0, 0.01, 0.0) == pytest.approx(4.605e-3, rel=2e-3)
    assert measure.settle_time(time, values, 1.0, 0.01, 1e-3) == pytest.approx(3.605e-3, rel=2e-3)


def test_settle_time_takes_the_last_exit_in_either_order():
    time = np.linspace(0, 1.0, 1001)
    early, late = np.zeros_like(time), np.zeros_like(time)
    early[100], late[700] = 1.0, 1.0
    early[700], late[100] = 0.5, 0.5
    assert measure.settle_time(time, early, 0.0, 0.1, 0.0) == pytest.approx(0.701 - 0.1 / 0.5 * 1e-3, abs=1e-6)
    assert measure.settle_time(time, late, 0.0, 0.1, 0.0) == pytest.approx(0.701 - 0.1 / 1.0 * 1e-3, abs=1e-6)


def test_settle_time_already_settled_is_zero():
    time = np.linspace(0, 1.0, 101)
    assert measure.settle_time(time, np.full_like(time, 2.0), 2.0, 0.1, 0.5) == 0.0


@pytest.mark.parametrize("values, final, tolerance, start", [
    (np.linspace(0, 1, 101), 0.0, 0.1, 0.0),    # still moving at the end
    (np.zeros(101), 0.0, 0.0, 0.0),              # no band
    (np.zeros(101), math.nan, 0.1, 0.0),         # no final value
    (np.zeros(101), 0.0, 0.1, 2.0),              # start outside the run
    (np.full(101, math.nan), 0.0, 0.1, 0.0),     # garbled data
])
def test_settle_time_bad_input_fails(values, final, tolerance, start):
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.linspace(0, 1, 101), values, final, tolerance, start)


# WINDOW
@pytest.mark.parametrize("slope", [1e5, -1e5])
def test_window_edges_known_answer(slope):
    current = np.linspace(-5e-6, 5e-6, 1001)
    m = 1.4 + slope * current
    # n stays put until |current| passes 2 uA below zero and 3 uA above, then runs away at 1 V/uA
    n = 1.3 + np.where(current < -2e-6, (current + 2e-6) * 1e6, 0) + np.where(current > 3e-6, (current - 3e-6) * 1e6, 0)
    low, high = measure.window_edges(current, n, m, 5e-3)
    assert low == pytest.approx(1.4 + slope * -2.005e-6, abs=1e-5)
    assert high == pytest.approx(1.4 + slope * 3.005e-6, abs=1e-5)


@pytest.mark.parametrize("sweep, watched, limit", [
    (np.linspace(0, 1, 11), np.linspace(0, 1, 11), 0.1),           # no negative side
    (np.linspace(-1, 1, 11), np.zeros(11), 0.1),                   # never leaves the window
    (np.linspace(-1, 1, 11), np.linspace(-1, 1, 11) ** 2, 0.0),    # no limit
    (np.linspace(-1, 1, 11), np.full(11, math.nan), 0.1),          # garbled
])
def test_window_edges_bad_input_fails(sweep, watched, limit):
    with pytest.raises(MeasureError):
        measure.window_edges(sweep, watched, sweep, limit)


def test_window_edges_ends_stand_in_for_a_side_that_never_departs():
    current = np.linspace(-5e-6, 5e-6, 1001)
    m = 1.4 + 1e5 * current
    n = 1.3 + np.where(current < -2e-6, (current + 2e-6) * 1e6, 0)
    low, high = measure.window_edges(current, n, m, 5e-3, ends=True)
    assert low == pytest.approx(1.4 - 0.2005, abs=1e-5)
    assert high == pytest.approx(1.9)
    with pytest.raises(MeasureError):
        measure.window_edges(current, n, m, 5e-3)

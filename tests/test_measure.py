import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import measure  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# tone amplitude

def two_tones(points=4001):
    time = np.linspace(0, 4e-6, points)
    values = 0.3 + 0.05 * np.sin(2 * np.pi * 1e6 * time) + 0.2 * np.cos(2 * np.pi * 2.5e6 * time + 0.4)
    return time, values


def test_dft_finds_each_tone():
    time, values = two_tones()
    assert measure.dft_amplitude(time, values, 1e6, 2e-6, 4e-6) == pytest.approx(0.05, rel=1e-3)
    assert measure.dft_amplitude(time, values, 2.5e6, 2e-6, 4e-6) == pytest.approx(0.2, rel=1e-3)


def test_dft_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0, 2e-6, 3000), np.linspace(0.5e-6, 0.7e-6, 500)]))
    time = np.unique(time)
    values = 0.1 * np.sin(2 * np.pi * 3e6 * time)
    assert measure.dft_amplitude(time, values, 3e6, 0, 2e-6) == pytest.approx(0.1, rel=2e-3)


def test_dft_rejects_partial_periods():
    time, values = two_tones()
    with pytest.raises(MeasureError):
        measure.dft_amplitude(time, values, 1e6, 2e-6, 3.5e-6 + 1e-7)


def test_dft_rejects_window_outside_record():
    time, values = two_tones()
    with pytest.raises(MeasureError):
        measure.dft_amplitude(time, values, 1e6, 3e-6, 5e-6)


def test_dft_rejects_garbled_input():
    time, values = two_tones()
    values[10] = np.nan
    with pytest.raises(MeasureError):
        measure.dft_amplitude(time, values, 1e6, 2e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.dft_amplitude(time[::-1], values, 1e6, 2e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.dft_amplitude([], [], 1e6, 0, 1e-6)


# average

def test_average_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.average(time, [0.0, 1.0, 2.0, 3.0], 0.0, 2.0) == pytest.approx(1.0)
    assert measure.average(time, [2.0, 2.0, 4.0, 4.0], 2.0, 3.0) == pytest.approx(4.0)
    assert measure.average(time, [0.0, 0.0, 1.0, 1.0], 0.5, 2.5) == pytest.approx(0.5)


def test_average_rejects_bad_window():
    with pytest.raises(MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


# -3 dB point

def single_pole(corner):
    frequency = np.logspace(3, 9, 601)
    return frequency, 100.0 / (1 + 1j * frequency / corner)


def test_bandwidth_of_a_single_pole():
    frequency, response = single_pole(18e6)
    assert measure.bandwidth_3db(frequency, response, 1e6) == pytest.approx(18e6 * 1.0015, rel=0.01)


def test_bandwidth_ignores_peaking_below_the_reference():
    frequency, response = single_pole(40e6)
    response = response * np.where(frequency < 1e5, 0.5, 1.0)
    assert measure.bandwidth_3db(frequency, response, 1e6) == pytest.approx(40e6, rel=0.02)


def test_value_at_keeps_the_phase():
    frequency, response = single_pole(1e6)
    value = measure.value_at(frequency, response, 1e6)
    assert abs(value) == pytest.approx(100 / np.sqrt(2), rel=1e-3)
    assert np.angle(value, deg=True) == pytest.approx(-45, abs=0.2)
    with pytest.raises(MeasureError):
        measure.value_at(frequency, response, 1e10)


def test_bandwidth_fails_when_never_reached():
    frequency, response = single_pole(5e9)
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(frequency, response, 1e6)
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(frequency, response, 1e2)


# phase margin

def two_pole_loop(gain, pole1, pole2):
    frequency = np.logspace(2, 10, 1601)
    return frequency, gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def test_phase_margin_of_two_poles():
    frequency, loop = two_pole_loop(1000.0, 1e4, 1e7)
    margin, crossover = measure.phase_margin(frequency, loop)
    # unity gain near 7.86 MHz: 180 - 90 - atan(0.786) = 51.8 deg
    assert crossover == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_phase_margin_sign_of_feedback():
    frequency, loop = two_pole_loop(1000.0, 1e4, 1e7)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop)


def test_phase_margin_needs_a_crossing_and_complex_data():
    frequency, loop = two_pole_loop(1e12, 1.0, 1e11)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)
    frequency, loop = two_pole_loop(1000.0, 1e4, 1e7)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.abs(loop))


# crossing and settling

def test_first_crossing_by_direction():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4], dtype=float)
    assert measure.first_crossing(time, values, 1.5, rising=True) == pytest.approx(1.5)
    assert measure.first_crossing(time, values, 1.5, rising=False) == pytest.approx(4.5)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, values, 9.0)


def test_every_crossing_in_order():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4], dtype=float)
    assert measure.crossings(time, values, 1.5, rising=True) == pytest.approx([1.5, 7.5])
    assert measure.crossings(time, values, 1.5, rising=False) == pytest.approx([4.5])
    assert measure.crossings(time, values, 9.0).size == 0


def test_crossings_refuse_a_bad_record():
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 2], 0.5)


def exponential(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settling_of_an_exponential():
    time = np.linspace(0, 300e-6, 30001)
    signals = {"a": exponential(time, 10e-6, 6.5e-6, 0.8)}
    # within 1 mV when 0.8 exp(-t/tau) = 1e-3: t = tau ln 800 = 43.45 us
    assert measure.settling_time(time, signals, 1e-3) == pytest.approx(10e-6 + 43.45e-6, rel=0.01)


def test_settling_takes_the_slowest_in_either_order():
    time = np.linspace(0, 300e-6, 30001)
    fast = exponential(time, 10e-6, 2e-6, 0.5)
    slow = exponential(time, 10e-6, 10e-6, 0.5)
    expected = 10e-6 + 10e-6 * np.log(500)
    assert measure.settling_time(time, {"fast": fast, "slow": slow}, 1e-3) == pytest.approx(expected, rel=0.01)
    assert measure.settling_time(time, {"slow": slow, "fast": fast}, 1e-3) == pytest.approx(expected, rel=0.01)


def test_settling_fails_on_a_ramp_still_moving():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, {"ramp": time * 1e3}, 1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time, {}, 1e-3)


# band noise

def test_band_noise_of_white_and_sloped_densities():
    frequency = np.logspace(5, 8, 301)
    assert measure.band_noise(frequency, np.full(frequency.size, 2e-12), 1e6, 10e6) == pytest.approx(2e-12, rel=1e-3)
    # density rising as f: rms over [a, b] is sqrt((b^3 - a^3) / 3 / (b - a))
    sloped = 1e-12 * frequency / 1e6
    expected = 1e-12 * np.sqrt((10 ** 3 - 1) / 3 / 9)
    assert measure.band_noise(frequency, sloped, 1e6, 10e6) == pytest.approx(expected, rel=5e-3)


def test_band_noise_rejects_bad_input():
    frequency = np.logspace(5, 8, 301)
    with pytest.raises(MeasureError):
        measure.band_noise(frequency, -np.ones(frequency.size), 1e6, 10e6)
    with pytest.raises(MeasureError):
        measure.band_noise(frequency, np.ones(frequency.size), 1e6, 1e9)


# wrdata files

def test_read_wrdata_real_and_complex():
    columns = measure.read_wrdata(os.path.join(CASES, "wrdata_ac.txt"))
    assert set(columns) == {"frequency", "h", "v(b)"}
    assert columns["h"][0] == pytest.approx(0.999960523 - 0.00628293727j)
    assert columns["frequency"][-1] == pytest.approx(1e6)


def test_read_wrdata_rejects_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(tmp_path / "missing.txt"))


def test_band_below_known_edges():
    # a notch at 1 MHz: |H| = |f - 1 MHz| / 1 MHz in dB crosses -20 dB at 0.9 and 1.1 MHz
    frequency = np.linspace(0.5e6, 1.5e6, 10001)
    response = np.abs(frequency - 1e6) / 1e6 + 1e-6
    low, high, low_reached, high_reached = measure.band_below(frequency, response, -20, 1e6)
    assert low == pytest.approx(0.9e6, rel=2e-3)
    assert high == pytest.approx(1.1e6, rel=2e-3)
    assert low_reached and high_reached


def test_band_below_unequal_edges_both_ways():
    frequency = np.logspace(4, 7, 601)
    rising = 0.02 * frequency / 1e6
    low, high, low_reached, high_reached = measure.band_below(frequency, rising, -20, 1e6)
    assert not low_reached and low == pytest.approx(1e4)
    assert high_reached and high == pytest.approx(5e6, rel=2e-2)
    falling = 0.02 * 1e6 / frequency
    low, high, low_reached, high_reached = measure.band_below(frequency, falling, -20, 1e6)
    assert low_reached and low == pytest.approx(0.2e6, rel=2e-2)
    assert not high_reached and high == pytest.approx(1e7)


def test_band_below_fails_when_the_inside_point_misses():
    frequency = np.logspace(4, 7, 301)
    with pytest.raises(measure.MeasureError):
        measure.band_below(frequency, np.full_like(frequency, 0.5), -20, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.band_below(frequency, np.full_like(frequency, 0.01), -20, 1e8)
    with pytest.raises(measure.MeasureError):
        measure.band_below(frequency[::-1], np.full_like(frequency, 0.01), -20, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.band_below(frequency, np.full(frequency.size - 1, 0.01), -20, 1e6)


# comparator trip point

def staircase(threshold, first=-6e-3, step=0.25e-3, count=49):
    inputs = first + step * np.arange(count)
    return inputs, (inputs > threshold).astype(int)


def test_trip_point_halfway_between_steps():
    # decisions turn high between 0.75 and 1.0 mV, so a doubled, negated or shifted answer misses
    inputs, decisions = staircase(0.8e-3)
    assert measure.trip_point(inputs, decisions) == pytest.approx(0.875e-3, abs=1e-9)
    inputs, decisions = staircase(-2.1e-3)
    assert measure.trip_point(inputs, decisions) == pytest.approx(-2.125e-3, abs=1e-9)


def test_trip_point_on_uneven_steps_and_booleans():
    inputs = np.array([-3.0, -1.0, -0.4, 0.2, 0.5, 2.0]) * 1e-3
    assert measure.trip_point(inputs, inputs > 0) == pytest.approx(-0.1e-3, abs=1e-9)


def test_trip_point_refuses_a_falling_decision():
    inputs, decisions = staircase(0.8e-3)
    with pytest.raises(MeasureError):
        measure.trip_point(inputs, 1 - decisions)


def test_trip_point_needs_exactly_one_change():
    inputs, decisions = staircase(0.8e-3)
    with pytest.raises(MeasureError):
        measure.trip_point(inputs, np.zeros(inputs.size))
    with pytest.raises(MeasureError):
        measure.trip_point(inputs, np.ones(inputs.size))
    chatter = decisions.copy()
    chatter[30] = 0
    with pytest.raises(MeasureError):
        measure.trip_point(inputs, chatter)


def test_trip_point_rejects_bad_input():
    inputs, decisions = staircase(0.8e-3)
    with pytest.raises(MeasureError):
        measure.trip_point(inputs[::-1], decisions)
    with pytest.raises(MeasureError):
        measure.trip_point(inputs, decisions * 1.8)
    with pytest.raises(MeasureError):
        measure.trip_point(inputs[:-1], decisions)

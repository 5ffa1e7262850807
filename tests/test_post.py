import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post.py")


def run_post(kind, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST, kind], capture_output=True, text=True, env=environment)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed: {output}")


def write_startup(folder, supply_final, tau, node_start=20e-6):
    time = np.linspace(0, 500e-6, 5001)
    supply = supply_final * np.clip(time / 10e-6, 0, 1)
    slow = 0.8 * (1 - np.exp(-np.clip(time - node_start, 0, None) / tau))
    fast = 0.6 * (1 - np.exp(-np.clip(time - node_start, 0, None) / (tau / 10)))
    rows = np.column_stack([time, supply, fast, slow])
    np.savetxt(folder / "startup.txt", rows, header="time vdd fast slow", comments="")


def expected_settle(tau, node_start, start):
    return (node_start + tau * np.log(0.8 / 1e-3) - start) * 1e6


def test_startup_from_the_supply_crossing(tmp_path):
    write_startup(tmp_path, 1.8, 20e-6)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    start = 10e-6 * 1.71 / 1.8
    assert figure(result.stdout, "settle_us") == pytest.approx(expected_settle(20e-6, 20e-6, start), abs=0.3)


def test_startup_at_a_supply_that_stops_below_the_crossing(tmp_path):
    # the pin ends at 1.7095 V, so the ramp counts as done 1 mV below that
    write_startup(tmp_path, 1.7095, 20e-6)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    start = 10e-6 * (1.7095 - 1e-3) / 1.7095
    assert figure(result.stdout, "settle_us") == pytest.approx(expected_settle(20e-6, 20e-6, start), abs=0.3)


def test_startup_slowest_node_wins(tmp_path):
    write_startup(tmp_path, 1.8, 30e-6)
    result = run_post("startup", tmp_path)
    assert figure(result.stdout, "settle_us") == pytest.approx(expected_settle(30e-6, 20e-6, 9.5e-6), abs=0.3)


def test_startup_missing_file_fails(tmp_path):
    result = run_post("startup", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_startup_unsettled_node_fails(tmp_path):
    write_startup(tmp_path, 1.8, 200e-6)
    result = run_post("startup", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def write_detector(folder, threshold, first=-3e-3, step=0.5e-3, count=13, supply=1.8, fraction=None):
    """Waveforms in the bench's timing: reset over 0 to 187.5 ns of each microsecond, the step
    from 250 to 750 ns, the clock over 687.5 to 750 ns, and a kick on the pins as the pair decides.
    dec holds each decision until 20 ns into the next reset; fraction(period) overrides its level."""
    time = np.arange(0, count * 1e-6 + 100e-9, 0.5e-9)
    phase = np.mod(time, 1e-6)
    period = np.floor(time / 1e-6)
    window = (phase >= 250e-9) & (phase < 750e-9)
    vdiff = np.where(window, first + step * period, 0.0)
    vdiff = np.where((phase >= 688e-9) & (phase < 700e-9), vdiff - 5e-3, vdiff)
    clock = np.where((phase >= 687.5e-9) & (phase < 750e-9), supply, 0.0)
    reset = np.where(phase < 187.5e-9, supply, 0.0)
    if fraction is None:
        fraction = lambda index: (first + step * index > threshold).astype(float)  # noqa: E731
    level = np.where(phase >= 690e-9, fraction(period), np.where(phase < 20e-9, fraction(period - 1), 0.0))
    rows = np.column_stack([time, vdiff, clock, reset, supply * level])
    np.savetxt(folder / "detector_offset.txt", rows, header="time vdiff v(clk) v(rst) v(dec)", comments="")


def test_detector_offset_between_two_steps(tmp_path):
    # high from 1.5 mV up, low at 1.0 mV: the trip point is 1.25 mV, read before the kick
    write_detector(tmp_path, 1.2e-3)
    result = run_post("detector_offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "offset_mv") == pytest.approx(1.25, abs=1e-3)


def test_detector_offset_negative(tmp_path):
    write_detector(tmp_path, -1.7e-3)
    result = run_post("detector_offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "offset_mv") == pytest.approx(-1.75, abs=1e-3)


def test_detector_offset_without_a_change_fails(tmp_path):
    write_detector(tmp_path, 10e-3)
    result = run_post("detector_offset", tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_detector_offset_metastable_dec_fails(tmp_path):
    write_detector(tmp_path, 0.0, fraction=lambda period: np.where(period == 7, 0.5, (period > 6).astype(float)))
    result = run_post("detector_offset", tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_detector_offset_missing_or_garbled_file_fails(tmp_path):
    result = run_post("detector_offset", tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
    garbled = os.path.join(ROOT, "tests", "cases", "detector_offset_garbled.txt")
    with open(garbled) as source, open(tmp_path / "detector_offset.txt", "w") as target:
        target.write(source.read())
    result = run_post("detector_offset", tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout

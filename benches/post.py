#!/usr/bin/env python3
"""Figures of the plain decks, from the files that each deck writes in its run folder.

Usage: post.py ac|noise|hd2|loop|startup|detector_offset  (reads $SIGNOFF_DIR, else the current folder)
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import measure  # noqa: E402


def run_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def ac():
    data = measure.read_wrdata(run_file("ac.txt"))
    frequency, zt = data["frequency"], data["zt"]
    at_1mhz = abs(measure.value_at(frequency, zt, 1e6))
    print(f"zt_dbohm = {20 * math.log10(at_1mhz):.3f}")
    print(f"bw_mhz = {measure.bandwidth_3db(frequency, zt, 1e6) / 1e6:.3f}")


def noise():
    data = measure.read_wrdata(run_file("noise.txt"))
    density = measure.band_noise(data["frequency"], data["inoise_spectrum"], 1e6, 10e6)
    print(f"in_avg_pa = {density * 1e12:.4f}")


def hd2():
    data = measure.read_wrdata(run_file("hd2.txt"))
    time, output = data["time"], data["vdiff"]
    first = measure.dft_amplitude(time, output, 5e6, 0.4e-6, 1.4e-6)
    second = measure.dft_amplitude(time, output, 10e6, 0.4e-6, 1.4e-6)
    print(f"output_mvpp = {2000 * first:.2f}")
    print(f"hd2_dbc = {20 * math.log10(second / first):.2f}")


def loop():
    data = measure.read_wrdata(run_file("loop.txt"))
    loops = (("tia_loop", "tia_pm_deg"), ("replica_loop", "replica_pm_deg"))
    missing = [name for name in ["frequency"] + [name for name, _ in loops] if name not in data]
    if missing:
        raise measure.MeasureError(f"loop.txt lacks {', '.join(missing)}")
    for name, figure in loops:
        margin, crossover = measure.phase_margin(data["frequency"], data[name])
        print(f"{figure} = {margin:.2f}")
        print(f"{name}_crossover_mhz = {crossover / 1e6:.3f}")


def startup():
    data = measure.read_wrdata(run_file("startup.txt"))
    names = list(data)
    if len(names) < 3 or names[:2] != ["time", "vdd"]:
        raise measure.MeasureError("startup.txt needs time, the supply and at least one node")
    time, supply = data[names[0]], data[names[1]]

    # at the low corners the source stops at 1.71 V, which the pin never quite reaches
    # through 1 ohm, so there the ramp counts as done 1 mV below the supply's final value
    level = min(1.71, supply[-1] - 1e-3)
    start = measure.first_crossing(time, supply, level)

    settled = measure.settling_time(time, {name: data[name] for name in names[2:]}, 1e-3)
    print(f"settle_us = {(settled - start) * 1e6:.2f}")


def detector_offset():
    data = measure.read_wrdata(run_file("detector_offset.txt"))
    names = ["time", "vdiff", "v(clk)", "v(rst)", "v(dec)"]
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasureError(f"detector_offset.txt lacks {', '.join(missing)}")
    time, vdiff, clock, reset, decision = (data[name] for name in names)

    # The input is read as the clock starts to rise, since the pair kicks millivolts back
    # onto the pins as it decides. Each decision is read halfway between the clock's fall
    # and the next reset.
    supply = clock.max()
    rises = measure.crossings(time, clock, 0.1 * supply, True)
    falls = measure.crossings(time, clock, supply / 2, False)
    resets = measure.crossings(time, reset, supply / 2, True)
    inputs, decisions = [], []
    for rise in rises:
        fall = falls[falls > rise]
        if fall.size == 0:
            raise measure.MeasureError(f"the clock rising at {rise * 1e6:.3f} us never falls")
        reset_rise = resets[resets > fall[0]]
        if reset_rise.size == 0:
            raise measure.MeasureError(f"no reset after the decision at {rise * 1e6:.3f} us")
        level = np.interp((fall[0] + reset_rise[0]) / 2, time, decision)
        if 0.2 * supply < level < 0.8 * supply:
            raise measure.MeasureError(f"dec at {level:.3f} V after the decision at {rise * 1e6:.3f} us")
        inputs.append(np.interp(rise, time, vdiff))
        decisions.append(1 if level > supply / 2 else 0)
    if len(inputs) < 3:
        raise measure.MeasureError(f"{len(inputs)} decisions in the record")
    print(f"offset_mv = {1000 * measure.trip_point(inputs, decisions):.3f}")


FIGURES = {"ac": ac, "noise": noise, "hd2": hd2, "loop": loop, "startup": startup, "detector_offset": detector_offset}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit("usage: post.py " + "|".join(FIGURES))
    try:
        FIGURES[sys.argv[1]]()
    except measure.MeasureError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")

import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def saturation(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "path", list(sys.path))
    spec = importlib.util.spec_from_file_location("saturation", os.path.join(ROOT, "benches", "saturation.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def margin_log(saturation, low=None):
    devices = [device for device, _ in saturation.saturation_devices()]
    lines = [f"@sat {device} {0.3 + 0.001 * index}" for index, device in enumerate(devices)]
    for device, value in (low or {}).items():
        lines[devices.index(device)] = f"@sat {device} {value}"
    return "\n".join(lines) + "\n"


def test_every_unit_device_is_read(saturation):
    devices = saturation.saturation_devices()
    # 34 units in each of two injectors and four master copies, one pfet and one sink each
    assert len(devices) == 2 * (2 * 34 + 4)
    assert ("xcore.xrep.xinj.xb0_0.xn", "sky130_fd_pr__nfet_01v8") in devices
    assert ("xcore.xsink.xp3", "sky130_fd_pr__pfet_01v8") in devices


def test_worst_margin_in_either_order(saturation):
    devices = [device for device, _ in saturation.saturation_devices()]
    first, last = devices[0], devices[-1]
    low_first = saturation.margins(margin_log(saturation, {first: 0.05, last: 0.12}))
    low_last = saturation.margins(margin_log(saturation, {first: 0.12, last: 0.05}))
    assert min(low_first, key=low_first.get) == first
    assert min(low_last, key=low_last.get) == last
    assert low_first[first] == pytest.approx(0.05)


def test_missing_device_fails(saturation):
    log = "\n".join(margin_log(saturation).splitlines()[1:])
    with pytest.raises(saturation.chain.BenchError):
        saturation.margins(log)


def test_garbled_or_repeated_line_fails(saturation):
    log = margin_log(saturation)
    first = log.splitlines()[0]
    with pytest.raises(saturation.chain.BenchError):
        saturation.margins(log.replace(first, first.split()[0] + " " + first.split()[1] + " nan0x"))
    with pytest.raises(saturation.chain.BenchError):
        saturation.margins(log + first + "\n")


def test_deck_reads_the_core_schematic(saturation):
    text = saturation.deck("header.spice", "netlist.spice", 1.8, 27)
    assert os.path.join(ROOT, "cells", "core.spice") in text
    assert "xcore vdd 0 in in rin rin vq" in text

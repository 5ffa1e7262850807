import importlib.util
import math
import os
import subprocess
import time

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def chain(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("chain", os.path.join(ROOT, "benches", "chain.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VDD = 1.8


def code_line(code):
    return " ".join(f"{VDD * ((code >> bit) & 1):g}" for bit in (4, 3, 2, 1, 0))


def sweep_log(chain, best, found=None, shipped=None, qbest=16, qfound=None, band=None):
    """A session log whose supply gain is smallest at code best and quadrature code qbest, with its searches.

    With shipped given, the log is a corner's away from the shipping temperature: an in-phase
    search at the corner and the shipping session's search and quadrature sweep.
    """
    found = best if found is None else found
    qfound = qbest if qfound is None else qfound
    band = band or {0.3e6: (0.02, 0.001), 1e6: (0.03, -0.04), 3e6: (0.03, -0.06), 5e6: (0.03, 0.08)}
    done = chain.edge_time(chain.DONE_EDGE)
    lines = []
    for code in range(32):
        lines.append(f"@lines {code} {code_line(code)}")
        lines.append(f"@sweep {code} {0.01 * (code - best) + 0.001} 0.002")
    if shipped is None:
        lines.append(f"@search corner {found} {qfound} {done}")
        applied = found
    else:
        lines.append(f"@inphase corner {found} 0")
        lines.append(f"@search shipped {shipped} {qfound} {done}")
        applied = shipped
    for qcode in range(32):
        lines.append(f"@qlines {qcode} {code_line(qcode)}")
        lines.append(f"@qsweep {qcode} 0.004 {0.02 * (qcode - qbest) - 0.005}")
    lines.append(f"@trimlines {code_line(applied)} {code_line(min(31, qfound + 2))}")
    for frequency, (real, imag) in band.items():
        lines.append(f"@band {frequency:g} {real} {imag}")
    return "\n".join(lines) + "\n"


def write_runs(folder, power_w=1.5e-3, echo=0.05, ripple=0.0005):
    time_axis = np.linspace(0, 1.2e-6, 1201)
    np.savetxt(folder / "power.txt", np.column_stack([time_axis, np.full_like(time_axis, power_w)]), header="time power", comments="")
    time_axis = np.linspace(0, 3e-6, 6001)
    vdiff = echo * np.sin(2 * np.pi * 2.5e6 * time_axis) + ripple * np.cos(2 * np.pi * 1e6 * time_axis)
    np.savetxt(folder / "srr.txt", np.column_stack([time_axis, vdiff]), header="time vdiff", comments="")


def figures(chain, folder, log, temp=27.0):
    return dict(chain.results(str(folder), log, VDD, temp))


def test_known_figures(chain, tmp_path):
    write_runs(tmp_path)
    result = figures(chain, tmp_path, sweep_log(chain, best=11, found=12, qbest=9, qfound=10))
    assert result["code_best"] == 11
    assert result["code_found"] == 12
    assert result["code_error"] == 1
    assert result["qcode_best"] == 9
    assert result["qcode_found"] == 10
    assert result["qcode_error"] == 1
    assert result["qcode_shipped"] == 12
    assert result["psr_trim_db"] == pytest.approx(20 * math.log10(0.05))
    assert result["psr_trim_quadrature"] == pytest.approx(-0.04)
    assert result["psr_0p3mhz_db"] == pytest.approx(20 * math.log10(abs(complex(0.02, 0.001))))
    assert result["psr_5mhz_db"] == pytest.approx(20 * math.log10(abs(complex(0.03, 0.08))))
    assert result["psr_band_db"] == pytest.approx(20 * math.log10(abs(complex(0.03, 0.08))))
    assert result["psr_band_mhz"] == pytest.approx(5.0)
    assert result["power_mw"] == pytest.approx(1.5)
    assert result["srr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["echo_mv"] == pytest.approx(50.0, rel=1e-3)


def test_band_worst_at_either_end(chain, tmp_path):
    write_runs(tmp_path)
    low = {0.3e6: (0.2, 0.0), 1e6: (0.01, 0.0), 3e6: (0.02, 0.0), 5e6: (0.03, 0.0)}
    high = {0.3e6: (0.03, 0.0), 1e6: (0.01, 0.0), 3e6: (0.02, 0.0), 5e6: (0.2, 0.0)}
    assert figures(chain, tmp_path, sweep_log(chain, 16, band=low))["psr_band_mhz"] == pytest.approx(0.3)
    assert figures(chain, tmp_path, sweep_log(chain, 16, band=high))["psr_band_mhz"] == pytest.approx(5.0)
    assert figures(chain, tmp_path, sweep_log(chain, 16, band=low))["psr_band_db"] == pytest.approx(20 * math.log10(0.2))


def test_best_code_at_either_end(chain, tmp_path):
    write_runs(tmp_path)
    assert figures(chain, tmp_path, sweep_log(chain, best=3))["code_best"] == 3
    assert figures(chain, tmp_path, sweep_log(chain, best=28))["code_best"] == 28
    assert figures(chain, tmp_path, sweep_log(chain, best=16, qbest=2))["qcode_best"] == 2
    assert figures(chain, tmp_path, sweep_log(chain, best=16, qbest=29))["qcode_best"] == 29


def test_search_below_and_above_the_best(chain, tmp_path):
    write_runs(tmp_path)
    assert figures(chain, tmp_path, sweep_log(chain, best=16, found=14))["code_error"] == 2
    assert figures(chain, tmp_path, sweep_log(chain, best=16, found=18))["code_error"] == 2
    assert figures(chain, tmp_path, sweep_log(chain, best=16, qbest=12, qfound=9))["qcode_error"] == 3
    assert figures(chain, tmp_path, sweep_log(chain, best=16, qbest=12, qfound=15))["qcode_error"] == 3


def test_shipped_codes_used_for_the_trimmed_run(chain, tmp_path):
    write_runs(tmp_path)
    result = figures(chain, tmp_path, sweep_log(chain, best=16, found=15, shipped=17, qbest=20, qfound=21), temp=85.0)
    assert result["code_found"] == 15
    assert result["code_shipped"] == 17
    assert result["code_drift"] == 2
    assert result["qcode_found"] == 21
    assert result["qcode_shipped"] == 23


def test_trimmed_run_with_other_codes_fails(chain, tmp_path):
    write_runs(tmp_path)
    log = sweep_log(chain, best=16, qbest=20)
    log = log.replace(f"@trimlines {code_line(16)} {code_line(22)}", f"@trimlines {code_line(16)} {code_line(20)}")
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, log)


def test_service_qcode_adds_the_centring_and_stops_at_31(chain):
    assert chain.service_qcode(0) == 2
    assert chain.service_qcode(15) == 17
    assert chain.service_qcode(29) == 31
    assert chain.service_qcode(30) == 31
    assert chain.service_qcode(31) == 31
    for garbage in (-1, 32, 15.5, "15", None, True):
        with pytest.raises(chain.BenchError):
            chain.service_qcode(garbage)


def test_service_qcode_in_the_session(chain, tmp_path):
    # the session's own arithmetic against service_qcode, on codes that set and clear every bit
    lines = ["service code levels", "v1 a 0 1", "r1 a 0 1", ".control", "op"]
    for found in (0, 5, 14, 15, 22, 29, 30, 31):
        lines += [f"let corner_qcode = {found}"] + chain.service_qcode_lines("corner", VDD)
        lines.append(f'echo "@service {found} ' + " ".join(f"$corner_qlevel{bit}" for bit in (4, 3, 2, 1, 0)) + '"')
    lines += [".endc", ".end"]
    deck = tmp_path / "service.cir"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("@service")]
    assert len(rows) == 8, result.stdout + result.stderr
    for row in rows:
        found, levels = int(row[0]), [float(level) for level in row[1:]]
        assert levels == pytest.approx([VDD * ((chain.service_qcode(found) >> bit) & 1) for bit in (4, 3, 2, 1, 0)])


def test_missing_sweep_point_fails(chain, tmp_path):
    write_runs(tmp_path)
    for tag in ("@sweep 7 ", "@qsweep 7 ", "@band 3e+06 "):
        log = "\n".join(line for line in sweep_log(chain, 16).splitlines() if not line.startswith(tag))
        with pytest.raises(chain.BenchError):
            figures(chain, tmp_path, log)


def test_garbled_line_fails(chain, tmp_path):
    write_runs(tmp_path)
    log = sweep_log(chain, 16).replace("@band 1e+06 0.03 -0.04", "@band 1e+06 0.03")
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, log)
    log = sweep_log(chain, 16).replace("@sweep 5 ", "@sweep 5 x")
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, log)


def test_wrong_code_line_fails(chain, tmp_path):
    write_runs(tmp_path)
    log = sweep_log(chain, 16).replace(f"@lines 9 {code_line(9)}", f"@lines 9 {code_line(8)}")
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, log)
    log = sweep_log(chain, 16).replace(f"@qlines 9 {code_line(9)}", f"@qlines 9 {code_line(8)}")
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, log)


def test_late_done_fails(chain, tmp_path):
    write_runs(tmp_path)
    done = chain.edge_time(chain.DONE_EDGE)
    log = sweep_log(chain, 16).replace(f" {done}", f" {done + chain.CLOCK}")
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, log)


def test_missing_shipping_search_fails(chain, tmp_path):
    write_runs(tmp_path)
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, sweep_log(chain, 16), temp=0.0)


def test_missing_ripple_record_fails(chain, tmp_path):
    write_runs(tmp_path)
    os.remove(tmp_path / "srr.txt")
    with pytest.raises(chain.measure.MeasureError):
        figures(chain, tmp_path, sweep_log(chain, 16))


def test_supply_ramps_centred_on_clock_edges(chain):
    points = chain.supply_steps(1.8, chain.START_EDGE + 16)
    first_rise = chain.START_EDGE - 8 - 16 * chain.PRE_PERIODS
    start, end = points[1], points[2]
    assert (start[0] + end[0]) / 2 == pytest.approx(chain.edge_time(first_rise))
    assert end[0] - start[0] == pytest.approx(chain.CLOCK)
    assert end[1] + 1.8 == pytest.approx(chain.SUPPLY_HIGH)
    assert points[4][1] + 1.8 == pytest.approx(chain.SUPPLY_LOW)
    assert (points[3][0] + points[4][0]) / 2 == pytest.approx(chain.edge_time(first_rise + 8))


def test_stale_engine_library_refused(chain, tmp_path, monkeypatch):
    library = tmp_path / "hawkecho_logic.so"
    source = tmp_path / "trim_engine.sv"
    source.write_text("module trim_engine; endmodule\n")
    library.write_text("")
    monkeypatch.setattr(chain, "LOGIC", str(library))
    monkeypatch.setattr(chain, "RTL", [str(source)])
    now = time.time()
    os.utime(source, (now, now))
    os.utime(library, (now + 10, now + 10))
    assert chain.engine_library() == str(library)
    os.utime(library, (now - 10, now - 10))
    with pytest.raises(chain.BenchError):
        chain.engine_library()
    os.remove(library)
    with pytest.raises(chain.BenchError):
        chain.engine_library()


def test_clock_phase_known_answers(chain, monkeypatch):
    # d_osc rises where its phase passes half a cycle: a rise at half a clock needs phase 0,
    # at time 0 half a cycle, and at a quarter clock a quarter cycle
    for delay, phase in ((chain.CLOCK / 2, 0.0), (0.0, 180.0), (chain.CLOCK / 4, 90.0), (3 * chain.CLOCK / 4, 270.0)):
        monkeypatch.setattr(chain, "CLOCK_DELAY", delay)
        assert chain.clock_phase() == pytest.approx(phase)


def test_tester_clock_rises_on_the_clock_edges(chain, tmp_path):
    # the bench's own clock lines, seen through a bridge: rises at edge_time(k), falls half a clock later
    deck_lines = chain.deck("header.spice", "netlist.spice", "cells.spice", []).splitlines()
    clock = [line for line in deck_lines if line.split()[:1] and line.split()[0] in ("vclkset", "aclk", ".model")
             and ("clkset" in line or "tester_clock" in line)]
    assert len(clock) == 3, clock
    lines = ["tester clock", *clock,
             "aview [lclk] [vclk] view", ".model view dac_bridge(out_low=0 out_high=1.8 t_rise=1e-12 t_fall=1e-12)",
             "rview vclk 0 1meg", ".control", "set wr_singlescale", "set wr_vecnames", "tran 0.1n 400n 0 0.5n",
             "wrdata clock.txt v(vclk)", ".endc", ".end"]
    deck = tmp_path / "clock.cir"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    data = chain.measure.read_wrdata(str(tmp_path / "clock.txt"))
    time_points, level = data["time"], data["v(vclk)"]
    # each edge searched from a quarter clock before it, to one time step of the deck
    for edge in range(6):
        after = time_points >= chain.edge_time(edge) - chain.CLOCK / 4
        rise = chain.measure.first_crossing(time_points[after], level[after], 0.9, rising=True)
        fall = chain.measure.first_crossing(time_points[after], level[after], 0.9, rising=False)
        assert rise == pytest.approx(chain.edge_time(edge), abs=0.6e-9)
        assert fall == pytest.approx(chain.edge_time(edge) + chain.CLOCK / 2, abs=0.6e-9)

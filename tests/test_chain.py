import importlib.util
import math
import os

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


def sweep_log(chain, best, found=None, shipped=None):
    """A session log whose supply gain is smallest at code best, with its searches."""
    found = best if found is None else found
    lines = []
    for code in range(32):
        lines.append(f"@lines {code} {code_line(code)}")
        lines.append(f"@sweep {code} {0.01 * (code - best) + 0.001} 0.002")
    done = chain.edge_time(chain.DONE_EDGE)
    lines.append(f"@search corner {found} {done}")
    if shipped is not None:
        lines.append(f"@search shipped {shipped} {done}")
    applied = found if shipped is None else shipped
    lines.append(f"@trimlines {code_line(applied)}")
    lines.append("@trim 0.03 -0.04")
    return "\n".join(lines) + "\n"


def write_runs(folder, power_w=1.5e-3, echo=0.05, ripple=0.0005):
    time = np.linspace(0, 1.2e-6, 1201)
    np.savetxt(folder / "power.txt", np.column_stack([time, np.full_like(time, power_w)]), header="time power", comments="")
    time = np.linspace(0, 3e-6, 6001)
    vdiff = echo * np.sin(2 * np.pi * 2.5e6 * time) + ripple * np.cos(2 * np.pi * 1e6 * time)
    np.savetxt(folder / "srr.txt", np.column_stack([time, vdiff]), header="time vdiff", comments="")


def figures(chain, folder, log, temp=27.0):
    return dict(chain.results(str(folder), log, VDD, temp))


def test_known_figures(chain, tmp_path):
    write_runs(tmp_path)
    result = figures(chain, tmp_path, sweep_log(chain, best=11, found=12))
    assert result["code_best"] == 11
    assert result["code_found"] == 12
    assert result["code_error"] == 1
    assert result["psr_trim_db"] == pytest.approx(20 * math.log10(0.05))
    assert result["psr_trim_quadrature"] == pytest.approx(-0.04)
    assert result["power_mw"] == pytest.approx(1.5)
    assert result["srr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["echo_mv"] == pytest.approx(50.0, rel=1e-3)


def test_best_code_at_either_end(chain, tmp_path):
    write_runs(tmp_path)
    assert figures(chain, tmp_path, sweep_log(chain, best=3))["code_best"] == 3
    assert figures(chain, tmp_path, sweep_log(chain, best=28))["code_best"] == 28


def test_search_below_and_above_the_best(chain, tmp_path):
    write_runs(tmp_path)
    assert figures(chain, tmp_path, sweep_log(chain, best=16, found=14))["code_error"] == 2
    assert figures(chain, tmp_path, sweep_log(chain, best=16, found=18))["code_error"] == 2


def test_shipped_code_used_for_the_trimmed_run(chain, tmp_path):
    write_runs(tmp_path)
    result = figures(chain, tmp_path, sweep_log(chain, best=16, found=15, shipped=17), temp=85.0)
    assert result["code_shipped"] == 17
    assert result["code_drift"] == 2


def test_missing_sweep_point_fails(chain, tmp_path):
    write_runs(tmp_path)
    log = "\n".join(line for line in sweep_log(chain, 16).splitlines() if not line.startswith("@sweep 7 "))
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, log)


def test_garbled_line_fails(chain, tmp_path):
    write_runs(tmp_path)
    log = sweep_log(chain, 16).replace("@trim 0.03 -0.04", "@trim 0.03")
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


def test_missing_shipping_search_fails(chain, tmp_path):
    write_runs(tmp_path)
    with pytest.raises(chain.BenchError):
        figures(chain, tmp_path, sweep_log(chain, 16), temp=0.0)


def test_missing_ripple_record_fails(chain, tmp_path):
    write_runs(tmp_path)
    os.remove(tmp_path / "srr.txt")
    with pytest.raises(chain.measure.MeasureError):
        figures(chain, tmp_path, sweep_log(chain, 16))

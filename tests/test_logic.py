import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "logic.py")


@pytest.fixture
def logic():
    spec = importlib.util.spec_from_file_location("logic", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# search log

def test_clean_search_log(logic):
    values = logic.read_search_log(case("logic_search_clean.log"))
    assert values == {"searches": 832, "decisions": 33280, "patterns": 320, "failures": 0}


def test_failures_are_counted(logic):
    assert logic.read_search_log(case("logic_search_three_failures.log"))["failures"] == 3


def test_truncated_search_log_fails(logic):
    with pytest.raises(logic.BenchError):
        logic.read_search_log(case("logic_search_truncated.log"))


def test_missing_or_empty_search_log_fails(logic):
    with pytest.raises(logic.BenchError):
        logic.read_search_log("")


def test_garbled_search_summary_fails(logic):
    text = case("logic_search_clean.log")
    for garbled in (
        text.replace("failures 0", "failures x"),
        text.replace("failures 0", "failures"),
        text.replace("failures 0", "failures -1"),
        text.replace("summary:", "summary"),
        text + text.splitlines()[0] + "\n",
    ):
        with pytest.raises(logic.BenchError):
            logic.read_search_log(garbled)


def test_search_count_must_match_the_listed_failures(logic):
    text = case("logic_search_three_failures.log")
    with pytest.raises(logic.BenchError):
        logic.read_search_log(text.replace("failures 3", "failures 0"))
    with pytest.raises(logic.BenchError):
        logic.read_search_log(text.replace("failures 3", "failures 6"))


def test_search_log_without_searches_fails(logic):
    text = case("logic_search_clean.log")
    with pytest.raises(logic.BenchError):
        logic.read_search_log(text.replace("searches 832 decisions 33280", "searches 0 decisions 0"))
    with pytest.raises(logic.BenchError):
        logic.read_search_log(text.replace("patterns 320", "patterns 0"))
    with pytest.raises(logic.BenchError):
        logic.read_search_log(text.replace("decisions 33280", "decisions 0"))


# reset log

def test_clean_reset_log(logic):
    assert logic.read_reset_log(case("logic_reset_clean.log")) == {"samples": 43, "unknowns": 0}


def test_unknown_outputs_are_counted_once(logic):
    assert logic.read_reset_log(case("logic_reset_two_unknowns.log"))["unknowns"] == 2


def test_reset_count_must_match_the_listed_outputs(logic):
    text = case("logic_reset_two_unknowns.log")
    with pytest.raises(logic.BenchError):
        logic.read_reset_log(text.replace("unknowns 2", "unknowns 0"))
    with pytest.raises(logic.BenchError):
        logic.read_reset_log(text.replace("unknowns 2", "unknowns 4"))


def test_bad_reset_log_fails(logic):
    text = case("logic_reset_clean.log")
    for bad in (
        "",
        text.splitlines()[1],
        text.replace("unknowns 0", "unknowns x"),
        text.replace("samples 43", "samples 0"),
        text.replace("unknowns 0", "unknowns 14"),
    ):
        with pytest.raises(logic.BenchError):
            logic.read_reset_log(bad)


# whole bench

def test_bench_on_the_engine(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "failures = 0" in run.stdout.splitlines()
    assert "reset_unknowns = 0" in run.stdout.splitlines()
    assert sorted(os.listdir(tmp_path)) == ["reset.log", "reset.vvp", "search.log", "search.vvp"]


def test_bench_without_a_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_bench_without_iverilog_fails(logic, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError):
        logic.main()


def test_compile_error_fails(logic, tmp_path, monkeypatch):
    assert shutil.which("iverilog"), "iverilog is not installed"
    broken = tmp_path / "trim_engine.sv"
    broken.write_text("module trim_engine (\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "ENGINE", str(broken))
    with pytest.raises(logic.BenchError):
        logic.main()


# engine library in ngspice

LIBRARY = os.path.join(ROOT, "build", "logic", "hawkecho_logic.so")
ORDER_DECK = os.path.join(CASES, "logic_cosim_order.cir")

# [code4..code0 qcode4..qcode0 cmp_clk cmp_rst done] at the middle of edges 0, 4, 15, 65, 392, 394 and 652
EXPECTED_OUTPUTS = [
    "1000010000000",
    "1000010000010",
    "1000010000100",
    "1100010000000",
    "1111110000100",
    "1111101000000",
    "1111100000011",
]


def test_cosim_bit_order():
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.path.isfile(LIBRARY), f"{LIBRARY} is missing (make logic)"
    built = os.path.getmtime(LIBRARY)
    for source in ("trim_engine.sv", "hawkecho_logic.v"):
        assert built >= os.path.getmtime(os.path.join(ROOT, "rtl", source)), f"{LIBRARY} is older than {source} (make logic)"

    run = subprocess.run(["ngspice", "-b", ORDER_DECK], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "mismatched" not in run.stdout + run.stderr

    rows = []
    rise = None
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["@outputs"]:
            assert len(fields) == 15, line
            levels = [float(value) for value in fields[2:]]
            assert all(min(abs(level), abs(level - 1)) < 0.01 for level in levels), line
            rows.append("".join(str(round(level)) for level in levels))
        elif fields[:1] == ["@done"]:
            assert len(fields) == 2, line
            rise = float(fields[1])
    assert rows == EXPECTED_OUTPUTS

    # done at edge 650, 40.625 us after the start edge at 250.5 ns, behind the bridges' delays
    assert rise is not None
    assert 40.8755e-6 < rise < 40.8805e-6

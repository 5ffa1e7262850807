import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import datasheet  # noqa: E402


def write_log(folder, text):
    path = folder / "command.log"
    path.write_text(text)
    return str(path)


def test_figures_read_by_name(tmp_path):
    path = write_log(tmp_path, "code_found = 17\ncode_found_inphase = 0.02\npsr_trim_db = -31.5\n")
    assert datasheet.figures(path, ["psr_trim_db", "code_found"]) == {"psr_trim_db": -31.5, "code_found": 17.0}


def test_figure_printed_twice_fails(tmp_path):
    path = write_log(tmp_path, "code_found = 17\ncode_found = 16\n")
    with pytest.raises(SystemExit):
        datasheet.figures(path, ["code_found"])


def test_missing_figure_fails(tmp_path):
    path = write_log(tmp_path, "code_found = 17\n")
    with pytest.raises(SystemExit):
        datasheet.figures(path, ["code_shipped"])


def test_garbled_figure_fails(tmp_path):
    path = write_log(tmp_path, "code_found = seventeen\n")
    with pytest.raises(SystemExit):
        datasheet.figures(path, ["code_found"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.figures(str(tmp_path / "command.log"), ["code_found"])


def test_trim_table_puts_corners_first(tmp_path):
    text = "".join(f"{name} = {value}\n" for name, value in zip(datasheet.TRIM_FIGURES, [16, 15, 15, -40, -38.5, -41]))
    for run in ["tt_sample_1", "ff_hot", "tt"]:
        (tmp_path / run).mkdir()
        write_log(tmp_path / run, text)
    rows = [line for line in datasheet.trim_table(str(tmp_path)) if line.startswith("| ") and "Run" not in line]
    assert [row.split("|")[1].strip() for row in rows] == ["tt", "ff_hot", "tt_sample_1"]
    assert rows[0].split("|")[6].strip() == "-38.5"


def test_model_table_scales_each_parameter(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        (tmp_path / corner).mkdir()
        values = {name: 1.0 for name, *_ in datasheet.MODEL_FIGURES}
        values.update(rf=10e3 + index, cq=6e-12, psr_error_db=0.5 * index)
        write_log(tmp_path / corner, "".join(f"{name} = {value}\n" for name, value in values.items()))
    rows = {line.split("|")[1].strip(): line.split("|")[2:-1] for line in datasheet.model_table(str(tmp_path)) if line.startswith("| ")}
    assert [cell.strip() for cell in rows["Rf (kOhm)"]] == ["10", "10", "10", "10", "10"]
    assert rows["Cq (pF)"][0].strip() == "6"
    assert [cell.strip() for cell in rows["agreement (dB)"]] == ["0", "0.5", "1", "1.5", "2"]


def test_model_table_needs_every_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    write_log(tmp_path / "tt", "".join(f"{name} = 1\n" for name, *_ in datasheet.MODEL_FIGURES))
    with pytest.raises(SystemExit):
        datasheet.model_table(str(tmp_path))

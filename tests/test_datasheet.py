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
    values = [16, 15, 15, 20, 21, 23, -40, -33, -38.5, -30, -27, -27]
    text = "".join(f"{name} = {value}\n" for name, value in zip(datasheet.TRIM_FIGURES, values))
    for run in ["tt_sample_1", "ff_hot", "tt"]:
        (tmp_path / run).mkdir()
        write_log(tmp_path / run, text)
    rows = [line for line in datasheet.trim_table(str(tmp_path)) if line.startswith("| ") and "Run" not in line]
    assert [row.split("|")[1].strip() for row in rows] == ["tt", "ff_hot", "tt_sample_1"]
    cells = [cell.strip() for cell in rows[0].split("|")[1:-1]]
    assert cells[4:7] == ["20", "21", "23"]
    assert cells[9] == "-38.5"
    assert cells[12] == "-27.0"


def write_gain(folder, gain):
    import numpy as np

    frequency = np.logspace(4, 7, 61)
    values = gain(frequency)
    rows = "".join(f"{f:.6e} {v.real:.6e} {v.imag:.6e}\n" for f, v in zip(frequency, values))
    (folder / "supply_gain.txt").write_text("frequency gain gain\n" + rows)


def test_band_table_edges(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "ff_hot").mkdir()
    # a flat -40 dB at tt never reaches the limit; at ff_hot the gain rises through -20 dB at 3 MHz
    write_gain(tmp_path / "tt", lambda f: 0.01 + 0j * f)
    write_gain(tmp_path / "ff_hot", lambda f: 0.1 * f / 3e6 + 0j)
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in datasheet.band_table(str(tmp_path)) if line.startswith("| ") and "Run" not in line}
    assert rows["tt"] == ["below 10 kHz", "above 10 MHz"]
    assert rows["ff_hot"][0] == "below 10 kHz"
    assert rows["ff_hot"][1] == "3.00 MHz"


def test_band_table_fails_on_a_missing_sweep(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(SystemExit):
        datasheet.band_table(str(tmp_path))


def test_model_table_scales_each_parameter(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        (tmp_path / corner).mkdir()
        values = {name: 1.0 for name, *_ in datasheet.MODEL_FIGURES}
        values.update(rf=10e3 + index, cq0=6e-12, psr_error_db=0.5 * index, qpsr_error_db=0.25 * index)
        write_log(tmp_path / corner, "".join(f"{name} = {value}\n" for name, value in values.items()))
    rows = {line.split("|")[1].strip(): line.split("|")[2:-1] for line in datasheet.model_table(str(tmp_path)) if line.startswith("| ")}
    assert [cell.strip() for cell in rows["Rf (kOhm)"]] == ["10", "10", "10", "10", "10"]
    assert rows["Cq0 (pF)"][0].strip() == "6"
    assert [cell.strip() for cell in rows["agreement, in-phase codes (dB)"]] == ["0", "0.5", "1", "1.5", "2"]
    assert [cell.strip() for cell in rows["agreement, quadrature codes (dB)"]] == ["0", "0.25", "0.5", "0.75", "1"]


def test_model_table_needs_every_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    write_log(tmp_path / "tt", "".join(f"{name} = 1\n" for name, *_ in datasheet.MODEL_FIGURES))
    with pytest.raises(SystemExit):
        datasheet.model_table(str(tmp_path))

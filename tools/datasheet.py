#!/usr/bin/env python3
"""Results table of the datasheet from a signoff run.

Usage: datasheet.py SPEC_DIR OUT_MD CONFIG_TOML [CONFIG_TOML ...]

SPEC_DIR is the spec folder of `signoff run signoff/hawkecho.toml`, with values.csv and the
chain and model benches' run folders; the rows are read from the configuration files in the order
given. A row of mean and 3 sigma gives two values, mean - 3 sigma and mean + 3 sigma,
which are shown as a range.
"""

import csv
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_FIGURES = [
    ("rf", "Rf (kOhm)", 1e-3, ".3g"),
    ("loop_gain", "G", 1, ".3g"),
    ("k", "k", 1, ".3f"),
    ("gi0", "gi0 (uS)", 1e6, ".3g"),
    ("dgi", "dgi (uS)", 1e6, ".3g"),
    ("unit_delay", "unit delay (ns)", 1e9, ".2f"),
    ("cq0", "Cq0 (pF)", 1e12, ".3g"),
    ("cin0", "Cin0 (pF)", 1e12, ".3g"),
    ("dc", "dC (fF)", 1e15, ".3g"),
    ("cf", "Cf (fF)", 1e15, ".3g"),
    ("held_input_capacitance", "Ct held at code 16 (pF)", 1e12, ".4g"),
    ("transimpedance_capacitance", "Ct from Zt's poles (pF)", 1e12, ".4g"),
    ("output_pole", "output pole (MHz)", 1e-6, ".3g"),
    ("gain", "A", 1, ".3g"),
    ("pole", "A's pole (MHz)", 1e-6, ".3g"),
    ("noise_white", "white noise (pA/rtHz)", 1e12, ".3g"),
    ("noise_corner", "flicker corner (kHz)", 1e-3, ".3g"),
    ("noise_voltage", "voltage noise (nV/rtHz)", 1e9, ".3g"),
    ("model_transimpedance_q0_dbohm", "model Zt at qcode 0 (dBOhm)", 1, ".4g"),
    ("model_transimpedance_q31_dbohm", "model Zt at qcode 31 (dBOhm)", 1, ".4g"),
    ("model_noise_q0_pa", "model noise at qcode 0 (pA/rtHz)", 1, ".4g"),
    ("model_noise_q31_pa", "model noise at qcode 31 (pA/rtHz)", 1, ".4g"),
    ("psr_error_db", "agreement, in-phase codes (dB)", 1, ".3g"),
    ("psr_error_code", "at code", 1, ".0f"),
    ("quadrature_sweep_code", "quadrature sweep at code", 1, ".0f"),
    ("qpsr_error_db", "agreement, quadrature codes (dB)", 1, ".3g"),
    ("qpsr_error_code", "at qcode", 1, ".0f"),
]
TRIM_FIGURES = [
    "code_best",
    "code_found",
    "code_shipped",
    "qcode_best",
    "qcode_found",
    "qcode_shipped",
    "psr_mid_db",
    "psr_0p3mhz_db",
    "psr_1mhz_db",
    "psr_3mhz_db",
    "psr_5mhz_db",
    "psr_band_db",
]
BAND_LIMIT_DB = -20.0


def figures(path, names):
    """The named figures that a bench printed as "name = number", each exactly once."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"datasheet: cannot read {path}: {error}") from None
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise SystemExit(f"datasheet: {path} prints {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise SystemExit(f"datasheet: {path}: {name} = {values[0]} is no number") from None
    return found


def chain_runs(chain_dir):
    try:
        runs = os.listdir(chain_dir)
    except OSError as error:
        raise SystemExit(f"datasheet: cannot read {chain_dir}: {error}") from None
    if not runs:
        raise SystemExit(f"datasheet: no chain runs in {chain_dir}")
    return sorted(runs, key=lambda run: (run not in CORNERS, CORNERS.index(run) if run in CORNERS else 0, run))


def trim_table(chain_dir):
    lines = [
        "",
        "Trim, from the chain bench's command.log of the same run. The in-phase sweep's minimum and the code found are at the corner's "
        "temperature; the quadrature sweep (5 MHz) and the quadrature search are at 27 C, where the part is trimmed. The part ships with "
        "the in-phase code found at 27 C and the quadrature code found there plus two (capped at 31), and the supply gain after trim "
        "is taken with them at the corner.",
        "",
        "| Run | In-phase sweep minimum | Code found | Code shipped | Quadrature sweep minimum | Quadrature code found "
        "| Quadrature code shipped | At code 16, 1 MHz (dB) | After trim, 0.3 MHz | 1 MHz | 3 MHz | 5 MHz | Worst (dB) |",
        "|---" * 13 + "|",
    ]
    for run in chain_runs(chain_dir):
        found = figures(os.path.join(chain_dir, run, "command.log"), TRIM_FIGURES)
        lines.append(
            f"| {run} | {found['code_best']:.0f} | {found['code_found']:.0f} | {found['code_shipped']:.0f} | "
            f"{found['qcode_best']:.0f} | {found['qcode_found']:.0f} | {found['qcode_shipped']:.0f} | {found['psr_mid_db']:.1f} | "
            f"{found['psr_0p3mhz_db']:.1f} | {found['psr_1mhz_db']:.1f} | {found['psr_3mhz_db']:.1f} | "
            f"{found['psr_5mhz_db']:.1f} | {found['psr_band_db']:.1f} |"
        )
    return lines


def band_edges(path):
    """Edges of the band around 1 MHz where the trimmed supply gain stays at or below the limit."""
    try:
        data = measure.read_wrdata(path)
        return measure.band_below(data["frequency"], data["gain"], BAND_LIMIT_DB, 1e6)
    except (measure.MeasureError, KeyError) as error:
        raise SystemExit(f"datasheet: {path}: {error}") from None


def band_table(chain_dir):
    lines = [
        "",
        f"Band where the supply gain after trim stays at or below {BAND_LIMIT_DB:g} dB, from the chain bench's sweep of 10 kHz to 10 MHz "
        "(supply_gain.txt of the same run) with both codes shipped. An edge written as a bound is the end of the sweep.",
        "",
        "| Run | From | To |",
        "|---|---|---|",
    ]
    for run in chain_runs(chain_dir):
        low, high, low_reached, high_reached = band_edges(os.path.join(chain_dir, run, "supply_gain.txt"))
        low_text = f"{low / 1e3:.0f} kHz" if low_reached else f"below {low / 1e3:.0f} kHz"
        high_text = f"{high / 1e6:.2f} MHz" if high_reached else f"above {high / 1e6:.0f} MHz"
        lines.append(f"| {run} | {low_text} | {high_text} |")
    return lines


def shown(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def model_table(model_dir):
    lines = [
        "",
        "Model parameters, fitted by the model bench from block runs at each corner (command.log of the same run), "
        "and the largest difference between the model and the transistors over the codes above -45 dB.",
        "",
        "| Parameter | " + " | ".join(CORNERS) + " |",
        "|---" * (1 + len(CORNERS)) + "|",
    ]
    found = {corner: figures(os.path.join(model_dir, corner, "command.log"), [name for name, *_ in MODEL_FIGURES]) for corner in CORNERS}
    for name, label, scale, style in MODEL_FIGURES:
        lines.append(f"| {label} | " + " | ".join(format(found[corner][name] * scale, style) for corner in CORNERS) + " |")
    return lines


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    spec_dir, out_file, configs = sys.argv[1], sys.argv[2], sys.argv[3:]
    values_file = os.path.join(spec_dir, "values.csv")
    rows = {}
    drawn = []
    for config in configs:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
        rows.update({row["name"]: row for row in settings.get("spec", [])})
        drawn += [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    table = {}
    netlists = set()
    try:
        handle = open(values_file, newline="")
    except OSError as error:
        raise SystemExit(f"datasheet: cannot read {values_file}: {error}") from None
    with handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], {}).setdefault(record["where"], []).append(float(record["value"]))
            netlists.add(record["netlist"])
    if not table:
        raise SystemExit(f"datasheet: {values_file} holds no values")

    lines = [
        "<!-- generated by tools/datasheet.py from spec/values.csv and the chain and model runs of signoff run signoff/hawkecho.toml; do not edit -->",
        "",
        f"Figures from `signoff run signoff/hawkecho.toml`, netlist as signoff labels it: {', '.join(sorted(netlists))}.",
        f"Drawn blocks, simulated from their extraction: {', '.join(drawn) or 'none'}; every other block is simulated from its schematic.",
        "",
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Other runs |",
        "|---" * (4 + len(CORNERS)) + "|",
    ]
    for name, row in rows.items():
        if name not in table:
            continue
        limit = []
        if "min" in row:
            limit.append(f"≥ {row['min']:g}")
        if "max" in row:
            limit.append(f"≤ {row['max']:g}")
        if row.get("stretch"):
            limit.append("(stretch)")
        found = table[name]
        cells = [shown(found[corner]) if corner in found else "" for corner in CORNERS]
        others = "; ".join(f"{where}: {shown(values)}" for where, values in found.items() if where not in CORNERS)
        lines.append(f"| {name} | {' '.join(limit) or 'none'} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {others} |")
    lines += trim_table(os.path.join(spec_dir, "chain"))
    lines += band_table(os.path.join(spec_dir, "chain"))
    lines += model_table(os.path.join(spec_dir, "model"))
    with open(out_file, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

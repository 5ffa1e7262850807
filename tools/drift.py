#!/usr/bin/env python3
"""Temperature drift of the code shipped at 27 C, evaluated on the fitted model.

Usage: drift.py OUTPUT.md [--config signoff/hawkecho.toml] [--out build/drift]
"""

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "hawkecho.osdi")

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 55, 85)
SHIP_TEMPERATURE = 27
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DriftError(RuntimeError):
    pass


def model_parameters():
    """Parameter names of model/hawkecho.va, the instance's code apart."""
    with open(os.path.join(ROOT, "model", "hawkecho.va")) as handle:
        text = handle.read()
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.M)
    if not names:
        raise DriftError("model/hawkecho.va declares no parameters")
    return names


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def process_corners(config):
    """The first [[corner]] of each process, from the configuration and the files it includes."""
    corners = []
    pending = [config]
    while pending:
        path = pending.pop(0)
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        corners += data.get("corner", [])
        included = data.get("include", [])
        pending += [included] if isinstance(included, str) else list(included)
    chosen = {}
    for corner in corners:
        chosen.setdefault(corner["process"], corner)
    missing = [process for process in PROCESSES if process not in chosen]
    if missing:
        raise DriftError(f"{config} has no corner of process {', '.join(missing)}")
    return [chosen[process] for process in PROCESSES]


def read_parameters(log_text, names):
    """The model's parameters from a bench log of "name = number" lines; every name must be there."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DriftError(f"unreadable figure: {line.strip()}") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise DriftError(f"the bench printed no {', '.join(missing)}")
    return values


def nearest_null(gains):
    """The code with the smallest supply gain."""
    if sorted(gains) != list(range(32)):
        raise DriftError("the model sweep is incomplete")
    return min(gains, key=lambda code: abs(gains[code]))


def characterise(config, corner, out):
    """The model bench's log at each temperature, or "no run"."""
    run_dir = os.path.join(out, corner["name"])
    temperatures = ",".join(str(temperature) for temperature in TEMPERATURES)
    command = ["signoff", "sim", config, "model", "--corner", corner["name"], "--at", f"temp={temperatures}", "-j", "2", "--out", run_dir]
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    with open(os.path.join(ROOT, out, f"{corner['name']}.log"), "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    logs = {}
    for temperature in TEMPERATURES:
        path = os.path.join(ROOT, run_dir, "spec", "model", f"{corner['name']}_temp_{float(temperature)}", "command.log")
        if not os.path.isfile(path):
            logs[temperature] = "no run"
            continue
        with open(path) as handle:
            logs[temperature] = handle.read()
    return logs


def evaluate(bench, parameters, vdd, run_dir):
    os.makedirs(run_dir, exist_ok=True)
    log = bench.run_session(run_dir, "model", bench.model_deck(OSDI, parameters, vdd))
    return bench.sweep(log, "@model")


def decibels(gain):
    return 20 * math.log10(abs(gain))


def drift_rows(config, out, bench, names):
    rows = []
    for corner in process_corners(config):
        logs = characterise(config, corner, out)
        parameters, agreement, failures = {}, {}, {}
        for temperature, text in logs.items():
            try:
                parameters[temperature] = read_parameters(text, names)
                agreement[temperature] = read_parameters(text, ["psr_error_db"])["psr_error_db"]
            except DriftError as error:
                failures[temperature] = "no run" if text == "no run" else str(error)
        row = {"corner": corner, "shipped": None, "gain": {}, "best": {}, "agreement": agreement, "failures": failures}
        if SHIP_TEMPERATURE in parameters:
            sweeps = {}
            for temperature, values in parameters.items():
                run_dir = os.path.join(ROOT, out, corner["name"], f"model_{temperature}")
                try:
                    sweeps[temperature] = evaluate(bench, values, corner["vdd"], run_dir)
                except (bench.BenchError, OSError) as error:
                    failures[temperature] = str(error)
            if SHIP_TEMPERATURE in sweeps:
                row["shipped"] = nearest_null(sweeps[SHIP_TEMPERATURE])
                for temperature, gains in sweeps.items():
                    row["gain"][temperature] = decibels(gains[row["shipped"]])
                    row["best"][temperature] = nearest_null(gains)
        rows.append(row)
    return rows


def gain_cell(row, temperature):
    if temperature in row["gain"]:
        return f"{row['gain'][temperature]:.1f} ({row['best'][temperature]})"
    return "failed"


def agreement_cell(row, temperature):
    if temperature in row["agreement"]:
        return f"{row['agreement'][temperature]:.2f}"
    return "failed"


def markdown(rows, command):
    heading = " | ".join(f"{temperature} C" for temperature in TEMPERATURES)
    rule = "|---|---|" + "---|" * len(TEMPERATURES)
    lines = [
        "# Supply gain drift of the shipped code",
        "",
        "This page is generated by tools/drift.py, and every figure in it is a model figure.",
        "At each process corner and temperature the model bench fits model/hawkecho.va from its block runs,",
        "and the compiled model is evaluated at 1 MHz with trim low. The part ships with the code that nulls",
        f"the model's supply gain at {SHIP_TEMPERATURE} C, and that code is kept at every temperature.",
        "",
        "## Supply gain at the shipped code",
        "",
        "Each cell gives the supply gain at the output in dB, with the code that would null it at that",
        "temperature in parentheses.",
        "",
        f"| Process | Supply (V) | Shipped code | {heading} |",
        "|---" + rule,
    ]
    for row in rows:
        corner = row["corner"]
        shipped = "failed" if row["shipped"] is None else str(row["shipped"])
        cells = " | ".join(gain_cell(row, temperature) for temperature in TEMPERATURES)
        lines.append(f"| {corner['process']} | {corner['vdd']:g} | {shipped} | {cells} |")

    lines += [
        "",
        "## Model against transistors",
        "",
        "The model bench's psr_error_db in each run, the largest difference in dB between the model and the",
        "transistors over the 32 codes where the transistors are above -45 dB.",
        "",
        f"| Process | Supply (V) | {heading} |",
        rule,
    ]
    for row in rows:
        cells = " | ".join(agreement_cell(row, temperature) for temperature in TEMPERATURES)
        lines.append(f"| {row['corner']['process']} | {row['corner']['vdd']:g} | {cells} |")

    failures = [(row["corner"]["process"], temperature, reason) for row in rows for temperature, reason in sorted(row["failures"].items())]
    if failures:
        lines += ["", "## Failed runs", "", "| Process | Temperature (C) | Reason |", "|---|---|---|"]
        lines += [f"| {process} | {temperature} | {reason.replace('|', '/')} |" for process, temperature, reason in failures]
    lines += ["", "## Command", "", "The page was made from the project's root with the command below.", "", "    " + command, ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output")
    parser.add_argument("--config", default="signoff/hawkecho.toml")
    parser.add_argument("--out", default="build/drift")
    arguments = parser.parse_args()

    source = os.path.join(ROOT, "model", "hawkecho.va")
    if not os.path.isfile(OSDI) or os.path.getmtime(OSDI) < os.path.getmtime(source):
        raise DriftError(f"{OSDI} is missing or older than its source (make model)")
    output = os.path.abspath(arguments.output)
    os.chdir(ROOT)
    bench = load_bench()
    names = model_parameters()
    rows = drift_rows(arguments.config, arguments.out, bench, names)

    command = "python3 tools/drift.py " + " ".join(sys.argv[1:])
    with open(output, "w") as handle:
        handle.write(markdown(rows, command))
    failed = any(row["failures"] or row["shipped"] is None for row in rows)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, OSError, KeyError, ValueError) as error:
        sys.exit(f"drift: {error}")

#!/usr/bin/env python3
"""Temperature drift of the codes shipped at 27 C, evaluated on the fitted model.

Usage: drift.py OUTPUT.md [--config signoff/hawkecho.toml] [--out build/drift] [--processes tt,ss,ff] [--schematic]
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
FREQUENCIES = (1e6, 5e6)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DriftError(RuntimeError):
    pass


def model_parameters():
    """Parameter names of model/hawkecho.va, the instance's codes apart."""
    with open(os.path.join(ROOT, "model", "hawkecho.va")) as handle:
        text = handle.read()
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.M)
    names = [name for name in names if name not in ("code", "qcode")]
    if not names:
        raise DriftError("model/hawkecho.va declares no parameters")
    return names


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def process_corners(config, processes=PROCESSES):
    """The first [[corner]] of each process asked for, from the configuration and the files it includes."""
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
    missing = [process for process in processes if process not in chosen]
    if missing or not processes:
        raise DriftError(f"{config} has no corner of process {', '.join(missing) or '(none asked for)'}")
    return [chosen[process] for process in processes]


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


def shipped_deck(bench, parameters, vdd, code, qcode):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [
        "hawkecho model at the shipped codes",
        f"nmodel vdd 0 in outp outn hawkecho_model code={code} qcode={qcode}",
        f".model hawkecho_model hawkecho {values}",
        f"vsup vsrc 0 dc {vdd:g} ac 1",
        "rsup vsrc vdd 1",
        f"cloadp outp 0 {bench.ADC_LOAD}",
        f"cloadn outn 0 {bench.ADC_LOAD}",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
    ]
    for frequency in FREQUENCIES:
        lines += bench.point(frequency, ["(v(outp)-v(outn))/v(vdd)"], f"@shipped {frequency / 1e6:g}")
    lines += ['echo "@end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise(config, corner, out, schematic=False):
    """The model bench's log at each temperature, or "no run"."""
    run_dir = os.path.join(out, corner["name"])
    temperatures = ",".join(str(temperature) for temperature in TEMPERATURES)
    command = ["signoff", "sim", config, "model", "--corner", corner["name"], "--at", f"temp={temperatures}", "-j", "2", "--out", run_dir] + (["--schematic"] if schematic else [])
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


def best_codes(bench, parameters, vdd, run_dir):
    """The in-phase code of least supply gain at 1 MHz, then the quadrature code of least gain at 5 MHz there."""
    os.makedirs(run_dir, exist_ok=True)
    code = nearest_null(bench.sweep(bench.run_session(run_dir, "inphase", bench.model_deck(OSDI, parameters, vdd)), "@model"))
    log = bench.run_session(run_dir, "quadrature", bench.model_deck(OSDI, parameters, vdd, quadrature_code=code))
    return code, nearest_null(bench.sweep(log, "@qmodel"))


def shipped_gains(bench, parameters, vdd, codes, run_dir):
    """Supply gain in dB at each of FREQUENCIES with the shipped codes."""
    log = bench.run_session(run_dir, "shipped", shipped_deck(bench, parameters, vdd, *codes))
    rows = bench.by_key(bench.tagged(log, "@shipped", 3), [round(frequency / 1e6) for frequency in FREQUENCIES])
    return {frequency: decibels(complex(*rows[round(frequency / 1e6)])) for frequency in FREQUENCIES}


def decibels(gain):
    return 20 * math.log10(abs(gain))


def drift_rows(config, out, bench, names, processes, schematic=False):
    rows = []
    for corner in process_corners(config, processes):
        logs = characterise(config, corner, out, schematic)
        parameters, agreement, failures = {}, {}, {}
        for temperature, text in logs.items():
            try:
                parameters[temperature] = read_parameters(text, names)
                agreement[temperature] = read_parameters(text, ["psr_error_db", "qpsr_error_db"])
            except DriftError as error:
                failures[temperature] = "no run" if text == "no run" else str(error)
        row = {"corner": corner, "shipped": None, "gain": {}, "best": {}, "agreement": agreement, "failures": failures}
        best = {}
        for temperature, values in parameters.items():
            run_dir = os.path.join(ROOT, out, corner["name"], f"model_{temperature}")
            try:
                best[temperature] = best_codes(bench, values, corner["vdd"], run_dir)
            except (bench.BenchError, DriftError, OSError) as error:
                failures[temperature] = str(error)
        if SHIP_TEMPERATURE in best:
            # the tester writes the quadrature code found plus the chain bench's centring
            code, qcode = best[SHIP_TEMPERATURE]
            row["shipped"] = (code, bench.chain.service_qcode(qcode))
            row["best"] = best
            for temperature in best:
                run_dir = os.path.join(ROOT, out, corner["name"], f"model_{temperature}")
                try:
                    row["gain"][temperature] = shipped_gains(bench, parameters[temperature], corner["vdd"], row["shipped"], run_dir)
                except (bench.BenchError, OSError) as error:
                    failures[temperature] = str(error)
        rows.append(row)
    return rows


def codes_text(codes):
    return f"{codes[0]}, {codes[1]}"


def gain_cell(row, temperature, frequency):
    if temperature in row["gain"]:
        return f"{row['gain'][temperature][frequency]:.1f} ({codes_text(row['best'][temperature])})"
    return "failed"


def agreement_cell(row, temperature):
    if temperature in row["agreement"]:
        figures = row["agreement"][temperature]
        return f"{figures['psr_error_db']:.2f}, {figures['qpsr_error_db']:.2f}"
    return "failed"


def markdown(rows, command, schematic, centring):
    heading = " | ".join(f"{temperature} C" for temperature in TEMPERATURES)
    rule = "|---|---|" + "---|" * len(TEMPERATURES)
    lines = [
        "# Supply gain drift of the shipped codes",
        "",
        "This page is generated by tools/drift.py, and every figure in it is a model figure.",
        "At each process corner and temperature the model bench fits model/hawkecho.va from its block runs,",
        "and the compiled model is evaluated with trim low. The part ships with the in-phase code that nulls",
        f"the model's supply gain at 1 MHz and {SHIP_TEMPERATURE} C, and with the quadrature code that nulls it at 5 MHz",
        f"at that in-phase code plus the tester's centring of {centring} codes (capped at 31). Both codes are kept at every",
        "temperature. The block runs and the transistor",
        f"sweeps simulated the core's {'schematic' if schematic else 'extraction'}.",
    ]
    for frequency in FREQUENCIES:
        lines += [
            "",
            f"## Supply gain at {frequency / 1e6:g} MHz with the shipped codes",
            "",
            "Each cell gives the supply gain at the output in dB, with the in-phase and quadrature codes that would",
            "null it at that temperature in parentheses.",
            "",
            f"| Process | Supply (V) | Shipped codes | {heading} |",
            "|---" + rule,
        ]
        for row in rows:
            corner = row["corner"]
            shipped = "failed" if row["shipped"] is None else codes_text(row["shipped"])
            cells = " | ".join(gain_cell(row, temperature, frequency) for temperature in TEMPERATURES)
            lines.append(f"| {corner['process']} | {corner['vdd']:g} | {shipped} | {cells} |")

    lines += [
        "",
        "## Model against transistors",
        "",
        "The model bench's psr_error_db and qpsr_error_db in each run, the largest differences in dB between the",
        "model and the transistors over the 32 in-phase codes at 1 MHz and the 32 quadrature codes at 5 MHz,",
        "where the transistors are above -45 dB.",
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
    parser.add_argument("--processes", default=",".join(PROCESSES))
    parser.add_argument("--schematic", action="store_true", help="fit on the core's schematic instead of its extraction")
    arguments = parser.parse_args()

    source = os.path.join(ROOT, "model", "hawkecho.va")
    if not os.path.isfile(OSDI) or os.path.getmtime(OSDI) < os.path.getmtime(source):
        raise DriftError(f"{OSDI} is missing or older than its source (make model)")
    output = os.path.abspath(arguments.output)
    os.chdir(ROOT)
    bench = load_bench()
    names = model_parameters()
    processes = [process for process in arguments.processes.split(",") if process]
    rows = drift_rows(arguments.config, arguments.out, bench, names, processes, arguments.schematic)

    command = "python3 tools/drift.py " + " ".join(sys.argv[1:])
    with open(output, "w") as handle:
        handle.write(markdown(rows, command, arguments.schematic, bench.chain.QUADRATURE_CENTRING))
    failed = any(row["failures"] or row["shipped"] is None for row in rows)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, OSError, KeyError, ValueError) as error:
        sys.exit(f"drift: {error}")

"""Logic bench: the trim engine's self-checking testbench and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENGINE = os.path.join(ROOT, "rtl", "trim_engine.sv")
TESTBENCHES = os.path.join(ROOT, "tests", "logic")
OUTPUT_BITS = 13


class BenchError(RuntimeError):
    pass


def summary(text, keys):
    lines = [line.strip() for line in text.splitlines() if line.startswith("summary:")]
    if not lines:
        raise BenchError("no summary line, so the simulation did not finish")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} summary lines")
    pattern = "summary:" + "".join(rf" {key} (\d+)" for key in keys)
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise BenchError(f"unreadable summary: {lines[0]!r}")
    return dict(zip(keys, (int(value) for value in match.groups())))


def read_search_log(text):
    values = summary(text, ("searches", "decisions", "patterns", "failures"))
    if min(values["searches"], values["decisions"], values["patterns"]) == 0:
        raise BenchError("nothing was searched: " + ", ".join(f"{key} {value}" for key, value in values.items()))

    # every failure is listed, so a count that disagrees means a damaged log
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL:"))
    if listed != values["failures"]:
        raise BenchError(f"{listed} failures listed against a count of {values['failures']}")
    return values


def read_reset_log(text):
    values = summary(text, ("samples", "unknowns"))
    if values["samples"] == 0:
        raise BenchError("no output sampled")
    if values["unknowns"] > OUTPUT_BITS:
        raise BenchError(f"{values['unknowns']} unknown outputs of {OUTPUT_BITS}")

    names = set()
    for line in text.splitlines():
        if line.startswith("UNKNOWN:"):
            fields = line.split()
            if len(fields) < 3:
                raise BenchError(f"unreadable line: {line!r}")
            names.add(fields[1])
    if len(names) != values["unknowns"]:
        raise BenchError(f"{len(names)} unknown outputs listed against a count of {values['unknowns']}")
    return values


def simulate(folder, name, top, sources):
    binary = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", binary, *sources],
        capture_output=True,
        text=True,
    )
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")

    with open(log, "w") as handle:
        run = subprocess.run(["vvp", "-n", binary], stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {name}, see {log}")

    with open(log) as handle:
        return handle.read()


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise BenchError("SIGNOFF_DIR is not a folder")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")

    search_log = simulate(
        folder,
        "search",
        "trim_engine_tb",
        [ENGINE, os.path.join(TESTBENCHES, "channel.sv"), os.path.join(TESTBENCHES, "trim_engine_tb.sv")],
    )
    reset_log = simulate(folder, "reset", "reset_tb", [ENGINE, os.path.join(TESTBENCHES, "reset_tb.sv")])

    search = read_search_log(search_log)
    reset = read_reset_log(reset_log)

    print(f"searches = {search['searches']}")
    print(f"decisions = {search['decisions']}")
    print(f"vote_patterns = {search['patterns']}")
    print(f"failures = {search['failures']}")
    print(f"reset_unknowns = {reset['unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")

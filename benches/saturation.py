"""Saturation margin of every injector unit and master device, on the core's schematic."""

import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))

import chain  # noqa: E402

CORE_CELLS = ("tia", "injector", "quadrature", "replica", "core")
INJECTORS = ("xcore.xinj", "xcore.xrep.xinj")
UNIT_DEVICES = (("xp", "sky130_fd_pr__pfet_01v8"), ("xn", "sky130_fd_pr__nfet_01v8"))
MASTER = "xcore.xsink"
MASTER_COPIES = 4
CODE = 16
QCODE = 16


def injector_units():
    """Instance names of the units in hawkecho_injector, read from its cell."""
    with open(os.path.join(ROOT, "cells", "injector.spice")) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+hawkecho_injector\s.*?^\.ends", text, re.M | re.S)
    if not match:
        raise chain.BenchError("hawkecho_injector not found in cells/injector.spice")
    units = re.findall(r"^(x\S+)\s[^\n]*\bhawkecho_injector_(unit|fixed)\b", match.group(0), re.M)
    if not units:
        raise chain.BenchError("hawkecho_injector has no units")
    return units


def saturation_devices():
    devices = []
    for injector in INJECTORS:
        for unit, kind in injector_units():
            # the fixed part's fingers share their nodes, so its first finger stands for all
            finger = "0" if kind == "fixed" else ""
            devices += [(f"{injector}.{unit}.{device}{finger}", model) for device, model in UNIT_DEVICES]
    for copy in range(MASTER_COPIES):
        devices += [(f"{MASTER}.{device}{copy}", model) for device, model in UNIT_DEVICES]
    return devices


def saturation_lines():
    lines = []
    for device, model in saturation_devices():
        name = f"@m.{device}.m{model}"
        lines += [
            f"let margin = abs({name}[vds]) - abs({name}[vdsat])",
            f'echo "@sat {device} $&margin"',
        ]
    return lines


def deck(header, netlist, vdd, temp):
    # The core is read from its schematic here, even once drawn, because the margins
    # name its devices and extraction renumbers them.
    lines = [
        "hawkecho injector saturation margins on the core's schematic",
        f".include {header}",
        f".include {netlist}",
        *[f".include {os.path.join(ROOT, 'cells', name + '.spice')}" for name in CORE_CELLS],
        "",
        "xcore vdd 0 in in rin rin vq c4 c3 c2 c1 c0 q4 q3 q2 q1 q0 trim vtia vref hawkecho_core",
        "xpost vdd 0 vtia vref outp outn nbias ncas hawkecho_postamp",
        "xbias vdd 0 ibias nbias ncas vrst hawkecho_bias",
        "",
        "vsup supply 0 dc {vdd}",
        "rsup supply vdd 1",
        f"vqsrc vqq 0 {chain.VQ:g}",
        "rvq vqq vq 1k",
        "iib vdd ibias 10u",
        "rib vdd ibias 10meg",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "vtrim trim 0 0",
    ]
    for bit, level in zip((4, 3, 2, 1, 0), chain.code_levels(CODE, vdd)):
        lines.append(f"vc{bit} c{bit} 0 {level:g}")
    for bit, level in zip((4, 3, 2, 1, 0), chain.code_levels(QCODE, vdd)):
        lines.append(f"vq{bit} q{bit} 0 {level:g}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"option temp={temp:g}",
        "op",
        *saturation_lines(),
        'echo "@end"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def margins(log):
    rows = {}
    count = 0
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "@sat":
            continue
        if len(fields) != 3:
            raise chain.BenchError(f"unreadable line: {line.strip()}")
        try:
            rows[fields[1]] = float(fields[2])
        except ValueError:
            raise chain.BenchError(f"unreadable line: {line.strip()}") from None
        count += 1
    expected = len(saturation_devices())
    if len(rows) != expected or count != expected:
        raise chain.BenchError(f"saturation margin of {len(rows)} unit devices, expected {expected}")
    return rows


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp)
    rows = margins(chain.run_session(run_dir, "saturation", text))
    worst = min(rows, key=rows.get)
    print(f"worst saturation margin at {worst}")
    print(f"unit_saturation_mv = {1e3 * rows[worst]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (chain.BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"saturation: {error}")

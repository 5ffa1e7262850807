"""Chain bench: 32-code supply sweep, trim search with the engine in d_cosim, and the trimmed channel."""

import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from tools import measure  # noqa: E402

LOGIC = os.path.join(ROOT, "build", "logic", "hawkecho_logic.so")
KIT_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"
)
STANDARD_CELLS = ["sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__and2_1"]


def bench_level(name):
    with open(os.path.join(ROOT, "benches", "levels.spice")) as handle:
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", handle.read(), re.M)
    if not match:
        raise SystemExit(f"chain: {name} not found in benches/levels.spice")
    return float(match.group(1))


VQ = bench_level("vq_level")
SHIP_TEMP = 27.0

# tester timing, in clocks of 62.5 ns from the clock source's first rise
CLOCK = 62.5e-9
CLOCK_DELAY = 31.25e-9
RESET_RELEASE = 100e-9
PRE_PERIODS = 1
START_EDGE = 8 + 16 * PRE_PERIODS + 4
DONE_EDGE = START_EDGE + 20 * 16 + 1
SUPPLY_LOW = 1.72
SUPPLY_HIGH = 1.88
SUPPLY_EDGE = 10e-9
LOGIC_HIGH = 1.8

# trimmed run
POWER_WINDOW = (0.2e-6, 1.2e-6)
RIPPLE_AMPLITUDE = 25e-3
ECHO_AMPLITUDE = 5e-6
ECHO_FREQUENCY = 2.5e6
RIPPLE_FREQUENCY = 1e6
DFT_WINDOW = (1e-6, 3e-6)

# code pins during a search, the engine's first trial, so that the replica's reference
# has settled where the search starts
SEARCH_CODE_IN = 16


LINE_LETS = [f"let line{bit} = v(xdut.code{bit})" for bit in (4, 3, 2, 1, 0)]


class BenchError(RuntimeError):
    pass


def edge_time(edge):
    return CLOCK_DELAY + edge * CLOCK


def supply_steps(vdd):
    """PWL of the tester's step source, in series with the corner's vdd.

    The operating point sits at the middle of the step so the slow filters in the
    core start near their average instead of at the low supply.
    """
    middle = 0.5 * (SUPPLY_LOW + SUPPLY_HIGH)
    points = [(0.0, middle - vdd)]
    level = middle
    first_rise = START_EDGE - 8 - 16 * PRE_PERIODS
    for edge in range(first_rise, DONE_EDGE + 16, 8):
        target = SUPPLY_HIGH if (edge - first_rise) % 16 == 0 else SUPPLY_LOW
        time = edge_time(edge)
        points.append((time, level - vdd))
        points.append((time + SUPPLY_EDGE, target - vdd))
        level = target
    return points


def trim_rise():
    time = edge_time(START_EDGE) - CLOCK / 2
    return [(0.0, 0.0), (time, 0.0), (time + 1e-9, LOGIC_HIGH)]


def pwl_vector(points):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def code_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]


def standard_cells(netlist_text):
    wanted = [name for name in STANDARD_CELLS if not re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I)]
    if not wanted:
        return ""
    with open(KIT_CELLS) as handle:
        text = handle.read()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{name} not found in the kit's standard cells")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def search_block(label, vdd, temp):
    stop = edge_time(DONE_EDGE) + 200e-9
    lines = [
        f"option temp={temp:g}",
        f"alter @vstep[pwl] = {pwl_vector(supply_steps(vdd))}",
        f"alter @vtrim[pwl] = {pwl_vector(trim_rise())}",
        f"tran 0.5n {stop:.6g} 0 5n",
        f"meas tran {label}_done when v(done)=0.9 rise=1",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"meas tran {label}_bit{bit} find v(eng{bit}) at={stop:.6g}")
    lines += [
        f"let {label}_code = 16*({label}_bit4 gt 0.9) + 8*({label}_bit3 gt 0.9) + 4*({label}_bit2 gt 0.9)"
        f" + 2*({label}_bit1 gt 0.9) + ({label}_bit0 gt 0.9)",
        f'echo "@search {label} $&{label}_code $&{label}_done"',
    ]
    # keep the code in variables, since the vectors go with the plot
    for bit in (4, 3, 2, 1, 0):
        lines += [f"let level = {vdd:g}*({label}_bit{bit} gt 0.9)", f"set {label}_level{bit} = $&level"]
    lines += [
        "let vdiff = v(outp)-v(outn)",
        f"wrdata search_{label}.txt v(vdd) vdiff v(xdut.cmp_clk) v(xdut.cmp_rst) v(dec) v(done)",
        "alter @vstep[pwl] = [ 0 0 1 0 ]",
        "alter @vtrim[pwl] = [ 0 0 1 0 ]",
        "destroy all",
    ]
    return lines


def apply_code_lines(label):
    return [f"alter vcin{bit} dc = ${label}_level{bit}" for bit in (4, 3, 2, 1, 0)]


def code_pin_lines(code, vdd):
    return [f"alter vcin{bit} dc = {level:g}" for bit, level in zip((4, 3, 2, 1, 0), code_levels(code, vdd))]


def fingerprint_lines(temp):
    """Operating point at the corner's temperature, which both sessions print to show one mismatch sample."""
    return [
        f"option temp={temp:g}",
        "op",
        "let fingerprint = 1000*(v(outp)-v(outn))",
        'echo "@fingerprint $&fingerprint"',
        "destroy all",
    ]


def session_start():
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp) v(outn) v(vdd) v(supply) v(dec) v(done) v(eng4) v(eng3) v(eng2) v(eng1) v(eng0)"
        " v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.cmp_clk) v(xdut.cmp_rst)",
    ]


def control_shipping(vdd, temp):
    """The search a production tester makes at the shipping temperature, the first transient of its session."""
    lines = session_start() + fingerprint_lines(temp)
    lines += code_pin_lines(SEARCH_CODE_IN, vdd)
    lines += search_block("shipped", vdd, SHIP_TEMP)
    lines += ['echo "@end"', ".endc"]
    return lines


def control(vdd, temp, code_shipped):
    lines = session_start() + fingerprint_lines(temp)

    # code sweep with trim low
    for code in range(32):
        lines += code_pin_lines(code, vdd)
        lines += [
            "op",
            *LINE_LETS,
            f'echo "@lines {code} $&line4 $&line3 $&line2 $&line1 $&line0"',
            "ac lin 1 1meg 1meg",
            "let gain = (v(outp)-v(outn))/v(vdd)",
            "let inphase = real(gain)",
            "let quadrature = imag(gain)",
            f'echo "@sweep {code} $&inphase $&quadrature"',
            "destroy all",
        ]

    # search at the corner, the one transient with the engine in this session
    lines += code_pin_lines(SEARCH_CODE_IN, vdd)
    lines += search_block("corner", vdd, temp)

    # trimmed channel at the code the part ships with
    if code_shipped is None:
        lines += apply_code_lines("corner")
    else:
        lines += code_pin_lines(code_shipped, vdd)
    lines += [
        "op",
        *LINE_LETS,
        'echo "@trimlines $&line4 $&line3 $&line2 $&line1 $&line0"',
        "ac lin 1 1meg 1meg",
        "let gain = (v(outp)-v(outn))/v(vdd)",
        "let inphase = real(gain)",
        "let quadrature = imag(gain)",
        'echo "@trim $&inphase $&quadrature"',
        "destroy all",
        f"tran 0.5n {POWER_WINDOW[1]:.6g} 0 5n",
        "let power = v(vdd)*(v(supply)-v(vdd))",
        "wrdata power.txt power",
        "destroy all",
        f"alter @vripple[sin] = [ 0 {RIPPLE_AMPLITUDE:g} {RIPPLE_FREQUENCY:g} ]",
        f"alter @iecho[sin] = [ 0 {ECHO_AMPLITUDE:g} {ECHO_FREQUENCY:g} ]",
        f"tran 0.5n {DFT_WINDOW[1]:.6g} 0 2n",
        "let vdiff = v(outp)-v(outn)",
        "wrdata srr.txt vdiff",
        "destroy all",
        'echo "@end"',
        ".endc",
    ]
    return lines


def deck(header, netlist, cells_file, control_lines):
    lines = [
        "hawkecho chain: code sweep, trim search with the engine, trimmed channel",
        f".include {header}",
        f".include {netlist}",
        f".include {cells_file}",
        f".include {os.path.join(ROOT, 'cells', 'hawkecho.spice')}",
        "",
        "xdut vdd 0 in outp outn ibias vq trim cin4 cin3 cin2 cin1 cin0 qin4 qin3 qin2 qin1 qin0",
        "+ eng4 eng3 eng2 eng1 eng0 qeng4 qeng3 qeng2 qeng1 qeng0 eng_clk eng_rst dec hawkecho",
        "",
        "* supply at the corner, with the tester's steps and the ripple in series",
        "vsup base 0 dc {vdd} ac 1",
        "vstep stepped base dc 0 pwl(0 0 1 0)",
        "vripple supply stepped dc 0 sin(0 0 1meg)",
        "rsup supply vdd 1",
        "",
        "* transducer and echo",
        "ctrans in 0 5p",
        "iecho 0 in dc 0 sin(0 0 2.5meg)",
        "",
        "* quiet level, bias and adc load",
        f"vqsrc vqq 0 {VQ:g}",
        "rvq vqq vq 1k",
        "iib vdd ibias 10u",
        "rib vdd ibias 10meg",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        "* code pins and trim",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"vcin{bit} cinq{bit} 0 dc 0", f"rcin{bit} cinq{bit} cin{bit} 100"]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"vqin{bit} qinq{bit} 0 dc 0", f"rqin{bit} qinq{bit} qin{bit} 100"]
    lines += [
        "vtrim trimq 0 dc 0 pwl(0 0 1 0)",
        "rtrim trimq trim 100",
        "",
        "* tester clock and reset",
        f"vclk clkq 0 pulse(0 {LOGIC_HIGH:g} {CLOCK_DELAY:.6g} 1n 1n {CLOCK / 2 - 1e-9:.6g} {CLOCK:.6g})",
        "rclk clkq clk 50",
        "cclk clk 0 20f",
        f"vrstn rstq 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 1e-9:.6g} {LOGIC_HIGH:g})",
        "rrstn rstq rst_n 100",
        "",
        "* trim engine",
        "alogic_in [clk rst_n trim dec] [lclk lrst ltrim ldec] to_logic",
        ".model to_logic adc_bridge(in_low=0.9 in_high=0.9)",
        "aengine [lclk lrst ltrim ldec] [lcode4 lcode3 lcode2 lcode1 lcode0 lqcode4 lqcode3 lqcode2 lqcode1 lqcode0"
        " lcmp_clk lcmp_rst ldone] engine",
        f'.model engine d_cosim(simulation="{LOGIC}")',
        "alogic_out [lcode4 lcode3 lcode2 lcode1 lcode0 lqcode4 lqcode3 lqcode2 lqcode1 lqcode0 lcmp_clk lcmp_rst ldone]"
        " [dcode4 dcode3 dcode2 dcode1 dcode0 dqcode4 dqcode3 dqcode2 dqcode1 dqcode0 dcmp_clk dcmp_rst done] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={LOGIC_HIGH:g})",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"rcode{bit} dcode{bit} eng{bit} 100")
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"rqcode{bit} dqcode{bit} qeng{bit} 100")
    lines += [
        "rcmp_clk dcmp_clk eng_clk 100",
        "rcmp_rst dcmp_rst eng_rst 100",
        "cdone done 0 10f",
        "cdec dec 0 5f",
        "",
    ]
    lines += control_lines
    lines.append(".end")
    return "\n".join(lines) + "\n"


# numbers after each tag, and whether a name comes first
TAGS = {
    "@fingerprint": (False, 1),
    "@lines": (False, 6),
    "@sweep": (False, 3),
    "@search": (True, 2),
    "@trimlines": (False, 5),
    "@trim": (False, 2),
}


def tagged(log, tag):
    named, count = TAGS[tag]
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        values = fields[2:] if named else fields[1:]
        if len(values) != count or (named and len(fields) < 2):
            raise BenchError(f"unreadable line: {line.strip()}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise BenchError(f"unreadable line: {line.strip()}") from None
        rows.append([fields[1]] + numbers if named else numbers)
    return rows


def decode(levels, vdd):
    code = 0
    for level in levels:
        if abs(level - vdd / 2) < 0.2 * vdd:
            raise BenchError(f"code line at {level:.3f} V is no logic level")
        code = 2 * code + (1 if level > vdd / 2 else 0)
    return code


def check_log(log):
    errors = [
        line.strip()
        for line in log.splitlines()
        if re.search(r"\berror\b|aborted|too small|cannot open|failed", line, re.I)
    ]
    if errors:
        raise BenchError("ngspice: " + "; ".join(errors[:5]))
    if "@end" not in log.split():
        raise BenchError("ngspice stopped before the end of the session")


def results(run_dir, log, vdd, temp):
    figures = []

    sweep_rows, line_rows = tagged(log, "@sweep"), tagged(log, "@lines")
    sweep = {int(row[0]): complex(row[1], row[2]) for row in sweep_rows}
    applied = {int(row[0]): row[1:] for row in line_rows}
    if len(sweep_rows) != 32 or len(line_rows) != 32 or sorted(sweep) != list(range(32)) or sorted(applied) != list(range(32)):
        raise BenchError("the code sweep is incomplete")
    for code in range(32):
        levels = applied[code]
        print(f"code {code:2d} applied " + " ".join(f"{level:.3f}" for level in levels))
        if decode(levels, vdd) != code:
            raise BenchError(f"code {code} applied as {decode(levels, vdd)}")
    magnitude = {code: abs(gain) for code, gain in sweep.items()}
    code_best = min(magnitude, key=magnitude.get)
    figures += [
        ("code_best", code_best),
        ("psr_best_db", 20 * math.log10(magnitude[code_best])),
        ("psr_mid_db", 20 * math.log10(magnitude[16])),
    ]
    for code in range(32):
        print(f"code {code:2d} psr {20 * math.log10(magnitude[code]):8.2f} dB")

    searches = {row[0]: row[1:] for row in tagged(log, "@search")}
    expected_done = edge_time(DONE_EDGE)
    for label, (code, done) in searches.items():
        if abs(done - expected_done) > 20e-9:
            raise BenchError(f"search {label}: done at {done * 1e6:.4f} us, expected {expected_done * 1e6:.4f} us")
    if "corner" not in searches:
        raise BenchError("the search gave no code")
    code_found = int(searches["corner"][0])
    code_shipped = int(searches["shipped"][0]) if "shipped" in searches else code_found
    if abs(temp - SHIP_TEMP) > 0.01 and "shipped" not in searches:
        raise BenchError("the search at the shipping temperature gave no code")
    figures += [
        ("code_found", code_found),
        ("code_error", abs(code_found - code_best)),
        ("code_shipped", code_shipped),
        ("code_drift", abs(code_shipped - code_found)),
    ]

    trimmed = tagged(log, "@trim")
    trim_lines = tagged(log, "@trimlines")
    if len(trimmed) != 1 or len(trim_lines) != 1:
        raise BenchError("the trimmed run gave no supply gain")
    if decode(trim_lines[0], vdd) != code_shipped:
        raise BenchError("the trimmed run did not apply the shipped code")
    found = sweep[code_found]
    figures += [
        ("code_found_inphase", found.real),
        ("code_found_quadrature", found.imag),
    ]
    gain = complex(*trimmed[0])
    figures += [
        ("psr_trim_db", 20 * math.log10(abs(gain))),
        ("psr_trim_inphase", gain.real),
        ("psr_trim_quadrature", gain.imag),
    ]

    power = measure.read_wrdata(os.path.join(run_dir, "power.txt"))
    figures.append(("power_mw", 1e3 * measure.average(power["time"], power["power"], *POWER_WINDOW)))

    ripple = measure.read_wrdata(os.path.join(run_dir, "srr.txt"))
    echo = measure.dft_amplitude(ripple["time"], ripple["vdiff"], ECHO_FREQUENCY, *DFT_WINDOW)
    residue = measure.dft_amplitude(ripple["time"], ripple["vdiff"], RIPPLE_FREQUENCY, *DFT_WINDOW)
    if residue <= 0:
        raise BenchError("no ripple tone at the output")
    figures += [
        ("echo_mv", 1e3 * echo),
        ("ripple_mv", 1e3 * residue),
        ("srr_db", 20 * math.log10(echo / residue)),
    ]
    return figures


def run_session(run_dir, name, text):
    """One ngspice session; stderr apart, so that its notes cannot split the tagged lines."""
    deck_file = os.path.join(run_dir, f"{name}.cir")
    with open(deck_file, "w") as handle:
        handle.write(text)
    log_file = os.path.join(run_dir, f"{name}.log")
    error_file = os.path.join(run_dir, f"{name}.err")
    with open(log_file, "w") as log_handle, open(error_file, "w") as error_handle:
        status = subprocess.run(["ngspice", "-b", deck_file], cwd=run_dir, stdout=log_handle, stderr=error_handle).returncode
    with open(log_file) as handle:
        log = handle.read()
    with open(error_file) as handle:
        errors = handle.read()
    if status != 0:
        raise BenchError(f"ngspice exited with {status} in {name}")
    check_log(log + "\n" + errors)
    return log


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    if not os.path.isfile(LOGIC):
        raise BenchError(f"{LOGIC} is missing (make logic)")
    with open(netlist) as handle:
        cells_file = os.path.join(run_dir, "standard_cells.spice")
        with open(cells_file, "w") as out:
            out.write(standard_cells(handle.read()))

    # The engine's d_cosim instance runs only in the first transient of an ngspice session,
    # so the search at the shipping temperature has a session of its own. Both sessions
    # read the same netlist and seed, and their fingerprints show the same mismatch sample.
    code_shipped = None
    shipping_log = ""
    if abs(temp - SHIP_TEMP) > 0.01:
        shipping_log = run_session(run_dir, "shipping", deck(header, netlist, cells_file, control_shipping(vdd, temp)))
        searches = {row[0]: row[1:] for row in tagged(shipping_log, "@search")}
        if "shipped" not in searches:
            raise BenchError("the search at the shipping temperature gave no code")
        code_shipped = int(searches["shipped"][0])

    log = run_session(run_dir, "chain", deck(header, netlist, cells_file, control(vdd, temp, code_shipped)))
    if shipping_log:
        first, second = tagged(shipping_log, "@fingerprint"), tagged(log, "@fingerprint")
        if len(first) != 1 or len(second) != 1:
            raise BenchError("a session printed no fingerprint")
        if any(abs(a - b) > 1e-6 for a, b in zip(first[0], second[0])):
            raise BenchError(f"the two sessions simulated different parts: {first[0]} and {second[0]}")
        log += "\n" + "\n".join(line for line in shipping_log.splitlines() if line.startswith("@search"))

    for name, value in results(run_dir, log, vdd, temp):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"chain: {error}")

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

# the in-phase code is final at clock 9 of period 20, and done rises at clock 2 of period 41
INPHASE_EDGE = START_EDGE + 20 * 16 + 1
DONE_EDGE = START_EDGE + 41 * 16 - 6
SUPPLY_LOW = 1.72
SUPPLY_HIGH = 1.88
SUPPLY_RAMP = CLOCK
LOGIC_HIGH = 1.8

# Largest time step of the search, a quarter clock. The supply's ramps, the engine's clock and
# its outputs to the detector set breakpoints of their own, where the step starts small again;
# between them the channel settles on its own time constants. A 5 ns cap held most steps; over
# the first 6 us of the search at tt the detector's edges fell at the same times to 0.02 ns
# with a 5 ns and a 15 ns cap (doc/design_notes.rst, "The chain bench ran out of time at ff").
SEARCH_MAX_STEP = CLOCK / 4

# The tester writes the quadrature code found plus two, capped at 31. The quadrature null moves
# up with temperature, since x follows k and k rises with it, most at ff (about five codes from
# 27 to 85 C, one at ss), so two codes centre the code shipped from 27 C on that drift.
QUADRATURE_CENTRING = 2

# quadrature sweep and the trimmed supply gain across the echo band
QUADRATURE_FREQUENCY = 5e6
BAND = (0.3e6, 1e6, 3e6, 5e6)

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
SEARCH_QCODE_IN = 16

LINE_LETS = [f"let line{bit} = v(xdut.code{bit})" for bit in (4, 3, 2, 1, 0)]
QLINE_LETS = [f"let qline{bit} = v(xdut.qcode{bit})" for bit in (4, 3, 2, 1, 0)]
LINES_ECHO = "$&line4 $&line3 $&line2 $&line1 $&line0"
QLINES_ECHO = "$&qline4 $&qline3 $&qline2 $&qline1 $&qline0"
RTL = [os.path.join(ROOT, "rtl", name) for name in ("trim_engine.sv", "hawkecho_logic.v")]


class BenchError(RuntimeError):
    pass


def edge_time(edge):
    return CLOCK_DELAY + edge * CLOCK


def supply_steps(vdd, last_edge):
    """PWL of the tester's supply steps, in series with the corner's vdd.

    Each edge is a ramp of one clock centred on its clock edge, so the supply passes
    1.80 V at the middle of both ramps. The operating point sits at the middle of the
    step so the slow filters in the core start near their average instead of at the
    low supply.
    """
    middle = 0.5 * (SUPPLY_LOW + SUPPLY_HIGH)
    points = [(0.0, middle - vdd)]
    level = middle
    first_rise = START_EDGE - 8 - 16 * PRE_PERIODS
    for edge in range(first_rise, last_edge + 16, 8):
        target = SUPPLY_HIGH if (edge - first_rise) % 16 == 0 else SUPPLY_LOW
        time = edge_time(edge)
        points.append((time - SUPPLY_RAMP / 2, level - vdd))
        points.append((time + SUPPLY_RAMP / 2, target - vdd))
        level = target
    return points


def clock_phase():
    """d_osc's phase at time 0, in degrees, for a clock that rises at CLOCK_DELAY and every CLOCK after.

    d_osc rises where its phase passes 1 - duty_cycle = 0.5 of a cycle.
    """
    return 360.0 * ((0.5 - CLOCK_DELAY / CLOCK) % 1.0)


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


def search_block(label, vdd, temp, quadrature):
    """The engine's search in the session's first transient.

    With quadrature False the transient ends once the in-phase code is final, which is
    all that the search at the corner's own temperature needs.
    """
    last_edge = DONE_EDGE if quadrature else INPHASE_EDGE
    stop = edge_time(last_edge) + 200e-9

    # read the codes a little before the end, which ngspice may place a hair short of stop
    read = stop - 5e-9
    lines = [
        f"option temp={temp:g}",
        f"alter @vstep[pwl] = {pwl_vector(supply_steps(vdd, last_edge))}",
        f"alter @vtrim[pwl] = {pwl_vector(trim_rise())}",
        f"tran 0.5n {stop:.6g} 0 {SEARCH_MAX_STEP:.6g}",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"meas tran {label}_bit{bit} find v(eng{bit}) at={read:.6g}")
    lines.append(f"let {label}_code = " + " + ".join(f"{1 << bit}*({label}_bit{bit} gt 0.9)" for bit in (4, 3, 2, 1, 0)))
    if quadrature:
        lines.append(f"meas tran {label}_done when v(done)=0.9 rise=1")
        for bit in (4, 3, 2, 1, 0):
            lines.append(f"meas tran {label}_qbit{bit} find v(qeng{bit}) at={read:.6g}")
        lines.append(f"let {label}_qcode = " + " + ".join(f"{1 << bit}*({label}_qbit{bit} gt 0.9)" for bit in (4, 3, 2, 1, 0)))
        lines.append(f'echo "@search {label} $&{label}_code $&{label}_qcode $&{label}_done"')
    else:
        lines += [
            f"meas tran {label}_done_level find v(done) at={read:.6g}",
            f'echo "@inphase {label} $&{label}_code $&{label}_done_level"',
        ]

    # keep the codes in variables, since the vectors go with the plot
    for bit in (4, 3, 2, 1, 0):
        lines += [f"let level = {vdd:g}*({label}_bit{bit} gt 0.9)", f"set {label}_level{bit} = $&level"]
    if quadrature:
        lines += service_qcode_lines(label, vdd)
    lines += [
        "let vdiff = v(outp)-v(outn)",
        f"wrdata search_{label}.txt v(vdd) vdiff v(xdut.cmp_clk) v(xdut.cmp_rst) v(dec) v(done)",
        "alter @vstep[pwl] = [ 0 0 1 0 ]",
        "alter @vtrim[pwl] = [ 0 0 1 0 ]",
        "destroy all",
    ]
    return lines


def service_qcode(found):
    """The quadrature code that the tester writes for the code that the search found."""
    if isinstance(found, bool) or not isinstance(found, int) or not 0 <= found <= 31:
        raise BenchError(f"no quadrature code: {found!r}")
    return min(31, found + QUADRATURE_CENTRING)


def service_qcode_lines(label, vdd):
    """The same in the session, into the variables that apply_qcode_lines reads."""
    rest = f"{label}_rest"
    lines = [
        f"let {rest} = {label}_qcode + {QUADRATURE_CENTRING}",
        f"let {rest} = {rest} - ({rest} gt 31)*({rest} - 31)",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines += [
            f"let {label}_b = floor({rest}/{1 << bit})",
            f"let {rest} = {rest} - {1 << bit}*{label}_b",
            f"let level = {vdd:g}*{label}_b",
            f"set {label}_qlevel{bit} = $&level",
        ]
    return lines


def apply_code_lines(label):
    return [f"alter vcin{bit} dc = ${label}_level{bit}" for bit in (4, 3, 2, 1, 0)]


def apply_qcode_lines(label):
    return [f"alter vqin{bit} dc = ${label}_qlevel{bit}" for bit in (4, 3, 2, 1, 0)]


def code_pin_lines(code, vdd):
    return [f"alter vcin{bit} dc = {level:g}" for bit, level in zip((4, 3, 2, 1, 0), code_levels(code, vdd))]


def qcode_pin_lines(qcode, vdd):
    return [f"alter vqin{bit} dc = {level:g}" for bit, level in zip((4, 3, 2, 1, 0), code_levels(qcode, vdd))]


def supply_gain_lines(tag, frequency):
    return [
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let gain = (v(outp)-v(outn))/v(vdd)",
        "let inphase = real(gain)",
        "let quadrature = imag(gain)",
        f'echo "{tag} $&inphase $&quadrature"',
        "destroy all",
    ]


def quadrature_sweep(label, vdd):
    """32 quadrature codes at 5 MHz with trim low, at the in-phase code the search found."""
    lines = apply_code_lines(label)
    for qcode in range(32):
        lines += qcode_pin_lines(qcode, vdd)
        lines += ["op", *QLINE_LETS, f'echo "@qlines {qcode} {QLINES_ECHO}"']
        lines += supply_gain_lines(f"@qsweep {qcode}", QUADRATURE_FREQUENCY)
    return lines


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
        " v(qeng4) v(qeng3) v(qeng2) v(qeng1) v(qeng0)"
        " v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)"
        " v(xdut.qcode4) v(xdut.qcode3) v(xdut.qcode2) v(xdut.qcode1) v(xdut.qcode0) v(xdut.cmp_clk) v(xdut.cmp_rst)",
    ]


def control_shipping(vdd, temp):
    """The search a production tester makes at the shipping temperature, the first transient
    of its session, and the quadrature sweep at the same temperature."""
    lines = session_start() + fingerprint_lines(temp)
    lines += code_pin_lines(SEARCH_CODE_IN, vdd) + qcode_pin_lines(SEARCH_QCODE_IN, vdd)
    lines += search_block("shipped", vdd, SHIP_TEMP, quadrature=True)
    lines += quadrature_sweep("shipped", vdd)
    lines += ['echo "@end"', ".endc"]
    return lines


def control(vdd, temp, shipped):
    """The chain at the corner: code sweep, search, and the channel trimmed with the codes it ships with.

    shipped is None at the shipping temperature, where this session's own search finds both
    codes; elsewhere it is the (code, qcode) pair found by the shipping session. Either way the
    channel is trimmed with the code found and the tester's quadrature code, service_qcode.
    """
    lines = session_start() + fingerprint_lines(temp)

    # code sweep with trim low, quadrature code at mid-scale
    lines += qcode_pin_lines(SEARCH_QCODE_IN, vdd)
    for code in range(32):
        lines += code_pin_lines(code, vdd)
        lines += ["op", *LINE_LETS, f'echo "@lines {code} {LINES_ECHO}"']
        lines += supply_gain_lines(f"@sweep {code}", RIPPLE_FREQUENCY)

    # search, the one transient with the engine in this session
    lines += code_pin_lines(SEARCH_CODE_IN, vdd) + qcode_pin_lines(SEARCH_QCODE_IN, vdd)
    if shipped is None:
        lines += search_block("corner", vdd, temp, quadrature=True)
        lines += quadrature_sweep("corner", vdd)
        lines += apply_code_lines("corner") + apply_qcode_lines("corner")
    else:
        lines += search_block("corner", vdd, temp, quadrature=False)
        lines += code_pin_lines(shipped[0], vdd) + qcode_pin_lines(service_qcode(shipped[1]), vdd)

    # trimmed channel across the band
    lines += ["op", *LINE_LETS, *QLINE_LETS, f'echo "@trimlines {LINES_ECHO} {QLINES_ECHO}"']
    for frequency in BAND:
        lines += supply_gain_lines(f"@band {frequency:g}", frequency)
    lines += [
        "ac dec 20 10k 10meg",
        "let gain = (v(outp)-v(outn))/v(vdd)",
        "wrdata supply_gain.txt gain",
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
        f".include {os.path.join(ROOT, 'benches', 'wires.spice')}",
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
        "* tester clock, straight into the engine: the top takes clk into the engine alone, so an",
        "* analog clock with 1 ns edges only cut the time step at every edge (two and a half times the steps)",
        "vclkset clkset 0 dc 0",
        "aclk clkset lclk tester_clock",
        f".model tester_clock d_osc(cntl_array=[-1 1] freq_array=[{1 / CLOCK:.6g} {1 / CLOCK:.6g}] duty_cycle=0.5"
        f" init_phase={clock_phase():.6g} rise_delay=1e-12 fall_delay=1e-12)",
        "",
        "* tester reset",
        f"vrstn rstq 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 1e-9:.6g} {LOGIC_HIGH:g})",
        "rrstn rstq rst_n 100",
        "",
        "* trim engine",
        "alogic_in [rst_n trim dec] [lrst ltrim ldec] to_logic",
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
    "@qlines": (False, 6),
    "@qsweep": (False, 3),
    "@search": (True, 3),
    "@inphase": (True, 2),
    "@trimlines": (False, 10),
    "@band": (False, 3),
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


def code_sweep(log, sweep_tag, lines_tag, vdd):
    """Supply gain against code from a 32-point sweep, each point's applied code lines checked."""
    sweep_rows, line_rows = tagged(log, sweep_tag), tagged(log, lines_tag)
    sweep = {int(row[0]): complex(row[1], row[2]) for row in sweep_rows}
    applied = {int(row[0]): row[1:] for row in line_rows}
    if len(sweep_rows) != 32 or len(line_rows) != 32 or sorted(sweep) != list(range(32)) or sorted(applied) != list(range(32)):
        raise BenchError(f"the {sweep_tag[1:]} is incomplete")
    for code in range(32):
        if decode(applied[code], vdd) != code:
            raise BenchError(f"{sweep_tag[1:]} code {code} applied as {decode(applied[code], vdd)}")
    return sweep, applied


def decibels(gain):
    if abs(gain) == 0:
        raise BenchError("a supply gain is exactly zero")
    return 20 * math.log10(abs(gain))


def results(run_dir, log, vdd, temp):
    figures = []

    # in-phase sweep at 1 MHz
    sweep, applied = code_sweep(log, "@sweep", "@lines", vdd)
    for code in range(32):
        print(f"code {code:2d} applied " + " ".join(f"{level:.3f}" for level in applied[code]))
    magnitude = {code: abs(gain) for code, gain in sweep.items()}
    code_best = min(magnitude, key=magnitude.get)
    figures += [
        ("code_best", code_best),
        ("psr_best_db", decibels(sweep[code_best])),
        ("psr_mid_db", decibels(sweep[16])),
    ]
    for code in range(32):
        print(f"code {code:2d} psr {decibels(sweep[code]):8.2f} dB")

    # searches: both phases at the shipping temperature, the in-phase phase at the corner's
    full = {row[0]: row[1:] for row in tagged(log, "@search")}
    partial = {row[0]: row[1:] for row in tagged(log, "@inphase")}
    expected_done = edge_time(DONE_EDGE)
    for label, (code, qcode, done) in full.items():
        if abs(done - expected_done) > 20e-9:
            raise BenchError(f"search {label}: done at {done * 1e6:.4f} us, expected {expected_done * 1e6:.4f} us")
    for label, (code, done_level) in partial.items():
        if done_level > 0.5 * LOGIC_HIGH:
            raise BenchError(f"search {label}: done is already high when the in-phase code is read")
    if "corner" in full:
        code_found = int(full["corner"][0])
    elif "corner" in partial:
        code_found = int(partial["corner"][0])
    else:
        raise BenchError("the search gave no code")
    shipping = abs(temp - SHIP_TEMP) <= 0.01
    label = "corner" if shipping else "shipped"
    if label not in full:
        raise BenchError(f"the search at the shipping temperature gave no {'codes' if shipping else 'code'}")
    code_shipped, qcode_searched = int(full[label][0]), int(full[label][1])
    qcode_shipped = service_qcode(qcode_searched)
    figures += [
        ("code_found", code_found),
        ("code_error", abs(code_found - code_best)),
        ("code_shipped", code_shipped),
        ("code_drift", abs(code_shipped - code_found)),
        ("code_found_inphase", sweep[code_found].real),
        ("code_found_quadrature", sweep[code_found].imag),
    ]

    # quadrature sweep at 5 MHz, at the shipping temperature and the in-phase code found there
    qsweep, qapplied = code_sweep(log, "@qsweep", "@qlines", vdd)
    qmagnitude = {qcode: abs(gain) for qcode, gain in qsweep.items()}
    qcode_best = min(qmagnitude, key=qmagnitude.get)
    for qcode in range(32):
        print(f"qcode {qcode:2d} psr at 5 MHz {decibels(qsweep[qcode]):8.2f} dB ({qsweep[qcode].real:+.5f} {qsweep[qcode].imag:+.5f}j)")
    figures += [
        ("qcode_best", qcode_best),
        ("qpsr_best_db", decibels(qsweep[qcode_best])),
        ("qpsr_mid_db", decibels(qsweep[16])),
        ("qcode_found", qcode_searched),
        ("qcode_error", abs(qcode_searched - qcode_best)),
        ("qcode_shipped", qcode_shipped),
    ]

    # the trimmed channel across the band
    trim_lines = tagged(log, "@trimlines")
    if len(trim_lines) != 1:
        raise BenchError("the trimmed run printed no code lines")
    if decode(trim_lines[0][:5], vdd) != code_shipped or decode(trim_lines[0][5:], vdd) != qcode_shipped:
        raise BenchError("the trimmed run did not apply the shipped codes")
    band = {row[0]: complex(row[1], row[2]) for row in tagged(log, "@band")}
    if len(band) != len(BAND) or any(not any(math.isclose(frequency, point, rel_tol=1e-6) for point in band) for frequency in BAND):
        raise BenchError("the trimmed run's band is incomplete")
    at = {frequency: next(gain for point, gain in band.items() if math.isclose(frequency, point, rel_tol=1e-6)) for frequency in BAND}
    for frequency in BAND:
        name = f"{frequency / 1e6:g}".replace(".", "p")
        figures.append((f"psr_{name}mhz_db", decibels(at[frequency])))
    worst = max(BAND, key=lambda frequency: abs(at[frequency]))
    gain = at[RIPPLE_FREQUENCY]
    figures += [
        ("psr_trim_db", decibels(gain)),
        ("psr_trim_inphase", gain.real),
        ("psr_trim_quadrature", gain.imag),
        ("psr_band_db", decibels(at[worst])),
        ("psr_band_mhz", worst / 1e6),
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


def engine_library():
    """The engine that `make logic` built, refused if missing or older than its RTL."""
    if not os.path.isfile(LOGIC):
        raise BenchError(f"{LOGIC} is missing (make logic)")
    built = os.path.getmtime(LOGIC)
    for source in RTL:
        if os.path.getmtime(source) > built:
            raise BenchError(f"{LOGIC} is older than {source} (make logic)")
    return LOGIC


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    engine_library()
    with open(netlist) as handle:
        cells_file = os.path.join(run_dir, "standard_cells.spice")
        with open(cells_file, "w") as out:
            out.write(standard_cells(handle.read()))

    # The engine's d_cosim instance runs only in the first transient of an ngspice session,
    # so the search at the shipping temperature has a session of its own. Both sessions
    # read the same netlist and seed, and their fingerprints show the same mismatch sample.
    shipped = None
    shipping_log = ""
    if abs(temp - SHIP_TEMP) > 0.01:
        shipping_log = run_session(run_dir, "shipping", deck(header, netlist, cells_file, control_shipping(vdd, temp)))
        searches = {row[0]: row[1:] for row in tagged(shipping_log, "@search")}
        if "shipped" not in searches:
            raise BenchError("the search at the shipping temperature gave no code")
        shipped = (int(searches["shipped"][0]), int(searches["shipped"][1]))

    log = run_session(run_dir, "chain", deck(header, netlist, cells_file, control(vdd, temp, shipped)))
    if shipping_log:
        first, second = tagged(shipping_log, "@fingerprint"), tagged(log, "@fingerprint")
        if len(first) != 1 or len(second) != 1:
            raise BenchError("a session printed no fingerprint")
        if any(abs(a - b) > 1e-6 for a, b in zip(first[0], second[0])):
            raise BenchError(f"the two sessions simulated different parts: {first[0]} and {second[0]}")
        kept = ("@search", "@qsweep", "@qlines")
        log += "\n" + "\n".join(line for line in shipping_log.splitlines() if line.split()[:1] and line.split()[0] in kept)

    for name, value in results(run_dir, log, vdd, temp):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"chain: {error}")

"""Model bench: fits model/hawkecho.va from runs of the core's blocks, then compares it with the
transistors over the 32 in-phase codes at 1 MHz and the 32 quadrature codes at 5 MHz."""

import math
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import chain  # noqa: E402
from tools import measure  # noqa: E402

MODEL_SOURCE = os.path.join(ROOT, "model", "hawkecho.va")
MODEL_OSDI = os.path.join(ROOT, "build", "model", "hawkecho.osdi")

FIT_FREQUENCY = 1e6
LOSS_FREQUENCY = 5e6
INPHASE_FREQUENCY = 1e6
QUADRATURE_FREQUENCY = 5e6
INPHASE_QCODE = 16
TOP = 31
INJECTOR_POINTS = ((0, 0), (TOP, 0), (0, TOP))
HELD_CODE = 16
NOISE_CODE = 31
FLOOR_DB = -45.0

# fit windows
POLE_FIT_BAND = (100e3, 30e6)
POSTAMP_FIT_BAND = (100e3, 30e6)
NOISE_FIT_BAND = (10e3, 10e6)
NOISE_BAND = (1e6, 10e6)

TRANSDUCER = "5p"
ADC_LOAD = "1p"

# A held node sits on a 1 F capacitor to its own source, which leaves the operating point
# alone; the series resistor is 1 mOhm to hold the node and 1 POhm to let it go.
HOLD_ON = 1e-3
HOLD_OFF = 1e15
HELD_NODES = ("in", "fb", "vtia")


class BenchError(RuntimeError):
    pass


# log reader

def tagged(log, tag, count):
    """Rows of numbers printed after a tag, each row exactly count numbers."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != count + 1:
            raise BenchError(f"unreadable line: {line.strip()}")
        try:
            numbers = [float(value) for value in fields[1:]]
        except ValueError:
            raise BenchError(f"unreadable line: {line.strip()}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"unreadable line: {line.strip()}")
        rows.append(numbers)
    return rows


def by_key(rows, keys, width=1):
    """Rows keyed by their first width numbers, which must be exactly the keys asked for."""
    def key(row):
        values = tuple(int(round(value)) for value in row[:width])
        return values[0] if width == 1 else values

    table = {key(row): row[width:] for row in rows}
    if len(rows) != len(keys) or sorted(table) != sorted(keys):
        raise BenchError(f"expected {sorted(keys)}, read {sorted(key(row) for row in rows)}")
    return table


def one(rows, tag):
    if len(rows) != 1:
        raise BenchError(f"expected one {tag} line, read {len(rows)}")
    return rows[0]


# fits

def vectors(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 4:
        raise BenchError("a fit needs two vectors of one length, four points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BenchError("a fit was given nan or inf")
    return frequency, values


def finite(*values):
    if not all(math.isfinite(abs(value)) for value in values):
        raise BenchError("a fit was given nan or inf")


def fit_poles(frequency, response):
    """Z0, natural frequency (Hz) and Q of Z0 / (1 + s/(w0*Q) + (s/w0)^2), by least squares on 1/response.

    1/Z = c0 + c1*s + c2*s^2 is linear in the real coefficients, so real and imaginary
    parts are stacked, each row weighted by |Z| so that the relative error is minimised.
    """
    frequency, response = vectors(frequency, np.asarray(response, dtype=complex))
    scale = float(frequency[-1])
    s = 1j * frequency / scale
    weight = np.abs(response)
    basis = np.column_stack([np.ones_like(s), s, s * s]) * weight[:, None]
    target = weight / response
    matrix = np.vstack([basis.real, basis.imag])
    (c0, c1, c2), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    if c0 == 0:
        raise BenchError("transimpedance fit has no DC value")

    # s is in units of the top frequency
    b1, b2 = c1 / c0, c2 / c0
    if b1 <= 0 or b2 <= 0:
        raise BenchError(f"transimpedance fit is not a stable pair of poles (b1 {b1:.4g}, b2 {b2:.4g} at {scale:g} Hz)")
    return 1 / c0, scale / math.sqrt(b2), math.sqrt(b2) / b1


def fit_postamp(frequency, response):
    """Gain, pole, and the pole and zero of a low doublet (Hz), of A0*(1 + s/z) / ((1 + s/p)*(1 + s/pd)).

    N - H*D = 0 with N = a0 + a1*s and D = 1 + b1*s + b2*s^2 is linear in the coefficients
    (Levy's method), each row weighted by 1/|H|; the lower root of D is the doublet's pole.
    """
    frequency, response = vectors(frequency, np.asarray(response, dtype=complex))
    scale = float(frequency[-1])
    s = 1j * frequency / scale
    weight = 1 / np.abs(response)
    basis = np.column_stack([np.ones_like(s), s, -response * s, -response * s * s]) * weight[:, None]
    target = response * weight
    matrix = np.vstack([basis.real, basis.imag])
    (a0, a1, b1, b2), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    discriminant = b1 * b1 - 4 * b2
    if a0 <= 0 or a1 <= 0 or b1 <= 0 or b2 <= 0 or discriminant <= 0:
        raise BenchError(f"the post-amplifier is not a gain with a real doublet and pole ({a0:.4g}, {a1:.4g}, {b1:.4g}, {b2:.4g})")
    slow = (b1 + math.sqrt(discriminant)) / 2
    return a0, scale / (b2 / slow), scale / slow, scale * a0 / a1


def fit_cubic(values, frequency, high_frequency):
    """a0 to a3 of a0 + a1*s + a2*s^2 + a3*s^3 through a complex value at each of two frequencies.

    The real part is a0 - a2*w^2 and the imaginary part over w is a1 - a3*w^2, each a line in w^2.
    """
    low, high = complex(values[frequency]), complex(values[high_frequency])
    finite(low, high)
    omega, top = 2 * math.pi * frequency, 2 * math.pi * high_frequency
    if not top > omega > 0:
        raise BenchError("a cubic fit needs two rising frequencies")
    spread = top * top - omega * omega
    a2 = (low.real - high.real) / spread
    a3 = (low.imag / omega - high.imag / top) / spread
    return low.real + a2 * omega * omega, low.imag / omega + a3 * omega * omega, a2, a3


def fit_loop(supply_gain, input_gain, frequency):
    """Loaded gain G, supply gain k and k's lead (s) of the inverter with Rf, its input and Rf's far end held.

    supply_gain is v(vtia)/v(vdd), which is G*k*(1 + s*lead), and input_gain is v(vtia)/v(in) with
    in and fb driven together, which is -G.
    """
    finite(supply_gain, input_gain)
    loop_gain = -complex(input_gain).real
    if loop_gain <= 0:
        raise BenchError(f"the inverter does not invert (gain {input_gain:.4g})")
    k = complex(supply_gain) / -complex(input_gain)
    if not 0 < k.real < 1:
        raise BenchError(f"the inverter's supply gain k of {k.real:.4g} is outside 0 to 1")
    return {"loop_gain": loop_gain, "k": k.real, "supply_lead": k.imag / (k.real * 2 * math.pi * frequency)}


def fit_injector(admittances, frequency, loss_frequency):
    """The supply's current into the held input, from the array's corners (0, 0), (31, 0) and (0, 31).

    admittances maps (code, qcode, frequency) to the current into in and fb over v(vdd), each
    (gi0 + code*dgi)*(1 - s*delay) + s*(Cq0 + qcode*dC) - s^2*(loss + code*unit_loss + qcode*array_loss)
    + s^3*(dispersion + code*unit_dispersion). The part at code 0, the step a code and the step a
    quadrature code are each a cubic in s, matched at both frequencies.
    """
    points = [(*point, at) for point in INJECTOR_POINTS for at in (frequency, loss_frequency)]
    missing = [point for point in points if point not in admittances]
    if missing or not loss_frequency > frequency:
        raise BenchError(f"the injector fit has no admittance at {missing or 'a second frequency'}")
    finite(*admittances.values())
    at = (frequency, loss_frequency)
    base = {f: complex(admittances[(0, 0, f)]) for f in at}
    coded = {f: (complex(admittances[(TOP, 0, f)]) - base[f]) / TOP for f in at}
    trimmed = {f: (complex(admittances[(0, TOP, f)]) - base[f]) / TOP for f in at}
    gi0, fixed, base_square, base_cube = fit_cubic(base, *at)
    dgi, unit_fixed, unit_square, unit_cube = fit_cubic(coded, *at)
    _, unit, array_square, _ = fit_cubic(trimmed, *at)
    if gi0 <= 0 or dgi <= 0:
        raise BenchError(f"the injector's current does not rise with the code (gi0 {gi0:.4g}, dgi {dgi:.4g})")
    if unit <= 0:
        raise BenchError(f"the array's capacitance from vdd falls as qcode rises ({unit:.4g} F a step)")
    delay = -unit_fixed / dgi
    cq0 = fixed + gi0 * delay
    if cq0 <= 0:
        raise BenchError(f"Cq0 of {cq0:.4g} F is not positive")
    return {
        "gi0": gi0,
        "dgi": dgi,
        "unit_delay": delay,
        "cq0": cq0,
        "dc": unit,
        "supply_loss": -base_square,
        "unit_loss": -unit_square,
        "array_loss": -array_square,
        "supply_dispersion": base_cube,
        "unit_dispersion": unit_cube,
    }


def fit_input(input_admittances, feedback_admittances, transfer_admittance, frequency, loss_frequency):
    """The joined input's admittance at code 0 and per unit, Rf and Cf, with in, fb and vtia held.

    input_admittances maps (code, frequency) to the current into in and fb over v(in) at codes 0
    and 31, and feedback_admittances maps frequency to the same over v(fb); their sum is the joined
    node's admittance, 1/Rf + gin + code*gu + s*(Ct + Cf + code*cu) - s^2*loss + s^3*dispersion,
    matched at both frequencies. transfer_admittance is the current into in and fb over v(vtia),
    1/Rf + s*Cf, at the first frequency.
    """
    at = (frequency, loss_frequency)
    points = [(code, f) for code in (0, TOP) for f in at]
    missing = [point for point in points if point not in input_admittances] + [f for f in at if f not in feedback_admittances]
    if missing or not loss_frequency > frequency:
        raise BenchError(f"the input fit has no admittance at {missing or 'a second frequency'}")
    finite(*input_admittances.values(), *feedback_admittances.values(), transfer_admittance)
    joined = {f: complex(input_admittances[(0, f)]) + complex(feedback_admittances[f]) for f in at}
    per_unit = {f: (complex(input_admittances[(TOP, f)]) - complex(input_admittances[(0, f)])) / TOP for f in at}
    conductance, capacitance, square, cube = fit_cubic(joined, *at)
    unit_conductance, unit_capacitance, _, _ = fit_cubic(per_unit, *at)

    feedback = complex(transfer_admittance).real
    cf = complex(transfer_admittance).imag / (2 * math.pi * frequency)
    if feedback <= 0:
        raise BenchError(f"Rf's conductance of {feedback:.4g} S is not positive")
    if not 0 < cf < capacitance:
        raise BenchError(f"Cf of {cf:.4g} F does not lie within the input's {capacitance:.4g} F")
    return {
        "rf": 1 / feedback,
        "gin": conductance - feedback,
        "input_loss": -square,
        "input_dispersion": cube,
        "cf": cf,
        "unit_conductance": unit_conductance,
        "unit_capacitance": unit_capacitance,
        "input_capacitance": capacitance,
    }


def split_poles(parameters, code, tia_pole, tia_q):
    """Input capacitance Ct at the code and the inverter's output pole (Hz) behind the TIA's pole pair.

    With the inverter's gain G/(1 + s*To) and the input's admittance Gin + s*Ct - s^2*loss, the
    closed loop's denominator times (1 + G + Gin*Rf) is 1 + G + Gin*Rf + s*(Rf*(Ct + (1 + G)*Cf)
    + To*(1 + Gin*Rf)) + s^2*(To*Rf*(Ct + Cf) - Rf*loss), and the larger time constant is taken
    as the input's, which carries the transducer.
    """
    rf, loop_gain, cf = parameters["rf"], parameters["loop_gain"], parameters["cf"]
    leak = (parameters["gin"] + code * parameters["unit_conductance"]) * rf
    scale = 1 + loop_gain + leak
    b1 = scale / (2 * math.pi * tia_pole * tia_q)
    b2 = scale / (2 * math.pi * tia_pole) ** 2
    total = b1 - rf * loop_gain * cf
    product = (b2 + rf * parameters["input_loss"]) * (1 + leak)
    discriminant = total * total - 4 * product
    if total <= 0 or discriminant < 0:
        raise BenchError(f"the TIA's poles (Q {tia_q:.3f}) do not split into an input and an output time constant")
    input_time = (total + math.sqrt(discriminant)) / 2
    output_time = product / input_time / (1 + leak)
    return input_time / rf - cf, 1 / (2 * math.pi * output_time)


def inphase_gain(parameters, code):
    """The model's in-phase supply gain at the TIA output, g*((1 + Gin*Rf)*k - gi*Rf)."""
    rf, loop_gain = parameters["rf"], parameters["loop_gain"]
    leak = (parameters["gin"] + code * parameters["unit_conductance"]) * rf
    gi = parameters["gi0"] + code * parameters["dgi"]
    return loop_gain / (1 + loop_gain + leak) * ((1 + leak) * parameters["k"] - gi * rf)


def fit_reference(references, inphase, frequency, lagging=None, loss_frequency=None):
    """Supply coupling at code 0 and per code, its lag, and the low-pass corner (Hz) of the
    reference, with the TIA output held.

    references maps two codes to v(vref)/v(vdd), each (ref_supply + code*ref_code)*(1 - s*lag)
    + h/(1 + s/wp), where h is the replica's in-phase gain, taken to be the TIA's (inphase) at
    the same code. The lag comes from lagging, the same at loss_frequency, and is taken as zero
    at frequency, where the replica's share is far larger.
    """
    codes = sorted(references)
    if len(codes) != 2 or sorted(inphase) != codes:
        raise BenchError("the reference fit needs v(vref) and the in-phase gain at two codes")
    finite(*references.values(), *inphase.values())

    # the coupling is in phase, so the quadrature step is the replica's alone:
    # Im(step) = -rise * y / (1 + y^2), with y = f/fp, taken on its root with the corner below f
    rise = inphase[codes[1]] - inphase[codes[0]]
    share = -complex(references[codes[1]] - references[codes[0]]).imag / rise if rise else 0
    if not 0 < share < 0.5:
        raise BenchError(f"the reference does not follow the replica through a low-pass (share {share:.4g})")
    corner = frequency * 2 * share / (1 + math.sqrt(1 - 4 * share * share))
    coupling = {code: (references[code] - inphase[code] / (1 + 1j * frequency / corner)).real for code in codes}
    slope = (coupling[codes[1]] - coupling[codes[0]]) / (codes[1] - codes[0])
    result = {"ref_supply": coupling[codes[0]] - codes[0] * slope, "ref_code": slope, "ref_pole": corner, "ref_lag": 0.0}
    if lagging is not None:
        if sorted(lagging) != codes:
            raise BenchError("the reference's lag needs v(vref) at the same two codes")
        finite(*lagging.values())
        high = 2 * math.pi * loss_frequency
        lags = []
        for code in codes:
            part = lagging[code] - inphase[code] / (1 + 1j * loss_frequency / corner)
            if part.real <= 0:
                raise BenchError(f"the reference's coupling at {loss_frequency:g} Hz is not in phase ({part:.4g})")
            lags.append(-part.imag / (high * part.real))
        result["ref_lag"] = sum(lags) / len(lags)
    return result


def fit_noise(frequency, density, capacitance):
    """White level (A/rtHz), flicker corner (Hz) and voltage noise (V/rtHz) of the input current noise.

    density^2 = white^2 * (1 + corner/f) + (voltage * 2*pi*f * C)^2, linear in its three
    coefficients, each row weighted by 1/density^2 so that the relative error is minimised.
    """
    frequency, density = vectors(frequency, np.asarray(density, dtype=float))
    power = density * density
    scale = float(frequency[-1])
    basis = np.column_stack([np.ones_like(frequency), scale / frequency, (frequency / scale) ** 2]) / power[:, None]
    (white, flicker, rising), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0 or rising < 0:
        raise BenchError(f"the input noise is not white, flicker and a rise with frequency ({white:.4g}, {flicker:.4g}, {rising:.4g})")
    return math.sqrt(white), flicker * scale / white, math.sqrt(rising) / (2 * math.pi * scale * capacitance)


def largest_difference(model_db, transistor_db, floor_db=FLOOR_DB):
    """Largest |model - transistors| in dB over the codes where the transistors exceed the floor, and its code."""
    if sorted(model_db) != sorted(transistor_db):
        raise BenchError("model and transistors were swept over different codes")
    counted = [code for code in sorted(transistor_db) if transistor_db[code] > floor_db]
    if not counted:
        raise BenchError(f"no code is above {floor_db} dB on the transistors")
    worst = max(counted, key=lambda code: abs(model_db[code] - transistor_db[code]))
    return abs(model_db[worst] - transistor_db[worst]), worst


def least_gain(gains):
    """The code of least supply gain over a complete 32-code sweep."""
    if sorted(gains) != list(range(32)):
        raise BenchError("the sweep does not hold the 32 codes")
    return min(gains, key=lambda code: abs(gains[code]))


def band(frequency, values, low, high):
    frequency = np.asarray(frequency)
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if np.count_nonzero(inside) < 4:
        raise BenchError(f"fewer than four points between {low:g} and {high:g} Hz")
    return frequency[inside], np.asarray(values)[inside]


# decks

def control_start(saved):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    return lines + (["save " + " ".join(saved)] if saved else [])


def bits(value):
    return [(bit, (value >> bit) & 1) for bit in (4, 3, 2, 1, 0)]


def code_sources(vdd_node):
    # each code pin follows the supply as the kit's mux does
    return [f"ec{bit} c{bit} 0 {vdd_node} 0 0" for bit in (4, 3, 2, 1, 0)] + [
        f"eq{bit} q{bit} 0 {vdd_node} 0 0" for bit in (4, 3, 2, 1, 0)
    ]


def set_codes(code, qcode):
    return [f"alter ec{bit} gain = {level}" for bit, level in bits(code)] + [
        f"alter eq{bit} gain = {level}" for bit, level in bits(qcode)
    ]


def supply_and_bias(vdd, stiff=False):
    # the block runs drive in and vtia too, whose current through a supply resistor would move vdd
    source = [f"vsup vdd 0 dc {vdd:g} ac 1"] if stiff else [f"vsup vsrc 0 dc {vdd:g} ac 1", "rsup vsrc vdd 1"]
    return source + [
        f"vqsrc vqq 0 {chain.VQ:g}",
        "rvq vqq vq 1k",
        "iib vdd ibias 10u",
        "rib vdd ibias 10meg",
    ]


def hold_lines(node):
    return [f"ch{node} {node} h{node} 1", f"rh{node} h{node} d{node} {HOLD_ON:g}", f"vh{node} d{node} 0 dc 0 ac 0"]


def drive(**levels):
    """AC levels of the supply and of the holds' sources, every other one at zero."""
    sources = {"sup": levels.get("sup", 0), **{node: levels.get(node, 0) for node in HELD_NODES}}
    return [f"alter @v{'sup' if name == 'sup' else 'h' + name}[acmag] = {level:g}" for name, level in sources.items()]


def release(*nodes):
    return [f"alter rh{node} {HOLD_OFF:g}" for node in nodes]


def point(frequency, lets, tag):
    """One AC point, its complex results echoed after the tag as real and imaginary parts."""
    lines = [f"ac lin 1 {frequency:g} {frequency:g}"]
    names = []
    for index, expression in enumerate(lets):
        lines += [f"let p{index} = {expression}", f"let p{index}_re = real(p{index})", f"let p{index}_im = imag(p{index})"]
        names += [f"$&p{index}_re", f"$&p{index}_im"]
    return lines + [f'echo "{tag} {" ".join(names)}"', "destroy all"]


def core_deck(header, netlist, vdd):
    lines = [
        "hawkecho model characterisation: core blocks, transimpedance and noise",
        f".include {header}",
        f".include {netlist}",
        "",
        "xcore vdd 0 in fb rin rin vq c4 c3 c2 c1 c0 q4 q3 q2 q1 q0 trim vtia vref hawkecho_core",
        "xpost vdd 0 vtia vref outp outn nbias ncas hawkecho_postamp",
        "xbias vdd 0 ibias nbias ncas vrst hawkecho_bias",
        "xdet vdd 0 outp outn vrst 0 vdd dec hawkecho_detector",
        f"ctrans in 0 {TRANSDUCER}",
        "iin 0 in dc 0 ac 0",
        f"cloadp outp 0 {ADC_LOAD}",
        f"cloadn outn 0 {ADC_LOAD}",
        "vtrim trim 0 0",
        *supply_and_bias(vdd, stiff=True),
        *code_sources("vdd"),
        "",
        "* in and fb joined for DC alone until the loop is closed",
        f"rjoin in fb {HOLD_OFF:g}",
        "ljoin in fb 1k",
        *[line for node in HELD_NODES for line in hold_lines(node)],
        "",
    ]
    # no save list, since .noise writes nothing under one
    lines += control_start([])
    lines += set_codes(HELD_CODE, INPHASE_QCODE)
    lines += ["op", 'echo "@op $&v(in) $&v(outp) $&v(outn)"']

    # in, fb and vtia held: the supply's current into in, and the reference
    for code, qcode in INJECTOR_POINTS:
        lines += set_codes(code, qcode) + drive(sup=1)
        for frequency in (FIT_FREQUENCY, LOSS_FREQUENCY):
            lines += point(frequency, ["(i(vhin)+i(vhfb))/v(vdd)", "v(vref)/v(vdd)"], f"@injector {code} {qcode} {frequency / 1e6:g}")
    lines += set_codes(HELD_CODE, INPHASE_QCODE)

    # admittances at in and fb, and from vtia into in
    for code in (0, TOP):
        lines += set_codes(code, INPHASE_QCODE) + drive(**{"in": 1})
        for frequency in (FIT_FREQUENCY, LOSS_FREQUENCY):
            lines += point(frequency, ["-(i(vhin)+i(vhfb))"], f"@input {code} {frequency / 1e6:g}")
    lines += set_codes(HELD_CODE, INPHASE_QCODE)
    lines += drive(fb=1)
    for frequency in (FIT_FREQUENCY, LOSS_FREQUENCY):
        lines += point(frequency, ["-(i(vhin)+i(vhfb))"], f"@feedback {frequency / 1e6:g}")
    lines += drive(vtia=1) + point(FIT_FREQUENCY, ["i(vhin)+i(vhfb)"], "@transfer")

    # vtia free, in and fb held: k*G, then -G with in and fb driven together
    lines += release("vtia")
    lines += drive(sup=1) + point(FIT_FREQUENCY, ["v(vtia)/v(vdd)"], "@supply")
    lines += drive(**{"in": 1, "fb": 1}) + point(FIT_FREQUENCY, ["v(vtia)/v(in)"], "@gain")

    # loop closed: transimpedance, the reference's share, and noise
    lines += release("in", "fb") + ["alter rjoin 1m"] + drive()
    lines += ["alter @iin[acmag] = 1"]
    lines += point(FIT_FREQUENCY, ["v(vref)/v(vtia)"], "@reference")
    for qcode in (0, TOP):
        lines += set_codes(HELD_CODE, qcode)
        lines += point(INPHASE_FREQUENCY, ["v(vtia)-v(vref)"], f"@transimpedance {qcode}")
    lines += set_codes(HELD_CODE, INPHASE_QCODE)
    lines += [
        "ac dec 20 10k 300meg",
        "let zt = v(vtia)",
        "let post = (v(outp)-v(outn))/(v(vtia)-v(vref))",
        "wrdata zt.txt zt post",
        "destroy all",
    ]
    lines += set_codes(NOISE_CODE, INPHASE_QCODE)
    lines += [
        "noise v(vtia,vref) iin dec 10 1k 100meg",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        'echo "@end"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_lines(frequency, tag, setting):
    lines = []
    for code in range(32):
        lines += setting(code)
        lines += point(frequency, ["(v(outp)-v(outn))/v(vdd)"], f"{tag} {code}")
    return lines


def model_deck(osdi, parameters, vdd, quadrature_code=None):
    """The model's 32 in-phase codes at 1 MHz, and with a quadrature_code its 32 quadrature codes
    at 5 MHz, its transimpedance and its input noise at qcode 0 and 31."""
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [
        "hawkecho model over the codes",
        "* the transducer is part of the model's cin, so it has no capacitor here",
        f"nmodel vdd 0 in outp outn hawkecho_model code=0 qcode={INPHASE_QCODE}",
        f".model hawkecho_model hawkecho {values}",
        f"vsup vsrc 0 dc {vdd:g} ac 1",
        "rsup vsrc vdd 1",
        "iin 0 in dc 0 ac 0",
        f"cloadp outp 0 {ADC_LOAD}",
        f"cloadn outn 0 {ADC_LOAD}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += sweep_lines(INPHASE_FREQUENCY, "@model", lambda code: [f"alter nmodel code = {code}"])
    if quadrature_code is not None:
        lines.append(f"alter nmodel code = {quadrature_code}")
        lines += sweep_lines(QUADRATURE_FREQUENCY, "@qmodel", lambda qcode: [f"alter nmodel qcode = {qcode}"])
        lines += ["alter @vsup[acmag] = 0", "alter @iin[acmag] = 1"]
        for qcode in (0, TOP):
            lines += [f"alter nmodel qcode = {qcode}"]
            lines += point(INPHASE_FREQUENCY, ["v(outp)-v(outn)"], f"@ztmodel {qcode}")
            lines += [f"noise v(outp,outn) iin dec 20 100k 100meg", "setplot noise1", f"wrdata model_noise_{qcode}.txt inoise_spectrum", "destroy all"]
    lines += ['echo "@end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist, cells_file, vdd, title, control_lines):
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {cells_file}",
        f".include {os.path.join(ROOT, 'cells', 'hawkecho.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'wires.spice')}",
        "",
        "xdut vdd 0 in outp outn ibias vq trim cin4 cin3 cin2 cin1 cin0 qin4 qin3 qin2 qin1 qin0"
        " 0 0 0 0 0 0 0 0 0 0 0 0 dec hawkecho",
        f"ctrans in 0 {TRANSDUCER}",
        f"cloadp outp 0 {ADC_LOAD}",
        f"cloadn outn 0 {ADC_LOAD}",
        "vtrim trimq 0 0",
        "rtrim trimq trim 100",
        *supply_and_bias(vdd),
    ]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"vcin{bit} cinq{bit} 0 dc 0", f"rcin{bit} cinq{bit} cin{bit} 100"]
        lines += [f"vqin{bit} qinq{bit} 0 dc 0", f"rqin{bit} qinq{bit} qin{bit} 100"]
    lines.append("")
    lines += control_start(["v(outp)", "v(outn)", "v(vdd)"])
    lines += control_lines
    lines += ['echo "@end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def qcode_pin_lines(qcode, vdd):
    return [f"alter vqin{bit} dc = {level:g}" for bit, level in zip((4, 3, 2, 1, 0), chain.code_levels(qcode, vdd))]


def inphase_control(vdd):
    lines = qcode_pin_lines(INPHASE_QCODE, vdd)
    return lines + sweep_lines(INPHASE_FREQUENCY, "@transistors", lambda code: chain.code_pin_lines(code, vdd))


def quadrature_control(vdd, code):
    lines = chain.code_pin_lines(code, vdd)
    return lines + sweep_lines(QUADRATURE_FREQUENCY, "@qtransistors", lambda qcode: qcode_pin_lines(qcode, vdd))


# runs

def run_session(run_dir, name, text):
    try:
        return chain.run_session(run_dir, name, text)
    except chain.BenchError as error:
        raise BenchError(str(error)) from None


def compiled_model():
    """The model that `make model` compiled, refused if missing or older than its source."""
    if not os.path.isfile(MODEL_OSDI):
        raise BenchError(f"{MODEL_OSDI} is missing; run make model")
    if os.path.getmtime(MODEL_OSDI) < os.path.getmtime(MODEL_SOURCE):
        raise BenchError(f"{MODEL_OSDI} is older than {MODEL_SOURCE}; run make model")
    return MODEL_OSDI


def complex_row(row):
    if len(row) % 2:
        raise BenchError("a complex row has an odd count of numbers")
    return [complex(row[index], row[index + 1]) for index in range(0, len(row), 2)]


def characterise(run_dir, header, netlist, vdd):
    log = run_session(run_dir, "core", core_deck(header, netlist, vdd))
    vin, outp, outn = one(tagged(log, "@op", 3), "@op")
    injector_points = [(*point, frequency / 1e6) for point in INJECTOR_POINTS for frequency in (FIT_FREQUENCY, LOSS_FREQUENCY)]
    rows = by_key(tagged(log, "@injector", 7), injector_points, 3)
    injector = {(code, qcode, megahertz * 1e6): complex_row(row) for (code, qcode, megahertz), row in rows.items()}
    input_points = [(code, frequency / 1e6) for code in (0, TOP) for frequency in (FIT_FREQUENCY, LOSS_FREQUENCY)]
    inputs = by_key(tagged(log, "@input", 4), input_points, 2)
    input_admittances = {(code, megahertz * 1e6): complex_row(row)[0] for (code, megahertz), row in inputs.items()}
    feedback = by_key(tagged(log, "@feedback", 3), [frequency / 1e6 for frequency in (FIT_FREQUENCY, LOSS_FREQUENCY)])
    feedback_admittances = {megahertz * 1e6: complex_row(row)[0] for megahertz, row in feedback.items()}
    transfer_admittance, = complex_row(one(tagged(log, "@transfer", 2), "@transfer"))
    supply_gain, = complex_row(one(tagged(log, "@supply", 2), "@supply"))
    input_gain, = complex_row(one(tagged(log, "@gain", 2), "@gain"))
    reference, = complex_row(one(tagged(log, "@reference", 2), "@reference"))
    core_zt = {qcode: complex_row(row)[0] for qcode, row in by_key(tagged(log, "@transimpedance", 3), (0, TOP)).items()}

    parameters = fit_input(input_admittances, feedback_admittances, transfer_admittance, FIT_FREQUENCY, LOSS_FREQUENCY)
    input_capacitance = parameters.pop("input_capacitance")
    parameters.update(fit_loop(supply_gain, input_gain, FIT_FREQUENCY))
    parameters.update(fit_injector({point: values[0] for point, values in injector.items()}, FIT_FREQUENCY, LOSS_FREQUENCY))

    zt = measure.read_wrdata(os.path.join(run_dir, "zt.txt"))
    _, tia_pole, tia_q = fit_poles(*band(zt["frequency"], zt["zt"], *POLE_FIT_BAND))
    ct, output_pole = split_poles(parameters, HELD_CODE, tia_pole, tia_q)
    parameters["output_pole"] = output_pole
    # the held input gives Cin; the pole pair's own Ct stays a check on it
    parameters["cin0"] = input_capacitance - parameters["cf"] - parameters["cq0"] - TOP * parameters["dc"]
    if parameters["cin0"] <= 0:
        raise BenchError(f"the held input leaves no capacitance to ground ({parameters['cin0']:.4g} F)")

    references = {code: injector[(code, 0, FIT_FREQUENCY)][1] for code in (0, TOP)}
    lagging = {code: injector[(code, 0, LOSS_FREQUENCY)][1] for code in (0, TOP)}
    inphase = {code: inphase_gain(parameters, code) for code in (0, TOP)}
    parameters["ref_tia"] = reference.real
    parameters.update(fit_reference(references, inphase, FIT_FREQUENCY, lagging, LOSS_FREQUENCY))

    noise_capacitance = ct + (NOISE_CODE - HELD_CODE) * parameters["unit_capacitance"] + parameters["cf"]
    noise = measure.read_wrdata(os.path.join(run_dir, "noise.txt"))
    white, corner, voltage = fit_noise(*band(noise["frequency"], noise["inoise_spectrum"], *NOISE_FIT_BAND), noise_capacitance)

    gain, pole, doublet_pole, doublet_zero = fit_postamp(*band(zt["frequency"], zt["post"], *POSTAMP_FIT_BAND))

    parameters.update(
        {
            "vdd_nominal": vdd,
            "vin": vin,
            "vcm": 0.5 * (outp + outn),
            "gain": gain,
            "pole": pole,
            "doublet_pole": doublet_pole,
            "doublet_zero": doublet_zero,
            "noise_white": white,
            "noise_corner": corner,
            "noise_voltage": voltage,
        }
    )
    checks = {
        "held_input_capacitance": input_capacitance - parameters["cf"] + HELD_CODE * parameters["unit_capacitance"],
        # Ct that the closed loop's pole pair shows at the held code, against the held input's
        "transimpedance_capacitance": ct,
    }
    return parameters, checks, core_zt


def sweep(log, tag):
    rows = by_key(tagged(log, tag, 3), range(32))
    return {code: complex(*rows[code]) for code in range(32)}


def decibels(gains):
    if any(abs(gain) == 0 for gain in gains.values()):
        raise BenchError("a supply gain is exactly zero")
    return {code: 20 * math.log10(abs(gain)) for code, gain in gains.items()}


def print_sweep(name, model, transistors):
    model_db, transistor_db = decibels(model), decibels(transistors)
    for code in range(32):
        print(
            f"{name} {code:2d} model {model_db[code]:8.2f} dB ({model[code].real:+.5f} {model[code].imag:+.5f}j)"
            f" transistors {transistor_db[code]:8.2f} dB ({transistors[code].real:+.5f} {transistors[code].imag:+.5f}j)"
        )
    return largest_difference(model_db, transistor_db)


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    osdi = compiled_model()
    parameters, checks, core_zt = characterise(run_dir, header, netlist, vdd)

    with open(netlist) as handle:
        cells_file = os.path.join(run_dir, "standard_cells.spice")
        with open(cells_file, "w") as out:
            out.write(chain.standard_cells(handle.read()))
    title = "hawkecho transistors over the 32 in-phase codes"
    transistors = sweep(run_session(run_dir, "transistors", transistor_deck(header, netlist, cells_file, vdd, title, inphase_control(vdd))), "@transistors")
    quadrature_code = least_gain(transistors)
    title = "hawkecho transistors over the 32 quadrature codes"
    deck = transistor_deck(header, netlist, cells_file, vdd, title, quadrature_control(vdd, quadrature_code))
    qtransistors = sweep(run_session(run_dir, "quadrature", deck), "@qtransistors")

    log = run_session(run_dir, "model", model_deck(osdi, parameters, vdd, quadrature_code))
    model, qmodel = sweep(log, "@model"), sweep(log, "@qmodel")
    ztmodel = {qcode: complex_row(row)[0] for qcode, row in by_key(tagged(log, "@ztmodel", 3), (0, TOP)).items()}
    noise = {}
    for qcode in (0, TOP):
        spectrum = measure.read_wrdata(os.path.join(run_dir, f"model_noise_{qcode}.txt"))
        noise[qcode] = measure.band_noise(spectrum["frequency"], spectrum["inoise_spectrum"], *NOISE_BAND)

    error, code = print_sweep("code", model, transistors)
    qerror, qcode = print_sweep("qcode", qmodel, qtransistors)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    for qcode_core in (0, TOP):
        print(f"core_transimpedance_q{qcode_core}_dbohm = {20 * math.log10(abs(core_zt[qcode_core])):.4f}")
    for qcode_model in (0, TOP):
        print(f"model_transimpedance_q{qcode_model}_dbohm = {20 * math.log10(abs(ztmodel[qcode_model])):.4f}")
        print(f"model_noise_q{qcode_model}_pa = {noise[qcode_model] * 1e12:.4f}")
    print(f"quadrature_sweep_code = {quadrature_code}")
    print(f"psr_error_code = {code}")
    print(f"psr_error_db = {error:.4g}")
    print(f"qpsr_error_code = {qcode}")
    print(f"qpsr_error_db = {qerror:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

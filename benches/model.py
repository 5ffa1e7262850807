"""Model bench: fits model/hawkecho.va from block runs and compares it with the transistors over the 32 codes."""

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

FREQUENCY = 1e6
SUPPLY_CODES = (0, 16, 31)
TRANSIMPEDANCE_CODE = 16
NOISE_CODE = 31
FLOOR_DB = -45.0

# fit windows
POLE_FIT_BAND = (100e3, 30e6)
POSTAMP_FIT_BAND = (100e3, 10e6)
NOISE_FIT_BAND = (10e3, 10e6)

TRANSDUCER = "5p"
ADC_LOAD = "1p"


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


def by_code(rows, codes):
    """Rows keyed by their first number, which must be exactly the codes asked for."""
    table = {int(round(row[0])): row[1:] for row in rows}
    if len(rows) != len(codes) or sorted(table) != sorted(codes):
        raise BenchError(f"expected codes {sorted(codes)}, read {sorted(int(round(row[0])) for row in rows)}")
    return table


# fits

def vectors(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 4:
        raise BenchError("a fit needs two vectors of one length, four points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BenchError("a fit was given nan or inf")
    return frequency, values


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


def fit_single_pole(frequency, response):
    """A0 and the pole (Hz) of A0 / (1 + s/p), by least squares on 1/response, weighted as fit_poles."""
    frequency, response = vectors(frequency, np.asarray(response, dtype=complex))
    scale = float(frequency[-1])
    s = 1j * frequency / scale
    weight = np.abs(response)
    basis = np.column_stack([np.ones_like(s), s]) * weight[:, None]
    target = weight / response
    matrix = np.vstack([basis.real, basis.imag])
    (c0, c1), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    if c0 == 0 or c1 / c0 <= 0:
        raise BenchError(f"post-amplifier fit has no real pole (c0 {c0:.4g}, c1 {c1:.4g})")
    return 1 / c0, scale * c0 / c1


def fit_lines(codes, gains, inputs, transimpedance):
    """Rf, G, k, gi0 and dgi from the in-phase supply gain and x = v(in)/v(vdd) at several codes.

    In-phase gain (k - gi*Rf)*G/(1+G) and x = (k*G + gi*Rf)/(1+G) are both lines in the code,
    so G is the ratio of their slopes. transimpedance is -Rf*G/(1+G).
    """
    codes = np.asarray(codes, dtype=float)
    inphase = np.real(np.asarray(gains, dtype=complex))
    x = np.real(np.asarray(inputs, dtype=complex))
    if codes.size < 3 or inphase.size != codes.size or x.size != codes.size:
        raise BenchError("the supply fit needs the gain and the input at three codes or more")

    lines = np.column_stack([np.ones_like(codes), codes])
    (a0, a1), *_ = np.linalg.lstsq(lines, inphase, rcond=None)
    (x0, x1), *_ = np.linalg.lstsq(lines, x, rcond=None)
    if a1 >= 0 or x1 <= 0:
        raise BenchError(f"the supply gain does not fall as the code rises (slope {a1:.4g}, input slope {x1:.4g})")

    loop_gain = -a1 / x1
    g = loop_gain / (1 + loop_gain)
    rf = -transimpedance / g
    if rf <= 0:
        raise BenchError("the transimpedance has the wrong sign")
    return {"rf": rf, "loop_gain": loop_gain, "k": x0 + a0 / loop_gain, "gi0": (x0 - a0) / rf, "dgi": -a1 / (rf * g)}


def split_poles(rf, loop_gain, tia_pole, tia_q):
    """Input capacitance Ct and the inverter's output pole (Hz) behind the TIA's pole pair.

    With the inverter's gain G/(1 + s*To), the closed loop's denominator is
    1 + s*(Rf*Ct + To)/(1+G) + s^2*Rf*Ct*To/(1+G), and the larger time constant is
    taken as the input's, which carries the transducer.
    """
    b1 = 1 / (2 * math.pi * tia_pole * tia_q)
    b2 = 1 / (2 * math.pi * tia_pole) ** 2
    total, product = b1 * (1 + loop_gain), b2 * (1 + loop_gain)
    discriminant = total * total - 4 * product
    if discriminant < 0:
        raise BenchError(f"the TIA's poles (Q {tia_q:.3f}) do not split into an input and an output time constant")
    input_time = (total + math.sqrt(discriminant)) / 2
    output_time = product / input_time
    return input_time / rf, 1 / (2 * math.pi * output_time)


def fit_quadrature(codes, gains, inputs, parameters, ct, frequency):
    """Cq and the units' delay from the quadrature supply gain at several codes.

    Quadrature part -w*Rf*g*(Cq*(1 - x) - Cin*x - gi*delay) with Cin = Ct - Cq, so
    quadrature/(w*Rf*g) - Ct*x = -Cq + gi*delay, linear in Cq and the delay.
    """
    codes = np.asarray(codes, dtype=float)
    quadrature = np.imag(np.asarray(gains, dtype=complex))
    x = np.real(np.asarray(inputs, dtype=complex))
    g = parameters["loop_gain"] / (1 + parameters["loop_gain"])
    gi = parameters["gi0"] + codes * parameters["dgi"]
    target = quadrature / (2 * math.pi * frequency * parameters["rf"] * g) - ct * x
    (cq, delay), *_ = np.linalg.lstsq(np.column_stack([-np.ones_like(codes), gi]), target, rcond=None)
    if not 0 < cq < ct:
        raise BenchError(f"Cq of {cq * 1e12:.3g} pF does not fit within the input's {ct * 1e12:.3g} pF")
    return cq, delay


def fit_noise(frequency, density, ct):
    """White level (A/rtHz), flicker corner (Hz) and voltage noise (V/rtHz) of the input current noise.

    density^2 = white^2 * (1 + corner/f) + (voltage * 2*pi*f * Ct)^2, linear in its three
    coefficients, each row weighted by 1/density^2 so that the relative error is minimised.
    """
    frequency, density = vectors(frequency, np.asarray(density, dtype=float))
    power = density * density
    scale = float(frequency[-1])
    basis = np.column_stack([np.ones_like(frequency), scale / frequency, (frequency / scale) ** 2]) / power[:, None]
    (white, flicker, rising), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0 or rising < 0:
        raise BenchError(f"the input noise is not white, flicker and a rise with frequency ({white:.4g}, {flicker:.4g}, {rising:.4g})")
    return math.sqrt(white), flicker * scale / white, math.sqrt(rising) / (2 * math.pi * scale * ct)


def largest_difference(model_db, transistor_db, floor_db=FLOOR_DB):
    """Largest |model - transistors| in dB over the codes where the transistors exceed the floor, and its code."""
    if sorted(model_db) != sorted(transistor_db):
        raise BenchError("model and transistors were swept over different codes")
    counted = [code for code in sorted(transistor_db) if transistor_db[code] > floor_db]
    if not counted:
        raise BenchError(f"no code is above {floor_db} dB on the transistors")
    worst = max(counted, key=lambda code: abs(model_db[code] - transistor_db[code]))
    return abs(model_db[worst] - transistor_db[worst]), worst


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


def code_sources(vdd_node):
    # each code pin follows the supply as the kit's mux does
    return [f"ec{bit} c{bit} 0 {vdd_node} 0 0" for bit in (4, 3, 2, 1, 0)]


def set_code(code):
    return [f"alter ec{bit} gain = {(code >> bit) & 1}" for bit in (4, 3, 2, 1, 0)]


def supply_and_bias(vdd):
    return [
        f"vsup vsrc 0 dc {vdd:g} ac 1",
        "rsup vsrc vdd 1",
        f"vqsrc vqq 0 {chain.VQ:g}",
        "rvq vqq vq 1k",
        "iib vdd ibias 10u",
        "rib vdd ibias 10meg",
    ]


def core_deck(header, netlist, vdd):
    lines = [
        "hawkecho model characterisation: core supply gain, transimpedance and noise",
        f".include {header}",
        f".include {netlist}",
        "",
        "xcore vdd 0 in in rin rin vq c4 c3 c2 c1 c0 q4 q3 q2 q1 q0 trim vtia vref hawkecho_core",
        "xpost vdd 0 vtia vref outp outn nbias ncas hawkecho_postamp",
        "xbias vdd 0 ibias nbias ncas vrst hawkecho_bias",
        "xdet vdd 0 outp outn vrst 0 vdd dec hawkecho_detector",
        f"ctrans in 0 {TRANSDUCER}",
        "iin 0 in dc 0 ac 0",
        f"cloadp outp 0 {ADC_LOAD}",
        f"cloadn outn 0 {ADC_LOAD}",
        "vtrim trim 0 0",
        *supply_and_bias(vdd),
        *code_sources("vdd"),
        *[f"vq{bit} q{bit} 0 {vdd * ((16 >> bit) & 1):g}" for bit in (4, 3, 2, 1, 0)],
        "",
    ]
    # no save list, since .noise writes nothing under one
    lines += control_start([])

    # supply gain and input at the fit codes
    for code in SUPPLY_CODES:
        lines += set_code(code)
        lines += [
            "op",
            f'echo "@op {code} $&v(in) $&v(vtia) $&v(vref)"',
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let hs = (v(vtia)-v(vref))/v(vdd)",
            "let x = v(in)/v(vdd)",
            "let hs_re = real(hs)",
            "let hs_im = imag(hs)",
            "let x_re = real(x)",
            "let x_im = imag(x)",
            f'echo "@supply {code} $&hs_re $&hs_im $&x_re $&x_im"',
            "destroy all",
        ]

    # transimpedance
    lines += set_code(TRANSIMPEDANCE_CODE)
    lines += [
        "alter @vsup[acmag] = 0",
        "alter @iin[acmag] = 1",
        "ac dec 20 10k 300meg",
        "let zt = v(vtia)-v(vref)",
        "wrdata zt.txt zt",
        "destroy all",
    ]

    # input current noise, on the default solver
    lines += set_code(NOISE_CODE)
    lines += [
        "noise v(vtia,vref) iin dec 10 1k 100meg",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        'echo "@end"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def postamp_deck(header, netlist, vdd, vtia, vref):
    lines = [
        "hawkecho model characterisation: post-amplifier gain and pole",
        f".include {header}",
        f".include {netlist}",
        "",
        "xpost vdd 0 inp inn outp outn nbias ncas hawkecho_postamp",
        "xbias vdd 0 ibias nbias ncas vrst hawkecho_bias",
        "xdet vdd 0 outp outn vrst 0 vdd dec hawkecho_detector",
        f"cloadp outp 0 {ADC_LOAD}",
        f"cloadn outn 0 {ADC_LOAD}",
        f"vinp inp 0 dc {vtia:.6g} ac 0.5",
        f"vinn inn 0 dc {vref:.6g} ac 0.5 180",
        *supply_and_bias(vdd),
        "",
    ]
    lines += control_start(["v(outp)", "v(outn)"])
    lines += [
        "alter @vsup[acmag] = 0",
        "op",
        'echo "@common $&v(outp) $&v(outn)"',
        "ac dec 20 10k 1g",
        "let gain = v(outp)-v(outn)",
        "wrdata postamp.txt gain",
        'echo "@end"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_deck(osdi, parameters, vdd):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [
        "hawkecho model over the 32 codes",
        "* the transducer is part of the model's cin, so it has no capacitor here",
        "nmodel vdd 0 in outp outn hawkecho_model code=0",
        f".model hawkecho_model hawkecho {values}",
        f"vsup vsrc 0 dc {vdd:g} ac 1",
        "rsup vsrc vdd 1",
        f"cloadp outp 0 {ADC_LOAD}",
        f"cloadn outn 0 {ADC_LOAD}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
    ]
    for code in range(32):
        lines += [
            f"alter nmodel code = {code}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let gain = (v(outp)-v(outn))/v(vdd)",
            "let inphase = real(gain)",
            "let quadrature = imag(gain)",
            f'echo "@model {code} $&inphase $&quadrature"',
            "destroy all",
        ]
    lines += ['echo "@end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist, cells_file, vdd):
    lines = [
        "hawkecho transistors over the 32 codes",
        f".include {header}",
        f".include {netlist}",
        f".include {cells_file}",
        f".include {os.path.join(ROOT, 'cells', 'hawkecho.spice')}",
        "",
        "xdut vdd 0 in outp outn ibias vq trim cin4 cin3 cin2 cin1 cin0 qin4 qin3 qin2 qin1 qin0"
        " 0 0 0 0 0 0 0 0 0 0 0 0 dec hawkecho",
        *[f"vq{bit} qin{bit} 0 {vdd * ((16 >> bit) & 1):g}" for bit in (4, 3, 2, 1, 0)],
        f"ctrans in 0 {TRANSDUCER}",
        f"cloadp outp 0 {ADC_LOAD}",
        f"cloadn outn 0 {ADC_LOAD}",
        "vtrim trimq 0 0",
        "rtrim trimq trim 100",
        *supply_and_bias(vdd),
    ]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"vcin{bit} cinq{bit} 0 dc 0", f"rcin{bit} cinq{bit} cin{bit} 100"]
    lines.append("")
    lines += control_start(["v(outp)", "v(outn)", "v(vdd)"])
    for code in range(32):
        lines += chain.code_pin_lines(code, vdd)
        lines += [
            "op",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let gain = (v(outp)-v(outn))/v(vdd)",
            "let inphase = real(gain)",
            "let quadrature = imag(gain)",
            f'echo "@transistors {code} $&inphase $&quadrature"',
            "destroy all",
        ]
    lines += ['echo "@end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def characterise(run_dir, header, netlist, vdd):
    log = run_session(run_dir, "core", core_deck(header, netlist, vdd))
    operating = by_code(tagged(log, "@op", 4), SUPPLY_CODES)
    supply = by_code(tagged(log, "@supply", 5), SUPPLY_CODES)

    zt = measure.read_wrdata(os.path.join(run_dir, "zt.txt"))
    transimpedance, tia_pole, tia_q = fit_poles(*band(zt["frequency"], zt["zt"], *POLE_FIT_BAND))

    codes = list(SUPPLY_CODES)
    gains = [complex(supply[code][0], supply[code][1]) for code in codes]
    inputs = [complex(supply[code][2], supply[code][3]) for code in codes]
    parameters = fit_lines(codes, gains, inputs, transimpedance)
    ct, output_pole = split_poles(parameters["rf"], parameters["loop_gain"], tia_pole, tia_q)
    cq, delay = fit_quadrature(codes, gains, inputs, parameters, ct, FREQUENCY)
    parameters.update({"output_pole": output_pole, "unit_delay": delay, "cq": cq, "cin": ct - cq})

    noise = measure.read_wrdata(os.path.join(run_dir, "noise.txt"))
    white, corner, voltage = fit_noise(*band(noise["frequency"], noise["inoise_spectrum"], *NOISE_FIT_BAND), ct)

    vin, vtia, vref = operating[TRANSIMPEDANCE_CODE]
    log = run_session(run_dir, "postamp", postamp_deck(header, netlist, vdd, vtia, vref))
    common = tagged(log, "@common", 2)
    if len(common) != 1:
        raise BenchError("the post-amplifier gave no operating point")
    post = measure.read_wrdata(os.path.join(run_dir, "postamp.txt"))
    gain, pole = fit_single_pole(*band(post["frequency"], post["gain"], *POSTAMP_FIT_BAND))

    parameters.update(
        {
            "vdd_nominal": vdd,
            "vin": vin,
            "vcm": 0.5 * sum(common[0]),
            "gain": gain,
            "pole": pole,
            "noise_white": white,
            "noise_corner": corner,
            "noise_voltage": voltage,
        }
    )
    return parameters


def sweep(log, tag):
    rows = by_code(tagged(log, tag, 3), range(32))
    return {code: complex(*rows[code]) for code in range(32)}


def decibels(gains):
    if any(abs(gain) == 0 for gain in gains.values()):
        raise BenchError("a supply gain is exactly zero")
    return {code: 20 * math.log10(abs(gain)) for code, gain in gains.items()}


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    osdi = compiled_model()
    parameters = characterise(run_dir, header, netlist, vdd)

    model = sweep(run_session(run_dir, "model", model_deck(osdi, parameters, vdd)), "@model")

    with open(netlist) as handle:
        cells_file = os.path.join(run_dir, "standard_cells.spice")
        with open(cells_file, "w") as out:
            out.write(chain.standard_cells(handle.read()))
    transistors = sweep(run_session(run_dir, "transistors", transistor_deck(header, netlist, cells_file, vdd)), "@transistors")

    model_db, transistor_db = decibels(model), decibels(transistors)
    for code in range(32):
        print(
            f"code {code:2d} model {model_db[code]:8.2f} dB ({model[code].real:+.5f} {model[code].imag:+.5f}j)"
            f" transistors {transistor_db[code]:8.2f} dB ({transistors[code].real:+.5f} {transistors[code].imag:+.5f}j)"
        )
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    error, code = largest_difference(model_db, transistor_db)
    print(f"psr_error_code = {code}")
    print(f"psr_error_db = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

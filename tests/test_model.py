import importlib.util
import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def model(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def osdi(tmp_path):
    """The model compiled from its source into the test's own folder."""
    path = tmp_path / "hawkecho.osdi"
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "hawkecho.va"), "-o", str(path)], capture_output=True, text=True)
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return str(path)


# a channel with round numbers, close to the typical corner
CHANNEL = {
    "rf": 10e3,
    "loop_gain": 42.0,
    "k": 0.478,
    "supply_lead": 1.0e-11,
    "output_pole": 180e6,
    "gin": 0.6e-6,
    "input_loss": 6e-22,
    "input_dispersion": 4e-30,
    "cf": 27e-15,
    "unit_conductance": 0.045e-6,
    "unit_capacitance": 10e-15,
    "gi0": 30e-6,
    "dgi": 1.15e-6,
    "unit_delay": -1.0e-9,
    "supply_loss": -3.6e-22,
    "unit_loss": -4e-24,
    "array_loss": 3e-23,
    "supply_dispersion": -3e-30,
    "unit_dispersion": 6e-32,
    "cq0": 5.1e-12,
    "cin0": 5.4e-12,
    "dc": 53e-15,
    "ref_supply": 0.009,
    "ref_code": 80e-6,
    "ref_lag": 4e-9,
    "ref_tia": 0.0045,
    "ref_pole": 29e3,
}
INJECTOR_31 = [6.43179e-05, 3.38082e-05, 0.0124922, 0.00449888]
SERVICE = {"vdd_nominal": 1.8, "vin": 0.66, "vcm": 0.18, "gain": 2.0, "pole": 80e6, "doublet_pole": 7.7e6, "doublet_zero": 8.4e6, "noise_white": 1.8e-12, "noise_corner": 480e3, "noise_voltage": 2.9e-9}


def capacitances(channel, code, qcode):
    cq = channel["cq0"] + qcode * channel["dc"]
    cin = channel["cin0"] + (31 - qcode) * channel["dc"] + code * channel["unit_capacitance"]
    return cq, cq + cin


def tia(channel, code, qcode, frequency):
    """Closed loop at the TIA output: the denominator, rf*g and the in-phase supply gain."""
    s = 2j * math.pi * frequency
    _, ct = capacitances(channel, code, qcode)
    rf, loop_gain, cf = channel["rf"], channel["loop_gain"], channel["cf"]
    leak = (channel["gin"] + code * channel["unit_conductance"]) * rf
    scale = 1 + loop_gain + leak
    output_time = 1 / (2 * math.pi * channel["output_pole"])
    b1 = (rf * (ct + (1 + loop_gain) * cf) + output_time * (1 + leak)) / scale
    b2 = (output_time * rf * (ct + cf) - rf * channel["input_loss"]) / scale
    gi = channel["gi0"] + code * channel["dgi"]
    return 1 + s * b1 + s * s * b2, rf * loop_gain / scale, loop_gain / scale * ((1 + leak) * channel["k"] - gi * rf)


def injector_current(channel, code, qcode, frequency):
    """The supply's current into the held input, as the model writes it."""
    s = 2j * math.pi * frequency
    gi = channel["gi0"] + code * channel["dgi"]
    loss = channel["supply_loss"] + code * channel["unit_loss"] + qcode * channel["array_loss"]
    dispersion = channel["supply_dispersion"] + code * channel["unit_dispersion"]
    return gi * (1 - s * channel["unit_delay"]) + s * (channel["cq0"] + qcode * channel["dc"]) - s * s * loss + s**3 * dispersion


def supply_gain(channel, code, qcode, frequency, post=None):
    """The model's supply gain, written out from its node equation, at the TIA output or with a post-amplifier."""
    s = 2j * math.pi * frequency
    cq, ct = capacitances(channel, code, qcode)
    gi = channel["gi0"] + code * channel["dgi"]
    conductance = channel["gin"] + code * channel["unit_conductance"]
    admittance = 1 / channel["rf"] + conductance + s * (ct + channel["cf"]) - s * s * channel["input_loss"] + s**3 * channel["input_dispersion"]
    current = (
        injector_current(channel, code, qcode, frequency)
        - channel["k"] * (1 + s * channel["supply_lead"]) * admittance
    )
    denominator, transimpedance, inphase = tia(channel, code, qcode, frequency)
    output = -transimpedance * current / denominator
    if post is None:
        return output
    coupling = (channel["ref_supply"] + code * channel["ref_code"]) * (1 - s * channel["ref_lag"])
    reference = coupling + inphase / (1 + s / (2 * math.pi * channel["ref_pole"]))
    post_gain = postamp(frequency, post["gain"], post["pole"], post["doublet_pole"], post["doublet_zero"])
    return post_gain * ((1 - channel["ref_tia"]) * output - reference)


# transimpedance and post-amplifier fits

def test_pole_pair_known_answer(model):
    frequency = np.logspace(5, math.log10(30e6), 60)
    for z0, pole, quality in ((-9700.0, 95e6, 0.55), (-8400.0, 60e6, 0.3)):
        s = 1j * frequency / pole
        response = z0 / (1 + s / quality + s * s)
        fitted = model.fit_poles(frequency, response)
        assert fitted == pytest.approx((z0, pole, quality), rel=1e-6)


def test_pole_pair_refuses_garbage(model):
    frequency = np.logspace(5, 7, 20)
    response = -1e4 / (1 + 1j * frequency / 50e6)
    response[3] = np.nan
    with pytest.raises(model.BenchError):
        model.fit_poles(frequency, response)
    with pytest.raises(model.BenchError):
        model.fit_poles(frequency, -1e4 * (1 + 1j * frequency / 50e6))


def postamp(frequency, gain=2.0, pole=80e6, doublet_pole=7.7e6, doublet_zero=8.4e6):
    s = 1j * np.asarray(frequency)
    return gain * (1 + s / doublet_zero) / ((1 + s / pole) * (1 + s / doublet_pole))


def test_postamp_known_answer(model):
    frequency = np.logspace(5, math.log10(30e6), 50)
    for values in ((2.0, 80e6, 7.7e6, 8.4e6), (1.5, 60e6, 12e6, 9e6)):
        assert model.fit_postamp(frequency, postamp(frequency, *values)) == pytest.approx(values, rel=1e-6)


def test_postamp_refuses_a_zero_and_garbage(model):
    frequency = np.logspace(5, 7, 40)
    with pytest.raises(model.BenchError):
        model.fit_postamp(frequency, 2.0 * (1 + 1j * frequency / 52e6))
    with pytest.raises(model.BenchError):
        model.fit_postamp(frequency, -postamp(frequency))
    response = postamp(frequency)
    response[7] = np.nan
    with pytest.raises(model.BenchError):
        model.fit_postamp(frequency, response)


def test_split_known_answer(model):
    # the TIA's denominator written from the channel, then split back into Ct and To
    denominator = [tia(CHANNEL, 16, 16, frequency)[0] for frequency in (1e6, 2e6)]
    b1 = (denominator[0] - 1).imag / (2 * math.pi * 1e6)
    b2 = -(denominator[1] - 1).real / (2 * math.pi * 2e6) ** 2
    pole, quality = 1 / (2 * math.pi * math.sqrt(b2)), math.sqrt(b2) / b1
    ct, output_pole = model.split_poles(CHANNEL, 16, pole, quality)
    assert ct == pytest.approx(capacitances(CHANNEL, 16, 16)[1], rel=1e-6)
    assert output_pole == pytest.approx(CHANNEL["output_pole"], rel=1e-6)


def test_split_refuses_a_peaked_loop(model):
    with pytest.raises(model.BenchError):
        model.split_poles(CHANNEL, 16, 95e6, 5.0)


# block fits

def injector_admittances(channel, frequencies=(1e6, 5e6)):
    return {
        (code, qcode, frequency): injector_current(channel, code, qcode, frequency)
        for frequency in frequencies
        for code, qcode in ((0, 0), (31, 0), (0, 31))
    }


def test_injector_known_answer(model):
    fitted = model.fit_injector(injector_admittances(CHANNEL), 1e6, 5e6)
    for name in ("gi0", "dgi", "unit_delay", "cq0", "dc", "supply_loss", "unit_loss", "array_loss", "supply_dispersion", "unit_dispersion"):
        assert fitted[name] == pytest.approx(CHANNEL[name], rel=1e-5), name


def test_injector_delay_either_sign(model):
    for delay in (-2.5e-9, 1.7e-9):
        fitted = model.fit_injector(injector_admittances(dict(CHANNEL, unit_delay=delay), (2e6, 5e6)), 2e6, 5e6)
        assert fitted["unit_delay"] == pytest.approx(delay, rel=1e-6)


def test_injector_refuses_swapped_or_missing_points(model):
    table = injector_admittances(CHANNEL)

    def moved(first, second):
        result = dict(table)
        for frequency in (1e6, 5e6):
            result[(*first, frequency)], result[(*second, frequency)] = table[(*second, frequency)], table[(*first, frequency)]
        return result

    with pytest.raises(model.BenchError):
        model.fit_injector(moved((0, 0), (31, 0)), 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_injector(moved((0, 0), (0, 31)), 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_injector({key: value for key, value in table.items() if key != (0, 31, 5e6)}, 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_injector({**table, (0, 31, 1e6): complex(math.nan, 0)}, 1e6, 5e6)


FEEDBACK_CAPACITANCE = 11e-15  # Rf's own capacitance at fb, less its share across Rf


def input_admittances(channel, capacitance):
    """The current into in over v(in) at codes 0 and 31, with fb's share of the joined node left to feedback_admittances."""
    table = {}
    for code in (0, 31):
        for frequency in (1e6, 5e6):
            s = 2j * math.pi * frequency
            table[(code, frequency)] = (
                channel["gin"] + code * channel["unit_conductance"] + s * (capacitance + code * channel["unit_capacitance"])
                - s * s * channel["input_loss"] + s**3 * channel["input_dispersion"]
            )
    return table


def feedback_admittances(channel):
    return {frequency: 1 / channel["rf"] + 2j * math.pi * frequency * FEEDBACK_CAPACITANCE for frequency in (1e6, 5e6)}


def test_cubic_known_answer(model):
    a = (3e-5, 5e-12, -4e-22, 3e-30)
    values = {f: sum(c * (2j * math.pi * f) ** n for n, c in enumerate(a)) for f in (1e6, 5e6)}
    for fitted, expected in zip(model.fit_cubic(values, 1e6, 5e6), a):
        assert fitted == pytest.approx(expected, rel=1e-6)


def test_cubic_refuses_falling_frequencies_and_gaps(model):
    values = {1e6: 1 + 1j, 5e6: 2 + 3j}
    with pytest.raises(model.BenchError):
        model.fit_cubic(values, 5e6, 1e6)
    with pytest.raises(KeyError):
        model.fit_cubic({1e6: 1 + 1j}, 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_cubic({1e6: complex(math.nan, 0), 5e6: 1}, 1e6, 5e6)


def test_input_known_answer(model):
    omega = 2 * math.pi * 1e6
    transfer = complex(1 / CHANNEL["rf"], omega * CHANNEL["cf"])
    fitted = model.fit_input(input_admittances(CHANNEL, 12e-12), feedback_admittances(CHANNEL), transfer, 1e6, 5e6)
    assert fitted["rf"] == pytest.approx(CHANNEL["rf"], rel=1e-9)
    assert fitted["input_capacitance"] == pytest.approx(12e-12 + FEEDBACK_CAPACITANCE, rel=1e-6)
    for name in ("gin", "input_loss", "input_dispersion", "cf", "unit_conductance", "unit_capacitance"):
        assert fitted[name] == pytest.approx(CHANNEL[name], rel=1e-5), name


def test_input_refuses_wrong_signs_and_gaps(model):
    omega = 2 * math.pi * 1e6
    table, feedback = input_admittances(CHANNEL, 12e-12), feedback_admittances(CHANNEL)
    transfer = complex(1 / CHANNEL["rf"], omega * CHANNEL["cf"])
    with pytest.raises(model.BenchError):
        model.fit_input(table, feedback, complex(transfer.real, -transfer.imag), 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_input(table, feedback, -transfer, 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_input({key: value for key, value in table.items() if key != (31, 5e6)}, feedback, transfer, 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_input(table, {1e6: feedback[1e6]}, transfer, 1e6, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_input(table, feedback, complex(0, math.inf), 1e6, 5e6)


def test_loop_known_answer(model):
    # the inverter's pole lags both alike; k leads by 1e-11 s
    pole = 1 / (1 + 2j * math.pi * 1e6 / 150e6)
    lead = 1 + 2j * math.pi * 1e6 * 1e-11
    fitted = model.fit_loop(42 * 0.478 * lead * pole, -42 * pole, 1e6)
    assert fitted["loop_gain"] == pytest.approx(42 * pole.real, rel=1e-9)
    assert fitted["k"] == pytest.approx(0.478, rel=1e-9)
    assert fitted["supply_lead"] == pytest.approx(1e-11, rel=1e-6)


def test_loop_refuses_a_follower_and_a_wild_k(model):
    with pytest.raises(model.BenchError):
        model.fit_loop(complex(20, 0), complex(42, 0), 1e6)
    with pytest.raises(model.BenchError):
        model.fit_loop(complex(84, 0), complex(-42, 0), 1e6)
    with pytest.raises(model.BenchError):
        model.fit_loop(complex(-20, 0), complex(-42, 0), 1e6)


def reference_gains(channel, frequency, lag):
    inphase = {code: tia(channel, code, 16, frequency)[2] for code in (0, 31)}
    return {
        code: (channel["ref_supply"] + code * channel["ref_code"]) * (1 - 2j * math.pi * frequency * lag)
        + inphase[code] / (1 + 1j * frequency / channel["ref_pole"])
        for code in (0, 31)
    }


def test_reference_known_answer(model):
    inphase = {code: tia(CHANNEL, code, 16, 1e6)[2] for code in (0, 31)}
    fitted = model.fit_reference(reference_gains(CHANNEL, 1e6, 0.0), inphase, 1e6, reference_gains(CHANNEL, 5e6, CHANNEL["ref_lag"]), 5e6)
    for name in ("ref_supply", "ref_code", "ref_pole", "ref_lag"):
        assert fitted[name] == pytest.approx(CHANNEL[name], rel=1e-6), name
    assert model.inphase_gain(CHANNEL, 31) == pytest.approx(inphase[31], rel=1e-12)
    leading = model.fit_reference(reference_gains(CHANNEL, 1e6, 0.0), inphase, 1e6, reference_gains(CHANNEL, 5e6, -2e-9), 5e6)
    assert leading["ref_lag"] == pytest.approx(-2e-9, rel=1e-6)


def test_reference_refuses_a_reversed_replica(model):
    frequency = 1e6
    inphase = {0: 0.18, 31: -0.16}
    references = {code: 0.01 - inphase[code] / (1 + 1j * frequency / 29e3) for code in (0, 31)}
    with pytest.raises(model.BenchError):
        model.fit_reference(references, inphase, frequency)
    with pytest.raises(model.BenchError):
        model.fit_reference({0: 0.01}, inphase, frequency)
    good = {code: 0.01 + inphase[code] / (1 + 1j * frequency / 29e3) for code in (0, 31)}
    with pytest.raises(model.BenchError):
        model.fit_reference(good, inphase, frequency, {0: -0.01, 31: -0.01}, 5e6)
    with pytest.raises(model.BenchError):
        model.fit_reference(good, inphase, frequency, {0: 0.01}, 5e6)


# noise fit

def test_noise_known_answer(model):
    frequency = np.logspace(4, 7, 40)
    for white, corner, voltage in ((1.7e-12, 500e3, 1.8e-9), (2.2e-12, 50e3, 0.6e-9)):
        density = np.sqrt(white**2 * (1 + corner / frequency) + (voltage * 2 * np.pi * frequency * 13e-12) ** 2)
        fitted = model.fit_noise(frequency, density, 13e-12)
        assert fitted == pytest.approx((white, corner, voltage), rel=1e-6, abs=1e-15)


def test_noise_refuses_a_falling_floor(model):
    frequency = np.logspace(4, 6, 20)
    with pytest.raises(model.BenchError):
        model.fit_noise(frequency, 1e-12 * np.sqrt(frequency / 1e4), 13e-12)
    with pytest.raises(model.BenchError):
        model.fit_noise(frequency, np.full(20, np.inf), 13e-12)
    with pytest.raises(model.BenchError):
        model.fit_noise(frequency[:3], np.full(3, 1e-12), 13e-12)


# largest difference and the sweep's least gain

def test_largest_difference_known_answer(model):
    transistors = {code: -20.0 for code in range(32)}
    fitted = dict(transistors)
    fitted[7] = -21.5
    fitted[20] = -19.0
    assert model.largest_difference(fitted, transistors) == (pytest.approx(1.5), 7)


def test_largest_difference_either_order(model):
    transistors = {code: -20.0 for code in range(32)}
    first = {**transistors, 3: -22.0, 29: -21.0}
    second = {**transistors, 3: -21.0, 29: -17.5}
    assert model.largest_difference(first, transistors) == (pytest.approx(2.0), 3)
    assert model.largest_difference(second, transistors) == (pytest.approx(2.5), 29)
    assert model.largest_difference(transistors, second) == (pytest.approx(2.5), 29)


def test_largest_difference_skips_codes_under_the_floor(model):
    transistors = {code: -20.0 for code in range(32)}
    transistors[15] = -46.0
    fitted = {**transistors, 15: -30.0, 16: -20.5}
    assert model.largest_difference(fitted, transistors) == (pytest.approx(0.5), 16)
    transistors[15] = -44.9
    assert model.largest_difference(fitted, transistors) == (pytest.approx(14.9), 15)


def test_largest_difference_refuses_gaps(model):
    transistors = {code: -20.0 for code in range(32)}
    with pytest.raises(model.BenchError):
        model.largest_difference({code: -20.0 for code in range(31)}, transistors)
    with pytest.raises(model.BenchError):
        model.largest_difference({code: -50.0 for code in range(32)}, {code: -50.0 for code in range(32)})


def test_least_gain_either_order(model):
    gains = {code: complex(0.022 * (code - 9.3), 0.01) for code in range(32)}
    assert model.least_gain(gains) == 9
    gains = {code: complex(-0.022 * (code - 24.6), -0.01) for code in range(32)}
    assert model.least_gain(gains) == 25
    del gains[4]
    with pytest.raises(model.BenchError):
        model.least_gain(gains)


# log reader

def test_log_reader(model):
    with open(os.path.join(CASES, "model_core.log")) as handle:
        log = handle.read()
    points = [(*point, megahertz) for point in model.INJECTOR_POINTS for megahertz in (1, 5)]
    injector = model.by_key(model.tagged(log, "@injector", 7), points, 3)
    assert injector[(31, 0, 1)] == pytest.approx(INJECTOR_31)
    inputs = model.by_key(model.tagged(log, "@input", 4), [(0, 1), (0, 5), (31, 1), (31, 5)], 2)
    assert inputs[(0, 5)] == pytest.approx([1.57389e-06, 0.00039933])
    feedback = model.by_key(model.tagged(log, "@feedback", 3), [1, 5])
    assert feedback[5] == pytest.approx([0.000100032, 4.62213e-07])
    assert model.one(model.tagged(log, "@gain", 2), "@gain") == pytest.approx([-42.3327, 0.2914])


def test_log_reader_refuses_garbled_and_missing_lines(model):
    with open(os.path.join(CASES, "model_core.log")) as handle:
        log = handle.read()
    with pytest.raises(model.BenchError):
        model.tagged(log.replace("@injector 31 0 1 ", "@injector 31 0 1 nan "), "@injector", 7)
    with pytest.raises(model.BenchError):
        model.tagged(log.replace("@injector 31 0 1 ", "@injector 31 0 "), "@injector", 7)
    without = "\n".join(line for line in log.splitlines() if not line.startswith("@injector 0 31 5"))
    points = [(*point, megahertz) for point in model.INJECTOR_POINTS for megahertz in (1, 5)]
    with pytest.raises(model.BenchError):
        model.by_key(model.tagged(without, "@injector", 7), points, 3)
    with pytest.raises(model.BenchError):
        model.one(model.tagged(log + "\n@gain -40 0\n", "@gain", 2), "@gain")
    with pytest.raises(model.BenchError):
        model.one(model.tagged(log.replace("@supply", "@supplied"), "@supply", 2), "@supply")


# the compiled model against its equations

def test_compiled_model_follows_its_equations(model, osdi, tmp_path):
    parameters = {**CHANNEL, **SERVICE}
    log = model.run_session(str(tmp_path), "model", model.model_deck(osdi, parameters, 1.8, quadrature_code=16))
    inphase, quadrature = model.sweep(log, "@model"), model.sweep(log, "@qmodel")
    for code in range(32):
        assert inphase[code] == pytest.approx(supply_gain(CHANNEL, code, 16, 1e6, SERVICE), rel=1e-4, abs=1e-7), code
        assert quadrature[code] == pytest.approx(supply_gain(CHANNEL, 16, code, 5e6, SERVICE), rel=1e-4, abs=1e-7), code

    # the array moves capacitance from one side to the other, so Zt and noise keep still
    zt = {qcode: model.complex_row(row)[0] for qcode, row in model.by_key(model.tagged(log, "@ztmodel", 3), (0, 31)).items()}
    denominator, transimpedance, _ = tia(CHANNEL, 16, 0, 1e6)
    expected = -transimpedance / denominator * (1 - CHANNEL["ref_tia"]) * postamp(1e6)
    assert zt[0] == pytest.approx(expected, rel=1e-5)
    assert zt[31] == pytest.approx(zt[0], rel=1e-9)
    noise = {}
    for qcode in (0, 31):
        spectrum = model.measure.read_wrdata(str(tmp_path / f"model_noise_{qcode}.txt"))
        noise[qcode] = model.measure.band_noise(spectrum["frequency"], spectrum["inoise_spectrum"], 1e6, 10e6)
    assert noise[31] == pytest.approx(noise[0], rel=1e-9)
    ct = capacitances(CHANNEL, 16, 0)[1] + CHANNEL["cf"]
    band = 9e6
    power = 1.8e-12**2 * (1 + 480e3 * math.log(10) / band) + (2.9e-9 * 2 * math.pi * ct) ** 2 * (10e6**3 - 1e6**3) / (3 * band)
    assert noise[0] == pytest.approx(math.sqrt(power), rel=0.02)


def test_compiled_model_quadrature_step(model, osdi, tmp_path):
    # one qcode step moves a whole unit, so the output moves by w*Rf*g*dC at the TIA (with the unit's
    # driver loss), not (1 - x) of it
    parameters = {**CHANNEL, **SERVICE, "gain": 1.0, "pole": 1e12, "doublet_zero": 1e12, "doublet_pole": 1e12, "ref_tia": 0.0}
    log = model.run_session(str(tmp_path), "model", model.model_deck(osdi, parameters, 1.8, quadrature_code=16))
    quadrature = model.sweep(log, "@qmodel")
    denominator, transimpedance, _ = tia(CHANNEL, 16, 16, 5e6)
    s = 2j * math.pi * 5e6
    step = -transimpedance * (s * CHANNEL["dc"] - s * s * CHANNEL["array_loss"]) / denominator
    assert quadrature[17] - quadrature[16] == pytest.approx(step, rel=1e-4)


def test_missing_compiled_model_fails(model, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL_OSDI", str(tmp_path / "absent.osdi"))
    with pytest.raises(model.BenchError):
        model.compiled_model()


def test_stale_compiled_model_fails(model, tmp_path, monkeypatch):
    stale = tmp_path / "hawkecho.osdi"
    stale.write_bytes(b"")
    os.utime(stale, (0, 0))
    monkeypatch.setattr(model, "MODEL_OSDI", str(stale))
    with pytest.raises(model.BenchError):
        model.compiled_model()


# drift record

@pytest.fixture
def drift():
    spec = importlib.util.spec_from_file_location("drift", os.path.join(ROOT, "tools", "drift.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_drift_reads_the_parameters(drift):
    names = drift.model_parameters()
    assert "code" not in names and "qcode" not in names
    assert {"rf", "loop_gain", "cq0", "cin0", "dc", "gain", "pole", "noise_corner", "noise_voltage"} <= set(names)
    log = "code 15 model -36.50 dB\n" + "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(names))
    values = drift.read_parameters(log + "\npsr_error_db = 0.21\n", names)
    assert values == {name: index + 0.5 for index, name in enumerate(names)}


def test_drift_refuses_missing_and_garbled_parameters(drift):
    names = ["rf", "gain"]
    with pytest.raises(drift.DriftError):
        drift.read_parameters("rf = 1e4\n", names)
    with pytest.raises(drift.DriftError):
        drift.read_parameters("rf = 1e4\ngain = two\n", names)
    with pytest.raises(drift.DriftError):
        drift.read_parameters("rf = 1e4\ngain = nan\n", names)


def test_drift_null_either_end(drift):
    low = {code: complex(0.02 * (code - 3) + 0.001, 0.002) for code in range(32)}
    high = {code: complex(0.02 * (code - 28) - 0.001, -0.002) for code in range(32)}
    assert drift.nearest_null(low) == 3
    assert drift.nearest_null(high) == 28
    del high[5]
    with pytest.raises(drift.DriftError):
        drift.nearest_null(high)


def test_drift_corners_of_the_project(drift):
    corners = drift.process_corners("signoff/hawkecho.toml")
    assert [(corner["process"], corner["vdd"]) for corner in corners] == [("tt", 1.8), ("ss", 1.71), ("ff", 1.89)]
    assert [corner["process"] for corner in drift.process_corners("signoff/hawkecho.toml", ["ff", "tt"])] == ["ff", "tt"]
    with pytest.raises(drift.DriftError):
        drift.process_corners("signoff/hawkecho.toml", ["sf"])


def test_drift_shipped_gains_on_the_model(drift, model, tmp_path, monkeypatch, osdi):
    monkeypatch.setattr(drift, "OSDI", osdi)
    parameters = {**CHANNEL, **SERVICE}
    gains = drift.shipped_gains(model, parameters, 1.8, (15, 13), str(tmp_path))
    for frequency in (1e6, 5e6):
        expected = 20 * math.log10(abs(supply_gain(CHANNEL, 15, 13, frequency, SERVICE)))
        assert gains[frequency] == pytest.approx(expected, abs=1e-3)


def test_drift_page_marks_failures(drift):
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.71}
    good = {
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8},
        "shipped": (16, 13),
        "gain": {temperature: {1e6: -40.0 + temperature / 10, 5e6: -30.0} for temperature in (0, 27, 55, 85)},
        "best": {0: (15, 13), 27: (16, 13), 55: (16, 12), 85: (17, 12)},
        "agreement": {temperature: {"psr_error_db": 0.21, "qpsr_error_db": 1.0} for temperature in (0, 27, 55, 85)},
        "failures": {},
    }
    bad = {"corner": corner, "shipped": None, "gain": {}, "best": {}, "agreement": {}, "failures": {27: "no run"}}
    page = drift.markdown([good, bad], "python3 tools/drift.py doc/drift.md", False, 2)
    assert "| tt | 1.8 | 16, 13 | -40.0 (15, 13) | -37.3 (16, 13) | -34.5 (16, 12) | -31.5 (17, 12) |" in page
    assert "| tt | 1.8 | 16, 13 | -30.0 (15, 13) |" in page
    assert "| tt | 1.8 | 0.21, 1.00 | 0.21, 1.00 |" in page
    assert "| ss | 1.71 | failed | failed | failed | failed | failed |" in page
    assert "| ss | 27 | no run |" in page
    assert "generated by tools/drift.py" in page

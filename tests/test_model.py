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
    "loop_gain": 40.0,
    "k": 0.47,
    "gi0": 30e-6,
    "dgi": 1.1e-6,
    "unit_delay": 1.5e-9,
    "cq": 6e-12,
    "cin": 7e-12,
    "output_pole": 170e6,
}
CODES = [0, 16, 31]


def supply_response(channel, codes, frequency=1e6):
    """Supply gain and x = v(in)/v(vdd) of the model's equations at each code."""
    g = channel["loop_gain"] / (1 + channel["loop_gain"])
    omega = 2 * math.pi * frequency
    gains, inputs = [], []
    for code in codes:
        gi = channel["gi0"] + code * channel["dgi"]
        x = (channel["k"] * channel["loop_gain"] + gi * channel["rf"]) / (1 + channel["loop_gain"])
        quadrature = -omega * channel["rf"] * g * (
            channel["cq"] * (1 - x) - channel["cin"] * x - gi * channel["unit_delay"]
        )
        gains.append(complex((channel["k"] - gi * channel["rf"]) * g, quadrature))
        inputs.append(complex(x, 0.0))
    return gains, inputs


def tia_poles(channel):
    """Natural frequency (Hz) and Q of the TIA's denominator."""
    input_time = channel["rf"] * (channel["cq"] + channel["cin"])
    output_time = 1 / (2 * math.pi * channel["output_pole"])
    b1 = (input_time + output_time) / (1 + channel["loop_gain"])
    b2 = input_time * output_time / (1 + channel["loop_gain"])
    return 1 / (2 * math.pi * math.sqrt(b2)), math.sqrt(b2) / b1


def fit_all(model, channel):
    gains, inputs = supply_response(channel, CODES)
    transimpedance = -channel["rf"] * channel["loop_gain"] / (1 + channel["loop_gain"])
    result = model.fit_lines(CODES, gains, inputs, transimpedance)
    ct, output_pole = model.split_poles(result["rf"], result["loop_gain"], *tia_poles(channel))
    cq, delay = model.fit_quadrature(CODES, gains, inputs, result, ct, 1e6)
    result.update({"output_pole": output_pole, "unit_delay": delay, "cq": cq, "cin": ct - cq})
    return result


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


def test_single_pole_known_answer(model):
    frequency = np.logspace(5, 7, 40)
    fitted = model.fit_single_pole(frequency, 2.0 / (1 + 1j * frequency / 52e6))
    assert fitted == pytest.approx((2.0, 52e6), rel=1e-6)


def test_single_pole_refuses_a_zero(model):
    frequency = np.logspace(5, 7, 40)
    with pytest.raises(model.BenchError):
        model.fit_single_pole(frequency, 2.0 * (1 + 1j * frequency / 52e6))


# supply fit

def test_channel_known_answer(model):
    fitted = fit_all(model, CHANNEL)
    for name, value in CHANNEL.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_channel_delay_sign_and_size(model):
    for delay in (-2.5e-9, 0.0, 3e-9):
        fitted = fit_all(model, dict(CHANNEL, unit_delay=delay))
        assert fitted["unit_delay"] == pytest.approx(delay, abs=1e-14)


def test_channel_capacitances_apart(model):
    fitted = fit_all(model, dict(CHANNEL, cq=4e-12, cin=9e-12))
    assert fitted["cq"] == pytest.approx(4e-12, rel=1e-6)
    assert fitted["cin"] == pytest.approx(9e-12, rel=1e-6)


def test_channel_codes_in_any_order(model):
    gains, inputs = supply_response(CHANNEL, [31, 0, 16])
    result = model.fit_lines([31, 0, 16], gains, inputs, -CHANNEL["rf"] * 40 / 41)
    assert result["k"] == pytest.approx(CHANNEL["k"], rel=1e-6)
    assert result["dgi"] == pytest.approx(CHANNEL["dgi"], rel=1e-6)


def test_channel_refuses_a_rising_gain(model):
    gains, inputs = supply_response(CHANNEL, CODES)
    with pytest.raises(model.BenchError):
        model.fit_lines(CODES, [-gain.conjugate() for gain in gains], inputs, -9756.0)
    with pytest.raises(model.BenchError):
        model.fit_lines(CODES[:2], gains[:2], inputs[:2], -9756.0)
    with pytest.raises(model.BenchError):
        model.fit_lines(CODES, gains, inputs, 9756.0)


def test_split_refuses_a_peaked_loop(model):
    with pytest.raises(model.BenchError):
        model.split_poles(10e3, 40.0, 95e6, 5.0)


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


# largest difference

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


# log reader

def test_log_reader(model):
    with open(os.path.join(CASES, "model_core.log")) as handle:
        log = handle.read()
    supply = model.by_code(model.tagged(log, "@supply", 5), model.SUPPLY_CODES)
    assert supply[16] == pytest.approx([-0.00339969, 0.000918548, 0.47704, 6.36337e-06])
    assert model.by_code(model.tagged(log, "@op", 4), model.SUPPLY_CODES)[31][0] == pytest.approx(0.658681)


def test_log_reader_refuses_garbled_and_missing_lines(model):
    with open(os.path.join(CASES, "model_core.log")) as handle:
        log = handle.read()
    with pytest.raises(model.BenchError):
        model.tagged(log.replace("@supply 16 -0.00339969", "@supply 16 nan"), "@supply", 5)
    with pytest.raises(model.BenchError):
        model.tagged(log.replace("0.47704 6.36337E-06", "0.47704"), "@supply", 5)
    without = "\n".join(line for line in log.splitlines() if not line.startswith("@supply 31"))
    with pytest.raises(model.BenchError):
        model.by_code(model.tagged(without, "@supply", 5), model.SUPPLY_CODES)
    with pytest.raises(model.BenchError):
        model.by_code(model.tagged(log + "\n@supply 16 0 0 0 0\n", "@supply", 5), model.SUPPLY_CODES)


# the compiled model against its equations

def test_compiled_model_follows_its_equations(model, osdi, tmp_path):
    parameters = dict(CHANNEL, vdd_nominal=1.8, vin=0.66, vcm=0.18, gain=2.0, pole=52e6, noise_white=1.7e-12, noise_corner=500e3, noise_voltage=1.8e-9)
    deck = model.model_deck(osdi, parameters, 1.8)
    gains = model.sweep(model.run_session(str(tmp_path), "model", deck), "@model")

    frequency = 1e6
    expected, _ = supply_response(CHANNEL, range(32), frequency)
    post = parameters["gain"] / (1 + 1j * frequency / parameters["pole"])
    for code in range(32):
        assert gains[code] == pytest.approx(post * expected[code], rel=1e-5, abs=1e-9), code


def test_compiled_model_transimpedance_and_noise(model, osdi, tmp_path):
    parameters = dict(CHANNEL, vdd_nominal=1.8, vin=0.66, vcm=0.18, gain=2.0, pole=52e6, noise_white=1.7e-12, noise_corner=500e3, noise_voltage=1.8e-9)
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    deck = "\n".join(
        [
            "hawkecho model transimpedance and noise",
            "nmodel vdd 0 in outp outn hawkecho_model code=16",
            f".model hawkecho_model hawkecho {values}",
            "vsup vdd 0 dc 1.8",
            "iin 0 in dc 0 ac 1",
            ".control",
            f"pre_osdi {osdi}",
            "ac lin 3 1meg 3meg",
            "let zt = v(outp)-v(outn)",
            "let low_real = real(zt[0])",
            "let low_imag = imag(zt[0])",
            "let high_real = real(zt[2])",
            "let high_imag = imag(zt[2])",
            'echo "@zt $&low_real $&low_imag $&high_real $&high_imag"',
            "noise v(outp,outn) iin lin 2 10k 1meg",
            "setplot noise1",
            "let low = inoise_spectrum[0]",
            "let high = inoise_spectrum[1]",
            'echo "@noise $&low $&high"',
            'echo "@end"',
            ".endc",
            ".end",
        ]
    )
    log = model.run_session(str(tmp_path), "zt", deck + "\n")
    zt = model.tagged(log, "@zt", 4)[0]
    noise = model.tagged(log, "@noise", 2)[0]

    # Zt = -Rf*g/D(s) times the post-amplifier
    fast_pole, quality = tia_poles(CHANNEL)
    g = CHANNEL["loop_gain"] / (1 + CHANNEL["loop_gain"])
    for frequency, (real, imag) in ((1e6, zt[0:2]), (3e6, zt[2:4])):
        s = 1j * frequency / fast_pole
        expected = -CHANNEL["rf"] * g / (1 + s / quality + s * s) * 2.0 / (1 + 1j * frequency / 52e6)
        assert complex(real, imag) == pytest.approx(expected, rel=1e-5)

    ct = CHANNEL["cq"] + CHANNEL["cin"]
    for frequency, density in zip((10e3, 1e6), noise):
        expected = math.sqrt(1.7e-12**2 * (1 + 500e3 / frequency) + (1.8e-9 * 2 * math.pi * frequency * ct) ** 2)
        assert density == pytest.approx(expected, rel=1e-3)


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
    assert "code" not in names
    assert {"rf", "loop_gain", "cq", "cin", "gain", "pole", "noise_corner", "noise_voltage"} <= set(names)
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


def test_drift_page_marks_failures(drift):
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.71}
    good = {
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8},
        "shipped": 16,
        "gain": {0: -37.7, 27: -43.1, 55: -41.6, 85: -32.7},
        "best": {0: 15, 27: 16, 55: 16, 85: 17},
        "agreement": {0: 0.44, 27: 0.09, 55: 0.13, 85: 0.15},
        "failures": {},
    }
    bad = {"corner": corner, "shipped": None, "gain": {}, "best": {}, "agreement": {0: 0.2}, "failures": {27: "no run"}}
    page = drift.markdown([good, bad], "python3 tools/drift.py doc/drift.md")
    assert "| tt | 1.8 | 16 | -37.7 (15) | -43.1 (16) | -41.6 (16) | -32.7 (17) |" in page
    assert "| ss | 1.71 | failed | failed | failed | failed | failed |" in page
    assert "| ss | 27 | no run |" in page
    assert "generated by tools/drift.py" in page

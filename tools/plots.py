#!/usr/bin/env python3
"""Datasheet plots from signoff run folders.

Usage: plots.py OUT SPEC_DIR

SPEC_DIR is the spec folder of `signoff run signoff/hawkecho.toml`: ac/tt holds ac.txt,
noise/CORNER holds noise.txt, chain/CORNER holds chain.log, supply_gain.txt and
search_corner.txt (and shipping.log away from 27 C), and flow/tt holds the flow's own
picture of the routed trim engine.
"""

import importlib.util
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import measure  # noqa: E402


def chain_bench():
    """The chain bench's module, whose reader of tagged log lines the plots share."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "chain.py")
    spec = importlib.util.spec_from_file_location("chain", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sweep_of(chain_dir, tag="@sweep"):
    """A 32-code sweep from the corner's logs; the quadrature sweep away from 27 C is in shipping.log."""
    text = ""
    for name in ("chain.log", "shipping.log"):
        path = os.path.join(chain_dir, name)
        if os.path.isfile(path):
            with open(path) as handle:
                text += handle.read() + "\n"
    rows = chain_bench().tagged(text, tag)
    points = {int(row[0]): complex(row[1], row[2]) for row in rows}
    if len(rows) != 32 or sorted(points) != list(range(32)):
        raise SystemExit(f"plots: {chain_dir} holds no complete {tag[1:]}")
    return points


def transimpedance(out, ac_dir):
    data = measure.read_wrdata(os.path.join(ac_dir, "ac.txt"))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(data["frequency"], [20 * math.log10(abs(value)) for value in data["zt"]])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_ylim(40, 95)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "transimpedance.png"), dpi=100)


def code_sweep(out, chain_dirs, tag, xlabel, ylabel, name):
    """Supply to output over a 32-code sweep of the chain bench, one line a corner."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for chain_dir in chain_dirs:
        points = sweep_of(chain_dir, tag)
        codes = list(range(32))
        axes.plot(codes, [20 * math.log10(abs(points[code])) for code in codes], marker=".", label=os.path.basename(chain_dir))
    axes.axhline(-20, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=100)


def supply_gain(out, chain_dirs):
    code_sweep(out, chain_dirs, "@sweep", "code", "supply to output at 1 MHz (dB)", "supply_gain.png")


def quadrature_gain(out, chain_dirs):
    code_sweep(out, chain_dirs, "@qsweep", "quadrature code", "supply to output at 5 MHz (dB)", "quadrature_gain.png")


def trimmed_gain(out, chain_dirs):
    """Supply to output against frequency with both codes shipped, at each corner."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for chain_dir in chain_dirs:
        data = measure.read_wrdata(os.path.join(chain_dir, "supply_gain.txt"))
        axes.semilogx(data["frequency"], [20 * math.log10(abs(value)) for value in data["gain"]], label=os.path.basename(chain_dir))
    axes.axhline(-20, color="k", linewidth=0.8, linestyle="--")
    axes.axvspan(1e6, 10e6, color="0.92")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply to output after trim (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "trimmed_gain.png"), dpi=100)


def search(out, chain_dir):
    data = measure.read_wrdata(os.path.join(chain_dir, "search_corner.txt"))
    time = [value * 1e6 for value in data["time"]]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 4.5), sharex=True)
    top.plot(time, data["v(vdd)"], linewidth=0.6)
    top.set_ylabel("vdd (V)")
    middle.plot(time, [1e3 * value for value in data["vdiff"]], linewidth=0.6)
    middle.set_ylabel("outp - outn (mV)")
    bottom.plot(time, data["v(dec)"], linewidth=0.6, label="dec")
    bottom.plot(time, data["v(done)"], linewidth=0.6, label="done")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "search.png"), dpi=100)


def noise_density(out, noise_dirs):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for noise_dir in noise_dirs:
        data = measure.read_wrdata(os.path.join(noise_dir, "noise.txt"))
        axes.loglog(data["frequency"], [1e12 * value for value in data["inoise_spectrum"]], label=os.path.basename(noise_dir))
    axes.axvspan(1e6, 10e6, color="0.9")
    axes.set_yticks([2, 3, 5, 10, 20])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "noise.png"), dpi=100)


def trim_period(out, chain_dir, period, name):
    """One 1 us period of the tester's supply steps, counted from the period in which the search starts."""
    data = measure.read_wrdata(os.path.join(chain_dir, "search_corner.txt"))
    chain = chain_bench()
    clock = chain.CLOCK
    first_rise = chain.CLOCK_DELAY + (chain.START_EDGE - 8 + 16 * period) * clock
    window = [(first_rise - clock <= time <= first_rise + 17 * clock) for time in data["time"]]
    time = [(value - first_rise) / clock for value, keep in zip(data["time"], window) if keep]

    def picked(name, scale=1.0):
        return [scale * value for value, keep in zip(data[name], window) if keep]

    figure, axes = plt.subplots(4, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(time, picked("v(vdd)"), linewidth=0.8)
    axes[0].set_ylabel("vdd (V)")
    axes[1].plot(time, picked("vdiff", 1e3), linewidth=0.8)
    axes[1].set_ylabel("outp - outn (mV)")
    axes[2].plot(time, picked("v(xdut.cmp_clk)"), linewidth=0.8, label="cmp_clk")
    axes[2].plot(time, picked("v(xdut.cmp_rst)"), linewidth=0.8, label="cmp_rst")
    axes[2].set_ylabel("V")
    axes[2].legend(fontsize=7, loc="center right")
    axes[3].plot(time, picked("v(dec)"), linewidth=0.8)
    axes[3].set_ylabel("dec (V)")
    axes[3].set_xlabel(f"clock of period {period} (62.5 ns)")
    axes[3].set_xticks(range(0, 17, 2))
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=100)


def routed_logic(out, flow_dir):
    """The flow's picture of the routed engine, reduced to a small palette image."""
    picture = os.path.join(flow_dir, "orfs", "reports", "sky130hd", "trim_engine", "base", "final_routing.webp.png")
    with Image.open(picture) as image:
        width = 400
        height = round(image.height * width / image.width)
        image.convert("RGB").resize((width, height), Image.LANCZOS).quantize(colors=32).save(
            os.path.join(out, "trim_engine.png"), optimize=True
        )


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    out, spec_dir = sys.argv[1], sys.argv[2]
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    chain_dirs = [os.path.join(spec_dir, "chain", corner) for corner in corners]
    os.makedirs(out, exist_ok=True)
    transimpedance(out, os.path.join(spec_dir, "ac", "tt"))
    supply_gain(out, chain_dirs)
    quadrature_gain(out, chain_dirs)
    trimmed_gain(out, chain_dirs)
    search(out, chain_dirs[0])
    trim_period(out, chain_dirs[0], 3, "trim_period.png")
    trim_period(out, chain_dirs[0], 23, "trim_period_quadrature.png")
    noise_density(out, [os.path.join(spec_dir, "noise", corner) for corner in corners])
    routed_logic(out, os.path.join(spec_dir, "flow", "tt"))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Whole-filter ring-down: the bandpass samples that the ringdown bench fits, and its fit."""

import argparse
import importlib.util
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from plotting import PlotError, new_figure, save  # noqa: E402

# loaded by path, because this script has the bench's own file name
_spec = importlib.util.spec_from_file_location(
    "ringdown_fit", os.path.join(HERE, "..", "..", "benches", "ringdown.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def fitted_response(coefficients, drive, first, second):
    """The fitted difference equation run on the record's own drive from its first two samples.

    The filter part carries b1, b2 and the constant, and the feedthrough b0 u(n) is added to it."""
    a1, a2, b1, b2, *rest = coefficients
    feedthrough, constant = rest if rest else (0.0, 0.0)
    response = np.empty(len(drive))
    response[0] = first - feedthrough * drive[0]
    response[1] = second - feedthrough * drive[1]
    for n in range(2, len(drive)):
        response[n] = (-a1 * response[n - 1] - a2 * response[n - 2]
                       + b1 * drive[n - 1] + b2 * drive[n - 2] + constant)
    return response + feedthrough * np.asarray(drive)


def plot(wave, vdd, png):
    result = bench.ringdown(wave, vdd)
    instants, output, drive = bench.sample_record(wave, vdd)
    start, stop = result["window"]
    instants, output, drive = instants[start:stop], output[start:stop], drive[start:stop]
    coefficients = bench.arx_fit(output, drive)
    figures = bench.figures(coefficients)
    if abs(figures["f0_khz"] - result["f0_khz"]) > 1e-9 * result["f0_khz"]:
        raise PlotError("the plotted record is not the one that the bench fits")
    response = fitted_response(coefficients, drive, output[0], output[1])

    figure, (axis,) = new_figure()
    axis.plot(instants * 1e6, output * 1e3, "o", markersize=3, color="C0",
              label="bp_p - bp_n, once a clock, 30 ns before clk falls")
    axis.plot(instants * 1e6, response * 1e3, "-", linewidth=1, color="C3",
              label="fitted second-order response")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title("Ring-down of the whole filter")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right")
    text = (f"f0 = {figures['f0_khz']:.3f} kHz\nQ = {figures['q']:.3f}\n"
            f"peak gain = {figures['peak_gain_db']:.2f} dB\nzero = {figures['zero']:.4f}")
    axis.text(0.98, 0.05, text, transform=axis.transAxes, ha="right", va="bottom",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    figure.tight_layout()
    save(figure, png, "ringdown.py")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="ringdown.dat written by benches/ringdown.sp")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the run (V)")
    args = parser.parse_args(argv)
    try:
        figures = plot(bench.read_wrdata(args.data), args.vdd, args.png)
    except (PlotError, bench.FitError, KeyError, ValueError) as error:
        print(f"ringdown plot: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{name} = {figures[name]:.6g}" for name in ("f0_khz", "q", "peak_gain_db", "zero")))
    return 0


if __name__ == "__main__":
    sys.exit(main())

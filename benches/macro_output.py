#!/usr/bin/env python3
"""Bandpass differential output of the macro at its last once-a-clock sample, after the reset hold."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ringdown import SAMPLE_BEFORE_FALL  # noqa: E402
from waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

WAVES = ("time", "v(clk)", "v(bp_p)", "v(bp_n)", "v(xdut.rst)")
CYCLES_AFTER_RELEASE = 2


def last_sample(wave, vdd):
    """Output at the last sample instant, which must come at least two cycles after the release."""
    missing = set(WAVES) - set(wave)
    if missing:
        raise MeasurementError(f"waveform file lacks {sorted(missing)}")
    time = wave["time"]
    held = np.nonzero(wave["v(xdut.rst)"] > vdd / 2)[0]
    if len(held) == 0 or held[-1] + 1 >= len(time):
        raise MeasurementError("the integrators are never released")
    release = time[held[-1] + 1]

    instants = crossings(time, wave["v(clk)"], vdd / 2, rising=False) - SAMPLE_BEFORE_FALL
    after = instants[instants > release]
    if len(after) <= CYCLES_AFTER_RELEASE:
        raise MeasurementError(f"{len(after)} samples after the release")
    instant = after[-1]
    output = np.interp(instant, time, wave["v(bp_p)"] - wave["v(bp_n)"])
    return instant, output


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        wave = read_wrdata(os.path.join(folder, "macro_output.dat"))
        _, output = last_sample(wave, vdd)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"macro_output: {error}", file=sys.stderr)
        return 1
    print(f"output_before_pulse_mv = {output * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

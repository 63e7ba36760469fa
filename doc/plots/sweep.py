#!/usr/bin/env python3
"""Swept-tone response of the model at the three corners."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import CORNERS, PlotError, corner_main, new_figure, save  # noqa: E402

HEADER = ("frequency_hz", "magnitude_db", "phase_deg")
LOW_HZ, HIGH_HZ = 50e3, 150e3


def check_span(tables):
    for corner, table in tables.items():
        frequency = table["frequency_hz"]
        if frequency[0] > LOW_HZ * 1.001 or frequency[-1] < HIGH_HZ * 0.999:
            raise PlotError(f"sweep at {corner} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                            f"not over {LOW_HZ:g} to {HIGH_HZ:g} Hz")


def plot(tables, png):
    check_span(tables)
    figure, (magnitude, phase) = new_figure(rows=2)
    for corner in CORNERS:
        table = tables[corner]
        magnitude.plot(table["frequency_hz"] / 1e3, table["magnitude_db"], label=corner)
        phase.plot(table["frequency_hz"] / 1e3, table["phase_deg"], label=corner)
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.set_title("Swept-tone response of the bandpass output, model")
    magnitude.legend(loc="upper right")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (kHz)")
    phase.set_xlim(LOW_HZ / 1e3, HIGH_HZ / 1e3)
    for axis in (magnitude, phase):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, png, "sweep.py")


def main(argv=None):
    return corner_main(argv, __doc__, "sweep", HEADER, plot)


if __name__ == "__main__":
    sys.exit(main())

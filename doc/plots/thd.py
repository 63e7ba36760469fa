#!/usr/bin/env python3
"""THD of the model against differential output amplitude at the three corners."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import CORNERS, PlotError, corner_main, new_figure, save  # noqa: E402

HEADER = ("output_vpp", "thd_db")
ROW_VPP, ROW_DB = 0.4, -50.0


def plot(tables, png):
    for corner, table in tables.items():
        if table["output_vpp"][-1] < ROW_VPP:
            raise PlotError(f"THD at {corner} stops at {table['output_vpp'][-1]:g} Vpp, "
                            f"below {ROW_VPP:g} Vpp")

    figure, (axis,) = new_figure()
    for corner in CORNERS:
        axis.plot(tables[corner]["output_vpp"] * 1e3, tables[corner]["thd_db"], marker=".",
                  label=corner)
    axis.plot([ROW_VPP * 1e3], [ROW_DB], "kx", markersize=10, markeredgewidth=2,
              label=f"stretch row, at most {ROW_DB:g} dB at {ROW_VPP * 1e3:g} mVpp")
    axis.set_xlabel("differential output (mVpp)")
    axis.set_ylabel("THD (dB)")
    axis.set_title("Distortion of the bandpass output, model")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout()
    save(figure, png, "thd.py")


def main(argv=None):
    return corner_main(argv, __doc__, "thd", HEADER, plot)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Whole-filter ring-down of one corner, and the model of the same corner compared with it."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_params  # noqa: E402
import ringdown  # noqa: E402
import run_model  # noqa: E402
from waveform import MeasurementError, read_wrdata  # noqa: E402

SIMULATORS = ("icarus", "verilator")
THD_OUTPUT_VPP = 0.4
TRANSISTOR_FIGURES = ringdown.FIGURES
WAVES = {"time", "v(clk)", "v(in_p)", "v(in_n)", "v(bp_p)", "v(bp_n)", "v(lp_p)", "v(lp_n)",
         "v(xdut.rst)", "v(xdut.vbn)", "v(xdut.vbp)", "v(pd)", "i(vdd)"}


def start_ringdown(folder, header, netlist):
    """Starts the transistor ring-down, which runs while the block benches and the model run."""
    work = os.path.join(folder, "ringdown")
    os.makedirs(work, exist_ok=True)
    source = os.path.join(model_params.ROOT, "benches", "ringdown.sp")
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(model_params.compose(source, header, netlist))
    log = open(os.path.join(work, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT), work


def finish_ringdown(process, work, vdd):
    if process.wait() != 0:
        raise MeasurementError(f"ngspice failed on the ring-down (see {work}/run.log)")
    with open(os.path.join(work, "run.log")) as handle:
        if model_params.STOPPED.search(handle.read()):
            raise MeasurementError(f"ngspice stopped in the ring-down (see {work}/run.log)")
    wave = read_wrdata(os.path.join(work, "ringdown.dat"))
    missing = WAVES - set(wave)
    if missing:
        raise MeasurementError(f"the ring-down record lacks {sorted(missing)}")
    return ringdown.ringdown(wave, vdd)


def compare(transistor_value, model_results, figure="f0_khz"):
    """The larger of the simulators' errors in one figure against the transistors, in percent."""
    if not model_results:
        raise MeasurementError("no model result to compare")
    return max(abs(result[figure] / transistor_value - 1) * 100 for result in model_results.values())


def model_figures(params, folder):
    results, distortion = {}, {}
    for simulator in SIMULATORS:
        work = os.path.join(folder, "model", simulator)
        os.makedirs(work, exist_ok=True)
        results[simulator] = run_model.ringdown(params, simulator, work)
        distortion[simulator] = run_model.thd(params, simulator, work, THD_OUTPUT_VPP)
    return results, distortion


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"ringdown: no corner to run ({error})", file=sys.stderr)
        return 1

    process, work = start_ringdown(folder, header, netlist)
    try:
        return measure(process, work, folder, header, netlist, vdd, corner)
    finally:
        if process.poll() is None:
            process.kill()


def measure(process, work, folder, header, netlist, vdd, corner):
    failed = False
    try:
        values, table = model_params.collect(folder, header, netlist)
        params = os.path.join(folder, "model.params")
        model_params.write_parameters(params, values, table, corner)
    except (MeasurementError, OSError) as error:
        print(f"ringdown: model parameters: {error}", file=sys.stderr)
        params, failed = None, True

    try:
        transistor = finish_ringdown(process, work, vdd)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1
    for name in TRANSISTOR_FIGURES:
        print(f"{name} = {transistor[name]:.6g}")
    if failed:
        return 1

    try:
        results, distortion = model_figures(params, folder)
        f0_error_pct = compare(transistor["f0_khz"], results)
        q_error_pct = compare(transistor["q"], results, "q")
    except (MeasurementError, run_model.ModelError, OSError, ValueError) as error:
        print(f"ringdown: model: {error}", file=sys.stderr)
        return 1
    print(f"model_f0_error_pct = {f0_error_pct:.4g}")
    print(f"model_q_error_pct = {q_error_pct:.4g}")
    print(f"model_thd_db = {max(distortion.values()):.4g}")
    for simulator in SIMULATORS:
        print(f"model_f0_khz_{simulator} = {results[simulator]['f0_khz']:.6g}")
        print(f"model_q_{simulator} = {results[simulator]['q']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

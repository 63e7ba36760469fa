#!/usr/bin/env python3
"""Ring-down figures of the whole filter from the samples that benches/ringdown.sp writes."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

CLOCK_HZ = 1.0e6
SAMPLE_BEFORE_FALL = 30e-9
RECORD_CYCLES = 100
PULSE_LEAD = 2
SETTLED_BIAS_V = 2e-3
SETTLED_CM_V = 5e-3
FIT_RESIDUAL = 1e-3

FIGURES = ("f0_khz", "q", "peak_gain_db", "zero", "power_uw", "output_before_pulse_mv", "wakeup_us")

FitError = MeasurementError


def arx_fit(output, drive):
    """Least squares of y(n) = -a1 y(n-1) - a2 y(n-2) + b0 u(n) + b1' u(n-1) + b2' u(n-2) + c.

    Returns a1, a2, b1, b2, b0 and c, where b1 = b1' - a1 b0 and b2 = b2' - a2 b0 belong to the
    filter alone: a direct feedthrough b0 of the input into the output sample adds b0 D(z) to the
    fitted numerator."""
    output = np.asarray(output, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if len(output) != len(drive) or len(output) < 8:
        raise FitError("too few samples for a second-order fit")
    columns = [-output[1:-1], -output[:-2], drive[1:-1], drive[:-2], np.ones(len(output) - 2), drive[2:]]

    # a pulse in the first two samples has no row of its own, so no feedthrough can be told apart
    if not np.any(drive[2:]):
        columns.pop()
    regressors = np.column_stack(columns)
    scale = np.linalg.norm(regressors, axis=0)
    if not np.all(scale > 0):
        raise FitError("the record does not excite every coefficient")
    solution, _, rank, _ = np.linalg.lstsq(regressors / scale, output[2:], rcond=None)
    if rank < len(columns):
        raise FitError("the record does not excite every coefficient")
    solution /= scale

    # a record that no second-order equation describes, such as a clipped one, gives no figure
    residual = np.sqrt(np.mean((output[2:] - regressors @ solution) ** 2) / np.mean(output[2:] ** 2))
    if residual > FIT_RESIDUAL:
        raise FitError(f"the fit leaves {residual * 100:.3g} % rms of the record unexplained")
    a1, a2, b1, b2, constant, *feedthrough = solution
    b0 = feedthrough[0] if feedthrough else 0.0
    return np.array([a1, a2, b1 - a1 * b0, b2 - a2 * b0, b0, constant])


def figures(coefficients, clock_hz=CLOCK_HZ):
    """f0, Q, peak gain and zero of the filter from a1, a2, b1 and b2 (any further terms are left out)."""
    a1, a2, b1, b2 = coefficients[:4]
    poles = np.roots([1.0, a1, a2])
    if abs(poles[0].imag) < 1e-12 or np.max(np.abs(poles)) >= 1.0:
        raise FitError(f"no complex pole pair inside the unit circle: {poles}")
    if b1 == 0:
        raise FitError("numerator has no first-order term")
    radius = abs(poles[0])
    angle = abs(np.angle(poles[0]))
    period = 1.0 / clock_hz
    sigma = -math.log(radius) / period
    omega_d = angle / period
    omega_0 = math.hypot(sigma, omega_d)
    omega = np.linspace(1e-4, math.pi, 200001)
    z_inv = np.exp(-1j * omega)
    response = (b1 * z_inv + b2 * z_inv**2) / (1.0 + a1 * z_inv + a2 * z_inv**2)
    return {
        "f0_khz": omega_0 / (2 * math.pi) / 1e3,
        "q": omega_0 / (2 * sigma),
        "peak_gain_db": 20 * math.log10(np.max(np.abs(response))),
        "zero": -b2 / b1,
    }


def sample_record(wave, vdd):
    """Bandpass and input once per clock, in the last 100 ns of phase 1 (clk high)."""
    edges = crossings(wave["time"], wave["v(clk)"], vdd / 2, rising=False)
    if len(edges) < RECORD_CYCLES + 5:
        raise FitError(f"only {len(edges)} clock edges in the record")
    instants = edges - SAMPLE_BEFORE_FALL
    output = np.interp(instants, wave["time"], wave["v(bp_p)"] - wave["v(bp_n)"])
    drive = np.interp(instants, wave["time"], wave["v(in_p)"] - wave["v(in_n)"])
    return instants, output, drive


def settling_traces(wave):
    """The bias lines and both output common modes, each with its settling band."""
    traces = [(name, wave[name], SETTLED_BIAS_V) for name in ("v(xdut.vbn)", "v(xdut.vbp)")]
    traces += [(f"{stage} common mode", (wave[f"v({stage}_p)"] + wave[f"v({stage}_n)"]) / 2, SETTLED_CM_V)
               for stage in ("bp", "lp")]
    return traces


def settled_at_release(wave, instants, release):
    """Bias and both output common modes hold their final values when the integrators start."""
    before = instants[instants < release]
    if len(before) == 0:
        raise FitError("no clock sample before the release")
    moments = np.array([before[-1], instants[-1]])

    # once a clock, at the bandpass sample instant, because the common modes step with the phases
    for label, trace, limit in settling_traces(wave):
        start, end = np.interp(moments, wave["time"], trace)
        if abs(start - end) > limit:
            raise FitError(f"{label} moves {abs(start - end) * 1e3:.2f} mV after the release")


def wake_up(wave, instants, fall, release):
    """Time from pd falling to the first clock sample from which the bias and both output common
    modes stay within their settling bands of their final values up to the release."""
    window = instants[(instants > fall) & (instants < release)]
    if len(window) == 0:
        raise FitError("no clock sample between pd falling and the release")
    away = np.zeros(len(window), dtype=bool)
    for _, trace, limit in settling_traces(wave):
        final = np.interp(instants[-1], wave["time"], trace)
        away |= np.abs(np.interp(window, wave["time"], trace) - final) > limit
    if away[-1]:
        raise FitError("bias or common mode not settled at the release")
    unsettled = np.nonzero(away)[0]
    settled = window[unsettled[-1] + 1] if len(unsettled) else window[0]
    return (settled - fall) * 1e6


def fit_window(drive):
    """First and past-the-last sample of the fit: from two samples before the pulse, so that the
    pulse sample has a row of its own, to 100 cycles after the sample before the pulse."""
    pulse = np.nonzero(np.abs(drive) > 0.5 * np.max(np.abs(drive)))[0]
    if len(pulse) == 0 or pulse[0] < PULSE_LEAD:
        raise FitError("no input pulse inside the record")
    start = pulse[0] - PULSE_LEAD
    stop = pulse[0] + RECORD_CYCLES + 1
    if stop > len(drive):
        raise FitError("the record ends before 100 us of ring-down")
    return start, stop


def ringdown(wave, vdd):
    time = wave["time"]
    rst = wave["v(xdut.rst)"]
    released = np.nonzero(rst > vdd / 2)[0]
    if len(released) == 0 or released[-1] + 1 >= len(time):
        raise FitError("the integrators are never released")
    release = time[released[-1] + 1]
    instants, output, drive = sample_record(wave, vdd)
    start, stop = fit_window(drive)
    if instants[start + 1] <= release:
        raise FitError("no input pulse after the release")
    settled_at_release(wave, instants, release)
    falls = crossings(time, wave["v(pd)"], vdd / 2, rising=False)
    if len(falls) != 1 or falls[0] >= release:
        raise FitError(f"pd falls {len(falls)} times, where once before the release is needed")
    result = figures(arx_fit(output[start:stop], drive[start:stop]))
    result["window"] = (start, stop)
    result["output_before_pulse_mv"] = output[start + PULSE_LEAD - 1] * 1e3
    result["wakeup_us"] = wake_up(wave, instants, falls[0], release)
    window = (time >= instants[start]) & (time <= instants[stop - 1])
    current = np.trapezoid(wave["i(vdd)"][window], time[window]) / np.ptp(time[window])
    result["power_uw"] = abs(current) * vdd * 1e6
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        wave = read_wrdata(os.path.join(folder, "ringdown.dat"))
        missing = {"time", "v(clk)", "v(in_p)", "v(in_n)", "v(bp_p)", "v(bp_n)", "v(lp_p)",
                   "v(lp_n)", "v(xdut.rst)", "v(xdut.vbn)", "v(xdut.vbp)", "v(pd)", "i(vdd)"} - set(wave)
        if missing:
            raise FitError(f"waveform file lacks {sorted(missing)}")
        result = ringdown(wave, vdd)
    except (FitError, KeyError, ValueError) as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Clock generator power-down figures from the waveform that benches/clkgen_pd.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from clock_timing import (PHASE_LINES, TimingError, intersection, nearest_delay, phase_spans,  # noqa: E402
                          read_columns, smallest_gap, time_and_supply)
from waveform import crossings  # noqa: E402

SETTLE_S = 1.5e-6
ENTRY_S = 100e-9
# the first phase after pd falls is phase 1, up to 1 us later, and four phase changes follow it
WAKE_S = 3.1e-6
PHASE_S = 0.5e-6
MAX_LEAD_S = 100e-9
CURRENT = "i(vsense)"


def power_down_windows(time, pd, vdd):
    """Spans with pd high, each from ENTRY_S after it rises (or SETTLE_S) to its fall."""
    rises = crossings(time, pd, 0.5 * vdd, rising=True)
    falls = crossings(time, pd, 0.5 * vdd, rising=False)
    starts = list(rises)
    if pd[0] > 0.5 * vdd:
        starts.insert(0, SETTLE_S - ENTRY_S)
    windows = []
    for start in starts:
        later = falls[falls > start]
        end = later[0] if later.size else time[-1]
        if end > start + ENTRY_S:
            windows.append((start + ENTRY_S, end))
    return windows, falls[falls > SETTLE_S]


def off_error(time, data, vdd, windows):
    """Largest distance of a phase line, rst or rstb from its power-down rail, in % of vdd."""
    rails = {"rst": vdd, "rstb": 0.0}
    for lines in PHASE_LINES.values():
        for role, name in lines.items():
            rails[name] = vdd if role.endswith("_b") else 0.0
    worst = 0.0
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise TimingError(f"no sample in power-down from {start * 1e9:.0f} ns")
        for name, rail in rails.items():
            worst = max(worst, float(np.max(np.abs(data[name][inside] - rail))))
    return 100.0 * worst / vdd


def mean_current(time, current, clock_rises, windows):
    """Supply current averaged over the whole clock cycles within power-down."""
    charge = 0.0
    span = 0.0
    for start, end in windows:
        edges = clock_rises[(clock_rises >= start) & (clock_rises <= end)]
        if edges.size < 2:
            continue
        grid = np.linspace(edges[0], edges[-1], 20001)
        charge += np.trapezoid(np.interp(grid, time, current), grid)
        span += edges[-1] - edges[0]
    if span == 0.0:
        raise TimingError("no whole clock cycle in power-down")
    return charge / span


def wake_figures(time, data, vdd, falls):
    """Non-overlap, early lead and shortest fully-on phase over the first WAKE_S after each fall of pd."""
    if not falls.size:
        raise TimingError("pd never falls after the record settles")
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    gaps, leads, on_times = [], [], []
    rises = crossings(time, data["pd"], mid, rising=True)
    for fall in falls:
        # a phase that starts within WAKE_S must also end before pd rises again
        end = fall + WAKE_S
        if end + PHASE_S > time[-1] or np.any((rises > fall) & (rises < end + PHASE_S)):
            raise TimingError(f"pd is not low for {(WAKE_S + PHASE_S) * 1e6:.1f} us after it falls at "
                              f"{fall * 1e9:.0f} ns")
        active = {}
        for phase, lines in PHASE_LINES.items():
            spans, fully_on = phase_spans(time, data, lines, low, high, fall)
            active[phase] = [span for span in spans if span[0] < end]
            for span in active[phase]:
                held = intersection([span], fully_on)
                on_times.append(sum(stop - start for start, stop in held))

            for early_name, late_name, rising in ((lines["early"], lines["late"], False),
                                                  (lines["early_b"], lines["late_b"], True)):
                reference = crossings(time, data[early_name], mid, rising)
                reference = reference[(reference > fall) & (reference < end)]
                events = crossings(time, data[late_name], mid, rising)
                if reference.size:
                    leads.append(nearest_delay(reference, events, MAX_LEAD_S).min())
        gaps.append(smallest_gap(active[1], active[2]))
    if not on_times:
        raise TimingError("no phase after pd falls")
    if not leads:
        raise TimingError("no early phase ends after pd falls")
    return min(gaps), min(leads), min(on_times)


def power_down_figures(data):
    lines = [line for phase in PHASE_LINES.values() for line in phase.values()]
    time, vdd = time_and_supply(data, ["clk", "pd", "rst", "rstb", "vdd", CURRENT] + lines)
    windows, falls = power_down_windows(time, data["pd"], vdd)
    if not windows:
        raise TimingError("pd is never high after the record settles")
    clock_rises = crossings(time, data["clk"], 0.5 * vdd, rising=True)
    gap, lead, on_time = wake_figures(time, data, vdd, falls)
    return {
        "pd_off_error_pct": off_error(time, data, vdd, windows),
        "pd_current_ua": mean_current(time, data[CURRENT], clock_rises, windows) * 1e6,
        "wake_nonoverlap_ns": gap * 1e9,
        "wake_early_ns": lead * 1e9,
        "wake_phase_ns": on_time * 1e9,
    }


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} WAVEFORM_FILE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if os.path.isabs(argv[1]) else os.path.join(folder, argv[1])
    try:
        figures = power_down_figures(read_columns(path))
    except TimingError as error:
        print(f"clkgen_pd: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

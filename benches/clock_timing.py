#!/usr/bin/env python3
"""Clock generator and reset release figures from the waveforms that benches/clkgen.sp and benches/bpf_ctrl.sp write."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

SETTLE_S = 1.5e-6
MAX_SAMPLE_DELAY_S = 100e-9
PHASE_LINES = {
    1: {"late": "p1", "early": "p1e", "late_b": "p1b", "early_b": "p1eb"},
    2: {"late": "p2", "early": "p2e", "late_b": "p2b", "early_b": "p2eb"},
}


TimingError = MeasurementError


def read_columns(path):
    """Waveform columns keyed by node name, v(p1) read as p1."""
    data = read_wrdata(path)
    return {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: value
            for name, value in data.items()}


def intervals(time, value, level, active_high, start_after):
    """Complete intervals in which a line is past level towards its active side."""
    starts = crossings(time, value, level, rising=active_high)
    ends = crossings(time, value, level, rising=not active_high)
    result = []
    for start in starts[starts > start_after]:
        later = ends[ends > start]
        if later.size:
            result.append((start, later[0]))
    return result


def union(spans):
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def intersection(first, second):
    result = []
    for a_start, a_end in first:
        for b_start, b_end in second:
            start, end = max(a_start, b_start), min(a_end, b_end)
            if end > start:
                result.append((start, end))
    return result


def smallest_gap(first, second):
    """Least time from the end of an interval of one group to the start of the next of the other, negative on overlap."""
    gaps = []
    for later, earlier in ((second, first), (first, second)):
        for start, _ in later:
            before = [span for span in earlier if span[0] < start]
            if before:
                gaps.append(start - max(before)[1])
    if len(gaps) < 4:
        raise TimingError("fewer than four phase changes in the record")
    return min(gaps)


def nearest_delay(reference, events, limit):
    """Signed delay from each reference time to the nearest event, which must lie within limit."""
    delays = []
    for moment in reference:
        if not events.size:
            raise TimingError("no event near a reference edge")
        delay = events[np.argmin(np.abs(events - moment))] - moment
        if abs(delay) > limit:
            raise TimingError(f"no event within {limit * 1e9:.0f} ns of the edge at {moment * 1e9:.1f} ns")
        delays.append(delay)
    if not delays:
        raise TimingError("no reference edge in the record")
    return np.array(delays)


def edge_times(time, value, low, high, start_after):
    """10-90 % times of every complete rising and falling edge."""
    result = []
    for rising in (True, False):
        first = crossings(time, value, low if rising else high, rising)
        last = crossings(time, value, high if rising else low, rising)
        for end in last[last > start_after]:
            begun = first[first < end]
            if begun.size:
                result.append(end - begun[-1])
    if not result:
        raise TimingError("no complete edge in the record")
    return result


def time_and_supply(data, names):
    """The time column and the final supply, once every named column is there."""
    for name in names:
        if name not in data:
            raise TimingError(f"no column {name}")
    vdd = float(data["vdd"][-1])
    if vdd <= 0.5:
        raise TimingError(f"supply {vdd} V is not up")
    return data["time"], vdd


def phase_spans(time, data, lines, low, high, start_after):
    """Spans in which any line of one phase is on, and spans in which all of them are fully on."""
    spans = []
    fully_on = None
    for role, name in lines.items():
        high_side = not role.endswith("_b")
        value = data[name]
        spans += intervals(time, value, low if high_side else high, high_side, start_after)
        on = intervals(time, value, high if high_side else low, high_side, start_after)
        fully_on = on if fully_on is None else intersection(fully_on, on)
    return union(spans), fully_on


def clkgen_figures(data, settle=SETTLE_S):
    lines = [line for phase in PHASE_LINES.values() for line in phase.values()]
    time, vdd = time_and_supply(data, ["clk", "vdd"] + lines)
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd

    active = {}
    on_time = []
    early = []
    edges = []
    for phase, lines in PHASE_LINES.items():
        active[phase], fully_on = phase_spans(time, data, lines, low, high, settle)
        for name in lines.values():
            edges += edge_times(time, data[name], low, high, settle)
        if not fully_on:
            raise TimingError(f"phase {phase} never fully on")
        on_time.append(min(end - start for start, end in fully_on))

        for early_name, late_name, rising in ((lines["early"], lines["late"], False), (lines["early_b"], lines["late_b"], True)):
            reference = crossings(time, data[early_name], mid, rising)
            events = crossings(time, data[late_name], mid, rising)
            early.append(nearest_delay(reference[reference > settle], events, MAX_SAMPLE_DELAY_S).min())

    clock_falls = crossings(time, data["clk"], mid, rising=False)
    clock_falls = clock_falls[(clock_falls > settle) & (clock_falls < time[-1] - MAX_SAMPLE_DELAY_S)]
    sample = crossings(time, data["p1e"], mid, rising=False)
    sample_delay = []
    for fall in clock_falls:
        later = sample[sample > fall]
        if not later.size or later[0] - fall > MAX_SAMPLE_DELAY_S:
            raise TimingError(f"p1e does not fall within {MAX_SAMPLE_DELAY_S * 1e9:.0f} ns of the clock")
        sample_delay.append(later[0] - fall)
    if not sample_delay:
        raise TimingError("no falling clock edge in the record")

    return {
        "nonoverlap_ns": smallest_gap(active[1], active[2]) * 1e9,
        "early_ns": min(early) * 1e9,
        "phase_ns": min(on_time) * 1e9,
        "sample_delay_ns": max(sample_delay) * 1e9,
        "edge_ns": max(edges) * 1e9,
    }


def release_figures(data):
    time, vdd = time_and_supply(data, ("clk", "rst_n", "rst", "vdd"))
    supply_up = crossings(time, data["vdd"], 0.99 * vdd, rising=True)
    if not supply_up.size:
        raise TimingError("supply never reaches 99 % of its final value")
    supply_up = supply_up[0]

    release = crossings(time, data["rst_n"], 0.5 * vdd, rising=True)
    release = release[release > supply_up]
    if release.size != 1:
        raise TimingError(f"rst_n rises {release.size} times after the supply is up, expected once")
    release = release[0]

    rst_falls = crossings(time, data["rst"], 0.5 * vdd, rising=False)
    rst_falls = rst_falls[rst_falls > release]
    if not rst_falls.size:
        raise TimingError("rst never falls after the release")
    rst_fall = rst_falls[0]

    clock_rises = crossings(time, data["clk"], 0.5 * vdd, rising=True)
    counted = clock_rises[(clock_rises > release) & (clock_rises <= rst_fall)]
    if not counted.size:
        raise TimingError("rst falls before any rising clock edge")

    # one 0.9 vdd crossing belongs to the release itself
    drops = crossings(time, data["rst"], 0.9 * vdd, rising=False)
    drops = drops[(drops > supply_up) & (drops < rst_fall)]
    rises = crossings(time, data["rst"], 0.1 * vdd, rising=True)
    rises = rises[rises > rst_fall]
    glitches = max(drops.size - 1, 0) + rises.size
    at_up = np.interp(supply_up, time, data["rst"])
    if at_up < 0.9 * vdd:
        glitches += 1

    return {
        "release_cycles": int(counted.size),
        "release_delay_ns": (rst_fall - counted[-1]) * 1e9,
        "rst_glitches": int(glitches),
    }


def main(argv):
    if len(argv) != 3 or argv[1] not in ("clkgen", "release"):
        print(f"usage: {argv[0]} clkgen|release WAVEFORM_FILE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[2] if os.path.isabs(argv[2]) else os.path.join(folder, argv[2])
    try:
        data = read_columns(path)
        figures = clkgen_figures(data) if argv[1] == "clkgen" else release_figures(data)
    except TimingError as error:
        print(f"clock_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

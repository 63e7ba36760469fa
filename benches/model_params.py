#!/usr/bin/env python3
"""Parameters of the filter model from the OTA and ratio benches of one corner."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, read_figures, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETTLE_TIME_S = 470e-9
TRANSFER_POINTS = 81

# output loads of the settling budget in unit capacitors (plan's slow-corner loads over 1.1 and 386 fF)
LOAD_UNITS = {"a_phase1": 12.0, "a_phase2": 18.1, "b_phase1": 35.8, "b_phase2": 12.2}

# the next stage's sampling capacitors on each output in phase 1 (C_2 on A, C_1 and C_3 on B)
SAMPLING_UNITS = {"a": 8, "b": 32}

ParameterError = MeasurementError

CURRENT_DECK = """ota output current limit and unit capacitance
.include {header}
.include {netlist}
.options num_threads=1 method=gear reltol=1e-4

vsupply vdd 0 {{vdd}}
vpd pd 0 0
vref vcm 0 {{vcm}}
xbias_core vbn vbp vbcn vbcp vbcm pd vdd 0 bias_core
xbias_start vbn vbp vbcp pd vdd 0 bias_start

vdiff inp_source vcm 0
rinp inp_source inp 1k
rinn vcm inn 1k
xdut inp inn outp outn cmc vbn vbp vbcn vbcp vdd 0 ota

* outputs held at vcm, where the cmfb holds cmc at vbcm
vop outp vcm 0
von outn vcm 0
vcmc cmc vbcm 0

vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=16u l=16u

.control
dc vdiff -0.3 0.3 5m
let current = (i(von) - i(vop))/2
let high = vecmax(current)
let low = vecmin(current)
echo "current_high = $&high"
echo "current_low = $&low"
ac lin 1 1meg 1meg
let unit_f = abs(i(vunit))/(2*pi*1e6)
echo "unit_capacitance = $&unit_f"
.endc
.end
"""

STOPPED = re.compile(r"^Error|aborted|timestep too small", re.M | re.I)

LOOP_LINE = re.compile(
    r"^phase ([12]): crossing a (\S+) b (\S+), cm a \S+ cm b \S+ \(MHz\), gain a (\S+) b (\S+) \(dB\)\s*$", re.M)


def compose(source, header, netlist):
    """A bench deck with the corner's header and cells in place of its own includes of listed cells."""
    with open(netlist) as handle:
        cells = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    with open(source) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line)
        if include:
            path = include.group(1).replace("$ROOT", ROOT)
            if not os.path.isabs(path):
                path = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(source)), path))
            if os.path.splitext(os.path.basename(path))[0] in cells:
                continue
            line = f".include {path}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(folder, name, text):
    """Runs one deck in its own folder under folder and returns the log."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or STOPPED.search(log):
        raise ParameterError(f"ngspice failed on {name} (see {work}/run.log)")
    return log


def loop_figures(log):
    """Loop-gain crossing (Hz) and DC gain (V/V) of each OTA in each phase from ota_loop's log."""
    found = {}
    for phase, cross_a, cross_b, gain_a, gain_b in LOOP_LINE.findall(log):
        for ota, crossing, gain in (("a", cross_a, gain_a), ("b", cross_b, gain_b)):
            key = f"{ota}_phase{phase}"
            if key in found:
                raise ParameterError(f"ota_loop printed {key} twice")
            try:
                crossing_hz, gain_db = float(crossing) * 1e6, float(gain)
            except ValueError:
                raise ParameterError(f"ota_loop printed an unreadable figure for {key}") from None
            if not (crossing_hz > 0 and math.isfinite(crossing_hz) and math.isfinite(gain_db)):
                raise ParameterError(f"ota_loop found no unity crossing or gain for {key}")
            found[key] = (crossing_hz, 10 ** (gain_db / 20))
    missing = {f"{ota}_phase{phase}" for ota in "ab" for phase in "12"} - set(found)
    if missing:
        raise ParameterError(f"ota_loop printed nothing for {sorted(missing)}")
    return found


def transfer_table(path, points=TRANSFER_POINTS):
    """The OTA's DC transfer about the input where its output crosses zero, as (vin, vout) rows."""
    header, data = read_table(path)
    if "vid" not in header or "vod" not in header:
        raise ParameterError(f"{path}: no vid and vod columns in {header}")
    vin = data[:, header.index("vid")]
    vout = data[:, header.index("vod")]
    if np.any(np.diff(vin) <= 0):
        raise ParameterError(f"{path}: the input does not rise")

    # only points above every earlier output are kept, so that the curve can be inverted
    rising = np.concatenate([[True], vout[1:] > np.maximum.accumulate(vout)[:-1]])
    vin, vout = vin[rising], vout[rising]
    if len(vout) < 10 or vout[0] >= 0 or vout[-1] <= 0:
        raise ParameterError(f"{path}: the output does not cross zero rising")
    centre = np.interp(0.0, vout, vin)
    levels = np.linspace(vout[0], vout[-1], points)
    table = np.column_stack([np.interp(levels, vout, vin) - centre, levels])
    return table[np.concatenate([[True], np.diff(table[:, 0]) > 0])]


def loop_parameters(loops):
    """Gain and settling time constants of both OTAs from their loop figures."""
    values = {}
    for ota in "ab":
        values[f"gain_{ota}"] = loops[f"{ota}_phase2"][1]
        for phase in "12":
            key = f"{ota}_phase{phase}"
            values[f"tau_{key}"] = 1 / (2 * math.pi * loops[key][0])
    return values


def parameters(alphas, loops, current_limit, unit_f):
    """Model parameters by name (see the model's parameter file)."""
    values = {name: alphas[name] for name in ("alpha1", "alpha2", "alpha3", "alpha_in")}
    values.update(loop_parameters(loops))

    # the model limits the differential output, which moves twice as fast as one side
    for key, units in LOAD_UNITS.items():
        values[f"slew_{key}"] = 2 * current_limit / (units * unit_f)
    values["settle_time"] = SETTLE_TIME_S

    # the emptied sampling capacitors share charge with the rest of the output's load
    for ota, units in SAMPLING_UNITS.items():
        values[f"pull_{ota}"] = units / LOAD_UNITS[f"{ota}_phase1"]
    return values


def write_parameters(path, values, table, corner):
    with open(path, "w") as handle:
        handle.write(f"# model parameters at corner {corner}, written by benches/model_params.py\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")
        handle.write(f"transfer_points {len(table)}\n")
        for vin, vout in table:
            handle.write(f"transfer {vin:.9g} {vout:.9g}\n")


def collect(folder, header, netlist):
    """Runs the ratios, ota_loop, ota_dc and output-current decks of this corner, one after another."""
    bench = lambda name: os.path.join(ROOT, "benches", f"{name}.sp")  # noqa: E731
    ratios = read_figures(run_deck(folder, "ratios", compose(bench("ratios"), header, netlist)),
                          ("alpha1", "alpha2", "alpha3", "alpha_in"))
    loops = loop_figures(run_deck(folder, "ota_loop", compose(bench("ota_loop"), header, netlist)))
    run_deck(folder, "ota_dc", compose(bench("ota_dc"), header, netlist))
    table = transfer_table(os.path.join(folder, "ota_dc", "ota_transfer.dat"))
    current = read_figures(run_deck(folder, "current", CURRENT_DECK.format(header=header, netlist=netlist)),
                           ("current_high", "current_low", "unit_capacitance"))
    if current["current_high"] <= 0 or current["current_low"] >= 0:
        raise ParameterError("the output current does not change sign across the input sweep")
    limit = min(current["current_high"], -current["current_low"])
    return parameters(ratios, loops, limit, current["unit_capacitance"]), table


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        values, table = collect(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        write_parameters(os.path.join(folder, "model.params"), values, table, os.environ["SIGNOFF_CORNER"])
    except (ParameterError, KeyError, ValueError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for ota in "ab":
        print(f"gain_{ota}_db = {20 * math.log10(values[f'gain_{ota}']):.4g}")
        for phase in "12":
            print(f"tau_{ota}_phase{phase}_ns = {values[f'tau_{ota}_phase{phase}'] * 1e9:.4g}")
    print(f"slew_a_phase2_v_per_us = {values['slew_a_phase2'] * 1e-6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

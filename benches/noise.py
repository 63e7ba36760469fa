#!/usr/bin/env python3
"""Estimated bandpass output noise: kT/C of the array plus the OTAs' sampled noise from .noise."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_model  # noqa: E402
from waveform import MeasurementError, read_figures  # noqa: E402

# top and bottom plate nets of each capacitor's p half, the same in the schematic and the extraction
PLATES = {
    "c_a": ("sa_p", "oa_p"),
    "c_1": ("c1_p_right", "c1_p_left"),
    "c_in": ("cin_p_right", "cin_p_left"),
    "c_b": ("sb_p", "ob_p"),
    "c_2": ("c2_p_right", "c2_p_left"),
    "c_3": ("c3_p_right", "c3_p_left"),
}
NEXT_STAGE_F = 1e-12

DECK = """noise of one integrator ota, {name}
.include {header}
.include {netlist}
.options num_threads=1 method=gear reltol=1e-4

vsupply vdd 0 {{vdd}}
vpd pd 0 0
vref vcm_source 0 dc {{vcm}} ac 1
rref vcm_source vcm 100
vp1 p1s 0 {p1}
vp1b p1bs 0 {p1b}
vp2 p2s 0 {p2}
vp2b p2bs 0 {p2b}
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

xbias_core vbn vbp vbcn vbcp vbcm pd vdd 0 bias_core
xbias_start vbn vbp vbcp pd vdd 0 bias_start
xota sum_n sum_p outp outn cmc vbn vbp vbcn vbcp vdd 0 ota
xcmfb outp outn cmc_refresh vcm vbcm p1 p1b p2 p2b vdd 0 cmfb
vcmc cmc cmc_refresh 0

* integrating capacitor and the branches held on the summing node
xfeed_p sum_p outp cap_cmim w={width} l={feedback_length}
xfeed_n sum_n outn cap_cmim w={width} l={feedback_length}
{branch_lines}
* next stage
{load_lines}
cpad_p outp 0 {pad}
cpad_n outn 0 {pad}

* dc paths that are open above 1 khz, as in the loop testbench
ldc_p outp sum_p 1e6
ldc_n outn sum_n 1e6
bcm cm_set 0 v=(v(outp)+v(outn))/2 - v(vcm) + v(vbcm)
lcm cm_set cmc_refresh 1e6

* one unit capacitor, for its value at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w={width} l={length}

.control
op
let common = (v(outp) + v(outn))/2 - v(vcm)
echo "common_mode_error = $&common"
ac lin 1 1meg 1meg
let unit_f = abs(i(vunit))/(2*pi*1e6)
echo "unit_capacitance = $&unit_f"
noise v(outp,outn) vref dec 20 1k 10g
setplot noise2
echo "output_noise_total = $&onoise_total"
.endc
.end
"""


NoiseError = MeasurementError


def unit_counts(netlist_text):
    """Units of each capacitor of the p half, and the unit's w and l, from sc_array.

    The units are found by the nets on their plates, so that the drawn array's extracted netlist,
    whose instances are renumbered, reads the same as the schematic."""
    body = re.search(r"^\.subckt\s+sc_array\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not body:
        raise NoiseError("no sc_array in the netlist")
    plates = {}
    for top, bottom, parameters in re.findall(
            r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", body.group(1), re.M | re.I):
        size = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", parameters, re.I))
        if set(size) != {"w", "l"}:
            raise NoiseError(f"a unit between {top} and {bottom} has no w and l")
        plates.setdefault((top.lower(), bottom.lower()), []).append((size["w"], size["l"]))
    counts = {}
    sizes = set()
    for key, (top, bottom) in PLATES.items():
        if (bottom, top) in plates:
            raise NoiseError(f"units of {key} with their plates turned round")
        units = plates.get((top, bottom), [])
        if not units:
            raise NoiseError(f"no units of {key} in sc_array")
        counts[key] = len(units)
        sizes.update(units)
    if len(sizes) != 1:
        raise NoiseError(f"units of more than one size: {sorted(sizes)}")
    return counts, sizes.pop()


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise NoiseError(f"unit size {value} is not in um")
    return float(match.group(1))


def configurations(counts):
    """Feedback, held-branch and load units of each integrator in each phase."""
    return {
        "a_phase1": (counts["c_a"], 0, counts["c_2"]),
        "a_phase2": (counts["c_a"], counts["c_1"] + counts["c_in"], 0),
        "b_phase1": (counts["c_b"], 0, counts["c_1"] + counts["c_3"]),
        "b_phase2": (counts["c_b"], counts["c_2"] + counts["c_3"], 0),
    }


def write_deck(path, name, feedback, branch, load, size, vdd):
    width, length = size
    side = microns(length)
    lines = {}
    for label, units, node, other in (("branch", branch, "sum_", "vcm"), ("load", load, "out", "0")):
        if units:
            lines[label] = "\n".join(
                f"x{label}_{half} {node}{half} {other} cap_cmim w={width} l={units * side:g}u"
                for half in ("p", "n"))
        else:
            lines[label] = ""
    phase1 = name.endswith("phase1")
    with open(path, "w") as handle:
        handle.write(DECK.format(
            name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
            p1=vdd if phase1 else 0, p1b=0 if phase1 else vdd, p2=0 if phase1 else vdd, p2b=vdd if phase1 else 0,
            width=width, length=length, feedback_length=f"{feedback * side:g}u",
            branch_lines=lines["branch"], load_lines=lines["load"], pad=NEXT_STAGE_F))


def simulate(folder, name, feedback, branch, load, size, vdd):
    deck = os.path.join(folder, f"noise_{name}.sp")
    write_deck(deck, name, feedback, branch, load, size, vdd)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"noise_{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|aborted", done.stdout + done.stderr, re.M):
        raise NoiseError(f"ngspice failed on {name}")
    figures = read_figures(done.stdout, ("common_mode_error", "unit_capacitance", "output_noise_total"))
    if abs(figures["common_mode_error"]) > 0.05:
        raise NoiseError(f"{name}: output common mode {figures['common_mode_error']:.3f} V off vcm")
    return figures


def estimate(counts, unit_f, ota_variance, temperature_c):
    """Differential output noise power in the band, kT/C alone and with the OTAs."""
    capacitors = {key: units * unit_f for key, units in counts.items()}
    a1, a2, a3 = noise_model.ratios(capacitors)
    ktc = noise_model.ktc_sources(capacitors, temperature_c)
    branch_a = counts["c_1"] + counts["c_in"]
    branch_b = counts["c_2"] + counts["c_3"]
    beta_a = counts["c_a"] / (counts["c_a"] + branch_a)
    beta_b = counts["c_b"] / (counts["c_b"] + branch_b)

    # charge held on the summing node when phase 2 ends, and output noise sampled by the next stage
    ota = [
        (ota_variance["a_phase2"] / 2 * (beta_a * branch_a / counts["c_a"]) ** 2, 1.0, 0.0),
        (ota_variance["b_phase2"] / 2 * (beta_b * branch_b / counts["c_b"]) ** 2, 0.0, 1.0),
        (ota_variance["a_phase1"] / 2, 0.0, a2),
        (ota_variance["b_phase1"] / 2, -a1, -a3),
    ]
    return noise_model.band_power(ktc, a1, a2, a3), noise_model.band_power(ota, a1, a2, a3)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            counts, size = unit_counts(handle.read())
        variance = {}
        for name, (feedback, branch, load) in configurations(counts).items():
            figures = simulate(folder, name, feedback, branch, load, size, vdd)
            variance[name] = figures["output_noise_total"] ** 2
        ktc_power, ota_power = estimate(counts, figures["unit_capacitance"], variance, temperature)
    except (NoiseError, KeyError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"ktc_uvrms = {math.sqrt(ktc_power) * 1e6:.4g}")
    print(f"ota_share_pct = {100 * ota_power / ktc_power:.4g}")
    print(f"output_uvrms = {math.sqrt(ktc_power + ota_power) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

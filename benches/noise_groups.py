#!/usr/bin/env python3
"""Shares of the OTA's output noise by device group, from the decks that the noise bench writes."""

import os
import re
import shutil
import subprocess
import sys
from collections import OrderedDict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError  # noqa: E402

CONFIGURATIONS = ("a_phase1", "a_phase2", "b_phase1", "b_phase2")

# first match wins, so the cascode amplifiers come before anything that shares a prefix
GROUPS = (
    ("input pair", r"^xota\.xin[pn]$"),
    ("top sources", r"^xota\.xtop[pn]$"),
    ("pmos cascodes", r"^xota\.xpc[pn]$"),
    ("nmos cascodes", r"^xota\.xnc[pn]$"),
    ("vbn sinks", r"^xota\.xsb[pn]$"),
    ("cmc sinks", r"^xota\.xsc[pn]$"),
    ("cascode amplifiers", r"^xota\.x(bt|bi|br|bd|bo)[pn]$"),
    ("tail and sink reference", r"^xota\.x(tail|sfol|ssnk)$"),
    ("cmfb", r"^xcmfb\."),
    ("bias", r"^xbias_(core|start)\."),
)
OTHER = "other"

# noise sources of one psp device; ngspice prints the device's own sum wrongly for osdi models
PSP_SOURCES = ("flicker", "ibd", "ibs", "ididedge", "idid", "igd", "igig", "igs", "rbulk", "rdrain",
               "rgate", "rjund", "rjuns", "rsource", "rwell")
DEVICE_LINE = re.compile(r"^onoise_total_n\.(\S+)\.n\w+?_(" + "|".join(PSP_SOURCES) + r")\s*=\s*(\S+)\s*$", re.M)
RESISTOR_LINE = re.compile(r"^onoise_total_(r\S*)_thermal\s*=\s*(\S+)\s*$", re.M)
TOTAL_LINE = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$", re.M)
SUM_TOLERANCE = 0.01


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"unreadable noise value {text}") from None
    if not value >= 0 or value == float("inf"):
        raise MeasurementError(f"noise value {text} is not a magnitude")
    return value


def device_powers(log):
    """Integrated output noise power of each device, and the total that ngspice printed."""
    totals = TOTAL_LINE.findall(log)
    if len(totals) != 1:
        raise MeasurementError(f"onoise_total printed {len(totals)} times")
    total = number(totals[0]) ** 2
    powers = {}
    for device, _, value in DEVICE_LINE.findall(log):
        powers[device] = powers.get(device, 0.0) + number(value) ** 2
    for resistor, value in RESISTOR_LINE.findall(log):
        name = resistor[2:] if resistor.startswith("r.") else resistor
        powers[name] = powers.get(name, 0.0) + number(value) ** 2
    if not powers:
        raise MeasurementError("no device noise in the log")

    # a device sum that misses the total means lines that were not read
    if total <= 0 or abs(sum(powers.values()) / total - 1) > SUM_TOLERANCE:
        raise MeasurementError(f"device noise adds up to {sum(powers.values()):.4g} V2, "
                               f"ngspice printed {total:.4g} V2")
    return powers, total


def group_shares(powers):
    """Percent of the summed power in each device group, in the order of GROUPS."""
    shares = OrderedDict((name, 0.0) for name, _ in GROUPS)
    shares[OTHER] = 0.0
    for device, power in powers.items():
        for name, pattern in GROUPS:
            if re.search(pattern, device):
                shares[name] += power
                break
        else:
            shares[OTHER] += power
    whole = sum(shares.values())
    return OrderedDict((name, 100 * power / whole) for name, power in shares.items())


def per_device_deck(text):
    """The noise bench's deck, with every device's contribution printed."""
    deck, count = re.subn(r"^(noise v\(outp,outn\) vref dec \d+ \S+ \S+)\s*$", r"\1 1", text, flags=re.M)
    if count != 1:
        raise MeasurementError("the deck has no single noise analysis")
    deck, count = re.subn(r"^echo \"output_noise_total = .*$", "print all", deck, flags=re.M)
    if count != 1:
        raise MeasurementError("the deck does not print its total noise")
    return deck


def run(folder, name):
    source = os.path.join(folder, f"noise_{name}.sp")
    if not os.path.isfile(source):
        raise MeasurementError(f"no deck {source}; run the noise bench first")
    with open(source) as handle:
        deck = per_device_deck(handle.read())
    path = os.path.join(folder, f"groups_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path}")
    return device_powers(done.stdout)


def main(argv):
    if len(argv) != 2:
        print("usage: noise_groups.py FOLDER (a noise bench's run folder of one corner)", file=sys.stderr)
        return 2
    folder = argv[1]
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        if not os.path.isfile(spiceinit):
            raise MeasurementError(f"no {spiceinit}")
        shutil.copy(spiceinit, folder)
        rows = [(name, *run(folder, name)) for name in CONFIGURATIONS]
    except (MeasurementError, OSError) as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1

    names = [name for name, _ in GROUPS] + [OTHER]
    print("| configuration | output noise (uVrms) | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 2) + "|")
    for name, powers, total in rows:
        shares = group_shares(powers)
        print(f"| {name} | {total ** 0.5 * 1e6:.1f} | " + " | ".join(f"{shares[n]:.1f}" for n in names) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

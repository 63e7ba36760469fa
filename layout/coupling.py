#!/usr/bin/env python3
"""Phase-line coupling into the twin nets of the drawn array, and the clock charge per cycle into each integrator."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RATIOS_DECK = os.path.join(ROOT, "benches", "ratios.sp")

PHASES = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "rst", "rstb"]

PORTS = ("in_p in_n sa_p sa_n oa_p oa_n sb_p sb_n ob_p ob_n vcm "
         "p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss")

# twins closer than this are taken as equal (Magic prints five digits)
EQUAL_FF = 0.005

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}

# sampling instants in ns, late in phase 1 of each cycle after the first
SAMPLES_NS = [1490, 2490, 3490, 4490, 5490]

# the steps of the sampled cycles may differ by this much (fC, and part of the step) before the run counts as unsettled
SPREAD_FC = 0.02
SPREAD_PART = 0.002

MAGIC_SCRIPT = """gds read {gds}
load sc_array
flatten sc_array_flat
load sc_array_flat
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
"""

KIT_HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.param vcm=0.6
"""


class CouplingError(Exception):
    pass


def femtofarads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)", text)
    if not match:
        raise CouplingError(f"unreadable capacitance {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value * 1e15


def couplings(netlist):
    """Capacitance between each pair of nets in fF, from the capacitor lines of a flat netlist."""
    found = {}
    for number, line in enumerate(netlist.splitlines(), 1):
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) < 4 or (len(fields) > 4 and not fields[4].startswith("*")):
            raise CouplingError(f"line {number}: unreadable capacitor: {line}")
        pair = frozenset(fields[1:3])
        if len(pair) != 2:
            raise CouplingError(f"line {number}: capacitor between a net and itself: {line}")
        found[pair] = found.get(pair, 0.0) + femtofarads(fields[3])
    if not found:
        raise CouplingError("no capacitors in the netlist")
    missing = [phase for phase in PHASES if not any(phase in pair for pair in found)]
    if missing:
        raise CouplingError(f"no capacitance to the phase lines {' '.join(missing)}")
    return found


def twin(net):
    return re.sub(r"_([pn])(?=_|$)", lambda match: "_n" if match.group(1) == "p" else "_p", net)


def unequal_twins(found, tolerance=EQUAL_FF):
    """(phase, p net, n net, p fF, n fF) for every phase line that couples unequally into a pair of twin nets."""
    nets = {net for pair in found for net in pair}
    p_nets = sorted({net if re.search(r"_p(?=_|$)", net) else twin(net) for net in nets if twin(net) != net})
    rows = []
    for phase in PHASES:
        for net in p_nets:
            other = twin(net)
            p_side = found.get(frozenset((net, phase)), 0.0)
            n_side = found.get(frozenset((other, phase)), 0.0)
            if abs(p_side - n_side) > tolerance:
                rows.append((phase, net, other, p_side, n_side))
    return rows


def extract(gds, folder):
    """Flat netlist of the GDS's top cell with every coupling capacitance, written by Magic in folder."""
    if not os.path.isfile(gds):
        raise CouplingError(f"no GDS {gds}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds)))
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    with open(os.path.join(folder, "magic.log"), "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    netlist = os.path.join(folder, "sc_array_flat.spice")
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise CouplingError(f"magic wrote no netlist, see {folder}/magic.log")
    with open(netlist) as handle:
        return handle.read()


def charge_deck(ratios, netlist, models):
    """The ratios deck with its signal steps held at vcm, on the flat netlist, sampling both charge meters."""
    lines = ratios.splitlines()
    included = [k for k, line in enumerate(lines) if re.match(r"\.include .*sc_array\.spice$", line)]
    steps = [k for k, line in enumerate(lines) if re.match(r"v(oa|ob|in)_[pn] \S+ 0 pwl\(", line)]
    control = [k for k, line in enumerate(lines) if line.strip() in (".control", ".endc")]
    if len(included) != 1 or len(steps) != 6 or len(control) != 2:
        raise CouplingError("the ratios deck no longer has one include, six steps and one control block")
    for k in steps:
        name, node = lines[k].split()[:2]
        lines[k] = f"{name} {node} 0 {{vcm}}"

    body = [line for line in netlist.splitlines() if line.startswith("X")]
    for line in netlist.splitlines():
        if line.startswith("C") and femtofarads(line.split()[3]) != 0.0:
            body.append(" ".join(line.split()[:4]))
    subckt = [f".subckt sc_array {PORTS}"] + body + [".ends sc_array"]

    samples = [f"let qa_{t} = v(qa)[{t}]" for t in SAMPLES_NS] + [f"let qb_{t} = v(qb)[{t}]" for t in SAMPLES_NS]
    names = " ".join(f"qa_{t} qb_{t}" for t in SAMPLES_NS)
    measure = [".control", "save v(qa) v(qb)", "tran 1n 6.05u", "linearize"] + samples + [f"print {names}", ".endc"]

    first, last = control
    deck = lines[:1] + KIT_HEADER.format(models=models).splitlines() + lines[1:included[0]]
    deck += subckt + lines[included[0] + 1:first] + measure + lines[last + 1:]
    return "\n".join(deck) + "\n"


def charge_per_cycle(samples):
    """Mean charge step per cycle in fC from charge meter samples in V (1 V per pC), one cycle apart."""
    if len(samples) < 3:
        raise CouplingError("fewer than three cycles sampled")
    steps = [1000.0 * (later - earlier) for earlier, later in zip(samples, samples[1:])]
    mean = sum(steps) / len(steps)
    if max(abs(step - mean) for step in steps) > SPREAD_FC + SPREAD_PART * abs(mean):
        raise CouplingError(f"the charge steps differ from cycle to cycle: {steps}")
    return mean


def read_samples(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(q[ab]_\d+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    figures = {}
    for meter in ("qa", "qb"):
        names = [f"{meter}_{t}" for t in SAMPLES_NS]
        missing = [name for name in names if name not in values]
        if missing:
            raise CouplingError(f"ngspice printed no {' '.join(missing)}")
        figures[meter] = charge_per_cycle([values[name] for name in names])
    return figures


def simulate(netlist, folder):
    """Charge per cycle into integrators A and B in fC, at typical with every signal at vcm."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/models")
    with open(RATIOS_DECK) as handle:
        deck = charge_deck(handle.read(), netlist, models)
    with open(os.path.join(folder, "charge.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "charge.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CouplingError(f"ngspice failed, see {folder}/charge.log")
    return read_samples(result.stdout)


def table(runs):
    """Markdown table of the unequal twins of every run, and the charge per cycle of each."""
    labels = list(runs)
    keys = sorted({row[:3] for run in runs.values() for row in run["twins"]},
                  key=lambda key: (PHASES.index(key[0]), key[1]))
    lines = ["| phase line | twin nets | " + " | ".join(f"{label} p (fF) | {label} n (fF)" for label in labels) + " |",
             "|---|---|" + "---|---|" * len(labels)]
    for phase, p_net, n_net in keys:
        cells = []
        for label in labels:
            found = runs[label]["couplings"]
            cells += [f"{found.get(frozenset((p_net, phase)), 0.0):.3f}", f"{found.get(frozenset((n_net, phase)), 0.0):.3f}"]
        lines.append(f"| {phase} | {p_net}, {n_net} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append("| charge per cycle, p minus n (fC) | " + " | ".join(labels) + " |")
    lines.append("|---|" + "---|" * len(labels))
    for meter, name in (("qa", "into integrator A"), ("qb", "into integrator B")):
        lines.append(f"| {name} | " + " | ".join(f"{runs[label]['charge'][meter]:.4f}" for label in labels) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=GDS")
    parser.add_argument("--out", default="build/coupling")
    args = parser.parse_args(argv)
    runs = {}
    try:
        for item in args.runs:
            label, _, gds = item.partition("=")
            if not label or not gds:
                raise CouplingError(f"expected LABEL=GDS, got {item!r}")
            folder = os.path.join(args.out, label)
            netlist = extract(gds, folder)
            found = couplings(netlist)
            runs[label] = {"couplings": found, "twins": unequal_twins(found), "charge": simulate(netlist, folder)}
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())

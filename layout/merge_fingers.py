#!/usr/bin/env python3
"""Merges the parallel fingers of a Magic extraction into one device each.

Magic writes every finger of a drawn transistor as a device of its own, and every dummy too.
A whole-filter transient spends most of its time in the PSP model, once for each of those
devices, so the testbenches simulate this reduced netlist instead. Fingers merge only where
their four nets, model, length, width and every other parameter agree; the merged device
keeps that finger width with m set to the count, and its junction areas and perimeters are
the fingers' means, so that each terminal's total junction is unchanged. A transistor whose
four terminals are one net and a capacitor whose two plates are one net are dropped.
usage: merge_fingers.py EXTRACTED.spice > REDUCED.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAP_MODELS = ("cap_cmim",)
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parameters(words, line):
    pairs = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter '{word}' in: {line}")
        key, text = word.split("=", 1)
        pairs[key.lower()] = text
    return pairs


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, pairs):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.model = model
        self.others = {k: v for k, v in pairs.items() if k not in JUNCTION_KEYS + ("m",)}
        self.count = 0
        self.junction = dict.fromkeys(JUNCTION_KEYS, 0.0)

    def add(self, drain, pairs):
        count = value(pairs.get("m", "1"))
        if count != int(count) or count < 1:
            raise NetlistError(f"m={pairs['m']} in {self.name}")
        flipped = drain != self.drain
        for key in JUNCTION_KEYS:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
            self.junction[key] += value(pairs[own]) * count
        self.count += int(count)

    def line(self):
        mean = {key: total / self.count for key, total in self.junction.items()}
        junction = " ".join(f"{key}={mean[key]:.6g}" for key in JUNCTION_KEYS)
        others = " ".join(f"{key}={text}" for key, text in self.others.items())
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"{junction} {others} m={self.count}")


def merge(text):
    output = []
    devices = {}
    subcircuits = 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
            devices = {}
        if not words or words[0][0] not in "xX":
            output.append(line)
            continue

        models = [i for i, word in enumerate(words) if word in MOS_MODELS + CAP_MODELS]
        if not models:
            output.append(line)
            continue
        at = models[0]
        model = words[at]
        nets = words[1:at]
        pairs = parameters(words[at + 1:], line)

        if model in CAP_MODELS:
            if len(nets) != 2:
                raise NetlistError(f"a capacitor needs two nets: {line}")
            if nets[0] != nets[1]:
                output.append(line)
            continue

        if len(nets) != 4:
            raise NetlistError(f"a transistor needs four nets: {line}")
        missing = [key for key in ("w", "l") + JUNCTION_KEYS if key not in pairs]
        if missing:
            raise NetlistError(f"no {', '.join(missing)} in: {line}")
        drain, gate, source, bulk = nets
        if drain == gate == source == bulk:
            continue

        others = tuple(sorted((k, value(v) if NUMBER.fullmatch(v) else v)
                              for k, v in pairs.items() if k not in JUNCTION_KEYS + ("m",)))
        key = (frozenset((drain, source)), gate, bulk, model, others)
        if key not in devices:
            devices[key] = Device(words[0], drain, gate, source, bulk, model, pairs)
            output.append(devices[key])
        devices[key].add(drain, pairs)

    if subcircuits == 0:
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(item if isinstance(item, str) else item.line() for item in output) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice > REDUCED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as netlist:
            text = netlist.read()
        sys.stdout.write(merge(text))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

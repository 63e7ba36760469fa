#!/usr/bin/env python3
"""Phase margin of the regulated cascode loops of both integrator OTAs, in each phase."""

import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from waveform import MeasurementError, read_table  # noqa: E402

LOOP_DECK = os.path.join(HERE, "ota_loop.sp")
PROBED = "ota_probed"
GATE = "gatep"
OUTPUT = "outp"
NMOS = ("sg13_lv_nmos",)
BREAK = "gatep_cascode"
INSTANCES = ("xota_a", "xota_b")
PHASES = (1, 2)
COMMON_MODE_LIMIT_V = 0.05
SWEEP = "dec 40 1k 10g"

CONTROL = """
.control
set wr_singlescale
set wr_vecnames
save {saved}

foreach pass 1 2
  if $pass = 2
    alter vp1 dc = 0
    alter vp1b dc = $&vdd_level
    alter vp1e dc = 0
    alter vp1eb dc = $&vdd_level
    alter vp2 dc = $&vdd_level
    alter vp2b dc = 0
    alter vp2e dc = $&vdd_level
    alter vp2eb dc = 0
  end

  op
  let common_a = (v(oa_p) + v(oa_n))/2 - v(vcm)
  let common_b = (v(ob_p) + v(ob_n))/2 - v(vcm)
  echo "common_mode phase $pass = $&common_a $&common_b"

  * voltage injection at the break in both otas, then current injection
{voltage_on}
  ac {sweep}
  wrdata voltage_phase{{$pass}}.txt {voltage_vectors}
{voltage_off}
{current_on}
  ac {sweep}
  wrdata current_phase{{$pass}}.txt {current_vectors}
{current_off}
end
.endc
.end
"""


LoopError = MeasurementError


def subcircuit(netlist_text, name):
    """Lines of one subcircuit's body, with continuation lines joined."""
    found = re.findall(rf"^\.subckt\s+{name}\s(.*?)^\.ends\b[^\n]*$", netlist_text, re.S | re.M | re.I)
    if len(found) != 1:
        raise LoopError(f"subcircuit {name} found {len(found)} times in the netlist")
    text = re.sub(r"\n\+", " ", found[0])
    ports, *body = text.split("\n")
    return ports.strip(), [line for line in body if line.strip() and not line.lstrip().startswith("*")]


def cascode_fingers(body):
    """Indices of the outp-side sink cascode's devices: every nmos with its gate on gatep and its
    drain or source on outp, which is one line in the schematic and one line a finger when extracted."""
    found = []
    for index, line in enumerate(body):
        words = line.split()
        if len(words) < 6 or words[5].lower() not in NMOS:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == GATE and OUTPUT in (drain, source):
            found.append(index)
    return found


def probed_ota(netlist_text):
    """A copy of the ota, renamed, with its outp cascode's gate broken for injection."""
    ports, body = subcircuit(netlist_text, "ota")
    fingers = cascode_fingers(body)
    if not fingers:
        raise LoopError(f"ota has no nmos with its gate on {GATE} and its drain or source on {OUTPUT}")
    names = [body[index].split()[0].lower() for index in fingers]
    if len(set(names)) != len(names):
        raise LoopError(f"the cascode's devices repeat an instance name: {' '.join(names)}")
    # the extraction's coupling capacitors touch every net, so they make no loop
    if not any(GATE in (word.lower() for word in line.split()[1:]) for index, line in enumerate(body)
               if index not in fingers and not line.lstrip().lower().startswith("c")):
        raise LoopError(f"nothing but the cascode is on {GATE}, so there is no loop to break")
    if any(BREAK in (word.lower() for word in line.split()) for line in body):
        raise LoopError(f"ota already has a node {BREAK}")

    for index in fingers:
        words = body[index].split()
        words[2] = BREAK
        body[index] = " ".join(words)
    body[fingers[-1] + 1:fingers[-1] + 1] = [f"vprobe {BREAK} {GATE} dc 0 ac 0", f"iprobe 0 {GATE} dc 0 ac 0"]
    return "\n".join([f".subckt {PROBED} {ports}", *body, f".ends {PROBED}"]) + "\n"


def subcircuit_names(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def loop_circuit(deck_text, defined):
    """The circuit of the main-loop testbench, with the probed ota in both integrators.

    An include that defines a cell of the netlist is dropped, so that the netlist's cells (extracted
    where there is a layout) stand in for the schematics, and any other include is kept."""
    lines = deck_text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise LoopError("the loop testbench has no single .control section")
    circuit = []
    replaced = []
    for line in lines[1:starts[0]]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = os.path.normpath(os.path.join(HERE, words[1].strip("'\"")))
            try:
                with open(path) as handle:
                    cells = subcircuit_names(handle.read())
            except OSError:
                raise LoopError(f"the loop testbench includes {words[1]}, which cannot be read") from None
            if not cells & set(defined):
                circuit.append(f".include {path}")
            continue
        if words and words[0].lower().startswith("x") and words[-1].lower() == "ota":
            replaced.append(words[0].lower())
            line = " ".join(words[:-1] + [PROBED])
        circuit.append(line)
    if sorted(replaced) != sorted(INSTANCES):
        raise LoopError(f"the loop testbench instantiates the ota as {replaced}, expected {list(INSTANCES)}")
    return "\n".join(circuit)


def alters(kind, magnitude):
    return "\n".join(f"  alter @{kind}.{instance}.{kind}probe[acmag] = {magnitude}" for instance in INSTANCES)


def write_deck(path, header, netlist, probed, circuit):
    voltage_vectors = " ".join(f"v({instance}.{GATE}) v({instance}.{BREAK})" for instance in INSTANCES)
    current_vectors = " ".join(f"i(v.{instance}.vprobe)" for instance in INSTANCES)
    control = CONTROL.format(
        saved=" ".join(["v(oa_p) v(oa_n) v(ob_p) v(ob_n) v(vcm)", voltage_vectors, current_vectors]),
        sweep=SWEEP, voltage_vectors=voltage_vectors, current_vectors=current_vectors,
        voltage_on=alters("v", 1), voltage_off=alters("v", 0), current_on=alters("i", 1), current_off=alters("i", 0))
    with open(path, "w") as handle:
        handle.write("regulated cascode loops of both integrator otas\n")
        handle.write(f".include {header}\n.include {netlist}\n.include {probed}\n")
        handle.write(circuit + "\n")
        handle.write(control)


def read_sweep(path, names):
    """Complex vectors of an ac wrdata file, by name, and its frequencies."""
    header, data = read_table(path)
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise LoopError(f"{path}: header {header} is not {expected}")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise LoopError(f"{path}: the frequencies do not rise from above zero")
    vectors = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return data[:, 0], vectors


def voltage_ratio(returned, driven):
    """Loop gain seen by the series voltage source, -v(return)/v(drive)."""
    return -np.asarray(returned) / np.asarray(driven)


def current_ratio(probe_current):
    """Loop gain seen by a unit current into the return side, from the current through the 0 V source.

    The source's current runs from the driven side to the return side, so the driven side takes
    -i and the return side 1 + i."""
    probe_current = np.asarray(probe_current)
    return (1 + probe_current) / -probe_current


def combine(voltage_gain, current_gain):
    """Middlebrook's loop gain from the voltage and current injections at one break."""
    voltage_gain = np.asarray(voltage_gain)
    current_gain = np.asarray(current_gain)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, loop):
    """Phase margin in degrees and crossing in Hz at the first fall of |loop| through unity."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(loop) < 2:
        raise LoopError("frequencies and loop gain differ in length")
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise LoopError("the loop gain is not finite")
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain starts at {magnitude[0]:.3g}, at or below unity")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop starts at {phase[0]:.1f} deg, so it is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LoopError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")

    # log magnitude against log frequency, and phase against log frequency
    high = below[0]
    low = high - 1
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    log_crossing = math.log(frequency[low]) + fraction * (math.log(frequency[high]) - math.log(frequency[low]))
    phase_at = phase[low] + fraction * (phase[high] - phase[low])
    return 180.0 + phase_at, math.exp(log_crossing)


def worst(results):
    """The case of least margin, from a mapping of case to (margin, crossing)."""
    if not results:
        raise LoopError("no loop was measured")
    case = min(results, key=lambda name: results[name][0])
    return case, results[case]


def check_log(text, returncode):
    if returncode != 0:
        raise LoopError(f"ngspice exited with {returncode}")
    trouble = re.findall(r"^.*(?:\berror\b|aborted|timestep too small|no such|not a valid|unable to open).*$",
                         text, re.M | re.I)
    if trouble:
        raise LoopError(f"ngspice reported: {trouble[0].strip()}")
    for phase in PHASES:
        found = re.findall(rf"^common_mode phase {phase} = (\S+) (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise LoopError(f"phase {phase}: operating point printed {len(found)} times")
        for value in found[0]:
            common = float(value)
            if not math.isfinite(common) or abs(common) > COMMON_MODE_LIMIT_V:
                raise LoopError(f"phase {phase}: output common mode {value} V off vcm")


def measure(folder):
    """Margin and crossing of every ota and phase from the sweep files in folder."""
    results = {}
    for phase in PHASES:
        voltage_names = [f"v({instance}.{node})" for instance in INSTANCES for node in (GATE, BREAK)]
        current_names = [f"i(v.{instance}.vprobe)" for instance in INSTANCES]
        frequency, voltages = read_sweep(os.path.join(folder, f"voltage_phase{phase}.txt"), voltage_names)
        current_frequency, currents = read_sweep(os.path.join(folder, f"current_phase{phase}.txt"), current_names)
        if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
            raise LoopError(f"phase {phase}: the two sweeps have different frequencies")
        for instance in INSTANCES:
            tv = voltage_ratio(voltages[f"v({instance}.{GATE})"], voltages[f"v({instance}.{BREAK})"])
            ti = current_ratio(currents[f"i(v.{instance}.vprobe)"])
            try:
                results[f"{instance} phase {phase}"] = margin(frequency, combine(tv, ti))
            except LoopError as error:
                raise LoopError(f"{instance} phase {phase}: {error}") from None
    return results


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        with open(netlist) as handle:
            netlist_text = handle.read()
        probed_text = probed_ota(netlist_text)
        with open(LOOP_DECK) as handle:
            circuit = loop_circuit(handle.read(), subcircuit_names(netlist_text))
        probed = os.path.join(folder, f"{PROBED}.spice")
        with open(probed, "w") as handle:
            handle.write(probed_text)
        deck = os.path.join(folder, "cascode_loop.sp")
        write_deck(deck, header, netlist, probed, circuit)
        for phase in PHASES:
            for kind in ("voltage", "current"):
                stale = os.path.join(folder, f"{kind}_phase{phase}.txt")
                if os.path.exists(stale):
                    os.remove(stale)

        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "cascode_loop.log"), "w") as handle:
            handle.write(done.stdout + done.stderr)
        check_log(done.stdout + done.stderr, done.returncode)
        results = measure(folder)
        case, (degrees, crossing) = worst(results)
    except (LoopError, KeyError, ValueError, OSError) as error:
        print(f"cascode_loop: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "cascode_loop.txt"), "w") as handle:
        for name, (each_degrees, each_crossing) in results.items():
            handle.write(f"{name}: {each_degrees:.2f} deg at {each_crossing / 1e6:.2f} MHz\n")
    print(f"cascode_pm_deg = {degrees:.4g}")
    print(f"cascode_crossing_mhz = {crossing / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

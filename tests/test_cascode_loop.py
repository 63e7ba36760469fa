import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "cascode_loop.py")
spec = importlib.util.spec_from_file_location("cascode_loop", SCRIPT)
cascode_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cascode_loop)

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(gain, pole1, pole2):
    """Exact crossing in Hz and margin in degrees, from |T|^2 = 1 as a quadratic in f^2."""
    a = 1 / (pole1**2 * pole2**2)
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2)), crossing


def injections(loop_amplifier, input_impedance, output_impedance):
    """Node voltages and probe current of a break between a driver (gain -A, output impedance Zo)
    and a load Zi, for a unit series voltage and a unit shunt current into the driver side."""
    ratio = output_impedance / input_impedance
    driven = 1 / (1 + loop_amplifier + ratio)
    returned = driven - 1
    node = 1 / (1 / input_impedance + (loop_amplifier + 1) / output_impedance)
    probe_current = -node / input_impedance
    return returned, driven, probe_current


def write_sweep(path, frequency, vectors):
    names = [name for name in vectors for _ in range(2)]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in ["frequency"] + names) + "\n")
        for index, value in enumerate(frequency):
            cells = [f"{value:.10e}"]
            for vector in vectors.values():
                cells += [f"{vector[index].real:.10e}", f"{vector[index].imag:.10e}"]
            handle.write(" " + " ".join(cells) + "\n")


def write_case(folder, loops):
    """Sweep files of both otas and phases, each loop seen through a gate load."""
    gate = 1 / (2j * np.pi * FREQUENCY * 50e-15)
    driver = 20e3
    for phase in cascode_loop.PHASES:
        voltages = {}
        currents = {}
        for instance in cascode_loop.INSTANCES:
            amplifier = loops[(instance, phase)] * (gate + driver) / gate
            returned, driven, current = injections(amplifier, gate, driver)
            voltages[f"v({instance}.gatep)"] = returned
            voltages[f"v({instance}.gatep_cascode)"] = driven
            currents[f"i(v.{instance}.vprobe)"] = current
        write_sweep(os.path.join(folder, f"voltage_phase{phase}.txt"), FREQUENCY, voltages)
        write_sweep(os.path.join(folder, f"current_phase{phase}.txt"), FREQUENCY, currents)


def test_two_pole_margin_and_crossing():
    for gain, pole1, pole2 in ((20.0, 2e6, 60e6), (20.0, 2e6, 30e6), (300.0, 1e5, 80e6)):
        expected, crossing = two_pole_margin(gain, pole1, pole2)
        degrees, found = cascode_loop.margin(FREQUENCY, two_pole(gain, pole1, pole2))
        assert degrees == pytest.approx(expected, abs=0.05)
        assert found == pytest.approx(crossing, rel=0.005)


def test_design_like_loop_reads_its_margin():
    expected, crossing = two_pole_margin(20.0, 2e6, 60e6)
    assert expected == pytest.approx(63.34, abs=0.01)
    assert crossing == pytest.approx(34.60e6, rel=0.001)
    halved, _ = cascode_loop.margin(FREQUENCY, two_pole(10.0, 2e6, 60e6))
    doubled, _ = cascode_loop.margin(FREQUENCY, two_pole(40.0, 2e6, 60e6))
    assert halved > expected + 10 and doubled < expected - 10


def test_swapped_sign_fails():
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.margin(FREQUENCY, -two_pole(20.0, 2e6, 60e6))


def test_loop_without_crossing_fails():
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.margin(FREQUENCY, two_pole(0.5, 2e6, 60e6))
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.margin(FREQUENCY, two_pole(1e6, 1e9, 1e12))


def test_broken_loop_data_fails():
    loop = two_pole(20.0, 2e6, 60e6)
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.margin(FREQUENCY[:-1], loop)
    loop[5] = np.nan
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.margin(FREQUENCY, loop)


def test_combined_injections_give_the_true_loop():
    s = 2j * np.pi * FREQUENCY
    amplifier = 25.0 / (1 + s / (2 * np.pi * 3e6))
    gate = 1 / (s * 50e-15)
    driver = 20e3
    returned, driven, current = injections(amplifier, gate, driver)
    voltage = cascode_loop.voltage_ratio(returned, driven)
    current_gain = cascode_loop.current_ratio(current)
    true_loop = amplifier * gate / (gate + driver)
    assert np.allclose(cascode_loop.combine(voltage, current_gain), true_loop, rtol=1e-9)
    assert np.allclose(cascode_loop.combine(current_gain, voltage), true_loop, rtol=1e-9)

    # the voltage injection alone is wrong where the driver's impedance meets the gate's
    alone, _ = cascode_loop.margin(FREQUENCY, voltage)
    combined, _ = cascode_loop.margin(FREQUENCY, true_loop)
    assert abs(alone - combined) > 1.0

    flipped = cascode_loop.combine(voltage, cascode_loop.current_ratio(-current))
    assert not np.allclose(flipped, true_loop, rtol=1e-3)


def test_worst_in_both_orders():
    assert cascode_loop.worst({"a": (63.0, 40e6), "b": (65.0, 30e6)}) == ("a", (63.0, 40e6))
    assert cascode_loop.worst({"b": (65.0, 30e6), "a": (63.0, 40e6)}) == ("a", (63.0, 40e6))
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.worst({})


def test_measure_reads_every_ota_and_phase(tmp_path):
    gains = {("xota_a", 1): two_pole(20.0, 2e6, 60e6), ("xota_b", 1): two_pole(20.0, 2e6, 30e6),
             ("xota_a", 2): two_pole(20.0, 2e6, 60e6), ("xota_b", 2): two_pole(20.0, 2e6, 60e6)}
    write_case(str(tmp_path), gains)
    results = cascode_loop.measure(str(tmp_path))
    assert len(results) == 4
    case, (degrees, crossing) = cascode_loop.worst(results)
    expected, expected_crossing = two_pole_margin(20.0, 2e6, 30e6)
    assert case == "xota_b phase 1"
    assert degrees == pytest.approx(expected, abs=0.05)
    assert crossing == pytest.approx(expected_crossing, rel=0.005)

    gains[("xota_a", 2)], gains[("xota_b", 1)] = gains[("xota_b", 1)], gains[("xota_a", 2)]
    write_case(str(tmp_path), gains)
    assert cascode_loop.worst(cascode_loop.measure(str(tmp_path)))[0] == "xota_a phase 2"


def test_missing_or_garbled_sweep_fails(tmp_path):
    gains = {key: two_pole(20.0, 2e6, 60e6) for key in
             ((instance, phase) for instance in cascode_loop.INSTANCES for phase in cascode_loop.PHASES)}
    write_case(str(tmp_path), gains)
    cascode_loop.measure(str(tmp_path))
    path = tmp_path / "current_phase2.txt"
    good = path.read_text()

    path.unlink()
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.measure(str(tmp_path))
    lines = good.split("\n")
    for garbled in (good.replace("e-", "e_", 1),
                    "\n".join(lines[:1] + [lines[1] + " 1.0"] + lines[2:]),
                    good.replace("i(v.xota_b.vprobe)", "i(v.xota_c.vprobe)"),
                    "\n".join(lines[:5]),
                    "\n".join(lines[:1] + [lines[1].replace(lines[1].split()[1], "nan", 1)] + lines[2:]),
                    ""):
        path.write_text(garbled)
        with pytest.raises(cascode_loop.LoopError):
            cascode_loop.measure(str(tmp_path))


def test_sweeps_of_different_frequencies_fail(tmp_path):
    gains = {key: two_pole(20.0, 2e6, 60e6) for key in
             ((instance, phase) for instance in cascode_loop.INSTANCES for phase in cascode_loop.PHASES)}
    write_case(str(tmp_path), gains)
    path = tmp_path / "voltage_phase1.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.measure(str(tmp_path))


LOG = "common_mode phase 1 = 0.0036 0.0037\ncommon_mode phase 2 = -0.0021 0.0040\n"


def test_log_with_both_operating_points_passes():
    cascode_loop.check_log(LOG, 0)


def test_failed_or_incomplete_log_fails():
    for text, code in ((LOG, 1),
                       (LOG + "Error: no such vector v(xota_a.gatep)\n", 0),
                       (LOG + "doAnalyses: TRAN:  Timestep too small\n", 0),
                       (LOG.split("\n")[0] + "\n", 0),
                       (LOG + LOG, 0),
                       (LOG.replace("0.0040", "0.0800"), 0),
                       (LOG.replace("-0.0021", "-0.0600"), 0),
                       (LOG.replace("0.0040", "nan"), 0),
                       ("", 0)):
        with pytest.raises(cascode_loop.LoopError):
            cascode_loop.check_log(text, code)


def ota_text():
    with open(os.path.join(ROOT, "circuit", "ota.spice")) as handle:
        return handle.read()


def devices(text):
    return [line for line in text.split("\n") if line.strip() and line.split()[0][0] in "xvi"]


def test_probed_copy_of_the_ota():
    product = ota_text()
    probed = cascode_loop.probed_ota(product)
    assert probed.startswith(".subckt ota_probed inp inn outp outn cmc vbn vbp vbcn vbcp vdd vss\n")
    assert probed.rstrip().endswith(".ends ota_probed")
    assert "xncp outp gatep_cascode sinkp vss sg13_lv_nmos" in probed
    assert "vprobe gatep_cascode gatep dc 0 ac 0" in probed
    assert "iprobe 0 gatep dc 0 ac 0" in probed
    assert "xncn outn gaten sinkn vss sg13_lv_nmos" in probed
    assert len(devices(probed)) == len(devices(product)) + 2
    assert product == ota_text()


def test_probed_copy_from_a_netlist_with_other_cells():
    netlist = ".subckt cmfb a b\nxccp cmc outp cap_cmim w=15u l=15u\n.ends cmfb\n\n" + ota_text()
    netlist += "\n.subckt ota_spare a b\nxncp outp gatep sinkp vss sg13_lv_nmos w=1u l=1u\n.ends ota_spare\n"
    probed = cascode_loop.probed_ota(netlist)
    assert probed.startswith(".subckt ota_probed ")
    assert "w=15u l=15u" not in probed and "w=1u l=1u" not in probed
    assert probed.count("gatep_cascode") == 2


def test_ota_without_a_single_regulated_cascode_fails():
    product = ota_text()
    line = next(line for line in product.split("\n") if line.startswith("xncp "))
    cases = {
        "missing": product.replace(line + "\n", ""),
        "twice": product.replace(line, line + "\n" + line),
        "gate on vbn": product.replace("xncp outp gatep sinkp", "xncp outp vbn sinkp"),
        "gatep twice": product.replace("xncp outp gatep sinkp", "xncp gatep gatep sinkp"),
        "gatep off the gate": product.replace("xncp outp gatep sinkp", "xncp outp sinkp gatep"),
        "amplifier gone": "\n".join(row for row in product.split("\n")
                                    if row.startswith(("*", ".", "xncp")) or " gatep " not in row + " "),
        "no ota": product.replace(".subckt ota ", ".subckt ota2 "),
        "two otas": product + "\n" + product,
    }
    for name, text in cases.items():
        assert text != product, name
        with pytest.raises(cascode_loop.LoopError):
            cascode_loop.probed_ota(text)


def test_split_cascode_is_broken_at_every_finger():
    product = ota_text()
    line = next(line for line in product.split("\n") if line.startswith("xncp "))
    fingers = ["xncp_0 outp gatep sinkp vss sg13_lv_nmos w=10u l=0.5u ng=1",
               "xncp_1 sinkp gatep outp vss sg13_lv_nmos w=10u l=0.5u ng=1",
               "xncp_2 sinkp gatep outp vss sg13_lv_nmos w=10u l=0.5u ng=1",
               "xncp_3 outp gatep sinkp vss sg13_lv_nmos w=10u l=0.5u ng=1"]
    probed = cascode_loop.probed_ota(product.replace(line, "\n".join(fingers)))
    assert "xncp_0 outp gatep_cascode sinkp vss" in probed
    assert "xncp_1 sinkp gatep_cascode outp vss" in probed
    assert "xncp_2 sinkp gatep_cascode outp vss" in probed
    assert "xncp_3 outp gatep_cascode sinkp vss" in probed
    assert probed.count("gatep_cascode") == 5
    assert probed.count("vprobe ") == 1 and probed.count("iprobe ") == 1
    assert "xncn outn gaten sinkn vss sg13_lv_nmos" in probed


EXTRACTED = """* ota, extracted by Magic
.subckt ota inp inn outp outn cmc vbn vbp vbcn vbcp vdd vss
Cw11 boostp gatep 5.701e-16
Cw70 gatep outp 1.0261e-15
X9 outn gaten sinkn vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X15 sinkp gatep outp vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X63 vss mirrorp gatep vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X64 boostp sinkp gatep vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X70 outp gatep sinkp vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X89 outp gatep sinkp vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X125 gatep vss cap_cmim l=5u w=5u
X134 sinkp gatep outp vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X140 outp vbcp foldp vdd sg13_lv_pmos ad=5.44p pd=32.68u as=5.44p ps=32.68u w=16u l=1u pre_layout=0
.ends
"""


def test_extracted_cascode_is_broken_at_every_finger():
    probed = cascode_loop.probed_ota(EXTRACTED)
    lines = probed.split("\n")
    broken = [line.split()[0] for line in lines if line.split()[2:3] == ["gatep_cascode"]]
    assert broken == ["X15", "X70", "X89", "X134"]
    assert "X63 vss mirrorp gatep vss sg13_lv_nmos" in probed
    assert "X64 boostp sinkp gatep vdd sg13_lv_pmos" in probed
    assert "X125 gatep vss cap_cmim" in probed and "Cw70 gatep outp" in probed
    assert "X9 outn gaten sinkn vss" in probed
    assert lines.index("vprobe gatep_cascode gatep dc 0 ac 0") == lines.index(next(
        line for line in lines if line.startswith("X134 "))) + 1
    assert probed.startswith(".subckt ota_probed inp inn outp outn cmc vbn vbp vbcn vbcp vdd vss\n")


def test_extracted_ota_without_its_loop_fails():
    cases = {
        "gates on vbn": EXTRACTED.replace("gatep outp vss sg13_lv_nmos", "vbn outp vss sg13_lv_nmos")
                                 .replace("outp gatep sinkp vss sg13_lv_nmos", "outp vbn sinkp vss sg13_lv_nmos"),
        "only the fingers on gatep": "\n".join(line for line in EXTRACTED.split("\n")
                                               if " gatep " not in line + " " or " outp " in line + " "
                                               and "nmos" in line),
        "a repeated finger": EXTRACTED.replace("X89 ", "X70 "),
        "only couplings beside the fingers": "\n".join(line for line in EXTRACTED.split("\n")
                                                      if " gatep " not in line + " " or line.startswith("Cw")
                                                      or " outp " in line and "nmos" in line),
    }
    for name, text in cases.items():
        assert text != EXTRACTED, name
        with pytest.raises(cascode_loop.LoopError):
            cascode_loop.probed_ota(text)


FILTER_CELLS = {"ota", "cmfb", "bias_core", "bias_start", "sc_array"}


def test_loop_circuit_takes_the_main_loop_testbench():
    with open(cascode_loop.LOOP_DECK) as handle:
        deck = handle.read()
    circuit = cascode_loop.loop_circuit(deck, FILTER_CELLS)
    assert ".control" not in circuit and ".include" not in circuit
    assert "xota_a gan gap oa_p oa_n cmca vbn vbp vbcn vbcp vdd 0 ota_probed" in circuit
    assert "xota_b gbn gbp ob_p ob_n cmcb vbn vbp vbcn vbcp vdd 0 ota_probed" in circuit
    assert "xarray in_p in_n" in circuit and "xloadap oa_p 0 cap_cmim" in circuit
    assert not any(line.split()[-1] == "ota" for line in circuit.split("\n") if line.strip())


def test_loop_circuit_keeps_the_cells_that_the_netlist_lacks():
    with open(cascode_loop.LOOP_DECK) as handle:
        deck = handle.read()
    circuit = cascode_loop.loop_circuit(deck, {"ota"})
    includes = [line.split()[1] for line in circuit.split("\n") if line.startswith(".include")]
    assert includes == [os.path.join(ROOT, "circuit", name + ".spice") for name in ("cmfb", "bias_core", "bias_start", "sc_array")]
    assert cascode_loop.loop_circuit(deck, FILTER_CELLS | {"clkgen"}) == cascode_loop.loop_circuit(deck, FILTER_CELLS)
    with pytest.raises(cascode_loop.LoopError):
        cascode_loop.loop_circuit(deck.replace("../circuit/bias_core.spice", "../circuit/no_such_cell.spice"), {"ota"})


def test_garbled_loop_testbench_fails():
    with open(cascode_loop.LOOP_DECK) as handle:
        deck = handle.read()
    for text in (deck.replace(".control", "* control"),
                 deck.replace(" vdd 0 ota\n", " vdd 0 ota_other\n", 1),
                 deck.replace("xota_b ", "xota_c ")):
        assert text != deck
        with pytest.raises(cascode_loop.LoopError):
            cascode_loop.loop_circuit(text, FILTER_CELLS)


def test_script_without_a_run_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_script_with_a_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "cascode_pm_deg" not in done.stdout

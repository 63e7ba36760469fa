import importlib.util
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "noise.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("noise", SCRIPT)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

COUNTS = {"c_a": 29, "c_1": 24, "c_in": 2, "c_b": 18, "c_2": 8, "c_3": 8}
UNIT = 0.386e-12


def array_text(counts, size="w=16u l=16u"):
    lines = [".subckt sc_array a b", "xdummy_a_01 vcm vss cap_cmim w=16u l=16u"]
    for key, units in counts.items():
        for half in ("p", "n"):
            top, bottom = (net.replace("_p", f"_{half}") for net in noise.PLATES[key])
            lines += [f"x{key}_{half}_{k:02d} {top} {bottom} cap_cmim {size}" for k in range(1, units + 1)]
    return "\n".join(lines + [".ends sc_array"]) + "\n"


def extracted_text(counts):
    """The same array as Magic writes it: renumbered instances, l before w, parasitics."""
    lines = [".subckt sc_array in_p in_n sa_p", "X0 vcm vss cap_cmim l=16u w=16u"]
    index = 1
    for key, units in counts.items():
        top, bottom = noise.PLATES[key]
        for _ in range(units):
            lines.append(f"X{index} {top} {bottom} cap_cmim l=16u w=16u")
            index += 1
    lines += ["C0 sa_p vss 12.3f", ".ends"]
    return "\n".join(lines) + "\n"


def test_counts_read_from_the_array():
    counts, size = noise.unit_counts(array_text(COUNTS))
    assert counts == COUNTS
    assert size == ("16u", "16u")


def test_other_counts_read_back():
    changed = dict(COUNTS, c_1=12, c_in=4)
    counts, _ = noise.unit_counts(array_text(changed))
    assert counts["c_1"] == 12 and counts["c_in"] == 4


def test_missing_array_or_branch_fails():
    with pytest.raises(noise.NoiseError):
        noise.unit_counts(".subckt ota a b\n.ends ota\n")
    with pytest.raises(noise.NoiseError):
        noise.unit_counts(array_text({key: units for key, units in COUNTS.items() if key != "c_3"}))


def test_mixed_unit_sizes_fail():
    text = array_text(COUNTS).replace("xc_2_p_01 c2_p_right c2_p_left cap_cmim w=16u l=16u",
                                      "xc_2_p_01 c2_p_right c2_p_left cap_cmim w=20u l=20u")
    assert text != array_text(COUNTS)
    with pytest.raises(noise.NoiseError):
        noise.unit_counts(text)


def test_counts_read_from_an_extracted_array():
    changed = dict(COUNTS, c_a=28, c_2=9)
    counts, size = noise.unit_counts(extracted_text(changed))
    assert counts == changed
    assert size == ("16u", "16u")


def test_plates_turned_round_fail():
    text = extracted_text(COUNTS).replace("c3_p_right c3_p_left cap_cmim", "c3_p_left c3_p_right cap_cmim", 1)
    with pytest.raises(noise.NoiseError):
        noise.unit_counts(text)


def test_unit_without_size_fails():
    text = extracted_text(COUNTS).replace("X1 sa_p oa_p cap_cmim l=16u w=16u", "X1 sa_p oa_p cap_cmim l=16u")
    assert text != extracted_text(COUNTS)
    with pytest.raises(noise.NoiseError):
        noise.unit_counts(text)


def test_ktc_alone_matches_the_design_point():
    quiet = {name: 0.0 for name in ("a_phase1", "a_phase2", "b_phase1", "b_phase2")}
    ktc, ota = noise.estimate(COUNTS, UNIT, quiet, 27.0)
    assert ota == 0.0
    assert math.sqrt(ktc) * 1e6 == pytest.approx(139.4, abs=0.5)


def test_ota_noise_adds_in_either_integrator():
    base = {name: 0.0 for name in ("a_phase1", "a_phase2", "b_phase1", "b_phase2")}
    powers = {}
    for name in base:
        one = dict(base, **{name: (50e-6) ** 2})
        powers[name] = noise.estimate(COUNTS, UNIT, one, 27.0)[1]
        assert powers[name] > 0
    quadruple = noise.estimate(COUNTS, UNIT, dict(base, b_phase2=(100e-6) ** 2), 27.0)[1]
    assert quadruple == pytest.approx(4 * powers["b_phase2"], rel=1e-9)


def test_figures_read_once_and_finite():
    text = "common_mode_error = 0.002\nunit_capacitance = 3.9e-13\noutput_noise_total = 8e-05\n"
    figures = noise.read_figures(text, ("common_mode_error", "unit_capacitance", "output_noise_total"))
    assert figures["output_noise_total"] == pytest.approx(8e-05)
    with pytest.raises(noise.NoiseError):
        noise.read_figures(text.replace("8e-05", ""), ("output_noise_total",))
    with pytest.raises(noise.NoiseError):
        noise.read_figures(text + "output_noise_total = 9e-05\n", ("output_noise_total",))
    with pytest.raises((noise.NoiseError, ValueError)):
        noise.read_figures(text.replace("8e-05", "8e-O5"), ("output_noise_total",))


def test_unit_size_must_be_in_microns():
    assert noise.microns("16u") == 16.0
    with pytest.raises(noise.NoiseError):
        noise.microns("16e-6")


def test_script_without_a_run_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""

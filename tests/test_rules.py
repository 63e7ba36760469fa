import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load("rules", SCRIPT)
cases = load("rules_cases", os.path.join(ROOT, "tests", "cases", "rules_cases.py"))

STEP = cases.STEP
TOLERANCE = 0.002


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return cases.build(str(tmp_path_factory.mktemp("rules_cases")))


def run(path, *options):
    figures, failures = rules.measure(path, *options)
    return dict(figures), failures


# latch-up tie distance

@pytest.mark.parametrize("name, distance", [
    ("lu_b_inside", 20.0 - STEP),
    ("lu_b_diagonal", math.hypot(12, 15)),
    ("lu_b_bar", 19.5),
    ("lu_b_ring", 5.5),
    ("lu_b_two_ties", 6.0),
    ("lu_b_two_ties_mirrored", 6.0),
    ("lu_b_two_areas", 15.0),
    ("lu_b_two_areas_swapped", 15.0),
    ("lu_b_well_tap", 19.5),
])
def test_tie_within_rule(gds, name, distance):
    figures, failures = run(gds[name])
    assert figures["lu_b_max_distance_um"] == pytest.approx(distance, abs=TOLERANCE)
    assert figures["lu_b_max_distance_rule_um"] == 20.0
    assert failures == []


def test_tie_beyond_rule(gds):
    figures, failures = run(gds["lu_b_outside"])
    assert figures["lu_b_max_distance_um"] == pytest.approx(20.0 + STEP, abs=TOLERANCE)
    assert len(failures) == 1 and failures[0].startswith("LU.b")
    assert "(0.000, 0.500) um" in failures[0]


def test_no_tie_fails(gds):
    figures, failures = run(gds["lu_b_no_tie"])
    assert math.isinf(figures["lu_b_max_distance_um"])
    assert len(failures) == 1 and "no substrate tie" in failures[0]


def test_nplus_in_well_is_not_judged(gds):
    figures, failures = run(gds["lu_b_nplus_in_well"])
    assert figures["lu_b_max_distance_um"] is None
    assert failures == []


# spaces beside wide lines

CLASSES = sorted(cases.CLASSES)


def other_layers(figure):
    layer = cases.CLASSES[figure][0]
    return [name for name, (other, *_) in cases.CLASSES.items() if other != layer]


@pytest.mark.parametrize("figure", CLASSES)
def test_space_within_rule(gds, figure):
    space = cases.CLASSES[figure][3]
    figures, failures = run(gds[f"{figure}_inside"])
    assert figures[f"{figure}_space_um"] == pytest.approx(space + STEP, abs=TOLERANCE)
    assert figures[f"{figure}_space_rule_um"] == space
    assert figures[f"{figure}_lines"] == 1
    assert failures == []
    for other in other_layers(figure):
        assert figures[f"{other}_lines"] == 0 and figures[f"{other}_space_um"] is None


@pytest.mark.parametrize("figure", CLASSES)
@pytest.mark.parametrize("variant, lines", [("outside", 1), ("wide_neighbour", 2)])
def test_space_beyond_rule(gds, figure, variant, lines):
    space = cases.CLASSES[figure][3]
    figures, failures = run(gds[f"{figure}_{variant}"])
    assert figures[f"{figure}_space_um"] == pytest.approx(space - STEP, abs=TOLERANCE)
    assert figures[f"{figure}_lines"] == lines
    assert len(failures) == 1


@pytest.mark.parametrize("figure", CLASSES)
@pytest.mark.parametrize("variant, lines", [("narrow", 0), ("exact_width", 0), ("short_run", 1)])
def test_space_not_judged(gds, figure, variant, lines):
    figures, failures = run(gds[f"{figure}_{variant}"])
    assert figures[f"{figure}_lines"] == lines
    assert figures[f"{figure}_space_um"] is None
    assert failures == []


@pytest.mark.parametrize("figure", CLASSES)
@pytest.mark.parametrize("variant", ["two_spaces", "two_spaces_mirrored"])
def test_smaller_of_two_spaces(gds, figure, variant):
    space = cases.CLASSES[figure][3]
    figures, _ = run(gds[f"{figure}_{variant}"])
    assert figures[f"{figure}_space_um"] == pytest.approx(space + STEP, abs=TOLERANCE)


# command line and bad inputs

def test_printed_figures(gds, capsys):
    assert rules.main([gds["metal2_wide_outside"]]) == 1
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = (none|inf|\d+(\.\d+)?)", line) for line in lines)
    assert "metal2_wide_space_um = 0.230" in lines
    assert "metal3_wide10_space_um = none" in lines
    assert "metal3_wide10_lines = 0" in lines
    assert "lu_b_max_distance_um = none" in lines
    assert len(lines) == 2 + 3 * len(CLASSES)
    assert "M2.e" in output.err


def test_command_exit_status(gds):
    passing = subprocess.run([sys.executable, SCRIPT, gds["lu_b_inside"]], capture_output=True, text=True)
    assert passing.returncode == 0, passing.stderr
    assert "lu_b_max_distance_um = 19.990" in passing.stdout
    failing = subprocess.run([sys.executable, SCRIPT, gds["lu_b_no_tie"]], capture_output=True, text=True)
    assert failing.returncode == 1
    assert "lu_b_max_distance_um = inf" in failing.stdout
    assert "no substrate tie" in failing.stderr


@pytest.mark.parametrize("name", ["truncated", "garbled", "empty", "foreign_layers", "two_tops"])
def test_bad_layout_fails(gds, name, capsys):
    assert rules.main([gds[name]]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("rules:")


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no GDS file" in capsys.readouterr().err


def test_top_cell_by_name(gds, capsys):
    figures, _ = run(gds["two_tops"], "spare")
    assert figures["metal1_wide_lines"] == 1
    assert rules.main([gds["two_tops"], "--top", "sc_array_core"]) == 2
    assert "no cell sc_array_core" in capsys.readouterr().err


def test_unknown_kit_fails(gds, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", os.path.join(os.sep, "nonexistent", "nokit"))
    assert rules.main([gds["lu_b_inside"]]) == 2
    assert "no layer properties file" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    assert rules.main([gds["lu_b_inside"]]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err


def test_layer_setup_without_a_layer_fails(gds, tmp_path, capsys):
    layers = tmp_path / "partial.lyp"
    layers.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties>"
                      "</layer-properties>\n")
    assert rules.main([gds["lu_b_inside"], "--layers", str(layers)]) == 2
    assert "no layer" in capsys.readouterr().err
    layers.write_text("<layer-properties><properties>\n")
    assert rules.main([gds["lu_b_inside"], "--layers", str(layers)]) == 2

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_params  # noqa: E402
import ringdown_bench  # noqa: E402

LOOP_LOG = """phase 1: crossing a 15.85 b 5.96, cm a 3.1 cm b 2.2 (MHz), gain a 70.0 b 66.0 (dB)
phase 2: crossing a 6.68 b 9.44, cm a 4.0 cm b 3.9 (MHz), gain a 60.0 b 80.0 (dB)
"""


def write_transfer(path, gain, centre, rising=True, names=("v-sweep", "vid", "vod")):
    vin = np.linspace(-4e-3, 4e-3, 2001)
    vout = 0.9 * np.tanh(gain * (vin - centre) / 0.9)
    if not rising:
        vout = -vout
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for x, y in zip(vin, vout):
            handle.write(f"{x:.9e} {x:.9e} {y:.9e}\n")


def test_compose_replaces_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends\n.subckt bias a\n.ends\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include ../circuit/ota.spice\n.include ../circuit/other.spice\n"
                    ".include $ROOT/circuit/top.spice\nv1 a 0 1\n")
    text = model_params.compose(str(deck), "/h/header.spice", str(netlist))
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", f".include {netlist}"]
    assert not any("ota.spice" in line for line in lines)
    assert f".include {os.path.normpath(tmp_path / '../circuit/other.spice')}" in lines
    assert f".include {ROOT}/circuit/top.spice" in lines
    assert lines[-1] == "v1 a 0 1"


def test_loop_figures_known_values():
    loops = model_params.loop_figures(LOOP_LOG)
    assert loops["a_phase1"] == pytest.approx((15.85e6, 10 ** 3.5))
    assert loops["b_phase1"] == pytest.approx((5.96e6, 10 ** 3.3))
    assert loops["a_phase2"] == pytest.approx((6.68e6, 1000.0))
    assert loops["b_phase2"] == pytest.approx((9.44e6, 10000.0))


@pytest.mark.parametrize("log", [
    LOOP_LOG.splitlines()[0],
    LOOP_LOG.replace("crossing a 6.68", "crossing a 0"),
    LOOP_LOG.replace("gain a 60.0", "gain a nan"),
    LOOP_LOG.replace("b 9.44", "b 9.4x"),
    LOOP_LOG + LOOP_LOG.splitlines()[1] + "\n",
    "",
])
def test_loop_figures_fail_on_missing_or_garbled(log):
    with pytest.raises(model_params.ParameterError):
        model_params.loop_figures(log)


def test_transfer_table_centre_and_slope(tmp_path):
    path = tmp_path / "ota_transfer.dat"
    write_transfer(path, 3000.0, 50e-6)
    table = model_params.transfer_table(str(path))
    assert np.all(np.diff(table[:, 0]) > 0)
    assert np.interp(0.0, table[:, 1], table[:, 0]) == pytest.approx(0.0, abs=1e-7)
    middle = np.argmin(np.abs(table[:, 1]))
    slope = (table[middle + 1, 1] - table[middle - 1, 1]) / (table[middle + 1, 0] - table[middle - 1, 0])
    assert slope == pytest.approx(3000.0, rel=0.02)
    assert table[0, 1] == pytest.approx(-0.9, abs=1e-3) and table[-1, 1] == pytest.approx(0.9, abs=1e-3)


def test_transfer_table_falling_curve_fails(tmp_path):
    path = tmp_path / "ota_transfer.dat"
    write_transfer(path, 3000.0, 0.0, rising=False)
    with pytest.raises(model_params.ParameterError):
        model_params.transfer_table(str(path))


def test_transfer_table_missing_or_garbled(tmp_path):
    with pytest.raises(model_params.ParameterError):
        model_params.transfer_table(str(tmp_path / "absent.dat"))
    path = tmp_path / "other.dat"
    write_transfer(path, 3000.0, 0.0, names=("v-sweep", "vin", "vout"))
    with pytest.raises(model_params.ParameterError):
        model_params.transfer_table(str(path))
    garbled = tmp_path / "garbled.dat"
    write_transfer(garbled, 3000.0, 0.0)
    garbled.write_text(garbled.read_text().replace("e-03", "e-O3", 1))
    with pytest.raises(model_params.ParameterError):
        model_params.transfer_table(str(garbled))


def test_parameters_known_values():
    alphas = {"alpha1": 0.8, "alpha2": 0.4, "alpha3": 0.45, "alpha_in": 0.07}
    loops = {"a_phase1": (10e6, 3000.0), "a_phase2": (5e6, 2000.0),
             "b_phase1": (20e6, 100.0), "b_phase2": (4e6, 4000.0)}
    values = model_params.parameters(alphas, loops, 30e-6, 0.4e-12)
    assert values["alpha3"] == 0.45
    assert values["gain_a"] == 2000.0 and values["gain_b"] == 4000.0
    assert values["tau_a_phase1"] == pytest.approx(1 / (2 * math.pi * 10e6))
    assert values["tau_b_phase2"] == pytest.approx(39.79e-9, rel=1e-3)
    assert values["slew_a_phase2"] == pytest.approx(2 * 30e-6 / (18.1 * 0.4e-12))
    assert values["settle_time"] == pytest.approx(470e-9)
    assert values["pull_a"] == pytest.approx(8 / 12.0)
    assert values["pull_b"] == pytest.approx(32 / 35.8)


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "model.params"
    table = np.array([[-1e-3, -0.8], [0.0, 0.0], [1e-3, 0.8]])
    model_params.write_parameters(str(path), {"alpha1": 0.82776, "gain_a": 3367.5}, table, "typical")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["alpha1 0.82776", "gain_a 3367.5", "transfer_points 3",
                         "transfer -0.001 -0.8", "transfer 0 0", "transfer 0.001 0.8"]


def test_model_error_takes_the_larger_in_either_order():
    assert ringdown_bench.compare(100.0, {"icarus": {"f0_khz": 99.5}, "verilator": {"f0_khz": 101.0}}) \
        == pytest.approx(1.0)
    assert ringdown_bench.compare(100.0, {"icarus": {"f0_khz": 101.0}, "verilator": {"f0_khz": 99.5}}) \
        == pytest.approx(1.0)
    assert ringdown_bench.compare(50.0, {"icarus": {"f0_khz": 49.0}}) == pytest.approx(2.0)


def test_model_q_error_takes_the_larger_in_either_order():
    results = {"icarus": {"f0_khz": 100.0, "q": 7.77}, "verilator": {"f0_khz": 100.0, "q": 7.84}}
    assert ringdown_bench.compare(7.805, results, "q") == pytest.approx(0.035 / 7.805 * 100)
    results = {"icarus": {"f0_khz": 100.0, "q": 7.84}, "verilator": {"f0_khz": 100.0, "q": 7.77}}
    assert ringdown_bench.compare(7.805, results, "q") == pytest.approx(0.035 / 7.805 * 100)
    assert ringdown_bench.compare(8.0, {"icarus": {"f0_khz": 100.0, "q": 4.0}}, "q") == pytest.approx(50.0)


def test_model_error_without_results_fails():
    with pytest.raises(model_params.ParameterError):
        ringdown_bench.compare(100.0, {})


def test_model_figures_of_the_counts_in_both_simulators(tmp_path):
    results, distortion = ringdown_bench.model_figures(os.path.join(ROOT, "model", "ideal.params"), str(tmp_path))
    assert set(results) == {"icarus", "verilator"}
    for simulator in results:
        assert results[simulator]["f0_khz"] == pytest.approx(100.0954, rel=1e-5)
        assert results[simulator]["q"] == pytest.approx(7.8887, rel=1e-4)
        assert distortion[simulator] < -100
    assert ringdown_bench.compare(100.0954, results) < 1e-3


class FinishedProcess:
    def wait(self):
        return 0


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 3.5e-05\n", "Error: no such vector\n"])
def test_ringdown_log_that_stopped_fails(tmp_path, log):
    (tmp_path / "run.log").write_text("Circuit: ringdown\n" + log)
    with pytest.raises(model_params.ParameterError, match="stopped"):
        ringdown_bench.finish_ringdown(FinishedProcess(), str(tmp_path), 1.2)


def test_finished_ringdown_gives_the_output_before_the_pulse(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "tests"))
    from test_ringdown import write_wave
    (tmp_path / "run.log").write_text("Circuit: ringdown\nNo. of Data Rows : 14000\n")
    write_wave(tmp_path / "ringdown.dat", offset=-0.35e-3)
    result = ringdown_bench.finish_ringdown(FinishedProcess(), str(tmp_path), 1.2)
    assert result["output_before_pulse_mv"] == pytest.approx(-0.35, rel=1e-4)
    assert set(ringdown_bench.TRANSISTOR_FIGURES) <= set(result)


def test_ringdown_without_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: ringdown\nNo. of Data Rows : 81211\n")
    with pytest.raises(model_params.ParameterError, match="no data file"):
        ringdown_bench.finish_ringdown(FinishedProcess(), str(tmp_path), 1.2)

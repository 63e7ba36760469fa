import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clkgen_pd  # noqa: E402
from clock_timing import TimingError  # noqa: E402

VDD = 1.2
STEP = 0.1e-9
PERIOD = 1e-6
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "clkgen_pd.py")

# pd high, low, high, low; the phases restart on the first whole phase after each fall
PD_SPANS = [(0.0, 3.25e-6, True), (3.25e-6, 7.75e-6, False), (7.75e-6, 9.75e-6, True), (9.75e-6, 14e-6, False)]
RESTART = {1: [(4.0e-6, 7.75e-6), (10.0e-6, 14e-6)], 2: [(3.4e-6, 7.75e-6), (10.4e-6, 14e-6)]}


def pulse_train(time, rise, fall, ramp):
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / ramp, 0, 1)
    down = np.clip((phase - fall) / ramp, 0, 1)
    level = np.where(phase < rise, 1 - down, up) if fall < rise else up - down
    return np.clip(level, 0, 1)


def phase_levels(time):
    """Active level of every line, 0 to 1, with the timing of the clock timing tests."""
    return {
        "p1e": pulse_train(time, 8e-9, 503e-9, 1e-9),
        "p1": pulse_train(time, 8e-9, 507e-9, 1e-9),
        "p2e": pulse_train(time, 515e-9, 3e-9, 1e-9),
        "p2": pulse_train(time, 515e-9, 6e-9, 1e-9),
    }


def record(offsets=None, current=50e-9):
    time = np.arange(0, 14e-6, STEP)
    data = {"time": time, "vdd": np.full_like(time, VDD)}
    data["clk"] = VDD * pulse_train(time, 0, 500e-9, 2e-9)
    pd = np.zeros_like(time)
    for start, end, high in PD_SPANS:
        pd[(time >= start) & (time < end)] = VDD if high else 0.0
    data["pd"] = pd

    levels = phase_levels(time)
    for name in list(levels):
        phase = int(name[1])
        running = np.zeros_like(time, dtype=bool)
        for start, end in RESTART[phase]:
            running |= (time >= start) & (time < end)
        level = np.where(running, levels[name], 0.0)
        data[name] = VDD * level
        data[name + "b"] = VDD * (1 - level)
    data["rst"] = np.where(pd > 0, VDD, 0.0)
    data["rstb"] = VDD - data["rst"]
    for name, offset in (offsets or {}).items():
        data[name] = data[name] + np.where(pd > 0, offset, 0.0)
    data["i(vsense)"] = current + 2e-6 * np.sin(2 * np.pi * time / PERIOD)
    return data


def test_line_names():
    data = record()
    assert set(clkgen_pd.PHASE_LINES[1].values()) <= set(data)
    assert np.allclose(data["p1b"], VDD - data["p1"])


def test_known_answer():
    figures = clkgen_pd.power_down_figures(record())
    assert figures["pd_off_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pd_current_ua"] == pytest.approx(0.05, abs=0.002)
    # p2 ends 10 % at 1006.9 ns of its period, p1 starts 10 % at 1008.1 ns
    assert figures["wake_nonoverlap_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["wake_early_ns"] == pytest.approx(3.0, abs=0.02)
    # the first phase 2 is fully on from 515.9 ns to 1003.1 ns of its period
    assert figures["wake_phase_ns"] == pytest.approx(487.2, abs=0.02)


def test_current_sign_and_scale():
    figures = clkgen_pd.power_down_figures(record(current=-0.3e-6))
    assert figures["pd_current_ua"] == pytest.approx(-0.3, abs=0.002)


@pytest.mark.parametrize("offsets", [{"p1e": 0.03, "p2b": -0.012}, {"p1e": 0.012, "p2b": -0.03}])
def test_off_error_takes_the_worst_line(offsets):
    figures = clkgen_pd.power_down_figures(record(offsets=offsets))
    assert figures["pd_off_error_pct"] == pytest.approx(2.5, abs=1e-6)


def test_rst_released_in_power_down_is_seen():
    data = record()
    data["rst"] = np.where((data["time"] > 2e-6) & (data["time"] < 2.2e-6), 0.0, data["rst"])
    assert clkgen_pd.power_down_figures(data)["pd_off_error_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("first", [True, False])
def test_gap_is_the_least_over_both_wakes(first):
    data = record()
    time = data["time"]
    # a later start of phase 1 in one wake only widens that wake's gap to 3.2 ns
    wake = (time > 3.25e-6) & (time < 7.75e-6) if first else (time > 9.75e-6)
    for name in ("p1", "p1e"):
        shifted = np.interp(time - 2e-9, time, data[name])
        data[name] = np.where(wake, shifted, data[name])
        data[name + "b"] = np.where(wake, VDD - shifted, data[name + "b"])
    figures = clkgen_pd.power_down_figures(data)
    assert figures["wake_nonoverlap_ns"] == pytest.approx(1.2, abs=0.02)


def test_runt_after_wake_is_caught():
    data = record()
    time = data["time"]
    runt = (time > 3.30e-6) & (time < 3.32e-6)
    for name in ("p1", "p1b", "p1e", "p1eb"):
        data[name] = np.where(runt, 0.5 * VDD, data[name])
    assert clkgen_pd.power_down_figures(data)["wake_phase_ns"] == pytest.approx(0.0, abs=1e-6)


def test_pd_never_high_fails():
    data = record()
    data["pd"] = np.zeros_like(data["time"])
    with pytest.raises(TimingError):
        clkgen_pd.power_down_figures(data)


def test_short_wake_fails():
    data = record()
    data["pd"] = np.where(data["time"] > 13e-6, VDD, data["pd"])
    with pytest.raises(TimingError):
        clkgen_pd.power_down_figures(data)


def test_missing_current_fails():
    data = record()
    del data["i(vsense)"]
    with pytest.raises(TimingError):
        clkgen_pd.power_down_figures(data)


def write_record(path, data):
    names = list(data)
    header = " ".join(name if name in ("time", "i(vsense)") else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=header, comments="", fmt="%.9e")


def test_script_prints_every_figure(tmp_path):
    data = record()
    keep = np.arange(0, data["time"].size, 4)
    write_record(tmp_path / "clkgen_pd.txt", {name: value[keep] for name, value in data.items()})
    result = subprocess.run([sys.executable, SCRIPT, "clkgen_pd.txt"], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["pd_off_error_pct", "pd_current_ua", "wake_nonoverlap_ns", "wake_early_ns", "wake_phase_ns"]


def test_script_fails_on_missing_or_garbled_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 x\n")
    result = subprocess.run([sys.executable, SCRIPT, str(garbled)], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clock_timing  # noqa: E402

VDD = 1.2
STEP = 0.05e-9
PERIOD = 1e-6


def pulse_train(time, rise, fall, ramp, inverted=False):
    """Periodic trapezoid whose edges start at rise and fall within each period."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / ramp, 0, 1)
    down = np.clip((phase - fall) / ramp, 0, 1)
    if fall < rise:
        level = np.where(phase < rise, 1 - down, up)
    else:
        level = up - down
    level = np.clip(level, 0, 1)
    return VDD * (1 - level if inverted else level)


def clock_record(p1_fall=507e-9, p2_fall=6e-9, p1_rise=8e-9, p2_rise=515e-9, slow_ramp=1e-9):
    time = np.arange(0, 5e-6, STEP)
    ramp = 1e-9
    data = {"time": time, "vdd": np.full_like(time, VDD)}
    data["clk"] = pulse_train(time, 0, 500e-9, 2e-9)
    data["p1e"] = pulse_train(time, p1_rise, 503e-9, ramp)
    data["p1eb"] = pulse_train(time, p1_rise, 503e-9, ramp, inverted=True)
    data["p1"] = pulse_train(time, p1_rise, p1_fall, ramp)
    data["p1b"] = pulse_train(time, p1_rise, p1_fall, ramp, inverted=True)
    data["p2e"] = pulse_train(time, p2_rise, 3e-9, ramp)
    data["p2eb"] = pulse_train(time, p2_rise, 3e-9, ramp, inverted=True)
    data["p2"] = pulse_train(time, p2_rise, p2_fall, ramp)
    data["p2b"] = pulse_train(time, p2_rise, p2_fall, slow_ramp, inverted=True)
    return data


def write_record(path, data):
    names = list(data)
    header = " ".join("time" if name == "time" else f"v({name})" for name in names)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")


def test_clock_figures_known_answer():
    figures = clock_timing.clkgen_figures(clock_record())
    # p2 ends 10 % at 1006.9 ns, p1 starts 10 % at 1008.1 ns
    assert figures["nonoverlap_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["early_ns"] == pytest.approx(3.0, abs=0.02)
    # phase 2 fully on from 515.9 ns to 1003.1 ns
    assert figures["phase_ns"] == pytest.approx(487.2, abs=0.02)
    assert figures["sample_delay_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["edge_ns"] == pytest.approx(0.8, abs=0.02)


def test_clock_worst_in_either_order():
    # the phase 1 to phase 2 gap is the smaller one here
    figures = clock_timing.clkgen_figures(clock_record(p1_fall=512e-9, p2_fall=3.5e-9, p1_rise=9e-9))
    assert figures["nonoverlap_ns"] == pytest.approx(515.1 - 512.9, abs=0.02)
    assert figures["early_ns"] == pytest.approx(0.5, abs=0.02)
    figures = clock_timing.clkgen_figures(clock_record(slow_ramp=2e-9))
    assert figures["edge_ns"] == pytest.approx(1.6, abs=0.02)


def test_clock_overlap_is_negative():
    figures = clock_timing.clkgen_figures(clock_record(p1_fall=516e-9))
    assert figures["nonoverlap_ns"] < -1.0


def test_late_falling_first_is_negative():
    figures = clock_timing.clkgen_figures(clock_record(p1_fall=501e-9, p2_rise=515e-9))
    assert figures["early_ns"] == pytest.approx(-2.0, abs=0.02)


def test_clock_missing_column_fails():
    data = clock_record()
    del data["p2eb"]
    with pytest.raises(clock_timing.TimingError):
        clock_timing.clkgen_figures(data)


def test_clock_stopped_fails():
    data = clock_record()
    for name in ("p2", "p2e"):
        data[name] = np.zeros_like(data["time"])
    with pytest.raises(clock_timing.TimingError):
        clock_timing.clkgen_figures(data)


def release_record(release=6.25e-6, fall=40.0016e-6, glitch=None, dip=None):
    time = np.arange(0, 44e-6, 0.1e-9)
    supply = VDD * np.clip(time / 2e-6, 0, 1)
    clock = np.minimum(pulse_train(time, 0, 500e-9, 2e-9), supply)
    rst_n = np.where(time > release, VDD, 0.0)
    rst = supply * np.clip(0.5 + (fall - time) / 1e-9, 0, 1)
    if glitch:
        rst = np.where((time > glitch) & (time < glitch + 5e-9), VDD, rst)
    if dip:
        rst = np.where((time > dip) & (time < dip + 5e-9), 0.0, rst)
    return {"time": time, "clk": clock, "rst_n": rst_n, "rst": rst, "vdd": supply}


def test_release_known_answer():
    figures = clock_timing.release_figures(release_record())
    # rising edges at 7.001 us to 40.001 us
    assert figures["release_cycles"] == 34
    assert figures["release_delay_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["rst_glitches"] == 0


def test_release_counts_one_early_edge():
    figures = clock_timing.release_figures(release_record(fall=39.0016e-6))
    assert figures["release_cycles"] == 33
    figures = clock_timing.release_figures(release_record(release=5.25e-6))
    assert figures["release_cycles"] == 35


def test_release_delay_from_the_edge():
    figures = clock_timing.release_figures(release_record(fall=40.0031e-6))
    assert figures["release_delay_ns"] == pytest.approx(2.1, abs=0.02)


def test_release_glitch_counted():
    assert clock_timing.release_figures(release_record(glitch=42e-6))["rst_glitches"] == 1
    assert clock_timing.release_figures(release_record(dip=20e-6))["rst_glitches"] == 1
    assert clock_timing.release_figures(release_record(glitch=42e-6, dip=20e-6))["rst_glitches"] == 2


def test_release_never_falls_fails():
    with pytest.raises(clock_timing.TimingError):
        clock_timing.release_figures(release_record(fall=50e-6))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "clkgen.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(clock_timing.TimingError):
        clock_timing.read_columns(str(path))
    with pytest.raises(clock_timing.TimingError):
        clock_timing.read_columns(str(tmp_path / "missing.txt"))


def test_script_prints_figures(tmp_path):
    write_record(tmp_path / "clkgen.txt", clock_record())
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "clock_timing.py")
    result = subprocess.run([sys.executable, script, "clkgen", "clkgen.txt"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert "nonoverlap_ns = 1.2" in result.stdout
    result = subprocess.run([sys.executable, script, "release", "clkgen.txt"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert result.stdout == ""

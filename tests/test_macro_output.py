import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "macro_output.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("macro_output", SCRIPT)
macro_output = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_output)

VDD = 1.2
STEP = 1e-9


def record(release=20.3e-6, stop=26.6e-6, offset=0.0, drift=0.0, feedthrough=0.0):
    """A 1 MHz clock high for the first half of each cycle from 3 us, rst high until release, and a
    bandpass difference of offset plus drift per second, with a spike at every clock edge."""
    time = np.arange(0, stop, STEP)
    phase = np.mod(time - 3e-6, 1e-6)
    clk = np.where((time >= 3e-6) & (phase < 0.5e-6), VDD, 0.0)
    rst = np.where(time < release, VDD, 0.0)
    edge = np.minimum(phase, np.abs(phase - 0.5e-6))
    spike = feedthrough * np.exp(-edge / 3e-9)
    difference = offset + drift * time + spike
    return {"time": time, "v(clk)": clk, "v(bp_p)": VDD / 2 + difference / 2,
            "v(bp_n)": VDD / 2 - difference / 2, "v(xdut.rst)": rst}


def test_offset_at_the_last_sample():
    instant, output = macro_output.last_sample(record(offset=-0.4e-3), VDD)
    assert instant == pytest.approx(26.5e-6 - 30e-9, abs=2e-9)
    assert output == pytest.approx(-0.4e-3, rel=1e-6)


def test_drift_is_read_at_the_sample_instant_not_at_the_end():
    wave = record(offset=0.1e-3, drift=20.0)
    instant, output = macro_output.last_sample(wave, VDD)
    assert output == pytest.approx(0.1e-3 + 20.0 * instant, rel=1e-4)
    assert output < 0.1e-3 + 20.0 * wave["time"][-1]


def test_edge_feedthrough_stays_out_of_the_sample():
    _, output = macro_output.last_sample(record(offset=0.05e-3, feedthrough=5e-3), VDD)
    assert output == pytest.approx(0.05e-3, abs=1e-6)


def test_never_released_fails():
    with pytest.raises(macro_output.MeasurementError, match="never released"):
        macro_output.last_sample(record(release=1.0), VDD)


def test_too_few_samples_after_the_release_fails():
    with pytest.raises(macro_output.MeasurementError, match="after the release"):
        macro_output.last_sample(record(release=24.8e-6), VDD)


def test_missing_wave_fails():
    wave = record()
    del wave["v(bp_n)"]
    with pytest.raises(macro_output.MeasurementError, match="bp_n"):
        macro_output.last_sample(wave, VDD)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)


def test_missing_and_garbled_files_print_no_figure(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    (tmp_path / "macro_output.dat").write_text("time v(clk) v(bp_p)\n0 0\n1 x 2\n")
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_figure_from_a_written_file(tmp_path):
    wave = record(offset=0.07e-3)
    names = list(wave)
    np.savetxt(tmp_path / "macro_output.dat", np.column_stack([wave[name] for name in names]),
               header=" ".join(names), comments="")
    result = run(tmp_path)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(0.07, rel=1e-4)

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "control.py"
spec = importlib.util.spec_from_file_location("control", SCRIPT)
control = importlib.util.module_from_spec(spec)
spec.loader.exec_module(control)

LOG = """VCD info: none
FAIL at 1501.0 ns: rst_n_sync is 1 after rising edge 33 of the hold
FAIL at 2001.0 ns: integrators not at zero in phase 2 after rising edge 33 (bp 0.0069, lp 0)
control_tb: 2 failures
benches/control_tb.sv:185: $finish called at 199501000 (1ps)
"""


def test_count_of_a_log():
    assert control.count_failures(LOG, "control_tb") == 2


def test_count_of_a_clean_log():
    assert control.count_failures("reset_tb: 0 failures\n", "reset_tb") == 0


@pytest.mark.parametrize("text", [
    "FAIL at 1.0 ns: rst_n_sync is x\n",
    "reset_tb: 0 failures\n",
    "control_tb: two failures\n",
    "control_tb: 0 failures\ncontrol_tb: 0 failures\n",
    "FAIL at 1.0 ns: rst_n_sync is x\ncontrol_tb: 0 failures\n",
    "control_tb: -1 failures\n",
    "control_tb: 0 fail",
    "",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(control.BenchError):
        control.count_failures(text, "control_tb")


def run_bench(root, work, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(root / "benches" / "control.py")], cwd=root, env=env,
                          capture_output=True, text=True)


def failures_printed(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split(" = ")[1])


def test_product_passes(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert failures_printed(result) == 0


def test_early_release_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "control_release.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = run_bench(copy, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert failures_printed(result) >= 1
    assert "reset_gates: 0 failed checks" not in result.stdout


def test_ignored_pd_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    rtl = copy / "rtl" / "bpf_ctrl.sv"
    text = rtl.read_text()
    assert "assign reset_n = rst_n && !pd;" in text
    rtl.write_text(text.replace("assign reset_n = rst_n && !pd;", "assign reset_n = rst_n;"))
    result = run_bench(copy, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert "control: 0 failed checks" not in result.stdout
    assert "reset_gates_pd_first: 0 failed checks" not in result.stdout


def test_missing_tool_fails(tmp_path):
    result = run_bench(ROOT, tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_missing_model_fails(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = run_bench(copy, tmp_path / "work")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_broken_source_fails(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    bench = copy / "benches" / "reset_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", ""))
    result = run_bench(copy, tmp_path / "work")
    assert result.returncode != 0
    assert "failures = " not in result.stdout

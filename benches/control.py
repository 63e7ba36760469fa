#!/usr/bin/env python3
"""Control logic benches in Icarus: the self-checking bench with the filter model, and the reset test on RTL and cells."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TOOLS = ("yosys", "iverilog", "vvp")


class BenchError(Exception):
    pass


def count_failures(text, bench):
    """Failed checks from a bench log: its one count line, which must agree with its FAIL lines."""
    counts = re.findall(rf"^{re.escape(bench)}: (\S+) failures\s*$", text, re.M)
    if len(counts) != 1:
        raise BenchError(f"{bench}: {len(counts)} count lines in the log, expected one")
    if not re.fullmatch(r"\d+", counts[0]):
        raise BenchError(f"{bench}: unreadable count {counts[0]!r}")
    failures = int(counts[0])
    listed = len(re.findall(r"^FAIL\b", text, re.M))
    if listed != failures:
        raise BenchError(f"{bench}: count line says {failures}, log lists {listed} failed checks")
    return failures


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    root = Path.cwd()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cell_models = Path(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    cells = [cell_models / "sg13g2_stdcell.v", cell_models / "sg13g2_udp.v"]
    rtl = root / "rtl/bpf_ctrl.sv"
    model = root / "model/bpf_model.sv"
    params = root / "model/ideal.params"
    control_bench = root / "benches/control_tb.sv"
    reset_bench = root / "benches/reset_tb.sv"
    for source in [rtl, model, params, control_bench, reset_bench, root / "rtl/bpf_ctrl.tcl", *cells]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    # mapped netlist, from this root's RTL
    netlist_dir = work / "bpf_ctrl"
    netlist_dir.mkdir(exist_ok=True)
    netlist = netlist_dir / "bpf_ctrl.v"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, BPF_CTRL_OUT=str(netlist_dir))
    run(["yosys", "-q", "-c", "rtl/bpf_ctrl.tcl"], work / "yosys.log", root, env)
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")

    runs = [
        ("control_tb", "control", [control_bench, model, rtl, *cells], [f"+params={params}"]),
        ("reset_tb", "reset_rtl", [reset_bench, rtl, *cells], []),
        ("reset_tb", "reset_rtl_pd_first", [reset_bench, rtl, *cells], ["+pd_first"]),
        ("reset_tb", "reset_gates", [reset_bench, netlist, *cells], []),
        ("reset_tb", "reset_gates_pd_first", [reset_bench, netlist, *cells], ["+pd_first"]),
    ]
    total = 0
    for bench, name, sources, plusargs in runs:
        image = work / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], work / f"{name}_compile.log", work)
        text = run(["vvp", "-n", str(image), *plusargs], work / f"{name}.log", work)
        failures = count_failures(text, bench)
        print(f"{name}: {failures} failed checks")
        total += failures

    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"control: {error}", file=sys.stderr)
        sys.exit(1)

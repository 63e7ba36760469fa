import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block(bench):
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        text = handle.read()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, bench, sources):
    """Runs a bench's own measurement on recorded waveforms given as sources."""
    deck = tmp_path / "deck.sp"
    deck.write_text("recorded waveforms\n" + sources + "\n" + control_block(bench) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.M))
    return figures, done.stdout + done.stderr


# start-up: currents through the meters, as pwl current sources behind them

def startup_sources(kicked, ramp_a, ramp_b, inject_a, inject_b):
    lines = ["vmeter meter 0 0.6",
             "vik meter k 0", f"ik k 0 pwl({kicked})",
             "via meter a 0", f"ia a 0 pwl({ramp_a})",
             "vib meter b 0", f"ib b 0 pwl({ramp_b})"]
    for name, (line_p, line_c) in (("a", inject_a), ("b", inject_b)):
        lines += [f"vinjp{name} p{name} 0 0", f"ip{name} 0 p{name} pwl({line_p})",
                  f"vinjc{name} c{name} 0 0", f"ic{name} 0 c{name} pwl({line_c})"]
    return "\n".join(lines)


# the kicked core runs at 8 uA with a 12 uA kick and a slow drift
KICKED = "0 0 1u 0 1.5u 12u 3u 8u 940u 8.02u"
# 10 us ramp: overshoots to 8.3 uA at 12 us, back to 8 uA at 14 us, so 2 % is left at 12.87 us
RAMP_A = "0 0 8u 0 12u 8.3u 14u 8u 49u 8.01u 940u 8.01u"
# 1 ms ramp: settled long before 90 % of vdd
RAMP_B = "0 0 500u 0 600u 8u 940u 8u"


def injectors(ramp, line_p, line_c):
    """Injector currents: 10 uA while the core starts, then what stays on."""
    start, end = {"a": ("5u", "12u"), "b": ("500u", "600u")}[ramp]
    return (f"0 0 {start} 6u {end} {line_p} 940u {line_p}", f"0 0 {start} 4u {end} {line_c} 940u {line_c}")


ON_A = injectors("a", "50n", "30n")
ON_B = injectors("b", "20n", "-20n")


def test_startup_known_answer(tmp_path):
    figures, _ = run(tmp_path, "startup.sp", startup_sources(KICKED, RAMP_A, RAMP_B, ON_A, ON_B))
    assert figures["settle_us"] == pytest.approx(3.87, abs=0.03)
    # 80 nA of injection against about 8.0008 uA of core current
    assert figures["injector_pct"] == pytest.approx(1.0, rel=0.002)


def test_startup_worst_injector_in_both_orders(tmp_path):
    swapped = (injectors("a", "20n", "-20n"), injectors("b", "50n", "30n"))
    figures, _ = run(tmp_path, "startup.sp", startup_sources(KICKED, RAMP_A, RAMP_B, *swapped))
    assert figures["injector_pct"] == pytest.approx(1.0, rel=0.002)


def test_startup_ramp_that_never_starts_gives_nothing(tmp_path):
    dead = "0 0 9u 10n 940u 16n"
    figures, _ = run(tmp_path, "startup.sp", startup_sources(KICKED, dead, RAMP_B, ON_A, ON_B))
    assert "settle_us" not in figures
    assert "injector_pct" not in figures


def test_startup_ramp_off_the_running_state(tmp_path):
    high = "0 0 8u 0 12u 8.5u 940u 8.5u"
    figures, _ = run(tmp_path, "startup.sp", startup_sources(KICKED, RAMP_A, high, ON_A, ON_B))
    assert "settle_us" not in figures
    assert figures["injector_pct"] == pytest.approx(1.0, rel=0.002)


def test_startup_missing_meter_gives_no_injector_figure(tmp_path):
    sources = startup_sources(KICKED, RAMP_A, RAMP_B, ON_A, ON_B)
    sources = sources.replace("vinjcb cb 0 0", "rinjcb cb 0 1")
    figures, log = run(tmp_path, "startup.sp", sources)
    assert "injector_pct" not in figures
    assert "Error" in log


def subcircuit(path, name):
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    body = re.search(rf"^\.subckt {name} .*?\n(.*?)^\.ends", text, re.M | re.S).group(1)
    return [line for line in body.splitlines() if line and not line.startswith("*")]


def test_startup_joins_the_halves_as_the_filter_does():
    """The testbench builds its ramped copies from the halves with meters between, so the filter must join them alike."""
    top = subcircuit("circuit/bisphase_bandpass.spice", "bisphase_bandpass")
    assert [line for line in top if line.split()[-1] in ("bias_core", "bias_start")] == [
        "xbias_core vbn vbp vbcn vbcp vbcm pd vdd vss bias_core",
        "xbias_start vbn vbp vbcp pd vdd vss bias_start"]
    ramped = subcircuit("benches/startup.sp", "ramped_reference")
    assert "xcore vbn vbp vbcn vbcp vbcm pd vdd vss bias_core" in ramped
    assert "xstart vbn start_p start_c pd vdd vss bias_start" in ramped


BIAS_DECKS = ["benches/ota_dc.sp", "benches/ota_loop.sp", "benches/ota_offset.sp", "benches/model_params.py",
              "benches/noise.py"]


@pytest.mark.parametrize("path", BIAS_DECKS)
def test_bench_joins_the_core_to_its_start_up(path):
    """Every deck with a bias core also carries its start-up on the same lines, as the filter does."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = [line.split() for line in handle.read().splitlines()]
    cores = [words for words in lines if words and words[-1] == "bias_core"]
    starts = [words for words in lines if words and words[-1] == "bias_start"]
    assert len(cores) == 1 and len(starts) == 1
    vbn, vbp, _, vbcp, _, pd, vdd, vss = cores[0][1:-1]
    assert starts[0][1:-1] == [vbn, vbp, vbcp, pd, vdd, vss]


# power-down: supply current as current sources on vdd, bias lines as voltage sources

def powerdown_sources(supply="vsupply", lines=None):
    """0.5 uA after 5 uA until 1.5 us, with clock feedthrough that nets to zero over a cycle."""
    lines = lines or {"vbn": "pwl(0 0.1 1.9u 0.1 1.95u 3m)", "vbcn": "1m", "vbcm": "0",
                      "vbp": "1.198", "vbcp": "1.193"}
    rows = [f"{supply} vdd 0 1.2",
            "iload vdd 0 pwl(0 5u 1.5u 5u 1.6u 0.5u)",
            "irise vdd 0 pulse(0 1u 0.1u 1n 1n 20n 1u)",
            "ifall 0 vdd pulse(0 1u 0.6u 1n 1n 20n 1u)"]
    rows += [f"v{name} xdut.{name} 0 {value}" for name, value in lines.items()]
    return "\n".join(rows)


def test_powerdown_known_answer(tmp_path):
    figures, _ = run(tmp_path, "powerdown.sp", powerdown_sources())
    assert figures["powerdown_current_ua"] == pytest.approx(0.5, rel=0.01)
    # vbcp, 7 mV under vdd, is the farthest; vbn's 100 mV ends before the window
    assert figures["bias_off_mv"] == pytest.approx(7.0, rel=0.01)


def test_powerdown_farthest_line_in_both_orders(tmp_path):
    lines = {"vbn": "7m", "vbcn": "1m", "vbcm": "0", "vbp": "1.198", "vbcp": "1.197"}
    figures, _ = run(tmp_path, "powerdown.sp", powerdown_sources(lines=lines))
    assert figures["bias_off_mv"] == pytest.approx(7.0, rel=0.01)


def test_powerdown_missing_supply_gives_nothing(tmp_path):
    figures, log = run(tmp_path, "powerdown.sp", powerdown_sources(supply="vother"))
    assert "powerdown_current_ua" not in figures
    assert "Error" in log or "error" in log


def test_powerdown_missing_bias_line_gives_no_distance(tmp_path):
    lines = {"vbn": "3m", "vbcn": "1m", "vbcm": "0", "vbp": "1.198"}
    figures, log = run(tmp_path, "powerdown.sp", powerdown_sources(lines=lines))
    assert "bias_off_mv" not in figures
    assert "Error" in log or "error" in log

import importlib.util
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("noise_groups", os.path.join(ROOT, "benches", "noise_groups.py"))
noise_groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_groups)
from waveform import MeasurementError  # noqa: E402


def log(devices, resistors=(), total=None, wrong_sums=True):
    """An ngspice noise2 listing as `print all` writes it for psp devices and resistors."""
    lines = []
    power = 0.0
    for device, sources in devices.items():
        model = "nsg13_lv_pmos" if ".xtop" in device or ".xpc" in device else "nsg13_lv_nmos"
        if wrong_sums:
            # ngspice prints the osdi device's own line scaled wrongly; it must be ignored
            lines.append(f"onoise_total_n.{device}.{model} = {sources['idid'] * 1e10:e}")
        lines.append(f"onoise_total_n.{device}.{model}_flicker = 0.000000e+00")
        for kind, value in sources.items():
            lines.append(f"onoise_total_n.{device}.{model}_{kind} = {value:e}")
            power += value**2
    for name, value in resistors:
        lines += [f"onoise_total_{name} = {value:e}", f"onoise_total_{name}_1overf = 0.000000e+00",
                  f"onoise_total_{name}_thermal = {value:e}"]
        power += value**2
    lines.append(f"onoise_total = {math.sqrt(power) if total is None else total:e}")
    lines.append("inoise_total = 1.0e+06")
    return "\n".join(lines) + "\n"


DEVICES = {
    "xota.xtopp": {"idid": 4e-5, "igig": 3e-5},
    "xota.xinp": {"idid": 3e-5, "flicker": 4e-5},
    "xbias_core.xm3": {"idid": 1e-9},
}


def test_device_powers_add_each_source_in_power():
    powers, total = noise_groups.device_powers(log(DEVICES, resistors=[("r.xfeed_p.r1", 1e-6)]))
    assert powers["xota.xtopp"] == pytest.approx(25e-10)
    assert powers["xota.xinp"] == pytest.approx(25e-10)
    assert powers["xfeed_p.r1"] == pytest.approx(1e-12)
    assert total == pytest.approx(50e-10 + 1e-12 + 1e-18)


def test_device_sum_lines_are_ignored():
    with_sums = noise_groups.device_powers(log(DEVICES))[0]
    without = noise_groups.device_powers(log(DEVICES, wrong_sums=False))[0]
    assert with_sums == pytest.approx(without)


def test_shares_of_a_known_split():
    powers = {"xota.xtopp": 16e-10, "xota.xtopn": 16e-10, "xota.xinp": 9e-10, "xota.xinn": 9e-10}
    shares = noise_groups.group_shares(powers)
    assert shares["top sources"] == pytest.approx(64.0)
    assert shares["input pair"] == pytest.approx(36.0)
    assert sum(shares.values()) == pytest.approx(100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_shares_do_not_depend_on_order(order):
    items = [("xota.xtopp", 9e-10), ("xota.xinp", 1e-10), ("xota.xscn", 3e-10), ("xcmfb.xn2bp", 2e-10)]
    shares = noise_groups.group_shares(dict(items[::order]))
    assert shares["top sources"] == pytest.approx(60.0)
    assert shares["input pair"] == pytest.approx(100 / 15)
    assert shares["cmc sinks"] == pytest.approx(20.0)
    assert shares["cmfb"] == pytest.approx(40 / 3)


def test_cascode_amplifier_devices_are_not_read_as_sinks():
    shares = noise_groups.group_shares({"xota.xbip": 1e-10, "xota.xbon": 1e-10, "xota.xsbp": 2e-10})
    assert shares["cascode amplifiers"] == pytest.approx(50.0)
    assert shares["vbn sinks"] == pytest.approx(50.0)


def test_unread_device_lines_fail():
    text = log(DEVICES, total=2 * math.sqrt(50e-10))
    with pytest.raises(MeasurementError, match="adds up"):
        noise_groups.device_powers(text)


@pytest.mark.parametrize("text", [
    "",
    log(DEVICES).replace("onoise_total = ", "onoise_sum = "),
    log(DEVICES) + "onoise_total = 1e-4\n",
    log(DEVICES).replace("4.000000e-05", "4.0e-0x"),
    log(DEVICES).replace("3.000000e-05", "-3.000000e-05"),
    "onoise_total = 1e-4\n",
])
def test_garbled_or_missing_logs_fail(text):
    with pytest.raises(MeasurementError):
        noise_groups.device_powers(text)


DECK = """noise of one integrator ota, a_phase2
.control
op
noise v(outp,outn) vref dec 20 1k 10g
setplot noise2
echo "output_noise_total = $&onoise_total"
.endc
.end
"""


def test_deck_prints_every_device():
    deck = noise_groups.per_device_deck(DECK)
    assert "noise v(outp,outn) vref dec 20 1k 10g 1\n" in deck
    assert "print all" in deck and "output_noise_total" not in deck


@pytest.mark.parametrize("broken", [DECK.replace("noise v(outp,outn)", "ac"), DECK.replace("echo", "* echo")])
def test_deck_without_its_analysis_fails(broken):
    with pytest.raises(MeasurementError):
        noise_groups.per_device_deck(broken)


def test_missing_folder_fails(tmp_path, capsys):
    assert noise_groups.main(["noise_groups.py", str(tmp_path / "none")]) == 1
    assert "noise_groups:" in capsys.readouterr().err

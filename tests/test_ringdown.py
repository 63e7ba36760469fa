import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "ringdown.py")
spec = importlib.util.spec_from_file_location("ringdown", SCRIPT)
ringdown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ringdown)

A_IN, A1, A2, A3 = 2 / 29, 24 / 29, 8 / 18, 8 / 18


def biquad(count, drive, a_in=A_IN, a1=A1, a2=A2, a3=A3, charge=0.0, charge_from=0):
    """Bandpass samples of the difference equations, with a constant charge into A from a cycle on."""
    v_a = np.zeros(count)
    v_b = np.zeros(count)
    for n in range(1, count):
        v_a[n] = v_a[n - 1] + a_in * drive[n - 1] - a1 * v_b[n - 1] + (charge if n > charge_from else 0.0)
        v_b[n] = v_b[n - 1] + a2 * v_a[n - 1] - a3 * v_b[n - 1]
    return v_a


def expected(a_in=A_IN, a1=A1, a2=A2, a3=A3):
    poles = np.roots([1, -(2 - a3), 1 - a3 + a1 * a2])
    sigma = -math.log(abs(poles[0])) * 1e6
    omega_d = abs(np.angle(poles[0])) * 1e6
    omega_0 = math.hypot(sigma, omega_d)
    return omega_0 / 2 / math.pi / 1e3, omega_0 / 2 / sigma


def count_peak_gain():
    """Largest |a_in (z - (1 - a3)) / D(z)| of the counts, refined about the grid's best point."""
    omega = np.linspace(0.5, 0.8, 30001)
    for _ in range(3):
        z = np.exp(1j * omega)
        gain = np.abs(A_IN * (z - (1 - A3)) / (z * z - (2 - A3) * z + 1 - A3 + A1 * A2))
        best = omega[np.argmax(gain)]
        step = omega[1] - omega[0]
        omega = np.linspace(best - step, best + step, 30001)
    return 20 * math.log10(gain.max())


def assert_counts(result, rel=1e-4):
    """f0, Q, zero and the linear peak gain of the counts within rel."""
    f0_khz, q = expected()
    assert result["f0_khz"] == pytest.approx(f0_khz, rel=rel)
    assert result["q"] == pytest.approx(q, rel=rel)
    assert result["zero"] == pytest.approx(1 - A3, rel=rel)
    assert 10 ** (result["peak_gain_db"] / 20) == pytest.approx(10 ** (count_peak_gain() / 20), rel=rel)


def window_fit(output, drive):
    start, stop = ringdown.fit_window(drive)
    return ringdown.arx_fit(output[start:stop], drive[start:stop])


def test_known_biquad_recovered():
    drive = np.zeros(110)
    drive[3] = 0.6
    output = biquad(110, drive)
    result = ringdown.figures(ringdown.arx_fit(output, drive))
    f0_khz, q = expected()
    assert result["f0_khz"] == pytest.approx(f0_khz, rel=1e-6)
    assert result["f0_khz"] == pytest.approx(100.10, abs=0.01)
    assert result["q"] == pytest.approx(q, rel=1e-6)
    assert result["q"] == pytest.approx(7.89, abs=0.01)
    assert result["zero"] == pytest.approx(1 - A3, abs=1e-9)
    assert result["peak_gain_db"] == pytest.approx(-0.17, abs=0.02)


def test_counts_without_offset_or_feedthrough():
    drive = np.zeros(140)
    drive[30] = 0.6
    coefficients = window_fit(biquad(140, drive), drive)
    assert_counts(ringdown.figures(coefficients))
    assert coefficients[4] == pytest.approx(0.0, abs=1e-12)
    assert coefficients[5] == pytest.approx(0.0, abs=1e-12)


# a constant charge into A from the release: the constant of the fit is a3 times it
@pytest.mark.parametrize("charge", [-0.4e-3, 0.25e-3])
def test_constant_drive_from_the_release(charge):
    drive = np.zeros(140)
    drive[30] = 0.6
    output = biquad(140, drive, charge=charge, charge_from=20)
    assert np.ptp(output[25:30]) > 0.1e-3
    coefficients = window_fit(output, drive)
    assert_counts(ringdown.figures(coefficients))
    assert coefficients[5] == pytest.approx(A3 * charge, rel=1e-6)


def test_constant_drive_biases_a_fit_without_it():
    drive = np.zeros(140)
    drive[30] = 0.6
    output = biquad(140, drive, charge=-0.4e-3, charge_from=20)
    start, stop = ringdown.fit_window(drive)
    rows = np.column_stack([-output[start + 1:stop - 1], -output[start:stop - 2],
                            drive[start + 1:stop - 1], drive[start:stop - 2]])
    biased, _, _, _ = np.linalg.lstsq(rows, output[start + 2:stop], rcond=None)
    assert abs(ringdown.figures(biased)["q"] / expected()[1] - 1) > 1e-3


@pytest.mark.parametrize("feedthrough", [0.05, -0.02])
def test_feedthrough_at_the_pulse_sample(feedthrough):
    drive = np.zeros(140)
    drive[30] = 0.6
    output = biquad(140, drive) + feedthrough * drive
    coefficients = window_fit(output, drive)
    assert_counts(ringdown.figures(coefficients))
    assert coefficients[4] == pytest.approx(feedthrough, rel=1e-6)


def test_feedthrough_and_constant_drive_together():
    drive = np.zeros(140)
    drive[30] = -0.6
    output = biquad(140, drive, charge=0.3e-3, charge_from=12) + 0.03 * drive
    coefficients = window_fit(output, drive)
    assert_counts(ringdown.figures(coefficients))
    assert coefficients[4] == pytest.approx(0.03, rel=1e-6)
    assert coefficients[5] == pytest.approx(A3 * 0.3e-3, rel=1e-6)


# No constant describes an output that decays by 0.1 mV with a 50 us time constant under a
# 41 mV ring: f0 holds to 0.01 %, the peak gain and the zero to 0.1 % and Q to 0.2 %, and the
# errors scale with the drift's height. At 0.5 mV (Q 0.7 % low) the fit leaves 0.2 % rms of the
# record unexplained and gives no figure.
@pytest.mark.parametrize("height", [-0.1e-3, 0.1e-3])
def test_slow_drift(height):
    drive = np.zeros(140)
    drive[30] = 0.6
    output = biquad(140, drive) + height * np.exp(-np.arange(140) / 50.0)
    result = ringdown.figures(window_fit(output, drive))
    f0_khz, q = expected()
    assert result["f0_khz"] == pytest.approx(f0_khz, rel=1e-4)
    assert 10 ** (result["peak_gain_db"] / 20) == pytest.approx(10 ** (count_peak_gain() / 20), rel=1e-3)
    assert result["zero"] == pytest.approx(1 - A3, rel=1e-3)
    assert result["q"] == pytest.approx(q, rel=2e-3)
    assert result["q"] != pytest.approx(q, rel=5e-4)


@pytest.mark.parametrize("height", [-0.5e-3, 0.5e-3])
def test_large_drift_gives_no_figure(height):
    drive = np.zeros(140)
    drive[30] = 0.6
    output = biquad(140, drive) + height * np.exp(-np.arange(140) / 50.0)
    with pytest.raises(ringdown.FitError, match="unexplained"):
        window_fit(output, drive)


def test_clipped_ring_gives_no_figure():
    drive = np.zeros(140)
    drive[30] = 0.6
    output = np.clip(biquad(140, drive), -0.02, 0.02)
    with pytest.raises(ringdown.FitError, match="unexplained"):
        window_fit(output, drive)


def test_natural_mapping_of_the_design_point():
    radius, angle = 0.96149, 0.62709
    a1, a2 = -2 * radius * math.cos(angle), radius**2
    result = ringdown.figures([a1, a2, 0.1, -0.05])
    assert result["f0_khz"] == pytest.approx(100.0, abs=0.01)
    assert result["q"] == pytest.approx(8.0, abs=0.01)


def test_other_point_and_sign():
    drive = np.zeros(110)
    drive[1] = -0.3
    output = biquad(110, drive, a_in=0.2, a1=0.5, a2=0.3, a3=0.3)
    result = ringdown.figures(ringdown.arx_fit(output, drive))
    f0_khz, q = expected(0.2, 0.5, 0.3, 0.3)
    assert result["f0_khz"] == pytest.approx(f0_khz, rel=1e-6)
    assert result["q"] == pytest.approx(q, rel=1e-6)
    assert result["zero"] == pytest.approx(0.7, abs=1e-9)


def test_gain_scales_with_input_capacitor():
    drive = np.zeros(110)
    drive[2] = 0.5
    single = ringdown.figures(ringdown.arx_fit(biquad(110, drive), drive))
    double = ringdown.figures(ringdown.arx_fit(biquad(110, drive, a_in=2 * A_IN), drive))
    assert double["peak_gain_db"] - single["peak_gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_real_poles_give_no_figure():
    drive = np.zeros(60)
    drive[2] = 1.0
    output = np.zeros(60)
    for n in range(2, 60):
        output[n] = 1.2 * output[n - 1] - 0.35 * output[n - 2] + 0.1 * drive[n - 1]
    with pytest.raises(ringdown.FitError):
        ringdown.figures(ringdown.arx_fit(output, drive))


# listed miss: over a record that grows by 1e15 the least-squares fit loses rank and raises
# before it reaches the poles, so a growing ring still prints no figure, but not for its poles
@pytest.mark.xfail(strict=True, reason="the fit is ill-conditioned on a record that grows by 1e15")
def test_growing_record_poles_recovered():
    drive = np.zeros(110)
    drive[3] = 0.6
    output = biquad(110, drive, a1=-A1)
    coefficients = ringdown.arx_fit(output[2:104], drive[2:104])
    poles = np.sort(np.roots([1.0, coefficients[0], coefficients[1]]).real)
    expected_poles = np.sort(np.roots([1, -(2 - A3), 1 - A3 - A1 * A2]).real)
    assert poles == pytest.approx(expected_poles, rel=1e-3)


def test_growing_ring_gives_no_figure():
    with pytest.raises(ringdown.FitError):
        ringdown.figures([-2 * 1.01 * math.cos(0.6), 1.01**2, 0.1, 0.0])


def test_silent_record_gives_no_figure():
    with pytest.raises(ringdown.FitError):
        ringdown.arx_fit(np.zeros(50), np.zeros(50))


def write_wave(path, vdd=1.2, release_us=20.5, pulse_us=30.0, sign=1.0, bias_drift=0.0,
               spike=None, drift=None, offset=0.0, charge=0.0, pd_falls_us=(2.0,)):
    step = 10e-9
    time = np.arange(0, 140e-6, step)
    clock = np.where((time % 1e-6) < 0.5e-6, vdd, 0.0)
    drive = np.where((time >= pulse_us * 1e-6) & (time < (pulse_us + 1) * 1e-6), 0.6, 0.0)
    cycle = np.floor(time / 1e-6).astype(int)
    inputs = np.zeros(cycle.max() + 2)
    if pulse_us < len(inputs):
        inputs[int(pulse_us)] = 0.6
    samples = biquad(len(inputs), inputs, charge=charge, charge_from=math.ceil(release_us))
    output = sign * samples[cycle] + offset
    rst = np.where(time < release_us * 1e-6, vdd, 0.0)
    vbn = 0.5 + bias_drift * np.exp(-time / 5e-6)
    # pd high from the start to its first fall, and for 0.5 us before each later one
    pd = np.zeros_like(time)
    for number, fall in enumerate(pd_falls_us):
        rise = 0.0 if number == 0 else fall - 0.5
        pd[(time >= rise * 1e-6) & (time < fall * 1e-6)] = vdd

    # common mode per stage: a step in the first 100 ns of each phase 1, or a slow settling
    common = {"bp": 0.6 + 0 * time, "lp": 0.6 + 0 * time}
    for stage, height in (spike or {}).items():
        common[stage] = common[stage] + np.where((time % 1e-6) < 0.1e-6, height, 0.0)
    for stage, height in (drift or {}).items():
        common[stage] = common[stage] + height * np.exp(-time / 40e-6)
    columns = {
        "time": time, "v(clk)": clock, "v(in_p)": 0.6 + drive / 2, "v(in_n)": 0.6 - drive / 2,
        "v(bp_p)": common["bp"] + output / 2, "v(bp_n)": common["bp"] - output / 2,
        "v(lp_p)": common["lp"], "v(lp_n)": common["lp"], "v(xdut.rst)": rst, "v(xdut.vbn)": vbn,
        "v(xdut.vbp)": 0.7 + 0 * time, "v(pd)": pd, "i(vdd)": -350e-6 + 0 * time,
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_script(folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_script_on_sampled_waveform(tmp_path):
    write_wave(tmp_path / "ringdown.dat")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    f0_khz, q = expected()
    assert float(printed["f0_khz"]) == pytest.approx(f0_khz, rel=1e-4)
    assert float(printed["q"]) == pytest.approx(q, rel=1e-3)
    assert float(printed["zero"]) == pytest.approx(1 - A3, abs=1e-4)
    assert float(printed["power_uw"]) == pytest.approx(420.0, rel=1e-6)


def test_inverted_output_keeps_zero_and_gain(tmp_path):
    write_wave(tmp_path / "ringdown.dat", sign=-1.0)
    done = run_script(tmp_path)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["zero"]) == pytest.approx(1 - A3, abs=1e-4)
    assert float(printed["peak_gain_db"]) == pytest.approx(-0.17, abs=0.02)


@pytest.mark.parametrize("offset", [-0.45e-3, 0.3e-3])
def test_output_before_pulse_of_an_offset(tmp_path, offset):
    write_wave(tmp_path / "ringdown.dat", offset=offset)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["output_before_pulse_mv"]) == pytest.approx(offset * 1e3, rel=1e-4)
    assert_counts({name: float(printed[name]) for name in ("f0_khz", "q", "zero", "peak_gain_db")})


def test_output_before_pulse_of_a_charge_from_the_release(tmp_path):
    # released at 16.5 us: the charge of each cycle from 17 us on, 13 cycles before the pulse
    write_wave(tmp_path / "ringdown.dat", release_us=16.5, charge=-0.4e-3)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    before = biquad(30, np.zeros(30), charge=-0.4e-3, charge_from=17)[29]
    assert abs(before) > 0.1e-3
    assert float(printed["output_before_pulse_mv"]) == pytest.approx(before * 1e3, rel=1e-4)
    assert_counts({name: float(printed[name]) for name in ("f0_khz", "q", "zero", "peak_gain_db")})


def test_record_without_a_pulse_fails(tmp_path):
    write_wave(tmp_path / "ringdown.dat", pulse_us=200.0)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no input pulse" in done.stderr


def test_fit_window_starts_two_samples_before_the_pulse(tmp_path):
    write_wave(tmp_path / "ringdown.dat", pulse_us=31.0)
    wave = ringdown.read_wrdata(str(tmp_path / "ringdown.dat"))
    instants, _, drive = ringdown.sample_record(wave, 1.2)
    start, stop = ringdown.ringdown(wave, 1.2)["window"]
    assert stop - start == ringdown.RECORD_CYCLES + 3
    assert np.all(np.abs(drive[start:start + 2]) < 1e-9) and drive[start + 2] == pytest.approx(0.6)


def test_record_shorter_than_the_ring_gives_no_figure(tmp_path):
    write_wave(tmp_path / "ringdown.dat", pulse_us=60.0)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "ends before" in done.stderr


def test_unsettled_bias_gives_no_figure(tmp_path):
    write_wave(tmp_path / "ringdown.dat", release_us=3.0, bias_drift=0.1)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("stage", ["bp", "lp"])
def test_common_mode_step_within_a_phase_is_not_drift(tmp_path, stage):
    # the release at 20.05 us falls in a 20 mV step that every phase 1 starts with
    write_wave(tmp_path / "ringdown.dat", release_us=20.05, spike={stage: 0.02})
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["f0_khz"]) == pytest.approx(expected()[0], rel=1e-4)


@pytest.mark.parametrize("drifts", [{"bp": 0.04, "lp": 0.0}, {"bp": 0.0, "lp": 0.04}])
def test_settling_common_mode_gives_no_figure(tmp_path, drifts):
    # 40 mV decaying with 40 us leaves about 24 mV at the release, 1.2 mV at the end
    write_wave(tmp_path / "ringdown.dat", drift=drifts)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    stage = "bp" if drifts["bp"] else "lp"
    assert f"{stage} common mode moves" in done.stderr


def test_common_mode_just_within_check(tmp_path):
    # 6 mV decaying with 40 us: 3.6 mV at the last sample before the release, 0.2 mV at the end
    write_wave(tmp_path / "ringdown.dat", drift={"bp": 0.006})
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr


def test_pulse_before_release_gives_no_figure(tmp_path):
    write_wave(tmp_path / "ringdown.dat", release_us=35.0)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_file_fails(tmp_path):
    write_wave(tmp_path / "ringdown.dat")
    lines = (tmp_path / "ringdown.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "ringdown.dat").write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("column, other", [("i(vdd)", "i(vss)"), ("v(pd)", "v(pdx)")])
def test_missing_column_fails(tmp_path, column, other):
    write_wave(tmp_path / "ringdown.dat")
    text = (tmp_path / "ringdown.dat").read_text().replace(column, other, 1)
    (tmp_path / "ringdown.dat").write_text(text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert column in done.stderr


def test_repeated_time_points_keep_the_last(tmp_path):
    write_wave(tmp_path / "ringdown.dat")
    lines = (tmp_path / "ringdown.dat").read_text().splitlines()
    lines.insert(6000, lines[6000])
    (tmp_path / "ringdown.dat").write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr


def test_time_running_backwards_fails(tmp_path):
    write_wave(tmp_path / "ringdown.dat")
    lines = (tmp_path / "ringdown.dat").read_text().splitlines()
    lines[6000], lines[6001] = lines[6001], lines[6000]
    (tmp_path / "ringdown.dat").write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_fit_window_of_a_drive_record():
    drive = np.zeros(120)
    drive[7] = -0.6
    assert ringdown.fit_window(drive) == (5, 8 + ringdown.RECORD_CYCLES)
    with pytest.raises(ringdown.FitError, match="ends before"):
        ringdown.fit_window(drive[:100])
    with pytest.raises(ringdown.FitError, match="no input pulse"):
        ringdown.fit_window(np.zeros(120))


def wakeup(tmp_path, **wave):
    write_wave(tmp_path / "ringdown.dat", **wave)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    return float(dict(line.split(" = ") for line in done.stdout.splitlines())["wakeup_us"])


def first_sample_after(time_s):
    # samples 30 ns before each falling clock edge, at k + 0.47 us
    return math.ceil(time_s * 1e6 - 0.47) + 0.47


def test_wakeup_of_a_settling_bias(tmp_path):
    # 100 mV decaying with 5 us is 2.04 mV at 19.47 us and 1.67 mV at 20.47 us; pd falls at 2 us
    assert wakeup(tmp_path, release_us=22.5, bias_drift=0.1) == pytest.approx(18.47, abs=1e-6)


def test_wakeup_of_a_settling_common_mode(tmp_path):
    final = 6e-3 * math.exp(-139.47 / 40)
    leaves_band = -40e-6 * math.log((ringdown.SETTLED_CM_V + final) / 6e-3)
    expected = first_sample_after(leaves_band) - 2.0
    assert wakeup(tmp_path, drift={"lp": 0.006}) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("late", ["bias", "common mode"])
def test_wakeup_takes_the_later_settling(tmp_path, late):
    # bias: 10 mV with 5 us leaves its band after 8.05 us; common mode: 6.5 mV with 40 us after 8.9 us
    if late == "bias":
        wave = dict(bias_drift=0.1, drift={"bp": 0.0065}, release_us=22.5)
        expected = 18.47
    else:
        wave = dict(bias_drift=0.01, drift={"bp": 0.0065})
        expected = 9.47 - 2.0
    assert wakeup(tmp_path, **wave) == pytest.approx(expected, abs=1e-6)


def test_wakeup_from_pd_falling_not_from_time_zero(tmp_path):
    assert wakeup(tmp_path, bias_drift=0.1, release_us=22.5, pd_falls_us=(5.0,)) == pytest.approx(15.47, abs=1e-6)


@pytest.mark.parametrize("falls, message", [((0.0,), "pd falls 0 times"), ((2.0, 8.0), "pd falls 2 times"),
                                             ((25.0,), "where once before the release")])
def test_pd_not_falling_once_before_the_release_gives_no_figure(tmp_path, falls, message):
    write_wave(tmp_path / "ringdown.dat", pd_falls_us=falls)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr

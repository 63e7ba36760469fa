import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model  # noqa: E402

IDEAL = os.path.join(ROOT, "model", "ideal.params")
CASES = os.path.join(ROOT, "tests", "cases")
A_IN, A1, A2, A3 = 2 / 29, 24 / 29, 8 / 18, 8 / 18
CLOCK_HZ = 1e6
SETTLE_TIME = 470e-9


@pytest.fixture(scope="session", autouse=True)
def built():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, capture_output=True)


def natural(matrix):
    """f0 (kHz) and Q of the pole pair of a two-state update, by the natural mapping."""
    pole = np.linalg.eigvals(np.asarray(matrix))[0]
    sigma = -math.log(abs(pole)) * CLOCK_HZ
    omega_d = abs(np.angle(pole)) * CLOCK_HZ
    omega_0 = math.hypot(sigma, omega_d)
    return omega_0 / 2 / math.pi / 1e3, omega_0 / 2 / sigma


def finite_gain(gain, a_in=A_IN, a1=A1, a2=A2, a3=A3):
    """Update matrix with each summing node at -V/gain."""
    scale_a = 1 + (1 + a_in + a1) / gain
    scale_b = 1 + (1 + a2 + a3) / gain
    return [[(1 + 1 / gain) / scale_a, -a1 / scale_a],
            [a2 / scale_b, (1 + 1 / gain - a3) / scale_b]]


def ideal():
    return run_model.load_params(IDEAL)


def bandpass(frequency):
    z = cmath.exp(2j * math.pi * frequency / CLOCK_HZ)
    return A_IN * (z - (1 - A3)) / (z * z - (2 - A3) * z + 1 - A3 + A1 * A2)


@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
def test_ideal_counts(simulator, tmp_path):
    result = run_model.ringdown(IDEAL, simulator, tmp_path)
    f0_khz, q = natural([[1, -A1], [A2, 1 - A3]])
    assert result["f0_khz"] == pytest.approx(f0_khz, rel=1e-4)
    assert result["q"] == pytest.approx(q, rel=1e-4)
    assert result["zero"] == pytest.approx(1 - A3, rel=1e-4)
    assert result["f0_khz"] == pytest.approx(100.10, abs=0.005)
    assert result["q"] == pytest.approx(7.89, abs=0.005)


# The design review gives Q to two decimals, so its figures hold to half a unit of the last digit.
@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
@pytest.mark.parametrize("gain_db, q_review", [(70, 7.82), (60, 7.68)])
def test_finite_gain(simulator, gain_db, q_review, tmp_path):
    gain = 10 ** (gain_db / 20)
    result = run_model.ringdown(run_model.with_values(ideal(), gain_a=gain, gain_b=gain), simulator, tmp_path)
    f0_khz, q = natural(finite_gain(gain))
    assert result["q"] == pytest.approx(q, rel=1e-4)
    assert result["f0_khz"] == pytest.approx(f0_khz, rel=1e-4)
    assert result["q"] == pytest.approx(q_review, abs=0.005)


def test_one_gain_alone(tmp_path):
    gain = 10 ** (60 / 20)
    both = run_model.ringdown(run_model.with_values(ideal(), gain_a=gain, gain_b=gain), "verilator", tmp_path)
    only_a = run_model.ringdown(run_model.with_values(ideal(), gain_a=gain), "verilator", tmp_path)
    only_b = run_model.ringdown(run_model.with_values(ideal(), gain_b=gain), "verilator", tmp_path)
    assert both["q"] < only_a["q"] < 7.888 and both["q"] < only_b["q"] < 7.888
    assert only_a["q"] != pytest.approx(only_b["q"], rel=1e-4)


# A phase 2 that ends with e of its step to come leaves e L / (1 + L) of it lost, where L is the
# sum of the integrator's branch ratios, because the branch top plates leave with that share of
# the summing node's error. A phase 1 that ends with e to come starts from the output less the pull
# p of the sampling capacitors, so the branches sample p e short, while the integrator keeps it all.
@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
@pytest.mark.parametrize("name", ["tau_a_phase2", "tau_b_phase2", "tau_a_phase1", "tau_b_phase1"])
def test_settling(simulator, name, tmp_path):
    tau = 68e-9
    error = math.exp(-SETTLE_TIME / tau)
    load_a, load_b = A_IN + A1, A2 + A3
    pull_a, pull_b = ideal()["scalars"]["pull_a"], ideal()["scalars"]["pull_b"]
    lost = {"tau_a_phase2": error * load_a / (1 + load_a), "tau_b_phase2": error * load_b / (1 + load_b),
            "tau_a_phase1": error * pull_a, "tau_b_phase1": error * pull_b}[name]
    if name == "tau_a_phase2":
        matrix = [[1, -A1 * (1 - lost)], [A2, 1 - A3]]
    elif name == "tau_b_phase2":
        matrix = [[1, -A1], [A2 * (1 - lost), 1 - A3 * (1 - lost)]]
    elif name == "tau_a_phase1":
        matrix = [[1, -A1], [A2 * (1 - lost), 1 - A3]]
    else:
        matrix = [[1, -A1 * (1 - lost)], [A2, 1 - A3 * (1 - lost)]]
    result = run_model.ringdown(run_model.with_values(ideal(), **{name: tau}), simulator, tmp_path)
    f0_khz, q = natural(matrix)
    assert result["q"] == pytest.approx(q, rel=1e-5)
    assert result["f0_khz"] == pytest.approx(f0_khz, rel=1e-5)
    assert abs(result["f0_khz"] / 100.0954 - 1) + abs(result["q"] / 7.8887 - 1) > 1e-4


# the whole remainder lost, as without charge conservation, gives a Q that the test above rejects
def test_settling_keeps_part_of_the_remainder(tmp_path):
    tau = 68e-9
    error = math.exp(-SETTLE_TIME / tau)
    result = run_model.ringdown(run_model.with_values(ideal(), tau_a_phase2=tau), "verilator", tmp_path)
    whole = natural([[1, -A1 * (1 - error)], [A2, 1 - A3]])[1]
    kept = natural([[1, -A1 * (1 - error * (A_IN + A1) / (1 + A_IN + A1))], [A2, 1 - A3]])[1]
    assert abs(whole / kept - 1) > 2e-4
    assert result["q"] == pytest.approx(kept, rel=1e-5)


# The first transfer into A is a_in 0.6 = 41.4 mV, against 20 mV that the slew limit allows.
@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
def test_slewing(simulator, tmp_path):
    step = A_IN * 0.6
    kept = 1 / (1 + A_IN + A1)
    limited = 0.02
    slew = limited / SETTLE_TIME
    params = run_model.with_values(ideal(), slew_a_phase2=slew)
    bandpass_samples, lowpass_samples, _ = run_model.simulate(params, [0.6, 0, 0], simulator, tmp_path)
    assert bandpass_samples[1] == pytest.approx(limited + (step - limited) * kept, rel=1e-8)
    assert lowpass_samples[2] == pytest.approx(A2 * bandpass_samples[1], rel=1e-8)

    # slewing for one time constant, then settling (the gain of 1e9 costs 2e-9 of the step)
    tau = 60e-9
    slew = 0.5 * step / tau
    remainder = slew * tau * math.exp(-(SETTLE_TIME - tau) / tau)
    params = run_model.with_values(ideal(), slew_a_phase2=slew, tau_a_phase2=tau)
    bandpass_samples, _, _ = run_model.simulate(params, [0.6, 0, 0], simulator, tmp_path)
    assert bandpass_samples[1] == pytest.approx(step - remainder * (1 - kept), rel=1e-7)
    assert bandpass_samples[1] != pytest.approx(step - remainder, rel=1e-5)

    # phase 1: the output climbs back at the slew limit from what the pull leaves, and B samples that
    pull = ideal()["scalars"]["pull_a"]
    params = run_model.with_values(ideal(), slew_a_phase1=limited / SETTLE_TIME)
    bandpass_samples, lowpass_samples, _ = run_model.simulate(params, [0.6, 0, 0], simulator, tmp_path)
    assert bandpass_samples[1] == pytest.approx((1 - pull) * step + limited, rel=1e-9)
    assert lowpass_samples[2] == pytest.approx(A2 * ((1 - pull) * step + limited), rel=1e-8)

    # a pull that leaves the output within reach of the slew limit recovers it whole
    params = run_model.with_values(ideal(), slew_a_phase1=limited / SETTLE_TIME, pull_a=0.25)
    bandpass_samples, _, _ = run_model.simulate(params, [0.6, 0, 0], simulator, tmp_path)
    assert bandpass_samples[1] == pytest.approx(step, rel=1e-8)


@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
def test_reset_inside_phase_2(simulator, tmp_path):
    stimulus = [0.0, 0.6] + [0.0] * 10
    running, running_lowpass, _ = run_model.simulate(IDEAL, stimulus, simulator, tmp_path)
    cleared, cleared_lowpass, _ = run_model.simulate(IDEAL, stimulus, simulator, tmp_path, reset_at=6)
    assert np.all(cleared[:7] == running[:7])
    assert np.all(np.abs(running[7:]) > 1e-3) and np.all(np.abs(running_lowpass[8:]) > 1e-3)
    assert np.all(cleared[7:] == 0) and np.all(cleared_lowpass[7:] == 0)


@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
def test_swapped_a1_sign(simulator, tmp_path):
    swapped = run_model.with_values(ideal(), alpha1=-A1)
    with pytest.raises(run_model.FitError):
        run_model.ringdown(swapped, simulator, tmp_path)


@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
@pytest.mark.parametrize("case, message", [
    ("model_nonexistent.params", "cannot open"),
    ("model_garbled.params", "garbled"),
    ("model_unknown.params", "unknown name gain_c"),
    ("model_missing.params", "lacks slew_b_phase2"),
    ("model_short_table.params", "transfer rows follow"),
])
def test_bad_parameter_file(simulator, case, message, tmp_path):
    with pytest.raises(run_model.ModelError, match=message) as error:
        run_model.simulate(os.path.join(CASES, case), [0.0] * 4, simulator, tmp_path)
    assert f"{simulator} failed (exit 1)" in str(error.value)


@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
@pytest.mark.parametrize("values, message", [
    ({"pull_a": 1.0}, "pull_a must lie in"),
    ({"pull_b": -0.1}, "pull_b must lie in"),
])
def test_pull_outside_its_range(simulator, values, message, tmp_path):
    with pytest.raises(run_model.ModelError, match=message):
        run_model.simulate(run_model.with_values(ideal(), **values), [0.0] * 4, simulator, tmp_path)


@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
def test_missing_pull(simulator, tmp_path):
    params = ideal()
    del params["scalars"]["pull_b"]
    with pytest.raises(run_model.ModelError, match="lacks pull_b"):
        run_model.simulate(params, [0.0] * 4, simulator, tmp_path)


@pytest.mark.parametrize("simulator", run_model.SIMULATORS)
def test_not_a_number_stops(simulator, tmp_path):
    with pytest.raises(run_model.ModelError, match="not a number"):
        run_model.simulate(IDEAL, [0.0, math.nan, 0.0, 0.0], simulator, tmp_path)


def test_command_line(tmp_path, capsys):
    assert run_model.main(["ringdown", "--params", IDEAL, "--simulator", "verilator",
                           "--workdir", str(tmp_path)]) == 0
    assert "verilator q = 7.8887" in capsys.readouterr().out
    assert run_model.main(["ringdown", "--params", os.path.join(CASES, "model_garbled.params"),
                           "--workdir", str(tmp_path)]) == 1


def test_sweep_at_f0(tmp_path):
    frequencies = [90e3, 100e3, 110e3]
    peak = run_model.ringdown(IDEAL, "verilator", tmp_path)["peak_gain_db"]
    rows = run_model.sweep(IDEAL, "verilator", tmp_path, frequencies)
    for frequency, magnitude, phase in rows:
        expected = bandpass(frequency)
        assert magnitude == pytest.approx(20 * math.log10(abs(expected)), abs=1e-3)
        assert phase == pytest.approx(math.degrees(cmath.phase(expected)), abs=0.01)
    assert rows[1][1] == pytest.approx(peak, abs=0.01)
    assert rows[0][2] > rows[1][2] > rows[2][2]

    # the loss zero off z = 1 and the clock of delay put the phase at f0 near -58.7 deg
    assert rows[1][2] == pytest.approx(-58.71, abs=0.01)
    inverted = run_model.sweep(run_model.with_values(ideal(), alpha_in=-A_IN), "verilator", tmp_path, [100e3])
    assert inverted[0][1] == pytest.approx(rows[1][1], abs=1e-3)
    assert abs(inverted[0][2] - rows[1][2]) == pytest.approx(180, abs=0.01)


def cubic(coefficient, gain_a, points=2001):
    """Ideal parameters with OTA A's input at out / gain_a + coefficient / gain_a * out^3."""
    params = run_model.with_values(ideal(), gain_a=gain_a)
    outputs = np.linspace(-1.0, 1.0, points)
    params["transfer"] = [(vout + coefficient * vout**3, vout) for vout in outputs]
    return params


def third_harmonic_db(coefficient, gain, amplitude):
    """First-order third harmonic of the bandpass when OTA A's input carries c V^3."""
    omega = 3 * 2 * math.pi * 100e3 / CLOCK_HZ
    delay = cmath.exp(-1j * omega)
    load = A_IN + A1
    injected = coefficient / gain * amplitude**3 / 4 * (delay - (1 + load))
    system = np.array([[1 + (1 + load) / gain - (1 + 1 / gain) * delay, A1 * delay],
                       [-A2 * delay, 1 - (1 - A3) * delay]])
    response = np.linalg.solve(system, np.array([injected, 0]))
    return 20 * math.log10(abs(response[0]) / amplitude)


@pytest.mark.parametrize("coefficient", [20.0, 80.0])
def test_thd_of_a_known_cubic(coefficient, tmp_path):
    gain = 1000.0
    expected = third_harmonic_db(coefficient, gain, 0.2)
    measured = run_model.thd(cubic(coefficient, gain), "verilator", tmp_path, 0.4)
    assert measured == pytest.approx(expected, abs=0.2)


def test_thd_of_straight_table(tmp_path):
    assert run_model.thd(IDEAL, "verilator", tmp_path, 0.4) < -120


def test_thd_icarus_agrees(tmp_path):
    params = cubic(40.0, 1000.0, points=201)
    icarus = run_model.thd(params, "icarus", tmp_path / "icarus", 0.3)
    verilator = run_model.thd(params, "verilator", tmp_path / "verilator", 0.3)
    assert icarus == pytest.approx(verilator, abs=1e-6)


def test_samples_of_a_ratios_run(tmp_path):
    for index, alpha1 in enumerate([0.826, 0.829]):
        folder = tmp_path / "spec" / "ratios" / f"typical_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"alpha1 = {alpha1}\nalpha2 = 0.444\nalpha3 = 0.445\nalpha_in = 0.069\n")
    samples = run_model.read_samples(tmp_path, 2)
    assert [sample["alpha1"] for sample in samples] == [0.826, 0.829]
    with pytest.raises(run_model.ModelError, match="expected 30"):
        run_model.read_samples(tmp_path, 30)
    (folder / "run.log").write_text("alpha1 = 0.826\nalpha2 = oops\n")
    with pytest.raises(run_model.ModelError, match="lacks"):
        run_model.read_samples(tmp_path, 2)


def test_ota_fault_gains(tmp_path):
    gains = tmp_path / "gains.params"
    gains.write_text("gain_a 200\ngain_b 200\n")
    result = run_model.ota_fault(IDEAL, "verilator", tmp_path, str(gains))
    assert result["q"] == pytest.approx(natural(finite_gain(200.0))[1], rel=1e-4)
    gains.write_text("gain_a 200\n")
    with pytest.raises(run_model.ModelError, match="gain_b"):
        run_model.ota_fault(IDEAL, "verilator", tmp_path, str(gains))


def test_gains_from_an_ota_loop_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("phase 1: crossing a 9.4 b 3.7, cm a 2.5 cm b 1 (MHz), gain a 29.8 b 29.9 (dB)\n"
                   "phase 2: crossing a 4.2 b 5.6, cm a 2.4 cm b 3.2 (MHz), gain a 40 b 60 (dB)\n")
    gains = run_model.read_gains(str(log))
    assert gains["gain_a"] == pytest.approx(100.0) and gains["gain_b"] == pytest.approx(1000.0)
    assert gains["tau_a_phase2"] == pytest.approx(1 / (2 * math.pi * 4.2e6))
    log.write_text("phase 1: crossing a 9.4 b 3.7, cm a 2.5 cm b 1 (MHz), gain a 29.8 b 29.9 (dB)\n"
                   "phase 2: crossing a 4.2 b 5.6, cm a 2.4 cm b 3.2 (MHz), gain a 60 b 40 (dB)\n")
    gains = run_model.read_gains(str(log))
    assert gains["gain_a"] == pytest.approx(1000.0) and gains["gain_b"] == pytest.approx(100.0)
    log.write_text("phase 2: crossing a 4.2 b 5.6, cm a 2.4 cm b 3.2 (MHz), gain a 60 b 40 (dB)\n")
    with pytest.raises(run_model.ModelError):
        run_model.read_gains(str(log))
#!/usr/bin/env python3
"""Runs the real-number model of the filter in Icarus or Verilator and measures its response."""

import argparse
import math
import os
import re
import struct
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "model")
SIMULATORS = ("icarus", "verilator")
COMMANDS = {
    "icarus": ["vvp", "-n", os.path.join(BUILD, "icarus", "bpf_run.vvp")],
    "verilator": [os.path.join(BUILD, "verilator", "bpf_run")],
}

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_params  # noqa: E402
import ringdown as ringdown_fit  # noqa: E402

CLOCK_HZ = ringdown_fit.CLOCK_HZ
PULSE_V = 0.6
PULSE_CYCLE = 5
SETTLE_CYCLES = 400
RECORD_CYCLES = 200
TONE_HZ = 100e3
SMALL_SIGNAL_V = 0.01
SECANT_STEPS = 4
HARMONICS = (2, 3, 4, 5)

class ModelError(Exception):
    pass


FitError = ringdown_fit.FitError


# parameter files

def load_params(path):
    """Scalars by name and the transfer rows, as the model reads them."""
    scalars = {}
    transfer = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "transfer" and len(words) == 3:
                    transfer.append((float(words[1]), float(words[2])))
                    continue
                if len(words) != 2:
                    raise ValueError(line.strip())
                scalars[words[0]] = float(words[1])
            except ValueError:
                raise ModelError(f"{path} line {number} garbled: {line.strip()}") from None
    return {"scalars": scalars, "transfer": transfer}


def write_params(params, path):
    with open(path, "w") as handle:
        handle.write("# written by model/run_model.py\n")
        for name, value in params["scalars"].items():
            if name == "transfer_points":
                continue
            handle.write(f"{name} {float(value)!r}\n")
        handle.write(f"transfer_points {len(params['transfer'])}\n")
        for vin, vout in params["transfer"]:
            handle.write(f"transfer {float(vin)!r} {float(vout)!r}\n")
    return path


def with_values(params, **values):
    """A copy of params with some scalars replaced."""
    base = load_params(params) if isinstance(params, (str, os.PathLike)) else params
    scalars = dict(base["scalars"])
    scalars.update(values)
    return {"scalars": scalars, "transfer": list(base["transfer"])}


def _params_file(params, workdir):
    if isinstance(params, (str, os.PathLike)):
        return os.path.abspath(params)
    return write_params(params, os.path.join(workdir, "model.params"))


# simulation

def _hex(value):
    return f"{struct.unpack('<Q', struct.pack('<d', float(value)))[0]:016x}"


def _real(text):
    if not re.fullmatch(r"[0-9a-f]{16}", text):
        raise ModelError(f"record holds an unknown or garbled value: {text}")
    return struct.unpack("<d", struct.pack("<Q", int(text, 16)))[0]


def simulate(params, stimulus, simulator, workdir, reset_at=None):
    """Bandpass, lowpass and input once a clock at the end of phase 1, one row per stimulus value.

    Value k of the stimulus is applied just after rising edge k, edge 0 being the release of
    rst_n, and sample k is taken 30 ns before the falling edge that follows. With reset_at, rst_n
    pulses low inside phase 2 of that cycle."""
    if simulator not in COMMANDS:
        raise ModelError(f"unknown simulator {simulator}")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    params_file = _params_file(params, workdir)
    stimulus_file = os.path.join(workdir, f"stimulus_{simulator}.txt")
    record_file = os.path.join(workdir, f"record_{simulator}.txt")
    with open(stimulus_file, "w") as handle:
        handle.writelines(_hex(value) + "\n" for value in stimulus)
    if os.path.exists(record_file):
        os.remove(record_file)

    command = COMMANDS[simulator] + [f"+params={params_file}", f"+stimulus={stimulus_file}",
                                     f"+record={record_file}"]
    if not os.path.exists(command[-4]):
        raise ModelError(f"{command[-4]} is not built (make model)")
    if reset_at is not None:
        command.append(f"+reset_at={int(reset_at)}")
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{simulator}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"fatal|%Error", log, re.IGNORECASE):
        raise ModelError(f"{simulator} failed (exit {result.returncode}): {log.strip()[-400:]}")
    if not os.path.exists(record_file):
        raise ModelError(f"{simulator} wrote no record")

    rows = []
    with open(record_file) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 3:
                raise ModelError(f"garbled record line: {line.strip()}")
            rows.append([_real(word) for word in words])
    if len(rows) != len(stimulus):
        raise ModelError(f"{simulator} gave {len(rows)} samples for {len(stimulus)} stimulus values")
    record = np.array(rows).reshape(-1, 3)
    if not np.all(np.isfinite(record)):
        raise ModelError(f"{simulator} output holds a NaN or an infinity")
    return record[:, 0], record[:, 1], record[:, 2]


# measurements

def ringdown(params, simulator, workdir):
    """f0_khz, q, zero and peak_gain_db from the ring-down after a one-cycle 0.6 V pulse."""
    stimulus = np.zeros(PULSE_CYCLE + ringdown_fit.RECORD_CYCLES + 4)
    stimulus[PULSE_CYCLE] = PULSE_V
    output, _, drive = simulate(params, stimulus, simulator, workdir)
    start, stop = ringdown_fit.fit_window(drive)
    return ringdown_fit.figures(ringdown_fit.arx_fit(output[start:stop], drive[start:stop]))


def _tone(amplitude, frequency):
    cycles = np.arange(SETTLE_CYCLES + RECORD_CYCLES)
    return amplitude * np.sin(2 * math.pi * frequency / CLOCK_HZ * cycles)


def _phasor(samples, frequency):
    """Complex amplitude at one frequency, least squares with an offset."""
    cycles = np.arange(len(samples))
    angle = 2 * math.pi * frequency / CLOCK_HZ * cycles
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, _), _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(cosine, -sine)


def _steady(record):
    return [trace[SETTLE_CYCLES:] for trace in record]


def sweep(params, simulator, workdir, frequencies):
    """Magnitude (dB) and phase (deg) of the bandpass samples over the input samples at each tone."""
    results = []
    for frequency in frequencies:
        if not 0 < frequency < CLOCK_HZ / 2:
            raise ModelError(f"tone {frequency} Hz is outside 0 to half the clock")
        output, _, drive = _steady(simulate(params, _tone(SMALL_SIGNAL_V, frequency), simulator, workdir))
        response = _phasor(output, frequency) / _phasor(drive, frequency)
        results.append((frequency, 20 * math.log10(abs(response)), math.degrees(np.angle(response))))
    return results


def _spectrum(params, simulator, workdir, amplitude):
    output, _, _ = _steady(simulate(params, _tone(amplitude, TONE_HZ), simulator, workdir))
    return np.fft.rfft(output) / len(output), round(TONE_HZ / CLOCK_HZ * len(output))


def thd(params, simulator, workdir, output_vpp):
    """THD (dB) of the bandpass at 100 kHz with output_vpp differential peak to peak."""
    periods = TONE_HZ / CLOCK_HZ * RECORD_CYCLES
    if abs(periods - round(periods)) > 1e-9:
        raise ModelError("the record does not hold an integer number of tone periods")

    def swing(amplitude):
        bins, fundamental = _spectrum(params, simulator, workdir, amplitude)
        return 4 * abs(bins[fundamental])

    # secant steps on the input amplitude, from the small-signal gain
    gain = swing(SMALL_SIGNAL_V) / SMALL_SIGNAL_V
    previous, previous_swing = SMALL_SIGNAL_V, gain * SMALL_SIGNAL_V
    amplitude = output_vpp / gain
    for _ in range(SECANT_STEPS):
        current_swing = swing(amplitude)
        if current_swing == previous_swing:
            break
        step = (output_vpp - current_swing) * (amplitude - previous) / (current_swing - previous_swing)
        previous, previous_swing = amplitude, current_swing
        amplitude += step

    bins, fundamental = _spectrum(params, simulator, workdir, amplitude)
    nyquist = RECORD_CYCLES // 2 if RECORD_CYCLES % 2 == 0 else None
    power = 0.0
    for harmonic in HARMONICS:
        index = harmonic * fundamental
        if index >= len(bins):
            break
        # the Nyquist bin is real and holds the whole power of its component
        power += (1.0 if index == nyquist else 2.0) * abs(bins[index]) ** 2
    reached = 4 * abs(bins[fundamental])
    if abs(reached - output_vpp) > 0.01 * output_vpp:
        raise ModelError(f"output reached {reached:.4g} Vpp against {output_vpp:.4g} Vpp")
    return 10 * math.log10(power / (2 * abs(bins[fundamental]) ** 2))


# results for the datasheet and recorded runs

def sweep_csv(params, simulator, workdir, path, start=50e3, stop=150e3, step=1e3):
    frequencies = np.arange(start, stop + step / 2, step)
    rows = sweep(params, simulator, workdir, frequencies)
    with open(path, "w") as handle:
        handle.write("frequency_hz,magnitude_db,phase_deg\n")
        for frequency, magnitude, phase in rows:
            handle.write(f"{frequency:.6g},{magnitude:.6f},{phase:.4f}\n")
    return rows


def thd_csv(params, simulator, workdir, path, amplitudes):
    rows = [(vpp, thd(params, simulator, workdir, vpp)) for vpp in amplitudes]
    with open(path, "w") as handle:
        handle.write("output_vpp,thd_db\n")
        for vpp, value in rows:
            handle.write(f"{vpp:.4g},{value:.3f}\n")
    return rows


def read_samples(folder, count):
    """alpha1 to alpha3 of each mismatch sample found in the run.log files under folder."""
    samples = {}
    for directory, _, files in os.walk(folder):
        match = re.search(r"sample_(\d+)$", directory)
        if not match or "run.log" not in files:
            continue
        values = {}
        with open(os.path.join(directory, "run.log")) as handle:
            for line in handle:
                found = re.fullmatch(r"(alpha[123]) = ([-+0-9.eE]+)\s*", line)
                if found:
                    values[found.group(1)] = float(found.group(2))
        if len(values) != 3:
            raise ModelError(f"{directory}/run.log lacks {sorted({'alpha1', 'alpha2', 'alpha3'} - set(values))}")
        samples[int(match.group(1))] = values
    if len(samples) != count:
        raise ModelError(f"found {len(samples)} samples under {folder}, expected {count}")
    return [samples[key] for key in sorted(samples)]


def q_sigma(params, simulator, workdir, folder, count=30):
    qualities = []
    for index, ratios in enumerate(read_samples(folder, count)):
        sample = with_values(params, **ratios)
        qualities.append(ringdown(sample, simulator, os.path.join(workdir, f"sample_{index}"))["q"])
    return float(np.mean(qualities)), float(np.std(qualities, ddof=1)), qualities


def read_gains(path):
    """OTA gains (V/V), and time constants where given, from a parameter file or an ota_loop log."""
    with open(path) as handle:
        text = handle.read()
    if model_params.LOOP_LINE.search(text):
        try:
            return model_params.loop_parameters(model_params.loop_figures(text))
        except model_params.ParameterError as error:
            raise ModelError(f"{path}: {error}") from None
    gains = load_params(path)["scalars"]
    missing = {"gain_a", "gain_b"} - set(gains)
    if missing:
        raise ModelError(f"{path} lacks {sorted(missing)}")
    return {"gain_a": gains["gain_a"], "gain_b": gains["gain_b"]}


def ota_fault(params, simulator, workdir, gains_file):
    return ringdown(with_values(params, **read_gains(gains_file)), simulator, workdir)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("ringdown", "thd", "sweep", "q-sigma", "ota-fault"))
    parser.add_argument("--params", required=True)
    parser.add_argument("--simulator", default="both", choices=SIMULATORS + ("both",))
    parser.add_argument("--workdir", default=os.path.join(BUILD, "work"))
    parser.add_argument("--output-vpp", type=float, nargs="+", default=[0.4])
    parser.add_argument("--frequencies", type=float, nargs="+")
    parser.add_argument("--csv")
    parser.add_argument("--samples", help="folder of a ratios run with mismatch samples")
    parser.add_argument("--count", type=int, default=30)
    parser.add_argument("--gains", help="file with gain_a and gain_b, or an ota_loop log")
    arguments = parser.parse_args(argv)
    simulators = SIMULATORS if arguments.simulator == "both" else (arguments.simulator,)

    try:
        for simulator in simulators:
            workdir = os.path.join(arguments.workdir, simulator)
            if arguments.command == "ringdown":
                result = ringdown(arguments.params, simulator, workdir)
                for name in ("f0_khz", "q", "zero", "peak_gain_db"):
                    print(f"{simulator} {name} = {result[name]:.8g}")
            elif arguments.command == "ota-fault":
                if not arguments.gains:
                    parser.error("ota-fault needs --gains")
                result = ota_fault(arguments.params, simulator, workdir, arguments.gains)
                for name in ("f0_khz", "q", "zero", "peak_gain_db"):
                    print(f"{simulator} {name} = {result[name]:.8g}")
            elif arguments.command == "thd":
                if arguments.csv:
                    rows = thd_csv(arguments.params, simulator, workdir, arguments.csv, arguments.output_vpp)
                else:
                    rows = [(vpp, thd(arguments.params, simulator, workdir, vpp)) for vpp in arguments.output_vpp]
                for vpp, value in rows:
                    print(f"{simulator} thd_db at {vpp:.4g} Vpp = {value:.3f}")
            elif arguments.command == "sweep":
                if arguments.csv:
                    rows = sweep_csv(arguments.params, simulator, workdir, arguments.csv)
                else:
                    if not arguments.frequencies:
                        parser.error("sweep needs --frequencies or --csv")
                    rows = sweep(arguments.params, simulator, workdir, arguments.frequencies)
                for frequency, magnitude, phase in rows:
                    print(f"{simulator} {frequency:.6g} Hz: {magnitude:.4f} dB, {phase:.3f} deg")
            else:
                if not arguments.samples:
                    parser.error("q-sigma needs --samples")
                mean, sigma, _ = q_sigma(arguments.params, simulator, workdir, arguments.samples, arguments.count)
                print(f"{simulator} q_mean = {mean:.6g}")
                print(f"{simulator} q_sigma = {sigma:.6g}")
    except (ModelError, FitError, OSError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

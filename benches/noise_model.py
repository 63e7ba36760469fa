"""Sampled noise of the biquad at the bandpass output, from the charge each capacitor samples."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_HZ = (93.75e3, 106.25e3)
CLOCK_HZ = 1.0e6


def transfers(frequency, a1, a2, a3, clock_hz=CLOCK_HZ):
    """Bandpass transfer from a unit noise sample added to the A and to the B update."""
    z = np.exp(2j * np.pi * frequency / clock_hz)
    denominator = z**2 - (2 - a3) * z + (1 - a3 + a1 * a2)
    return (z - (1 - a3)) / denominator, -a1 / denominator


def band_power(sources, a1, a2, a3, band=BAND_HZ, clock_hz=CLOCK_HZ, points=4001):
    """Differential output power in the band.

    Each source is (variance, gain_a, gain_b): a white sample sequence of that variance per half
    circuit, entering the A update with gain_a and the B update with gain_b. Both halves add.
    """
    if band[0] <= 0 or band[1] <= band[0] or band[1] >= clock_hz / 2:
        raise ValueError(f"band {band} is not inside the first Nyquist zone")
    frequency = np.linspace(band[0], band[1], points)
    into_a, into_b = transfers(frequency, a1, a2, a3, clock_hz)
    total = 0.0
    for variance, gain_a, gain_b in sources:
        if variance < 0 or not math.isfinite(variance):
            raise ValueError(f"noise variance {variance} is not a power")
        density = 2 * variance / clock_hz * np.abs(gain_a * into_a + gain_b * into_b) ** 2
        total += 2 * np.trapezoid(density, frequency)
    return total


def ktc_sources(capacitors, temperature_c):
    """kT/C of every branch, sampled once in each phase, as charge on its integrating capacitor."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    c_a, c_b = capacitors["c_a"], capacitors["c_b"]
    return [
        (2 * kt * (capacitors["c_1"] + capacitors["c_in"]) / c_a**2, 1.0, 0.0),
        (2 * kt * (capacitors["c_2"] + capacitors["c_3"]) / c_b**2, 0.0, 1.0),
    ]


def ratios(capacitors):
    return (capacitors["c_1"] / capacitors["c_a"], capacitors["c_2"] / capacitors["c_b"],
            capacitors["c_3"] / capacitors["c_b"])

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("noise_model", os.path.join(ROOT, "benches", "noise_model.py"))
noise_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_model)

UNIT = 0.386e-12
CAPACITORS = {"c_a": 29 * UNIT, "c_1": 24 * UNIT, "c_in": 2 * UNIT, "c_b": 18 * UNIT,
              "c_2": 8 * UNIT, "c_3": 8 * UNIT}


def test_white_source_through_flat_path():
    # a1 = 0 opens the loop: V_B never reaches V_A, and V_A integrates (a pole at z = 1)
    band = (10e3, 20e3)
    power = noise_model.band_power([(1e-6, 1.0, 0.0)], 0.0, 0.0, 1.0, band=band, points=20001)
    frequency = np.linspace(*band, 20001)
    expected = 2 * np.trapezoid(2e-6 / 1e6 / np.abs(np.exp(2j * np.pi * frequency / 1e6) - 1) ** 2, frequency)
    assert power == pytest.approx(expected, rel=1e-9)
    closed_form = 2 * 2e-6 / (4 * math.pi) * (1 / math.tan(math.pi * 0.01) - 1 / math.tan(math.pi * 0.02))
    assert power == pytest.approx(closed_form, rel=1e-6)


def test_ktc_of_the_design_point():
    a1, a2, a3 = noise_model.ratios(CAPACITORS)
    sources = noise_model.ktc_sources(CAPACITORS, 27.0)
    bank_a = math.sqrt(noise_model.band_power(sources[:1], a1, a2, a3)) * 1e6
    bank_b = math.sqrt(noise_model.band_power(sources[1:], a1, a2, a3)) * 1e6
    total = math.sqrt(noise_model.band_power(sources, a1, a2, a3)) * 1e6
    assert bank_a == pytest.approx(72.8, abs=0.5)
    assert bank_b == pytest.approx(119.0, abs=0.5)
    assert total == pytest.approx(139.4, abs=0.5)


def test_noise_falls_with_larger_units():
    a1, a2, a3 = noise_model.ratios(CAPACITORS)
    small = noise_model.band_power(noise_model.ktc_sources(CAPACITORS, 27.0), a1, a2, a3)
    large_units = {name: value * (20 / 16) ** 2 for name, value in CAPACITORS.items()}
    large = noise_model.band_power(noise_model.ktc_sources(large_units, 27.0), a1, a2, a3)
    assert small / large == pytest.approx((20 / 16) ** 2, rel=1e-9)


def test_hot_and_cold_ordered():
    a1, a2, a3 = noise_model.ratios(CAPACITORS)
    hot = noise_model.band_power(noise_model.ktc_sources(CAPACITORS, 85.0), a1, a2, a3)
    cold = noise_model.band_power(noise_model.ktc_sources(CAPACITORS, -40.0), a1, a2, a3)
    assert hot / cold == pytest.approx(358.15 / 233.15, rel=1e-9)


def test_correlated_samples_cancel_at_dc_path():
    a1, a2, a3 = noise_model.ratios(CAPACITORS)
    together = noise_model.band_power([(1e-8, -a1, -a3)], a1, a2, a3)
    apart = noise_model.band_power([(1e-8, -a1, 0.0), (1e-8, 0.0, -a3)], a1, a2, a3)
    assert together != pytest.approx(apart, rel=1e-3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise_model.band_power([(-1e-9, 1.0, 0.0)], 0.8, 0.44, 0.44)
    with pytest.raises(ValueError):
        noise_model.band_power([(float("nan"), 1.0, 0.0)], 0.8, 0.44, 0.44)
    with pytest.raises(ValueError):
        noise_model.band_power([(1e-9, 1.0, 0.0)], 0.8, 0.44, 0.44, band=(106e3, 94e3))
    with pytest.raises(KeyError):
        noise_model.ktc_sources({"c_a": 1e-12}, 27.0)

import importlib.util
import os
import struct
import sys

import numpy as np
import pytest

from test_ringdown import biquad, write_wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOTS = os.path.join(ROOT, "doc", "plots")


def load(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", os.path.join(PLOTS, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ringdown = load("ringdown")
sweep = load("sweep")
thd = load("thd")
plotting = load("plotting")


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:g}" for value in row) + "\n")


def write_model_tables(folder, sweep_hz=(50e3, 150e3), thd_vpp=0.45, skip=None):
    for corner in plotting.CORNERS:
        if corner == skip:
            continue
        frequency = np.linspace(*sweep_hz, 21)
        write_table(folder / f"sweep_{corner}.csv", "frequency_hz,magnitude_db,phase_deg",
                    [(f, -abs(f - 100e3) / 5e3, -(f - 100e3) / 1e3) for f in frequency])
        amplitude = np.linspace(0.05, thd_vpp, 10)
        write_table(folder / f"thd_{corner}.csv", "output_vpp,thd_db",
                    [(v, -80 + 60 * v) for v in amplitude])


# fitted response

def test_response_of_a_known_difference_equation():
    # y(n) = 0.5 y(n-1) + 2 u(n-1) - u(n-2), from rest, unit pulse at n = 1
    drive = np.array([0.0, 1.0, 0.0, 0.0, 0.0, 0.0])
    response = ringdown.fitted_response([-0.5, 0.0, 2.0, -1.0], drive, 0.0, 0.0)
    assert response == pytest.approx([0.0, 0.0, 2.0, 0.0, 0.0, 0.0])
    response = ringdown.fitted_response([-0.5, 0.0, 2.0, 0.0], drive, 0.0, 0.0)
    assert response == pytest.approx([0.0, 0.0, 2.0, 1.0, 0.5, 0.25])


def test_fit_of_the_count_biquad_reproduces_its_samples():
    drive = np.zeros(110)
    drive[3] = 0.6
    output = biquad(110, drive)
    coefficients = ringdown.bench.arx_fit(output, drive)
    response = ringdown.fitted_response(coefficients, drive, output[0], output[1])
    assert np.max(np.abs(response - output)) < 1e-9
    assert np.max(np.abs(output)) == pytest.approx(0.6 * 2 / 29, rel=1e-9)


def test_ringdown_plot_of_a_sampled_waveform(tmp_path):
    write_wave(tmp_path / "ringdown.dat")
    png = tmp_path / "ringdown.png"
    assert ringdown.main([str(tmp_path / "ringdown.dat"), str(png)]) == 0
    assert png_size(png) == (800, 500)


def test_ringdown_plot_of_a_missing_file_fails(tmp_path):
    assert ringdown.main([str(tmp_path / "ringdown.dat"), str(tmp_path / "ringdown.png")]) == 1
    assert not (tmp_path / "ringdown.png").exists()


def test_ringdown_plot_of_an_unsettled_record_fails(tmp_path):
    write_wave(tmp_path / "ringdown.dat", release_us=3.0, bias_drift=0.1)
    assert ringdown.main([str(tmp_path / "ringdown.dat"), str(tmp_path / "ringdown.png")]) == 1


# model tables

def test_model_plots_from_tables(tmp_path):
    write_model_tables(tmp_path)
    assert sweep.main([str(tmp_path), str(tmp_path / "sweep.png")]) == 0
    assert thd.main([str(tmp_path), str(tmp_path / "thd.png")]) == 0
    assert png_size(tmp_path / "sweep.png") == (800, 500)
    assert png_size(tmp_path / "thd.png") == (800, 500)


def test_rerun_writes_the_same_file(tmp_path):
    write_model_tables(tmp_path)
    sweep.main([str(tmp_path), str(tmp_path / "first.png")])
    sweep.main([str(tmp_path), str(tmp_path / "second.png")])
    assert (tmp_path / "first.png").read_bytes() == (tmp_path / "second.png").read_bytes()


@pytest.mark.parametrize("corner", plotting.CORNERS)
def test_missing_corner_fails(tmp_path, corner):
    write_model_tables(tmp_path, skip=corner)
    assert sweep.main([str(tmp_path), str(tmp_path / "sweep.png")]) == 1
    assert thd.main([str(tmp_path), str(tmp_path / "thd.png")]) == 1


def test_sweep_in_kilohertz_fails(tmp_path):
    write_model_tables(tmp_path, sweep_hz=(50, 150))
    assert sweep.main([str(tmp_path), str(tmp_path / "sweep.png")]) == 1


def test_thd_short_of_the_row_amplitude_fails(tmp_path):
    write_model_tables(tmp_path, thd_vpp=0.35)
    assert thd.main([str(tmp_path), str(tmp_path / "thd.png")]) == 1


def test_table_is_read_by_name(tmp_path):
    write_table(tmp_path / "t.csv", "output_vpp,thd_db", [(0.1, -70), (0.2, -60), (0.4, -48)])
    table = plotting.read_table(tmp_path / "t.csv", ("output_vpp", "thd_db"))
    assert table["output_vpp"] == pytest.approx([0.1, 0.2, 0.4])
    assert table["thd_db"] == pytest.approx([-70, -60, -48])


@pytest.mark.parametrize("text", [
    "thd_db,output_vpp\n0.1,-70\n0.2,-60\n0.4,-48\n",
    "output_vpp,thd_db\n0.1,-70\n0.2,-60;\n0.4,-48\n",
    "output_vpp,thd_db\n0.1,-70\n0.2\n0.4,-48\n",
    "output_vpp,thd_db\n0.1,-70\n0.2,nan\n0.4,-48\n",
    "output_vpp,thd_db\n0.1,-70\n0.4,-60\n0.2,-48\n",
    "output_vpp,thd_db\n0.1,-70\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(plotting.PlotError):
        plotting.read_table(tmp_path / "t.csv", ("output_vpp", "thd_db"))

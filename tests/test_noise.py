import math

import numpy as np
import pytest

from measure import noise
from measure.waveform import WaveformError, read_figure

KELVIN = 358.15


def single_pole(density=10e-9, c_out=200e-15, gm=200e-6, points=161):
    frequency = np.logspace(3, 11, points)
    pole = 1 / (2 * math.pi * noise.HOLD_OHMS * c_out)
    response = gm * noise.HOLD_OHMS / np.sqrt(1 + (frequency / pole) ** 2)
    inoise = np.full_like(frequency, density)
    return frequency, inoise, inoise * response


def write_spectrum(path, frequency, inoise, onoise):
    np.savetxt(path, np.column_stack([frequency, inoise, frequency, onoise]))


def latch_spectrum(density=40e-9, points=161):
    frequency = np.logspace(3, 11, points)
    inoise = np.full_like(frequency, density)
    return frequency, inoise, inoise * 3.0


# WINDOW

def test_white_density_gives_half_over_t_int():
    frequency, inoise, _ = single_pole()
    t_int = 10e-9
    expected = 10e-9 / math.sqrt(2 * t_int)
    assert noise.window_noise(frequency, inoise, t_int) == pytest.approx(expected, rel=0.02)


def test_longer_window_averages_more():
    frequency, inoise, _ = single_pole()
    short = noise.window_noise(frequency, inoise, 5e-9)
    long = noise.window_noise(frequency, inoise, 20e-9)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_nonpositive_window_fails():
    frequency, inoise, _ = single_pole()
    with pytest.raises(noise.NoiseError):
        noise.window_noise(frequency, inoise, 0)


# OUTPUT CAPACITANCE

@pytest.mark.parametrize("c_out", [100e-15, 250e-15])
def test_pole_gives_c_out(c_out):
    frequency, inoise, onoise = single_pole(c_out=c_out)
    assert noise.output_capacitance(frequency, inoise, onoise) == pytest.approx(c_out, rel=0.02)


def test_missing_pole_fails():
    frequency, inoise, _ = single_pole()
    with pytest.raises(noise.NoiseError):
        noise.output_capacitance(frequency, inoise, inoise * 2)


# TERMS

def test_terms_add_in_power_and_scale_with_gain():
    frequency, inoise, onoise = single_pole()
    low = noise.noise_terms(frequency, inoise, onoise, 10e-9, 5.0, KELVIN, latch_spectrum(), 2e-9)
    high = noise.noise_terms(frequency, inoise, onoise, 10e-9, 10.0, KELVIN, latch_spectrum(), 2e-9)
    assert low["reset_ktc_uv"] == pytest.approx(2 * high["reset_ktc_uv"], rel=1e-6)
    assert low["latch_uv"] == pytest.approx(2 * high["latch_uv"], rel=1e-6)
    assert low["pair_cascode_uv"] == pytest.approx(high["pair_cascode_uv"], rel=1e-6)
    total = math.sqrt(low["pair_cascode_uv"] ** 2 + low["reset_ktc_uv"] ** 2 + low["latch_uv"] ** 2)
    assert low["noise_uv"] == pytest.approx(total, rel=1e-6)
    reset = math.sqrt(2 * noise.BOLTZMANN * KELVIN / 200e-15) / 5.0 * 1e6
    assert low["reset_ktc_uv"] == pytest.approx(reset, rel=0.03)


def test_latch_term_is_its_window_average_over_the_gain():
    frequency, inoise, onoise = single_pole()
    terms = noise.noise_terms(frequency, inoise, onoise, 10e-9, 4.0, KELVIN, latch_spectrum(40e-9), 2e-9)
    expected = 40e-9 / math.sqrt(2 * 2e-9) / 4.0 * 1e6
    assert terms["latch_uv"] == pytest.approx(expected, rel=0.03)


def test_latch_term_follows_its_own_window_and_density():
    frequency, inoise, onoise = single_pole()
    short = noise.noise_terms(frequency, inoise, onoise, 10e-9, 4.0, KELVIN, latch_spectrum(40e-9), 1e-9)
    long = noise.noise_terms(frequency, inoise, onoise, 10e-9, 4.0, KELVIN, latch_spectrum(40e-9), 4e-9)
    quiet = noise.noise_terms(frequency, inoise, onoise, 10e-9, 4.0, KELVIN, latch_spectrum(20e-9), 1e-9)
    assert short["latch_uv"] / long["latch_uv"] == pytest.approx(2.0, rel=0.03)
    assert short["latch_uv"] / quiet["latch_uv"] == pytest.approx(2.0, rel=1e-6)
    assert short["pair_cascode_uv"] == pytest.approx(long["pair_cascode_uv"], rel=1e-9)


def test_gain_below_one_fails():
    frequency, inoise, onoise = single_pole()
    with pytest.raises(noise.NoiseError):
        noise.noise_terms(frequency, inoise, onoise, 10e-9, 0.5, KELVIN, latch_spectrum(), 2e-9)


def test_nonpositive_latch_window_fails():
    frequency, inoise, onoise = single_pole()
    with pytest.raises(noise.NoiseError):
        noise.noise_terms(frequency, inoise, onoise, 10e-9, 5.0, KELVIN, latch_spectrum(), 0)


# INPUTS

def test_spectrum_round_trip(tmp_path):
    path = tmp_path / "spectrum.data"
    write_spectrum(path, *single_pole())
    frequency, inoise, onoise = noise.read_spectrum(path)
    assert frequency[0] == pytest.approx(1e3)
    assert inoise[0] == pytest.approx(10e-9)


def test_garbled_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum("tests/cases/noise_spectrum_garbled.data")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.data")


@pytest.mark.parametrize("bad", [0.0, float("nan")])
def test_zero_or_nan_density_fails(tmp_path, bad):
    frequency, inoise, onoise = single_pole()
    inoise = inoise.copy()
    inoise[5] = bad
    path = tmp_path / "spectrum.data"
    write_spectrum(path, frequency, inoise, onoise)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_log_figure_read_once():
    assert read_figure("t_int_ns = 9.1\npreamp_gain = 8.2\n", "t_int_ns") == pytest.approx(9.1)
    assert read_figure("t_int_ns = 9.1\nt_latch_ns = 1.5\n", "t_latch_ns") == pytest.approx(1.5)
    for text in ("preamp_gain = 8.2\n", "t_int_ns = 9.1\nt_int_ns = 9.2\n", "t_int_ns = nan\n", "t_int_ns = fast\n"):
        with pytest.raises(WaveformError):
            read_figure(text, "t_int_ns")


def test_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise.main([]) == 1


def write_run(folder, log="t_int_ns = 10\nt_latch_ns = 2\npreamp_gain = 8\n"):
    write_spectrum(folder / noise.SPECTRUM_FILE, *single_pole())
    write_spectrum(folder / noise.LATCH_SPECTRUM_FILE, *latch_spectrum())
    (folder / "run.log").write_text(log)


def test_main_prints_estimate(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise.main([]) == 0
    printed = capsys.readouterr().out
    assert "estimate" in printed
    assert "noise_uv = " in printed
    assert "latch_uv = " in printed


def test_main_fails_without_latch_spectrum(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / noise.LATCH_SPECTRUM_FILE).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise.main([]) == 1


def test_main_fails_without_latch_window(tmp_path, monkeypatch):
    write_run(tmp_path, log="t_int_ns = 10\npreamp_gain = 8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise.main([]) == 1

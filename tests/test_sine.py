import math

import numpy as np
import pytest

from measure import sine
from measure.waveform import WaveformError

FREQUENCY = 437.5e3
TIMES = np.arange(16) * 1e-6 + 0.3e-6


def codes(amplitude=500.0, phase=0.4, offset=512.0):
    return offset + amplitude * np.sin(2 * math.pi * FREQUENCY * TIMES + phase)


def test_exact_sine_is_recovered():
    amplitude, phase, offset, residual = sine.fit(TIMES, codes(), FREQUENCY)
    assert amplitude == pytest.approx(500.0, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert offset == pytest.approx(512.0, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-6


def test_negative_amplitude_is_a_phase_shift_not_a_smaller_sine():
    amplitude, phase, _, _ = sine.fit(TIMES, codes(amplitude=-300.0), FREQUENCY)
    assert amplitude == pytest.approx(300.0, rel=1e-9)
    assert math.cos(phase - (0.4 + math.pi)) == pytest.approx(1.0, abs=1e-9)


def test_rounded_codes_give_quantisation_sndr():
    # A frequency off the coherent grid, so the rounding errors spread over a whole LSB.
    frequency = 437.5e3 * 1.000317
    times = np.arange(4096) * 1e-6
    rounded = np.floor(512 + 511 * np.sin(2 * math.pi * frequency * times + 0.1))
    results = sine.figures(times, rounded, frequency)
    assert results["residual_rms_lsb"] == pytest.approx(1 / math.sqrt(12), rel=0.05)
    assert results["sndr_db"] == pytest.approx(61.9, abs=0.3)


def test_worst_residual_is_found_first_or_last():
    first = codes()
    first[0] += 3
    last = codes()
    last[-1] -= 3
    assert sine.figures(TIMES, first, FREQUENCY)["residual_worst_lsb"] > 2
    assert sine.figures(TIMES, last, FREQUENCY)["residual_worst_lsb"] > 2


def test_twice_the_error_costs_six_db():
    noise = np.where(np.arange(16) % 2, 0.5, -0.5)
    once = sine.figures(TIMES, codes() + noise, FREQUENCY)["sndr_db"]
    twice = sine.figures(TIMES, codes() + 2 * noise, FREQUENCY)["sndr_db"]
    assert once - twice == pytest.approx(6.02, abs=0.1)


def test_too_few_codes_and_bad_frequency_fail():
    with pytest.raises(WaveformError):
        sine.fit(TIMES[:3], codes()[:3], FREQUENCY)
    with pytest.raises(WaveformError):
        sine.fit(TIMES, codes(), 0.0)
    with pytest.raises(WaveformError):
        sine.figures(TIMES, codes(), FREQUENCY)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr("sys.argv", ["sine", "--frequency", "437500"])
    assert sine.main() == 1


def test_sampling_delay_has_the_right_sign():
    late = 512 + 500 * np.sin(2 * math.pi * FREQUENCY * (TIMES - 5.7e-9))
    early = 512 + 500 * np.sin(2 * math.pi * FREQUENCY * (TIMES + 2e-9))
    noise = np.where(np.arange(16) % 2, 0.3, -0.3)
    assert sine.figures(TIMES, late + noise, FREQUENCY)["sampling_delay_ns"] == pytest.approx(5.7, abs=0.05)
    assert sine.figures(TIMES, early + noise, FREQUENCY)["sampling_delay_ns"] == pytest.approx(-2.0, abs=0.05)

import numpy as np
import pytest

from measure import converter
from measure.waveform import WaveformError, read_table

VDD, VREF, PERIOD = 1.8, 1.2, 62.5e-9
LSB = 2 * VREF / 1024


def square(time, start, period):
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < period / 2), VDD, 0.0)


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def waveform(codes, results, calibration=41, settle=0.5e-6):
    """A converter run with a known answer: supply ramp, clock, reset, cal_done, then frames."""
    step = 1e-9
    time = np.arange(0, 12e-6, step)
    ramp = 1e-6
    release = 3.05e-6
    falls = ramp + PERIOD / 2 + PERIOD * np.arange(200)
    done = falls[falls > release][calibration - 1] + 0.1e-9
    table = {
        "time": time,
        "v(vdd)": np.clip(time / ramp, 0, 1) * VDD,
        "v(clk)": square(time, ramp, PERIOD),
        "v(rst_n)": np.where(time > release, VDD, 0.0),
        "v(cal_done)": np.where(time > done, VDD, 0.0),
    }
    bias = 0.7 * (1 - np.exp(-np.clip(time - 0.9e-6, 0, None) / (settle / 3)))
    table["v(xdut.xcomparator.vbp)"] = table["v(vdd)"] - bias
    valid = np.zeros_like(time)
    track = np.zeros_like(time)
    clkc = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    positive = np.full_like(time, 0.6)
    negative = np.full_like(time, 0.6)
    for frame, (code, result) in enumerate(zip(codes, results)):
        start = done + frame * 16 * PERIOD
        track += pulse(time, start, start + 4 * PERIOD)
        for bit in range(10):
            rise = start + (4 + bit) * PERIOD
            clkc += pulse(time, rise, rise + PERIOD / 2)
        strobe = start + 14 * PERIOD
        valid += pulse(time, strobe, strobe + PERIOD)
        held = time >= strobe
        for bit in range(10):
            bits[9 - bit] = np.where(held, VDD * ((result >> bit) & 1), bits[9 - bit])
        differential = (code - 511.5) * LSB
        window = (time >= start - 0.3e-6) & (time < start + 0.7e-6)
        positive[window] = 0.6 + differential / 2
        negative[window] = 0.6 - differential / 2
    table |= {"v(data_valid)": valid, "v(track)": track, "v(xdut.clkc)": clkc,
              "v(positive_source)": positive, "v(negative_source)": negative}
    for bit in range(10):
        table[f"v(data{bit})"] = bits[9 - bit]
    for bit in range(6):
        table[f"v(trim{bit})"] = np.full_like(time, VDD * ((37 >> bit) & 1))
    return table


CODES = [0, 205, 410, 614, 819, 1023]


def test_exact_converter_has_no_error():
    figures = converter.report(waveform(CODES, CODES), VDD, VREF)
    assert figures["error_lsb"] == 0
    assert [figures[f"ideal{index}"] for index in range(1, 7)] == CODES
    assert figures["trim_code"] == 37


def test_worst_error_is_found_first_or_last():
    first = converter.report(waveform(CODES, [3, 205, 410, 614, 819, 1022]), VDD, VREF)
    last = converter.report(waveform(CODES, [1, 205, 410, 614, 819, 1020]), VDD, VREF)
    assert first["error_lsb"] == 3
    assert last["error_lsb"] == 3


def test_input_sign_sets_code_side():
    assert converter.ideal_code(+0.5 * LSB, VREF) == 512
    assert converter.ideal_code(-0.5 * LSB, VREF) == 511
    assert converter.ideal_code(+1.2, VREF) == 1023
    assert converter.ideal_code(-1.2, VREF) == 0


def test_calibration_clocks_are_counted():
    assert converter.report(waveform(CODES, CODES, calibration=41), VDD, VREF)["cal_clocks"] == 41
    assert converter.report(waveform(CODES, CODES, calibration=47), VDD, VREF)["cal_clocks"] == 47


def test_comparator_clocks_per_frame():
    figures = converter.report(waveform(CODES, CODES), VDD, VREF)
    assert figures["comparator_clocks_max"] == 10
    assert figures["comparator_clocks_min"] == 10


def test_startup_follows_the_bias():
    fast = converter.report(waveform(CODES, CODES, settle=0.3e-6), VDD, VREF)["startup_us"]
    slow = converter.report(waveform(CODES, CODES, settle=0.9e-6), VDD, VREF)["startup_us"]
    assert 0.15 < fast < 0.45
    assert 0.6 < slow < 1.2


def test_too_few_conversions_fail():
    with pytest.raises(WaveformError):
        converter.report(waveform(CODES[:4], CODES[:4]), VDD, VREF)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "converter.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 nan\n2e-9 x\n")
    with pytest.raises(WaveformError):
        read_table(garbled)

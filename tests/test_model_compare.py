import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import compare  # noqa: E402
from simulate import MeasurementError  # noqa: E402


# OSCILLATION
def test_frequency_counted_through_kickback_bumps():
    time = np.arange(0, 40e-6, 2e-9)
    wave = 0.35 * np.sin(2 * np.pi * 0.97e6 * time)
    # A 0.5 mV bump at each downward zero crossing must not count as an edge.
    wave += 5e-4 * np.exp(-((np.mod(time, 1 / 0.97e6) - 0.5 / 0.97e6) / 3e-9) ** 2)
    hertz, vppd = compare.oscillation_frequency(time, wave, 22e-6)
    assert hertz == pytest.approx(0.97e6, rel=1e-4)
    assert vppd == pytest.approx(0.70, rel=0.01)


def test_too_few_periods_fail():
    time = np.arange(0, 40e-6, 2e-9)
    wave = 0.35 * np.sin(2 * np.pi * 0.3e6 * time)
    with pytest.raises(MeasurementError):
        compare.oscillation_frequency(time, wave, 22e-6)


def test_dead_oscillator_fails():
    time = np.arange(0, 40e-6, 2e-9)
    with pytest.raises(MeasurementError):
        compare.oscillation_frequency(time, 1e-3 * np.sin(2 * np.pi * 1e6 * time), 22e-6)


# -3 DB CORNER
SWEEP = np.logspace(3, 8, 1001)


def lowpass(freq, f0, q):
    x = 1j * np.asarray(freq) / f0
    return 1 / (1 + x / q + x * x)


def test_butterworth_corner():
    # |H|^2 = 1 / (1 + x^4), 3 dB down at x = (10^0.3 - 1)^(1/4)
    corner = compare.corner_frequency(SWEEP, lowpass(SWEEP, 1e6, 1 / np.sqrt(2)))
    assert corner == pytest.approx(1e6 * (10 ** 0.3 - 1) ** 0.25, rel=1e-4)


def test_corner_of_a_peaking_response():
    # Q = 1 peaks by 1.25 dB and falls 3 dB below DC at x^2 = (1 + sqrt(1 + 4 (10^0.3 - 1))) / 2
    corner = compare.corner_frequency(SWEEP, 0.5 * lowpass(SWEEP, 2e6, 1.0))
    assert corner == pytest.approx(2e6 * np.sqrt((1 + np.sqrt(1 + 4 * (10 ** 0.3 - 1))) / 2), rel=1e-4)


def test_corner_of_one_pole():
    corner = compare.corner_frequency(SWEEP, 1 / (1 + 1j * SWEEP / 0.5e6))
    assert corner == pytest.approx(0.5e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-4)


def test_response_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        compare.corner_frequency(SWEEP, 1j * SWEEP / 1e6 / (1 + 1j * SWEEP / 1e6))


def test_response_already_down_fails():
    with pytest.raises(MeasurementError):
        compare.corner_frequency(SWEEP, lowpass(SWEEP, 1e3, 0.707))


def test_garbled_response_fails():
    gain = lowpass(SWEEP, 1e6, 0.707)
    gain[500] = np.nan
    with pytest.raises(MeasurementError):
        compare.corner_frequency(SWEEP, gain)
    with pytest.raises(MeasurementError):
        compare.corner_frequency(SWEEP[:-1], lowpass(SWEEP, 1e6, 0.707))
    with pytest.raises(MeasurementError):
        compare.corner_frequency(SWEEP[::-1], lowpass(SWEEP[::-1], 1e6, 0.707))



# BOTH SETTINGS IN ONE RUN
def test_both_settings_split_at_qt():
    time = np.linspace(0, compare.STOP_TIME, 200000)
    wave = np.where(time < compare.QT_ON, 0.35 * np.sin(2 * np.pi * 1.0e6 * time),
                    0.55 * np.sin(2 * np.pi * 0.7e6 * (time - compare.QT_ON)))
    hz_1, vppd_1, hz_2, vppd_2 = compare.both_settings(time, wave)
    assert hz_1 == pytest.approx(1.0e6, rel=1e-3)
    assert hz_2 == pytest.approx(0.7e6, rel=1e-3)
    assert vppd_1 == pytest.approx(0.7, rel=0.01)
    assert vppd_2 == pytest.approx(1.1, rel=0.01)


def test_setting_2_dead_fails():
    time = np.linspace(0, compare.STOP_TIME, 200000)
    wave = np.where(time < compare.QT_ON, 0.35 * np.sin(2 * np.pi * 1.0e6 * time), 0.0)
    with pytest.raises(MeasurementError):
        compare.both_settings(time, wave)


def test_setting_2_counted_from_ten_microseconds_after_qt():
    # A faster start-up over the first 8 us of setting 2 must not enter its count.
    time = np.linspace(0, compare.STOP_TIME, 200000)
    after = time - compare.QT_ON
    wave = np.where(time < compare.QT_ON, 0.35 * np.sin(2 * np.pi * 1.0e6 * time),
                    np.where(after < 8e-6, 0.3 * np.sin(2 * np.pi * 1.5e6 * after),
                             0.55 * np.sin(2 * np.pi * 0.7e6 * after)))
    _, _, hz_2, _ = compare.both_settings(time, wave)
    assert hz_2 == pytest.approx(0.7e6, rel=1e-3)


def test_slowest_setting_2_is_counted():
    # 0.504 MHz, the slowest setting 2 seen, and 0.39 MHz, a good part at Q -10 % from RQ
    time = np.linspace(0, compare.STOP_TIME, 200000)
    for hertz in (0.504e6, 0.39e6):
        wave = np.where(time < compare.QT_ON, 0.35 * np.sin(2 * np.pi * 0.73e6 * time),
                        0.55 * np.sin(2 * np.pi * hertz * time))
        assert compare.both_settings(time, wave)[2] == pytest.approx(hertz, rel=1e-3)

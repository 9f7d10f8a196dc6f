import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import fits  # noqa: E402
from ekv import ekv, limiter_current, thermal_voltage  # noqa: E402
from simulate import MeasurementError  # noqa: E402

FREQ = np.logspace(1, 9, 401)
VT = thermal_voltage(27)


# OTA
def test_single_pole_gain_and_gbw_recovered():
    result = fits.fit_ota(FREQ, fits.ota_gain(FREQ, 1e4, 90e6))
    assert result["a0"] == pytest.approx(1e4, rel=0.01)
    assert result["gbw"] == pytest.approx(90e6, rel=0.01)
    assert result["fp2"] == fits.SECOND_POLE_HZ
    assert abs(result["excess_phase_deg"]) < 1e-3


def test_excess_phase_of_a_second_pole_is_a_lag():
    # A pole at 1 GHz lags 1 MHz by atan(1e-3) = 0.0573 deg, which one pole leaves out.
    result = fits.fit_ota(FREQ, fits.ota_gain(FREQ, 1e4, 90e6, 1e9))
    assert result["excess_phase_deg"] == pytest.approx(-0.0573, rel=0.1)
    assert result["gbw"] == pytest.approx(90e6, rel=0.01)


def test_excess_phase_of_a_zero_is_a_lead():
    gain = fits.ota_gain(FREQ, 1e4, 90e6) * (1 + 1j * FREQ / 2e9)
    assert fits.fit_ota(FREQ, gain)["excess_phase_deg"] == pytest.approx(0.0286, rel=0.1)


def test_second_pole_inside_the_fit_range_fails():
    # 15 MHz under a 60 MHz GBW lags the one-pole gain by 22 deg at 6 MHz.
    with pytest.raises(MeasurementError):
        fits.fit_ota(FREQ, fits.ota_gain(FREQ, 5e3, 60e6, 15e6))


def test_gbw_in_hertz_not_radians():
    # A pole at 2 kHz under 3e4 of gain is a 60 MHz GBW.
    s = 1j * FREQ
    result = fits.fit_ota(FREQ, 3e4 / (1 + s / 2e3))
    assert result["gbw"] == pytest.approx(60e6, rel=0.01)


def test_ota_sweep_starting_too_high_fails():
    high = FREQ[FREQ > 1e4]
    with pytest.raises(MeasurementError):
        fits.fit_ota(high, fits.ota_gain(high, 1e4, 90e6))


def test_ota_sweep_with_nan_fails():
    gain = fits.ota_gain(FREQ, 1e4, 90e6)
    gain[100] = np.nan
    with pytest.raises(MeasurementError):
        fits.fit_ota(FREQ, gain)


def test_ota_that_never_reaches_unity_fails():
    with pytest.raises(MeasurementError):
        fits.fit_ota(FREQ, fits.ota_gain(FREQ, 1e4, 90e12))


# LIMITER
KNOWN = {"lim_ip": 4e-6, "lim_vh": 0.20, "lim_np": 1.35, "lim_in": 9e-6, "lim_vl": -0.17, "lim_nn": 1.15}


def known_sweep(parameters):
    vout = np.linspace(0.45, 1.35, 901)
    return vout, limiter_current(vout, 0.9, dict(parameters, vcm=0.9), VT)


def test_limiter_parameters_recovered():
    result = fits.fit_limiter(*known_sweep(KNOWN), 0.9, 0.9, VT)
    for name in ("lim_vh", "lim_vl"):
        assert result[name] == pytest.approx(KNOWN[name], abs=0.002)
    for name in ("lim_ip", "lim_np", "lim_in", "lim_nn"):
        assert result[name] == pytest.approx(KNOWN[name], rel=0.02)


def test_limiter_knees_in_both_orders():
    swapped = dict(KNOWN, lim_vh=0.12, lim_vl=-0.25)
    result = fits.fit_limiter(*known_sweep(swapped), 0.9, 0.9, VT)
    assert result["lim_vh"] == pytest.approx(0.12, abs=0.002)
    assert result["lim_vl"] == pytest.approx(-0.25, abs=0.002)


def test_limiter_with_swapped_sign_fails():
    vout, current = known_sweep(KNOWN)
    with pytest.raises(MeasurementError):
        fits.fit_limiter(vout, -current, 0.9, 0.9, VT)


def test_limiter_sweep_on_one_side_fails():
    vout, current = known_sweep(KNOWN)
    with pytest.raises(MeasurementError):
        fits.fit_limiter(vout[vout > 0.95], current[vout > 0.95], 0.9, 0.9, VT)


def test_thermal_voltage():
    assert VT == pytest.approx(0.025865, rel=1e-3)



# LIMITER LAG
def lagged_clipped_sine(tau, frequency=0.7e6, periods=fits.LAG_PERIODS):
    """A sine clipped below its knee, then through one pole of time constant tau."""
    time = np.linspace(0, periods / frequency, 40000 * periods)
    drive = np.sin(2 * np.pi * frequency * time)
    current = 1e-5 * np.maximum(np.abs(drive) - 0.6, 0) * np.sign(drive)
    lagged = np.zeros_like(current)
    step = time[1] - time[0]
    for k in range(1, len(time)):
        lagged[k] = lagged[k - 1] + step / (tau + step) * (current[k] - lagged[k - 1])
    return time, lagged


def test_limiter_lag_recovered():
    # The fundamental of a clipped sine is in phase with it, so one pole lags it by atan(w tau).
    time, current = lagged_clipped_sine(10e-9)
    assert fits.limiter_lag(time, current, 0.7e6) == pytest.approx(10e-9, rel=0.03)


def test_limiter_without_lag():
    time, current = lagged_clipped_sine(0.0)
    assert abs(fits.limiter_lag(time, current, 0.7e6)) < 0.2e-9


def test_limiter_lead_fails():
    # The unlagged current moved 20 ns early leads the drive by 0.088 rad.
    time, current = lagged_clipped_sine(0.0)
    early = int(round(20e-9 / (time[1] - time[0])))
    with pytest.raises(MeasurementError):
        fits.limiter_lag(time, np.roll(current, -early), 0.7e6)


def test_limiter_current_against_its_drive_fails():
    time, current = lagged_clipped_sine(10e-9)
    with pytest.raises(MeasurementError):
        fits.limiter_lag(time, -current, 0.7e6)


def test_limiter_drive_too_short_fails():
    time, current = lagged_clipped_sine(10e-9, periods=2)
    with pytest.raises(MeasurementError):
        fits.limiter_lag(time, current, 0.7e6)


def test_limiter_drive_with_nan_fails():
    time, current = lagged_clipped_sine(10e-9)
    current[500] = np.nan
    with pytest.raises(MeasurementError):
        fits.limiter_lag(time, current, 0.7e6)



# EKV EQUATIONS
def test_ekv_limits():
    # ln(2)^2 at the knee, the square law far above it and exp(x) far below it
    assert ekv(0.0) == pytest.approx(np.log(2) ** 2, rel=1e-12)
    assert ekv(100.0) == pytest.approx(2500.0, rel=1e-12)
    assert ekv(-20.0) == pytest.approx(np.exp(-20.0), rel=1e-6)


def test_limiter_current_signs_and_prefix():
    # The PMOS sources current into the virtual ground above the high knee, the NMOS sinks it below
    # the low one, and the second limiter's parameters are read under lim2_.
    second = {name.replace("lim_", "lim2_"): value for name, value in KNOWN.items()}
    parameters = dict(KNOWN, vcm=0.9, **second)
    above = limiter_current(1.3, 0.9, parameters, VT)
    below = limiter_current(0.5, 0.9, parameters, VT)
    assert above > 1e-6 and below < -1e-6
    assert limiter_current(0.9, 0.9, parameters, VT) == pytest.approx(0.0, abs=1e-15)
    doubled = dict(parameters, lim2_ip=2 * KNOWN["lim_ip"])
    assert limiter_current(1.3, 0.9, doubled, VT, "lim2") == pytest.approx(2 * above, rel=1e-3)

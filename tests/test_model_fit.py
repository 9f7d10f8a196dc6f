import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import fit  # noqa: E402
from postrun import MeasurementError  # noqa: E402

FREQ = np.logspace(1, 9, 401)
VT = fit.thermal_voltage(27)


# OTA
def test_single_pole_gain_and_gbw_recovered():
    result = fit.fit_ota(FREQ, fit.ota_gain(FREQ, 1e4, 90e6))
    assert result["a0"] == pytest.approx(1e4, rel=0.01)
    assert result["gbw"] == pytest.approx(90e6, rel=0.01)
    assert result["fp2"] == fit.SECOND_POLE_HZ
    assert abs(result["excess_phase_deg"]) < 1e-3


def test_excess_phase_of_a_second_pole_is_a_lag():
    # A pole at 1 GHz lags 1 MHz by atan(1e-3) = 0.0573 deg, which one pole leaves out.
    result = fit.fit_ota(FREQ, fit.ota_gain(FREQ, 1e4, 90e6, 1e9))
    assert result["excess_phase_deg"] == pytest.approx(-0.0573, rel=0.1)
    assert result["gbw"] == pytest.approx(90e6, rel=0.01)


def test_excess_phase_of_a_zero_is_a_lead():
    gain = fit.ota_gain(FREQ, 1e4, 90e6) * (1 + 1j * FREQ / 2e9)
    assert fit.fit_ota(FREQ, gain)["excess_phase_deg"] == pytest.approx(0.0286, rel=0.1)


def test_second_pole_inside_the_fit_range_fails():
    # 15 MHz under a 60 MHz GBW lags the one-pole gain by 22 deg at 6 MHz.
    with pytest.raises(MeasurementError):
        fit.fit_ota(FREQ, fit.ota_gain(FREQ, 5e3, 60e6, 15e6))


def test_gbw_in_hertz_not_radians():
    # A pole at 2 kHz under 3e4 of gain is a 60 MHz GBW.
    s = 1j * FREQ
    result = fit.fit_ota(FREQ, 3e4 / (1 + s / 2e3))
    assert result["gbw"] == pytest.approx(60e6, rel=0.01)


def test_ota_sweep_starting_too_high_fails():
    high = FREQ[FREQ > 1e4]
    with pytest.raises(MeasurementError):
        fit.fit_ota(high, fit.ota_gain(high, 1e4, 90e6))


def test_ota_sweep_with_nan_fails():
    gain = fit.ota_gain(FREQ, 1e4, 90e6)
    gain[100] = np.nan
    with pytest.raises(MeasurementError):
        fit.fit_ota(FREQ, gain)


def test_ota_that_never_reaches_unity_fails():
    with pytest.raises(MeasurementError):
        fit.fit_ota(FREQ, fit.ota_gain(FREQ, 1e4, 90e12))


# LIMITER
KNOWN = {"lim_ip": 4e-6, "lim_vh": 0.20, "lim_np": 1.35, "lim_in": 9e-6, "lim_vl": -0.17, "lim_nn": 1.15}


def known_sweep(parameters):
    vout = np.linspace(0.45, 1.35, 901)
    current = fit.limiter_current(vout, 0.9, 0.9, parameters["lim_ip"], parameters["lim_vh"],
                                  parameters["lim_np"], parameters["lim_in"], parameters["lim_vl"],
                                  parameters["lim_nn"], VT)
    return vout, current


def test_limiter_parameters_recovered():
    result = fit.fit_limiter(*known_sweep(KNOWN), 0.9, 0.9, VT)
    for name in ("lim_vh", "lim_vl"):
        assert result[name] == pytest.approx(KNOWN[name], abs=0.002)
    for name in ("lim_ip", "lim_np", "lim_in", "lim_nn"):
        assert result[name] == pytest.approx(KNOWN[name], rel=0.02)


def test_limiter_knees_in_both_orders():
    swapped = dict(KNOWN, lim_vh=0.12, lim_vl=-0.25)
    result = fit.fit_limiter(*known_sweep(swapped), 0.9, 0.9, VT)
    assert result["lim_vh"] == pytest.approx(0.12, abs=0.002)
    assert result["lim_vl"] == pytest.approx(-0.25, abs=0.002)


def test_limiter_with_swapped_sign_fails():
    vout, current = known_sweep(KNOWN)
    with pytest.raises(MeasurementError):
        fit.fit_limiter(vout, -current, 0.9, 0.9, VT)


def test_limiter_sweep_on_one_side_fails():
    vout, current = known_sweep(KNOWN)
    with pytest.raises(MeasurementError):
        fit.fit_limiter(vout[vout > 0.95], current[vout > 0.95], 0.9, 0.9, VT)


def test_thermal_voltage():
    assert VT == pytest.approx(0.025865, rel=1e-3)


# OSCILLATION
def test_frequency_counted_through_kickback_bumps():
    time = np.arange(0, 40e-6, 2e-9)
    wave = 0.35 * np.sin(2 * np.pi * 0.97e6 * time)
    # A 0.5 mV bump at each downward zero crossing must not count as an edge.
    wave += 5e-4 * np.exp(-((np.mod(time, 1 / 0.97e6) - 0.5 / 0.97e6) / 3e-9) ** 2)
    hertz, vppd = fit.oscillation_frequency(time, wave, 22e-6)
    assert hertz == pytest.approx(0.97e6, rel=1e-4)
    assert vppd == pytest.approx(0.70, rel=0.01)


def test_too_few_periods_fail():
    time = np.arange(0, 40e-6, 2e-9)
    wave = 0.35 * np.sin(2 * np.pi * 0.3e6 * time)
    with pytest.raises(MeasurementError):
        fit.oscillation_frequency(time, wave, 22e-6)


def test_dead_oscillator_fails():
    time = np.arange(0, 40e-6, 2e-9)
    with pytest.raises(MeasurementError):
        fit.oscillation_frequency(time, 1e-3 * np.sin(2 * np.pi * 1e6 * time), 22e-6)


# -3 DB CORNER
SWEEP = np.logspace(3, 8, 1001)


def lowpass(freq, f0, q):
    x = 1j * np.asarray(freq) / f0
    return 1 / (1 + x / q + x * x)


def test_butterworth_corner():
    # |H|^2 = 1 / (1 + x^4), 3 dB down at x = (10^0.3 - 1)^(1/4)
    corner = fit.corner_frequency(SWEEP, lowpass(SWEEP, 1e6, 1 / np.sqrt(2)))
    assert corner == pytest.approx(1e6 * (10 ** 0.3 - 1) ** 0.25, rel=1e-4)


def test_corner_of_a_peaking_response():
    # Q = 1 peaks by 1.25 dB and falls 3 dB below DC at x^2 = (1 + sqrt(1 + 4 (10^0.3 - 1))) / 2
    corner = fit.corner_frequency(SWEEP, 0.5 * lowpass(SWEEP, 2e6, 1.0))
    assert corner == pytest.approx(2e6 * np.sqrt((1 + np.sqrt(1 + 4 * (10 ** 0.3 - 1))) / 2), rel=1e-4)


def test_corner_of_one_pole():
    corner = fit.corner_frequency(SWEEP, 1 / (1 + 1j * SWEEP / 0.5e6))
    assert corner == pytest.approx(0.5e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-4)


def test_response_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        fit.corner_frequency(SWEEP, 1j * SWEEP / 1e6 / (1 + 1j * SWEEP / 1e6))


def test_response_already_down_fails():
    with pytest.raises(MeasurementError):
        fit.corner_frequency(SWEEP, lowpass(SWEEP, 1e3, 0.707))


def test_garbled_response_fails():
    gain = lowpass(SWEEP, 1e6, 0.707)
    gain[500] = np.nan
    with pytest.raises(MeasurementError):
        fit.corner_frequency(SWEEP, gain)
    with pytest.raises(MeasurementError):
        fit.corner_frequency(SWEEP[:-1], lowpass(SWEEP, 1e6, 0.707))
    with pytest.raises(MeasurementError):
        fit.corner_frequency(SWEEP[::-1], lowpass(SWEEP[::-1], 1e6, 0.707))


# NETLIST AND FILES
NETWORK = """
xr1p_1 INP r1p_1 VSS sky130_fd_pr__res_high_po W=2 L=11.1 mult=1 m=1
xr1p_2 r1p_1 r1p VSS sky130_fd_pr__res_high_po W=2 L=11.1 mult=1 m=1
xc1p_1 VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1p_2 VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xr3p_1 OUT1P r3p_1 VSS sky130_fd_pr__res_high_po W=2 L=11.1 mult=1 m=1
xr3p_2 r3p_5 r3p VSS sky130_fd_pr__res_high_po W=2 L=11.1 mult=1 m=1
cwire_vg1p VG1P VSS 50f
"""


def test_series_string_ends():
    lines, ends = fit.network_strings(NETWORK, "xr1p_")
    assert len(lines) == 2
    assert ends == ["INP", "r1p"]


def test_parallel_units_ends():
    lines, ends = fit.network_strings(NETWORK, "xc1p_")
    assert len(lines) == 2
    assert ends == ["VG1P", "OUT1P"]


def test_broken_string_fails():
    with pytest.raises(MeasurementError):
        fit.network_strings(NETWORK, "xr3p_")


def test_missing_string_fails():
    with pytest.raises(MeasurementError):
        fit.network_strings(NETWORK, "xr2p_")


def test_wire_load():
    assert fit.wire_capacitance(NETWORK, "VG1P") == pytest.approx(50e-15)
    with pytest.raises(MeasurementError):
        fit.wire_capacitance(NETWORK, "VG2P")


def test_value_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        fit.value_at(FREQ, FREQ, 1e10)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fit.load(str(tmp_path), "resistors.txt", 10, rows=1)


def test_garbled_output_fails(tmp_path):
    (tmp_path / "resistors.txt").write_text(" 0.0 2.0e4 0.0 oops\n")
    with pytest.raises(MeasurementError):
        fit.load(str(tmp_path), "resistors.txt", 2, rows=1)


def test_output_with_wrong_width_fails(tmp_path):
    (tmp_path / "switches.txt").write_text(" 0.0 17.2 0.0 12.1\n")
    with pytest.raises(MeasurementError):
        fit.load(str(tmp_path), "switches.txt", 10, rows=1)


def test_simulator_error_in_log_fails(tmp_path):
    class Done:
        def wait(self):
            return 0

    log_path = tmp_path / "ota.log"
    log_path.write_text("Circuit: ota\nError: no such vector gain1\n")
    with pytest.raises(MeasurementError):
        fit.finish(str(tmp_path), "ota", Done(), open(tmp_path / "unused.log", "w"))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fit.main() == 1


def test_transient_fallback_fails():
    assert fit.FAILURES.match("Note: Transient op started")
    assert fit.FAILURES.match("doAnalyses: TRAN:  Timestep too small")
    assert not fit.FAILURES.match("Note: Source stepping completed")
    assert not fit.FAILURES.match("Initial Transient Solution")


# LIMITER LAG
def lagged_clipped_sine(tau, frequency=0.7e6, periods=fit.LAG_PERIODS):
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
    assert fit.limiter_lag(time, current, 0.7e6) == pytest.approx(10e-9, rel=0.03)


def test_limiter_without_lag():
    time, current = lagged_clipped_sine(0.0)
    assert abs(fit.limiter_lag(time, current, 0.7e6)) < 0.2e-9


def test_limiter_lead_fails():
    # The unlagged current moved 20 ns early leads the drive by 0.088 rad.
    time, current = lagged_clipped_sine(0.0)
    early = int(round(20e-9 / (time[1] - time[0])))
    with pytest.raises(MeasurementError):
        fit.limiter_lag(time, np.roll(current, -early), 0.7e6)


def test_limiter_current_against_its_drive_fails():
    time, current = lagged_clipped_sine(10e-9)
    with pytest.raises(MeasurementError):
        fit.limiter_lag(time, -current, 0.7e6)


def test_limiter_drive_too_short_fails():
    time, current = lagged_clipped_sine(10e-9, periods=2)
    with pytest.raises(MeasurementError):
        fit.limiter_lag(time, current, 0.7e6)


def test_limiter_drive_with_nan_fails():
    time, current = lagged_clipped_sine(10e-9)
    current[500] = np.nan
    with pytest.raises(MeasurementError):
        fit.limiter_lag(time, current, 0.7e6)


# BOTH SETTINGS IN ONE RUN
def test_both_settings_split_at_qt():
    time = np.linspace(0, fit.STOP_TIME, 200000)
    wave = np.where(time < fit.QT_ON, 0.35 * np.sin(2 * np.pi * 1.0e6 * time),
                    0.55 * np.sin(2 * np.pi * 0.7e6 * (time - fit.QT_ON)))
    hz_1, vppd_1, hz_2, vppd_2 = fit.both_settings(time, wave)
    assert hz_1 == pytest.approx(1.0e6, rel=1e-3)
    assert hz_2 == pytest.approx(0.7e6, rel=1e-3)
    assert vppd_1 == pytest.approx(0.7, rel=0.01)
    assert vppd_2 == pytest.approx(1.1, rel=0.01)


def test_setting_2_dead_fails():
    time = np.linspace(0, fit.STOP_TIME, 200000)
    wave = np.where(time < fit.QT_ON, 0.35 * np.sin(2 * np.pi * 1.0e6 * time), 0.0)
    with pytest.raises(MeasurementError):
        fit.both_settings(time, wave)

import math
import os

import numpy as np
from scipy.optimize import least_squares

from blocks import CAPACITORS, F0, LAG_PERIODS, ROOT, STRINGS, limiter_deck, ota_deck, passives_deck, switch_deck, \
    wire_capacitance
from ekv import limiter_current, thermal_voltage
from simulate import MeasurementError, load, simulate

LEAD_TOLERANCE = 1e-3  # rad, the sampling's own error
LIMITER_SPAN_V = 0.35  # the OTA's swing about vcm, where the limiter works
COMMON_MODE_LIMIT_V = 0.05
SECOND_POLE_HZ = 1e12  # no second pole: see fit_ota
LIMITER = ("ip", "vh", "np", "in", "vl", "nn")


def ota_gain(freq, a0, gbw, fp2=SECOND_POLE_HZ):
    s = 1j * np.asarray(freq, dtype=float)
    return a0 / ((1 + s * a0 / gbw) * (1 + s / fp2))



# FITS
def fit_ota(freq, gain, top=None):
    """A0 and GBW of a one-pole gain fitted to an .ac sweep, in log magnitude and phase.

    The OTAs show no second pole below a tenth of unity gain: their phase stays within a few tenths
    of a degree of one pole there, ahead of it at tt and ss_cold and behind it at ff_hot, so a
    fitted second pole ran to its bound. The model's fp2 is therefore held at SECOND_POLE_HZ,
    which adds 1e-6 rad at f0, and the phase that one pole leaves out at F0 is returned with the
    fit.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 20:
        raise MeasurementError("OTA sweep: expected matching frequency and gain vectors")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("OTA sweep: gain not finite or frequency not rising")
    if freq[0] > 1e3:
        raise MeasurementError("OTA sweep must start at 1 kHz or below to show the DC gain")
    a0_guess = abs(gain[0])
    below = np.nonzero(np.abs(gain) < 1)[0]
    if len(below) == 0:
        raise MeasurementError("OTA sweep never falls below unity gain")
    unity = freq[below[0]]
    # Up to a tenth of the unity-gain frequency, ten times the filter's corner. Above that, at ff and
    # 125 C, the Miller zero leads the phase by a few degrees, which no pole can follow.
    top = unity / 10 if top is None else top
    chosen = freq <= top
    if np.count_nonzero(chosen) < 10:
        raise MeasurementError("OTA sweep has too few points below its unity-gain frequency")
    if not freq[0] <= F0 <= top:
        raise MeasurementError(f"OTA fit range ends at {top:g} Hz, below {F0:g} Hz")
    log_gain = np.log(gain[chosen])
    # Unwrap the phase from the measured gain so that a model near -180 deg compares right.
    phase = np.unwrap(np.angle(gain[chosen]))

    def residual(p):
        model = ota_gain(freq[chosen], *np.exp(p))
        return np.concatenate((np.log(np.abs(model)) - log_gain.real, np.unwrap(np.angle(model)) - phase))

    start = np.log([a0_guess, unity])
    lower = np.log([1.0, unity / 10])
    upper = np.log([1e9, unity * 10])
    result = least_squares(residual, start, bounds=(lower, upper), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasurementError(f"OTA fit did not converge: {result.message}")
    a0, gbw = np.exp(result.x)
    worst = np.max(np.abs(residual(result.x)))
    if worst > 0.05:
        raise MeasurementError(f"OTA fit misses the sweep by {worst:.3f} in log gain or phase")
    at_f0 = np.interp(np.log(F0), np.log(freq), np.unwrap(np.angle(gain)))
    excess = np.degrees(at_f0 - np.angle(ota_gain(F0, a0, gbw)))
    return {"a0": float(a0), "gbw": float(gbw), "fp2": SECOND_POLE_HZ, "excess_phase_deg": float(excess)}


def fit_limiter(vout, current, vground, vcm, vt):
    """The limiter's knees, currents and slopes fitted to its DC I-V within the OTA's swing."""
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    vground = np.broadcast_to(np.asarray(vground, dtype=float), vout.shape)
    if vout.ndim != 1 or vout.shape != current.shape or len(vout) < 50:
        raise MeasurementError("limiter sweep: expected matching voltage and current vectors")
    chosen = np.abs(vout - vcm) <= LIMITER_SPAN_V
    if np.count_nonzero(vout[chosen] > vcm) < 20 or np.count_nonzero(vout[chosen] < vcm) < 20:
        raise MeasurementError("limiter sweep does not cover both knees")
    if current[chosen].max() <= 0 or current[chosen].min() >= 0:
        raise MeasurementError("limiter sweep shows no current in one direction")
    v, i, g = vout[chosen], current[chosen], vground[chosen]
    # Relative error above a floor of 2% of the largest current, so both the knees and the
    # exponential tails count.
    floor = 0.02 * np.max(np.abs(i))

    def named(p):
        values = (np.exp(p[0]), p[1], np.exp(p[2]), np.exp(p[3]), p[4], np.exp(p[5]))
        return dict(zip((f"lim_{name}" for name in LIMITER), values), vcm=vcm)

    def residual(p):
        return (limiter_current(v, g, named(p), vt) - i) / (np.abs(i) + floor)

    high = v[np.argmin(np.abs(i - 0.1 * i.max()))] - vcm
    low = v[np.argmin(np.abs(i - 0.1 * i.min()))] - vcm
    start = [np.log(floor * 10), high, np.log(1.3), np.log(floor * 10), low, np.log(1.3)]
    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasurementError(f"limiter fit did not converge: {result.message}")
    worst = np.max(np.abs(residual(result.x)))
    if worst > 0.25:
        raise MeasurementError(f"limiter fit misses the sweep by {100 * worst:.0f}%")
    fitted = named(result.x)
    del fitted["vcm"]
    return {name: float(value) for name, value in fitted.items()}


def limiter_lag(time, current, frequency):
    """Lag of the current's fundamental behind a sine drive, as the time constant of one pole.

    The last LAG_PERIODS - 1 periods are taken, so the start-up is left out.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 200 or not np.all(np.isfinite(current)):
        raise MeasurementError("limiter drive: expected matching time and current vectors")
    period = 1 / frequency
    if time[-1] < LAG_PERIODS * period * 0.999:
        raise MeasurementError(f"limiter drive ends at {time[-1] * 1e6:.2f} us, before {LAG_PERIODS} periods")
    grid = np.linspace(time[-1] - (LAG_PERIODS - 1) * period, time[-1], 20000 * (LAG_PERIODS - 1),
                       endpoint=False)
    sampled = np.interp(grid, time, current)
    phase = 2 * np.pi * frequency * grid
    in_phase = 2 * np.mean(sampled * np.sin(phase))
    quadrature = 2 * np.mean(sampled * np.cos(phase))
    if in_phase <= 0:
        raise MeasurementError(f"limiter drive: no current in phase with the drive ({in_phase:.3g} A)")
    lag = -np.arctan2(quadrature, in_phase)
    if lag < -LEAD_TOLERANCE:
        raise MeasurementError(f"limiter current leads its drive by {-lag:.4f} rad")
    return float(np.tan(max(lag, 0.0)) / (2 * np.pi * frequency))


def value_at(freq, values, target):
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(freq), np.asarray(values, dtype=float)))


# FIT AT ONE CORNER
def fit_blocks(folder, environment, vdd, temp):
    with open(os.path.join(ROOT, "spice", "jb_network.spice")) as handle:
        network = handle.read()
    parameters, figures = {}, {}

    simulate(folder, "passives", passives_deck(environment, network))
    _, resistors = load(folder, "resistors.txt", 2 * len(STRINGS), rows=1)
    for k, name in enumerate(STRINGS):
        parameters[name] = float(np.mean(resistors[0, 2 * k:2 * k + 2]))
    _, capacitors = load(folder, "capacitors.txt", 2 * len(CAPACITORS), rows=1)
    for k, name in enumerate(CAPACITORS):
        parameters[name] = float(np.mean(capacitors[0, 2 * k:2 * k + 2]))

    simulate(folder, "switches", switch_deck(environment))
    _, ron = load(folder, "switches.txt", 10, rows=1)
    ron = ron[0]
    parameters["rsw"] = float(np.mean(ron[[2, 3, 4, 7, 8, 9]]))
    parameters["rsw_q"] = float(np.mean(ron[[0, 5]]))
    parameters["rsw_x"] = float(np.mean(ron[[1, 6]]))
    _, ron2 = load(folder, "switches2.txt", 4, rows=1)
    parameters["rsw_y"] = float(np.mean(ron2[0, [0, 1]]))
    parameters["rsw_x2"] = float(np.mean(ron2[0, [2, 3]]))
    _, switch_caps = load(folder, "switch_caps.txt", 2, rows=1)

    simulate(folder, "ota", ota_deck(environment))
    _, operating = load(folder, "ota_op.txt", 2, rows=1)
    freq, sweep = load(folder, "ota_ac.txt", 6)
    for k in (1, 2):
        ota = fit_ota(freq, sweep[:, 2 * k - 2] + 1j * sweep[:, 2 * k - 1])
        parameters[f"a0_{k}"] = ota["a0"]
        parameters[f"gbw_{k}"] = ota["gbw"]
        parameters[f"fp2_{k}"] = ota["fp2"]
        figures[f"excess_phase_{k}_deg"] = ota["excess_phase_deg"]
    input_caps = [value_at(freq, sweep[:, 4 + k] / (2 * np.pi * freq), F0) for k in (0, 1)]
    if np.max(np.abs(operating[0] - vdd / 2)) > COMMON_MODE_LIMIT_V:
        raise MeasurementError(f"OTA output common modes {operating[0]} V are far from VDD/2")
    parameters["vcm"] = float(np.mean(operating[0]))

    simulate(folder, "limiter", limiter_deck(environment, vdd))
    vout, current = load(folder, "limiter_iv.txt", 1)
    _, limiter_cap = load(folder, "limiter_cap.txt", 1, rows=1)
    parameters.update(fit_limiter(vout, current[:, 0], vdd / 2, parameters["vcm"], thermal_voltage(temp)))
    simulate(folder, "limiter2", limiter_deck(environment, vdd, setting=2))
    vout, current = load(folder, "limiter_iv.txt", 1)
    second = fit_limiter(vout, current[:, 0], vdd / 2, parameters["vcm"], thermal_voltage(temp))
    parameters.update({name.replace("lim_", "lim2_"): value for name, value in second.items()})

    parameters["cvg"] = (input_caps[0] + switch_caps[0, 0] + limiter_cap[0, 0]
                         + wire_capacitance(network, "VG1P"))
    parameters["cvg_2"] = input_caps[1] + switch_caps[0, 1] + wire_capacitance(network, "VG2P")
    for name, value in parameters.items():
        if not math.isfinite(value) or (value <= 0 and name not in ("lim_vl", "lim2_vl")):
            raise MeasurementError(f"fitted {name} = {value:g} is not a positive number")
    return parameters, figures


def fit_lags(folder, environment, vdd, parameters, static):
    """Each limiter's lag under a sine at its own setting's frequency and OTA output swing.

    The first limiter sits on OUT1, whose swing is that of the output times 2 pi f R3 C2; the second
    is driven through RL from OUT2.
    """
    hz_1, vppd_1, hz_2, vppd_2 = static
    drives = {
        "lim_tau": (1, (vppd_1 / 4 * 2 * np.pi * hz_1 * parameters["r3"] * parameters["c2"], hz_1, 0.0)),
        "lim2_tau": (2, (vppd_2 / 4, hz_2, parameters["rl"])),
    }
    lags = {}
    for name, (setting, drive) in drives.items():
        simulate(folder, f"limiter{setting}_lag", limiter_deck(environment, vdd, setting, drive))
        time, current = load(folder, "limiter_lag.txt", 1)
        lags[name] = limiter_lag(time, current[:, 0], drive[1])
    return lags

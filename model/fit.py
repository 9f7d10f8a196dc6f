import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import oscillation  # noqa: E402
import postrun  # noqa: E402
from postrun import MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
F0 = 1e6  # capacitances and the OTA's input are read here, near the oscillation
HYSTERESIS_V = oscillation.HYSTERESIS_V
TEST_ON = 2e-6
QT_ON = 42e-6  # setting 2 follows setting 1 in one run, as in the qratio bench (whose QT rises at 48 us)
STOP_TIME = 84e-6
SETTLING = 20e-6  # each setting is counted from 20 us after its start to the next
LAG_PERIODS = 4
LEAD_TOLERANCE = 1e-3  # rad, the sampling's own error
MINIMUM_PERIODS = 10
LIMITER_SPAN_V = 0.35  # the OTA's swing about vcm, where the limiter works
COMMON_MODE_LIMIT_V = 0.05
SECOND_POLE_HZ = 1e12  # no second pole: see fit_ota
LEVEL_3DB = -3.0

# Branch strings of the network, each simulated between its two ends
STRINGS = {
    "r1": ("xr1p_", "xr1n_"),
    "r2": ("xr2p_", "xr2n_"),
    "r3": ("xr3p_", "xr3n_"),
    "rq": ("xrqp_", "xrqn_"),
    "rx": ("xrxp_", "xrxn_"),
    "ry": ("xryp_", "xryn_"),
    "rx2": ("xrx2p_", "xrx2n_"),
    "rl": ("xrlp_", "xrln_"),
}
CAPACITORS = {"c1": ("xc1p_", "xc1n_"), "c2": ("xc2p_", "xc2n_")}


# MODEL EQUATIONS, AS IN THE VERILOG-A
def ekv(x):
    half = np.asarray(x, dtype=float) / 2
    return np.where(half > 40, half * half, np.log1p(np.exp(np.minimum(half, 40))) ** 2)


def limiter_current(vout, vground, vcm, ip, vh, np_, in_, vl, nn, vt):
    """Current from OUT1 into VG1 of one side of the limiter."""
    pmos = ip * (ekv((vout - vcm - vh) / (np_ * vt)) - ekv((vground - vcm - vh) / (np_ * vt)))
    nmos = in_ * (ekv((vcm + vl - vout) / (nn * vt)) - ekv((vcm + vl - vground) / (nn * vt)))
    return pmos - nmos


def ota_gain(freq, a0, gbw, fp2=SECOND_POLE_HZ):
    s = 1j * np.asarray(freq, dtype=float)
    return a0 / ((1 + s * a0 / gbw) * (1 + s / fp2))


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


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

    def residual(p):
        ip, vh, np_, in_, vl, nn = np.exp(p[0]), p[1], np.exp(p[2]), np.exp(p[3]), p[4], np.exp(p[5])
        model = limiter_current(v, g, vcm, ip, vh, np_, in_, vl, nn, vt)
        return (model - i) / (np.abs(i) + floor)

    high = v[np.argmin(np.abs(i - 0.1 * i.max()))] - vcm
    low = v[np.argmin(np.abs(i - 0.1 * i.min()))] - vcm
    start = [np.log(floor * 10), high, np.log(1.3), np.log(floor * 10), low, np.log(1.3)]
    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasurementError(f"limiter fit did not converge: {result.message}")
    worst = np.max(np.abs(residual(result.x)))
    if worst > 0.25:
        raise MeasurementError(f"limiter fit misses the sweep by {100 * worst:.0f}%")
    p = result.x
    return {"lim_ip": float(np.exp(p[0])), "lim_vh": float(p[1]), "lim_np": float(np.exp(p[2])),
            "lim_in": float(np.exp(p[3])), "lim_vl": float(p[4]), "lim_nn": float(np.exp(p[5]))}


def oscillation_frequency(time, differential, start, stop=math.inf):
    """Frequency of the periods counted with hysteresis between start and stop."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.shape != differential.shape or len(time) < 100:
        raise MeasurementError("oscillation: expected matching time and output vectors")
    edges = oscillation.rising_edges(time, differential, 0.0, HYSTERESIS_V)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < MINIMUM_PERIODS + 1:
        raise MeasurementError(f"only {len(edges)} rising edges after {start * 1e6:.1f} us, "
                               f"{MINIMUM_PERIODS + 1} needed")
    inside = (time >= edges[0]) & (time <= edges[-1])
    return (len(edges) - 1) / (edges[-1] - edges[0]), float(np.ptp(differential[inside]))


def both_settings(time, differential):
    """Frequency and swing of setting 1, before QT_ON, and of setting 2, after it."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    first = time < QT_ON
    setting_1 = oscillation_frequency(time[first], differential[first], TEST_ON + SETTLING)
    setting_2 = oscillation_frequency(time, differential, QT_ON + SETTLING)
    return setting_1 + setting_2


def value_at(freq, values, target):
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(freq), np.asarray(values, dtype=float)))


def corner_frequency(freq, gain):
    """First frequency at which the gain falls 3 dB below its value at the sweep's start.

    The drop is interpolated linearly in dB against log frequency, as the ac bench's measure does.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 20:
        raise MeasurementError("response: expected matching frequency and gain vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise MeasurementError("response: gain not finite or zero")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("response: frequency not rising")
    drop = 20 * np.log10(np.abs(gain) / np.abs(gain[0]))
    below = np.nonzero(drop <= LEVEL_3DB)[0]
    if len(below) == 0:
        raise MeasurementError("response never falls by 3 dB")
    k = below[0]
    share = (LEVEL_3DB - drop[k - 1]) / (drop[k] - drop[k - 1])
    corner = float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))
    # The start must lie on the flat passband, so it is referred to the gain there.
    if corner < 10 * freq[0]:
        raise MeasurementError(f"response falls by 3 dB at {corner:g} Hz, less than a decade above its start")
    return corner


# NETLIST OF THE PASSIVES
def network_strings(text, prefix):
    """The instance lines of one branch, units in series or in parallel, and its two end nodes."""
    lines = [line for line in text.splitlines() if line.lower().startswith(prefix)]
    if not lines:
        raise MeasurementError(f"no instances {prefix}* in the network")
    pairs = {tuple(line.split()[1:3]) for line in lines}
    if len(pairs) == 1:
        return lines, list(pairs.pop())
    count = {}
    for line in lines:
        for node in line.split()[1:3]:
            count[node] = count.get(node, 0) + 1
    ends = [node for node in count if count[node] == 1]
    if len(ends) != 2:
        raise MeasurementError(f"{prefix}* is not one string between two ends: {ends}")
    return lines, ends


def wire_capacitance(text, node):
    """The estimated wire load of the network on node, in F."""
    match = re.search(rf"^cwire_\w+\s+{node}\s+\S+\s+([0-9.]+)f\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"no wire load on {node} in the network")
    return float(match.group(1)) * 1e-15


# DECKS
def deck_head(title, environment, network=False):
    lines = [f"* jasper-biquad model fit: {title}",
             f".include {environment['SIGNOFF_HEADER']}",
             f".include {environment['SIGNOFF_NETLIST']}"]
    if network:
        lines += [f".include {ROOT}/spice/jb_network.spice", f".include {ROOT}/spice/jb_biquad.spice"]
    return "\n".join(lines) + "\n"


def passives_deck(environment, network):
    body = ["vmid mid 0 {vdd/2}", "vhigh high 0 {vdd/2+0.01}", "vac ac_drive 0 dc {vdd/2} ac 1"]
    resistors, capacitors = [], []
    for group, table in ((resistors, STRINGS), (capacitors, CAPACITORS)):
        for name, prefixes in table.items():
            for side, prefix in zip("pn", prefixes):
                lines, ends = network_strings(network, prefix)
                label = f"{name}{side}"
                body += [rename_ends(line, ends, label).replace(" VSS ", " 0 ") for line in lines]
                far = "high" if group is resistors else "ac_drive"
                body += [f"vforce_{label} {label}_a {far} 0", f"vsense_{label} {label}_b mid 0"]
                group.append(label)
    control = [".control", "set num_threads=1", "op"]
    control += [f"let {label} = 0.01 / i(vsense_{label})" for label in resistors]
    control.append("wrdata resistors.txt " + " ".join(resistors))
    control.append(f"ac lin 1 {F0:g} {F0:g}")
    control += [f"let {label} = imag(i(vsense_{label})) / (2 * pi * {F0:g})" for label in capacitors]
    control += ["wrdata capacitors.txt " + " ".join(capacitors), ".endc", ".end"]
    return deck_head("resistor strings and integrating capacitors", environment) + "\n".join(body + control) + "\n"


def rename_ends(line, ends, label):
    words = line.split()
    for k in (1, 2):
        if words[k] == ends[0]:
            words[k] = f"{label}_a"
        elif words[k] == ends[1]:
            words[k] = f"{label}_b"
    return " ".join(words)


def ota_deck(environment):
    lines = ["""
.param rsource=200

* SUPPLY, CONTROLS AND BIAS
vdd vdd 0 {vdd}
vpd pd_drive 0 0
vpd_b pd_b_drive 0 {vdd}
rpd pd_drive pd 100
rpd_b pd_b_drive pd_b 100
xbias vdd 0 pd pd_b ib1 ib2 vcm iref iref2 jb_bias
riref vdd iref 10k
riref2 vdd iref2 10k
vground ground 0 {vdd/2}
"""]
    # Each OTA on its own bias output, loaded by 2 pF and two 20 kOhm branches a side, as the
    # ota_gain bench does, and closed at DC only.
    for k in (1, 2):
        lines.append(f"""
* OTA {k}
xota{k} vdd 0 inp{k} inn{k} outp{k} outn{k} vcm ib{k} pd pd_b sense{k} sense{k} jb_ota
cload_p{k} outp{k} 0 2p
cload_n{k} outn{k} 0 2p
rbranch_p{k}a outp{k} ground 20k
rbranch_p{k}b outp{k} ground 20k
rbranch_n{k}a outn{k} ground 20k
rbranch_n{k}b outn{k} ground 20k
lfeedback_p{k} outp{k} inn{k} 1g
lfeedback_n{k} outn{k} inp{k} 1g
vdrive_p{k} drive_p{k} 0 dc 0 ac 0.5
vdrive_n{k} drive_n{k} 0 dc 0 ac 0.5 180
rsource_p{k} drive_p{k} coupled_p{k} {{rsource}}
rsource_n{k} drive_n{k} coupled_n{k} {{rsource}}
ccouple_p{k} coupled_p{k} inp{k} 1
ccouple_n{k} coupled_n{k} inn{k} 1
""")
    lines.append("""
.control
set num_threads=1
op
let vcm1 = (v(outp1) + v(outn1)) / 2
let vcm2 = (v(outp2) + v(outn2)) / 2
wrdata ota_op.txt vcm1 vcm2
ac dec 50 10 1g
let gain1 = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let gain2 = (v(outp2) - v(outn2)) / (v(inp2) - v(inn2))
let input1 = -i(vdrive_p1) / v(inp1)
let input2 = -i(vdrive_p2) / v(inp2)
let gain1_re = real(gain1)
let gain1_im = imag(gain1)
let gain2_re = real(gain2)
let gain2_im = imag(gain2)
let input1_im = imag(input1)
let input2_im = imag(input2)
wrdata ota_ac.txt gain1_re gain1_im gain2_re gain2_im input1_im input2_im
.endc
.end
""")
    return deck_head("OTA gain loaded as in the filter", environment) + "".join(lines)


def switch_deck(environment):
    ends = "rqp rqn rxp rxn r1p r1n r2p r2n r3p r3n".split()
    lines = ["""
vdd vdd 0 {vdd}
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rtest_high high_drive test_high 100
rtest_low low_drive test_low 100
vmid mid 0 {vdd/2}
vforce force 0 {vdd/2+0.01}

* ON-RESISTANCE, TEST MODE (a) AND FILTER MODE (b), VIRTUAL GROUNDS AT VDD/2
xa vdd 0 test_high test_low mid mid mid mid """ + " ".join(f"a_{e}" for e in ends) + """
+ test_low test_high a_ryp a_ryn a_rx2p a_rx2n test_high test_low jb_testsw
xb vdd 0 test_low test_high mid mid mid mid """ + " ".join(f"b_{e}" for e in ends) + """
+ test_low test_high b_ryp b_ryn b_rx2p b_rx2n test_low test_high jb_testsw
"""]
    for mode in "ab":
        lines += [f"vforce_{mode}_{e} {mode}_{e} force 0\n" for e in ends]
        lines += [f"rrest_{mode}_{e} {mode}_{e} mid 1meg\n" for e in ("ryp", "ryn", "rx2p", "rx2n")]
    # RY's switch runs from RY's end to RQ's, which the damping switch holds at the virtual ground.
    lines.append("""
* ON-RESISTANCE, SETTING 2 (s), RQ'S END AT VDD/2
xs vdd 0 test_low test_high mid mid mid mid """ + " ".join(f"s_{e}" for e in ends) + """
+ test_high test_low s_ryp s_ryn s_rx2p s_rx2n test_high test_low jb_testsw
vhold_s_rqp s_rqp mid 0
vhold_s_rqn s_rqn mid 0
""")
    lines += [f"rrest_s_{e} s_{e} mid 1meg\n" for e in ends if e not in ("rqp", "rqn")]
    lines += [f"vforce_s_{e} s_{e} force 0\n" for e in ("ryp", "ryn", "rx2p", "rx2n")]
    lines.append("""
* CAPACITANCE AT THE VIRTUAL GROUNDS IN TEST MODE, BRANCH ENDS HELD AT DC ONLY
xc vdd 0 test_high test_low c_vg1p c_vg1n c_vg2p c_vg2n """ + " ".join(f"c_{e}" for e in ends) + """
+ test_low test_high c_ryp c_ryn c_rx2p c_rx2n test_high test_low jb_testsw
vc_vg1p c_vg1p 0 dc {vdd/2} ac 1
vc_vg1n c_vg1n 0 dc {vdd/2}
vc_vg2p c_vg2p 0 dc {vdd/2} ac 1
vc_vg2n c_vg2n 0 dc {vdd/2}
""")
    lines += [f"rc_{e} c_{e} mid 1meg\n" for e in ends + ["ryp", "ryn", "rx2p", "rx2n"]]
    lines.append(f"""
.control
set num_threads=1
op
let ron_q = 0.01 / -i(vforce_b_rqp)
let ron_x = 0.01 / -i(vforce_a_rxp)
let ron_1 = 0.01 / -i(vforce_b_r1p)
let ron_2 = 0.01 / -i(vforce_a_r2p)
let ron_3 = 0.01 / -i(vforce_a_r3p)
let ron_qn = 0.01 / -i(vforce_b_rqn)
let ron_xn = 0.01 / -i(vforce_a_rxn)
let ron_1n = 0.01 / -i(vforce_b_r1n)
let ron_2n = 0.01 / -i(vforce_a_r2n)
let ron_3n = 0.01 / -i(vforce_a_r3n)
wrdata switches.txt ron_q ron_x ron_1 ron_2 ron_3 ron_qn ron_xn ron_1n ron_2n ron_3n
let ron_y = 0.01 / -i(vforce_s_ryp)
let ron_yn = 0.01 / -i(vforce_s_ryn)
let ron_x2 = 0.01 / -i(vforce_s_rx2p)
let ron_x2n = 0.01 / -i(vforce_s_rx2n)
wrdata switches2.txt ron_y ron_yn ron_x2 ron_x2n
ac lin 1 {F0:g} {F0:g}
let cap_vg1 = imag(-i(vc_vg1p)) / (2 * pi * {F0:g})
let cap_vg2 = imag(-i(vc_vg2p)) / (2 * pi * {F0:g})
wrdata switch_caps.txt cap_vg1 cap_vg2
.endc
.end
""")
    return deck_head("switch on-resistance and virtual-ground capacitance", environment) + "".join(lines)


def limiter_deck(environment, vdd, setting=1, drive=None):
    """One limiter side in its own test setting, fed from the bias output that feeds it in the macro.

    Without a drive, the DC I-V and the capacitance at VG; with drive = (amplitude, frequency,
    series resistance), the current into VG under a sine at OUT through that resistance.
    """
    qt, enable, current, spare = ("0", "en1 en1_b", "iref", "iref2") if setting == 1 \
        else ("vdd", "set2 set2_b", "iref2", "iref")
    if drive is None:
        low, high = vdd / 2 - 0.45, vdd / 2 + 0.45
        source = "vout out 0 {vdd/2}"
        control = f"""dc vout {low:.4f} {high:.4f} 1m
let current = -i(vout)
wrdata limiter_iv.txt current
op
ac lin 1 {F0:g} {F0:g}
let cap_vg = imag(-i(vvg)) / (2 * pi * {F0:g})
wrdata limiter_cap.txt cap_vg"""
    else:
        amplitude, frequency, series = drive
        source = (f"vout drive 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude:.4f} {frequency:.6g})\n"
                  f"rseries drive out {max(series, 1e-3):.6g}")
        control = f"""tran 1n {LAG_PERIODS / frequency:.6g} 0 1n
let current = i(vvg)
wrdata limiter_lag.txt current"""
    return deck_head(f"limiter in test setting {setting}", environment) + f"""
.param rsource=100

* SUPPLY AND CONTROLS, TEST MODE
vdd vdd 0 {{vdd}}
vpd pd_drive 0 0
vtest test_drive 0 {{vdd}}
rpd pd_drive pd 100
rtest test_drive test 100
xcontrol vdd 0 pd test 0 pd_i pd_b test_i test_b en en_b clk {qt} set2 set2_b cross cross_b en1 en1_b
+ jb_control
xbias vdd 0 pd_i pd_b ib1 ib2 vcm iref iref2 jb_bias
rib1 vdd ib1 10k
rib2 vdd ib2 10k
rspare vdd {spare} 10k

* OUT DRIVEN, VG AT VDD/2, THE OTHER SIDE AT REST
xlimiter vdd 0 out rest vg rest {enable} {current} jb_limiter
{source}
vvg vg 0 dc {{vdd/2}} ac 1
vrest rest 0 {{vdd/2}}

.control
set num_threads=1
{control}
.endc
.end
"""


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


def stimulus(vdd):
    """Sources of the test-mode runs: TEST rises at TEST_ON and QT at QT_ON, CLK idle. R1 opens with
    TEST, so the 10 mV differential held at the input only leaves the integrators a state to grow from."""
    half = vdd / 2
    test_on = TEST_ON * 1e6
    return f"""
.param rsource=200
.options method=gear
vdd vdd 0 {vdd:.4f}
vtest test_drive 0 pwl(0 0 {test_on:g}u 0 {test_on + 2e-4:g}u {vdd:.4f})
rtest test_drive test 100
vqt qt_drive 0 pwl(0 0 {QT_ON:g} 0 {QT_ON + 0.2e-9:g} {vdd:.4f})
rqt qt_drive qt 100
vinp inp_drive 0 {half + 0.005:.4f}
vinn inn_drive 0 {half - 0.005:.4f}
rinp inp_drive inp {{rsource}}
rinn inn_drive inn {{rsource}}
cload_p outp 0 2p
cload_n outn 0 2p
"""


def oscillation_control(name):
    return f"""
.control
set num_threads=1
save v(outp) v(outn)
tran 1n {STOP_TIME:g} 0 5n
let differential = v(outp) - v(outn)
wrdata {name} differential
.endc
.end
"""


def transistor_deck(environment, vdd):
    return deck_head("test-mode oscillation of the transistors", environment, network=True) + stimulus(vdd) + """
* CLK held low, so the comparator only loads the output
vpd pd_drive 0 0
vclk clk_drive 0 0
rpd pd_drive pd 100
rclk clk_drive clk 100
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
""" + oscillation_control("transistors.txt")


def model_card(parameters, temp):
    card = "\n".join(f"+ {name}={value:.6e}" for name, value in parameters.items())
    return f".temp {temp:g}\n.model fitted jb_biquad_model\n{card}\n"


def model_deck(parameters, temp, vdd, osdi, name="model.txt"):
    return "* jasper-biquad model fit: test-mode oscillation of the fitted model\n" + model_card(parameters, temp) \
        + stimulus(vdd) + """
nmodel inp inn outp outn test qt osc vdd 0 fitted
rosc osc 0 1meg
""" + oscillation_control(name).replace("set num_threads=1", f"set num_threads=1\npre_osdi {osdi}")


# FILTER MODE, AS THE AC BENCH RUNS IT AT VDD/2
def response_sources(vdd):
    return f"""
.param rsource=200
vdd vdd 0 {vdd:.4f}
vtest test_drive 0 0
rtest test_drive test 100
vqt qt 0 0
vinp inp_drive 0 dc {vdd / 2:.4f} ac 0.5
vinn inn_drive 0 dc {vdd / 2:.4f} ac 0.5 180
rinp inp_drive inp {{rsource}}
rinn inn_drive inn {{rsource}}
cload_p outp 0 2p
cload_n outn 0 2p
"""


def response_control(name, preamble=""):
    return f"""
.control
set num_threads=1
{preamble}op
ac dec 200 1k 100meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata {name} gain_re gain_im
.endc
.end
"""


def transistor_response_deck(environment, vdd):
    return deck_head("filter-mode response of the transistors", environment, network=True) \
        + response_sources(vdd) + """
vpd pd_drive 0 0
vclk clk_drive 0 0
rpd pd_drive pd 100
rclk clk_drive clk 100
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
""" + response_control("transistors_ac.txt")


def model_response_deck(parameters, temp, vdd, osdi):
    return "* jasper-biquad model fit: filter-mode response of the fitted model\n" \
        + model_card(parameters, temp) + response_sources(vdd) + """
nmodel inp inn outp outn test qt osc vdd 0 fitted
rosc osc 0 1meg
""" + response_control("model_ac.txt", f"pre_osdi {osdi}\n")


def read_response(folder, name):
    freq, values = load(folder, name, 2)
    return freq, values[:, 0] + 1j * values[:, 1]


# RUNS
# A run whose operating point came from the transient fallback fails, because that point is not unique.
FAILURES = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small|.*no such vector|.*transient op)",
                      re.IGNORECASE)


def start(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, name, process, log):
    code = process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        bad = [line.strip() for line in handle if FAILURES.match(line)]
    if code != 0 or bad:
        raise MeasurementError(f"{name}.sp failed (exit {code}): {'; '.join(bad[:3])}")


def simulate(folder, name, text):
    finish(folder, name, *start(folder, name, text))


def load(folder, name, columns, rows=None):
    """Value columns of a wrdata file, which prints the scale before each value."""
    table = postrun.load_table(os.path.join(folder, name))
    if table.shape[1] != 2 * columns or (rows is not None and table.shape[0] != rows):
        raise MeasurementError(f"{name}: expected {columns} vectors, got shape {table.shape}")
    return table[:, 0], table[:, 1::2]


def read_waveform(folder, name):
    time, values = load(folder, name, 1)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], values[keep, 0]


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


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not environment.get(name)]
    if missing:
        print(f"model: signoff's environment lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    osdi = os.path.join(ROOT, "build", "model", "jb_biquad.osdi")
    # The same settings as signoff's own runs. Without ng_nomodcheck a BSIM parameter check of
    # the kit stops the ss_cold runs.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    try:
        if not os.path.isfile(osdi):
            raise MeasurementError(f"missing {osdi}, run make model")
        # The transistor run is the longest, so it goes alongside the block runs.
        transistors = start(folder, "transistors", transistor_deck(environment, vdd))
        try:
            parameters, figures = fit_blocks(folder, environment, vdd, temp)
            # The limiters' lags are taken at the swing and frequency of the model without them.
            simulate(folder, "model_static", model_deck(parameters, temp, vdd, osdi, "model_static.txt"))
            parameters.update(fit_lags(folder, environment, vdd, parameters,
                                       both_settings(*read_waveform(folder, "model_static.txt"))))
            simulate(folder, "model", model_deck(parameters, temp, vdd, osdi))
            model_hz, model_vppd, model2_hz, model2_vppd = both_settings(*read_waveform(folder, "model.txt"))
            simulate(folder, "model_ac", model_response_deck(parameters, temp, vdd, osdi))
            model_corner = corner_frequency(*read_response(folder, "model_ac.txt"))
            simulate(folder, "transistors_ac", transistor_response_deck(environment, vdd))
            transistor_corner = corner_frequency(*read_response(folder, "transistors_ac.txt"))
        except Exception:
            transistors[0].kill()
            raise
        finish(folder, "transistors", *transistors)
        transistor_hz, transistor_vppd, transistor2_hz, transistor2_vppd = \
            both_settings(*read_waveform(folder, "transistors.txt"))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The count ratio of the Q screen: periods of setting 2 against setting 1.
    model_ratio, transistor_ratio = model_hz / model2_hz, transistor_hz / transistor2_hz
    lines = [f"fosc_error_pct = {100 * (model_hz - transistor_hz) / transistor_hz:.3f}",
             f"fosc_model_mhz = {model_hz / 1e6:.5f}",
             f"fosc_transistor_mhz = {transistor_hz / 1e6:.5f}",
             f"vppd_model = {model_vppd:.4f}",
             f"vppd_transistor = {transistor_vppd:.4f}",
             f"fosc2_error_pct = {100 * (model2_hz - transistor2_hz) / transistor2_hz:.3f}",
             f"fosc2_model_mhz = {model2_hz / 1e6:.5f}",
             f"fosc2_transistor_mhz = {transistor2_hz / 1e6:.5f}",
             f"vppd2_model = {model2_vppd:.4f}",
             f"vppd2_transistor = {transistor2_vppd:.4f}",
             f"ratio_error_pct = {100 * (model_ratio - transistor_ratio) / transistor_ratio:.3f}",
             f"ratio_model = {model_ratio:.5f}",
             f"ratio_transistor = {transistor_ratio:.5f}",
             f"f3db_error_pct = {100 * (model_corner - transistor_corner) / transistor_corner:.3f}",
             f"f3db_model_mhz = {model_corner / 1e6:.5f}",
             f"f3db_transistor_mhz = {transistor_corner / 1e6:.5f}"]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    lines += [f"{name} = {value:.6g}" for name, value in parameters.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

from ekv import limiter_current  # noqa: E402

# Unknowns of the differential half circuit, in this order: VG1, OUT1, VG2, OUT2.
VG1, OUT1, VG2, OUT2 = range(4)

NETWORK = ("r1", "r2", "r3", "rq", "rx", "ry", "rx2", "rl", "c1", "c2")

# Test settings
FILTER, SETTING_1, SETTING_2 = 0, 1, 2

# The benches measure the corner at exactly 3 dB down, not at 1/sqrt(2).
LEVEL_3DB = 10 ** (-3 / 20)


def ota_gain(a0, gbw, pole2, s):
    """Open-loop gain of an OTA with its dominant pole from a0 and GBW and a second pole in Hz."""
    return a0 / (1 + s * a0 / (2 * np.pi * gbw)) / (1 + s / (2 * np.pi * pole2))


def _branch(params, resistor, switch):
    return 1.0 / (params[resistor] + params[switch])


def damping(params, setting):
    """Conductances that the damping branches put on VG1 and from OUT1 into VG1.

    In setting 2 RQ (same side) and RY (crossed) meet at the damping switch, a T whose middle node
    is eliminated here. Written with rsw_q as a resistance, so that a switch of zero ohm is allowed.
    """
    if setting == SETTING_1:
        crossed = _branch(params, "rx", "rsw_x")
        return crossed, -crossed
    same = 1.0 / np.asarray(params["rq"])
    crossed = 1.0 / (params["ry"] + params["rsw_y"]) if setting == SETTING_2 else 0.0
    share = 1.0 / (1.0 + params["rsw_q"] * (same + crossed))
    return (same + crossed) * share, (same - crossed) * share


def matrix(params, s, setting=FILTER):
    """Nodal matrix of the biquad at complex frequencies s, broadcast over parts.

    The limiter of each test setting is left out, so that fosc() can add it. R1 opens in both test
    settings, so VG1 holds its conductance in filter mode alone.
    """
    s = np.asarray(s, dtype=complex)
    shape = np.broadcast(s, *[np.asarray(params[name]) for name in NETWORK]).shape
    m = np.zeros(shape + (4, 4), dtype=complex)

    g1 = _branch(params, "r1", "rsw") if setting == FILTER else 0.0
    g2 = _branch(params, "r2", "rsw")
    g3 = _branch(params, "r3", "rsw")
    at_vg1, from_out1 = damping(params, setting)
    gx2 = _branch(params, "rx2", "rsw_x2") if setting == SETTING_2 else 0.0
    c1 = s * params["c1"]
    c2 = s * params["c2"]
    cvg = s * params["cvg"]

    # FIRST INTEGRATOR
    m[..., VG1, VG1] = -(g1 + g2 + at_vg1 + c1 + cvg)
    m[..., VG1, OUT1] = from_out1 + c1
    m[..., VG1, OUT2] = -g2
    m[..., OUT1, OUT1] = 1.0
    m[..., OUT1, VG1] = ota_gain(params["a0_1"], params["gbw_1"], params["fp2_1"], s)

    # SECOND INTEGRATOR
    # RX2 is crossed, so it feeds -OUT2.
    m[..., VG2, VG2] = -(g3 + gx2 + c2 + s * params["cvg_2"])
    m[..., VG2, OUT1] = g3
    m[..., VG2, OUT2] = c2 - gx2
    m[..., OUT2, OUT2] = 1.0
    m[..., OUT2, VG2] = ota_gain(params["a0_2"], params["gbw_2"], params["fp2_2"], s)
    return m


def response(params, frequency):
    """Differential gain OUT2 over the input in filter mode, parts along the first axis."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    m = matrix(params, s)
    rhs = np.zeros(m.shape[:-1], dtype=complex)
    rhs[..., VG1] = -_branch(params, "r1", "rsw") * np.ones(m.shape[:-2])
    return np.linalg.solve(m, rhs[..., None])[..., OUT2, 0]


def _bisect(function, low, high, iterations=60):
    """Root of an increasing-sign function between arrays low and high, on a log scale."""
    f_low = function(low)
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        f_middle = function(middle)
        lower = np.sign(f_middle) == np.sign(f_low)
        low = np.where(lower, middle, low)
        f_low = np.where(lower, f_middle, f_low)
        high = np.where(lower, high, middle)
    return np.sqrt(low * high)


def nominal_f0(params):
    return 1.0 / (2 * np.pi * np.sqrt(params["r2"] * params["r3"] * params["c1"] * params["c2"]))


def f3db(params, grid=81):
    """First frequency at which the filter-mode gain falls 3 dB below its low-frequency value."""
    f0 = nominal_f0(params)
    parts = np.broadcast(f0).shape
    f0 = np.broadcast_to(f0, parts)
    dc = np.abs(response(params, f0 * 1e-3))
    scan = np.logspace(-1, 1, grid)
    frequencies = f0[..., None] * scan
    expanded = {key: np.asarray(value)[..., None] if np.ndim(value) else value for key, value in params.items()}
    drop = np.abs(response(expanded, frequencies)) / dc[..., None] - LEVEL_3DB
    below = drop < 0
    if not np.all(below.any(axis=-1)):
        raise ValueError("the gain does not fall by 3 dB within ten times f0")
    first = np.argmax(below, axis=-1)
    if np.any(first == 0):
        raise ValueError("the gain is already 3 dB down at a tenth of f0")
    low = np.take_along_axis(frequencies, first[..., None] - 1, axis=-1)[..., 0]
    high = np.take_along_axis(frequencies, first[..., None], axis=-1)[..., 0]
    return _bisect(lambda f: np.abs(response(params, f)) / dc - LEVEL_3DB, low, high)


# Where each setting's limiter sits: its node, its output, its lag and its series resistor
LIMITER_PLACE = {
    SETTING_1: (VG1, OUT1, "lim_tau", None),
    SETTING_2: (VG2, OUT2, "lim2_tau", "rl"),
}

# Range of the scan for the oscillation, over f0. Setting 2 runs near 0.69 f0 and lower at low Q.
SCAN = {SETTING_1: (0.5, 2.0), SETTING_2: (0.2, 2.0)}


def loop_figure(params, frequency, setting=SETTING_1):
    """v'M^-1 u of the test-mode matrix, where u, v place the limiter's conductance from its output
    to its node, with the series resistor and the lag of that setting."""
    node, output, lag_name, series = LIMITER_PLACE[setting]
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    m = matrix(params, s, setting)
    u = np.zeros(m.shape[:-1], dtype=complex)
    u[..., node] = 1.0
    x = np.linalg.solve(m, u[..., None])[..., 0]
    figure = x[..., output] - x[..., node]
    if series:
        figure = figure + params[series]
    # The limiter's current lags its voltage by one pole, so its conductance is g / (1 + s tau).
    return figure / (1 + s * np.asarray(params.get(lag_name, 0.0)))


def fosc(params, setting=SETTING_1, grid=121):
    """Test-mode oscillation frequency and the limiter conductance that holds it there, or NaN.

    The limiter's fundamental current follows its voltage through one pole of its lag. The
    oscillation settles where a real conductance g behind that pole (and, in setting 2, behind RL)
    puts a pair of poles on the imaginary axis: 1 + g F(s) = 0 with g F real.
    """
    f0 = nominal_f0(params)
    f0 = np.broadcast_to(f0, np.broadcast(f0).shape)
    low, high = SCAN[setting]
    scan = np.logspace(np.log10(low), np.log10(high), grid)
    frequencies = f0[..., None] * scan
    expanded = {key: np.asarray(value)[..., None] if np.ndim(value) else value for key, value in params.items()}
    figure = loop_figure(expanded, frequencies, setting)

    # The wanted root is where the imaginary part changes sign with a negative real part (g > 0).
    # A part without that root does not oscillate in this setting, and gets NaN.
    change = (np.sign(figure.imag[..., :-1]) != np.sign(figure.imag[..., 1:])) & (figure.real[..., :-1] < 0)
    found = change.any(axis=-1)
    first = np.argmax(change, axis=-1)
    low = np.take_along_axis(frequencies, first[..., None], axis=-1)[..., 0]
    high = np.take_along_axis(frequencies, first[..., None] + 1, axis=-1)[..., 0]
    frequency = _bisect(lambda f: loop_figure(params, f, setting).imag, low, high)
    conductance = -1.0 / loop_figure(params, frequency, setting).real
    return np.where(found, frequency, np.nan), np.where(found, conductance, np.nan)


# QUALITY FACTOR
# Q of the filter's pole pair, from a Newton search of det M(s) = 0 started at the Butterworth pair.

def poles(params, iterations=30):
    f0 = nominal_f0(params)
    w0 = 2 * np.pi * np.broadcast_to(f0, np.broadcast(f0).shape)
    s = w0 * (-1 + 1j) / np.sqrt(2)
    step = 1e-7 * w0
    for _ in range(iterations):
        value = np.linalg.det(matrix(params, s))
        slope = (np.linalg.det(matrix(params, s + step)) - value) / step
        s = s - value / slope
    if not np.all(np.isfinite(s)) or np.any(s.real >= 0) or np.any(s.imag <= 0):
        raise ValueError("no stable complex pole pair near f0")
    residual = np.abs(np.linalg.det(matrix(params, s))) / np.abs(slope * w0)
    if np.any(residual > 1e-9):
        raise ValueError("the pole search did not converge")
    return s


def quality(params):
    s = poles(params)
    return np.abs(s) / (-2 * s.real)


# TEST MODE IN TIME
# The limiter's current pulses put harmonics on OUT1, which pull the oscillation below the
# frequency at which its fundamental alone would hold the poles on the axis. The shift depends on
# the limiter's shape, so it is taken from a time integration of the model's own equations.

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

LIMITER = ("lim_ip", "lim_vh", "lim_np", "lim_in", "lim_vl", "lim_nn")
LIMITER_2 = tuple(name.replace("lim_", "lim2_") for name in LIMITER)
PARAMETERS = NETWORK + ("cvg", "cvg_2", "rsw", "rsw_q", "rsw_x", "rsw_y", "rsw_x2", "a0_1", "gbw_1", "fp2_1",
                        "a0_2", "gbw_2", "fp2_2", "vcm") + LIMITER + ("lim_tau",) + LIMITER_2 + ("lim2_tau",)

# The second limiter without lag would set its current through RL and itself at once. A lag this
# short keeps that an integration of the same equations, stiff, which LSODA takes in its stride.
SHORTEST_LAG = 1e-12


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def _derivatives(p, vt, setting):
    """Right-hand side of the test-mode equations of one part. R1 is open in both settings."""
    g2 = 1 / (p["r2"] + p["rsw"])
    g3 = 1 / (p["r3"] + p["rsw"])
    gx = 1 / (p["rx"] + p["rsw_x"]) if setting == SETTING_1 else 0.0
    gx2 = 1 / (p["rx2"] + p["rsw_x2"]) if setting == SETTING_2 else 0.0
    gq = 1 / p["rq"] if setting == SETTING_2 else 0.0
    gy = 1 / (p["ry"] + p["rsw_y"]) if setting == SETTING_2 else 0.0
    share = 1 / (1 + p["rsw_q"] * (gq + gy))
    rate1 = 2 * np.pi * p["gbw_1"] / p["a0_1"]
    rate2 = 2 * np.pi * p["gbw_2"] / p["a0_2"]
    pole1 = 2 * np.pi * p["fp2_1"]
    pole2 = 2 * np.pi * p["fp2_2"]
    tau = p["lim_tau"] if setting == SETTING_1 else max(p["lim2_tau"], SHORTEST_LAG)

    def derivatives(_, y):
        vg1p, vg1n, vg2p, vg2n, x1, o1, x2, o2, limit_p, limit_n = y
        out1p, out1n = p["vcm"] + o1 / 2, p["vcm"] - o1 / 2
        outp, outn = p["vcm"] + o2 / 2, p["vcm"] - o2 / 2

        # OTAS
        dx1 = rate1 * (p["a0_1"] * (vg1n - vg1p) - x1)
        do1 = pole1 * (x1 - o1)
        dx2 = rate2 * (p["a0_2"] * (vg2n - vg2p) - x2)
        do2 = pole2 * (x2 - o2)

        # LIMITER OF THE SETTING, ITS CURRENT BEHIND ONE POLE
        # The second limiter sits behind RL, so its output end is OUT2 less RL times its current.
        if setting == SETTING_1:
            static_p = limiter_current(out1p, vg1p, p, vt)
            static_n = limiter_current(out1n, vg1n, p, vt)
        else:
            static_p = limiter_current(outp - p["rl"] * limit_p, vg2p, p, vt, "lim2")
            static_n = limiter_current(outn - p["rl"] * limit_n, vg2n, p, vt, "lim2")
        if tau > 0:
            dlimit_p, dlimit_n = (static_p - limit_p) / tau, (static_n - limit_n) / tau
        else:
            limit_p, limit_n, dlimit_p, dlimit_n = static_p, static_n, 0.0, 0.0
        first_p, first_n = (limit_p, limit_n) if setting == SETTING_1 else (0.0, 0.0)
        second_p, second_n = (limit_p, limit_n) if setting == SETTING_2 else (0.0, 0.0)

        # VIRTUAL GROUNDS
        # RQ and RY meet at the damping switch, whose middle node is eliminated.
        damp_p = share * (gq * (out1p - vg1p) + gy * (out1n - vg1p))
        damp_n = share * (gq * (out1n - vg1n) + gy * (out1p - vg1n))
        into1p = g2 * (outn - vg1p) + gx * (out1n - vg1p) + damp_p + first_p
        into1n = g2 * (outp - vg1n) + gx * (out1p - vg1n) + damp_n + first_n
        into2p = g3 * (out1p - vg2p) + gx2 * (outn - vg2p) + second_p
        into2n = g3 * (out1n - vg2n) + gx2 * (outp - vg2n) + second_n
        c1, c2, cvg, cvg_2 = p["c1"], p["c2"], p["cvg"], p["cvg_2"]
        dvg1p = (into1p + c1 * do1 / 2) / (c1 + cvg)
        dvg1n = (into1n - c1 * do1 / 2) / (c1 + cvg)
        dvg2p = (into2p + c2 * do2 / 2) / (c2 + cvg_2)
        dvg2n = (into2n - c2 * do2 / 2) / (c2 + cvg_2)
        return [dvg1p, dvg1n, dvg2p, dvg2n, dx1, do1, dx2, do2, dlimit_p, dlimit_n]

    return derivatives


def rising_crossings(time, wave):
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    return time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


# Time unit of the integration over 1/f0: setting 2 runs near 0.69 f0, and near 0.49 f0 at Q -10 %.
PERIOD = {SETTING_1: 1.0, SETTING_2: 2.2}


def fosc_transient(p, celsius=27.0, setting=SETTING_1, periods=40, measured=12, kick=0.01):
    """Oscillation frequency of one part from a time integration of one test setting.

    A differential kick at OUT1 starts the oscillation, which grows and settles at the limiter's
    amplitude; the last `measured` periods of OUT2 are timed at their zero crossings. Returns the
    frequency and the peak-to-peak differential output over that window.
    """
    from scipy.integrate import solve_ivp

    p = {name: float(p[name]) for name in PARAMETERS}
    vt = thermal_voltage(celsius)
    unit = PERIOD[setting] / float(nominal_f0(p))
    end = periods * unit
    start = [p["vcm"]] * 4 + [0.0, kick, 0.0, 0.0, 0.0, 0.0]
    solution = solve_ivp(_derivatives(p, vt, setting), (0.0, end), start, method="LSODA", rtol=1e-9,
                         atol=1e-12, max_step=unit / 200, dense_output=True)
    if not solution.success:
        raise ValueError(f"test-mode integration failed: {solution.message}")
    time = np.linspace(end - (measured + 2) * unit, end, 400 * (measured + 2))
    output = solution.sol(time)[7]
    edges = rising_crossings(time, output)
    if len(edges) < measured:
        raise ValueError(f"only {len(edges)} periods at the output, {measured} needed")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return frequency, float(output.max() - output.min())

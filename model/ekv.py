import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# LIMITER, AS IN THE VERILOG-A
def ekv(x):
    half = np.asarray(x, dtype=float) / 2
    return np.where(half > 40, half * half, np.log1p(np.exp(np.minimum(half, 40))) ** 2)


def limiter_current(vout, vground, p, vt, prefix="lim"):
    """Current of one side of a limiter from its OTA output into its virtual ground.

    p holds vcm and the limiter's knees, currents and slopes under prefix (lim_ for the first
    limiter, lim2_ for the second).
    """
    ref = p["vcm"]
    high, slope_p = p[f"{prefix}_vh"], p[f"{prefix}_np"] * vt
    low, slope_n = p[f"{prefix}_vl"], p[f"{prefix}_nn"] * vt
    pmos = p[f"{prefix}_ip"] * (ekv((vout - ref - high) / slope_p) - ekv((vground - ref - high) / slope_p))
    nmos = p[f"{prefix}_in"] * (ekv((ref + low - vout) / slope_n) - ekv((ref + low - vground) / slope_n))
    return pmos - nmos

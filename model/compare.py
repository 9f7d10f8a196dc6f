import math

import numpy as np

from blocks import deck_head
from simulate import MeasurementError

import oscillation  # benches/, on the path through simulate

HYSTERESIS_V = oscillation.HYSTERESIS_V
TEST_ON = 2e-6
QT_ON = 48e-6  # setting 2 follows setting 1 in one run, as in the qratio bench
SETTLING_1 = 20e-6
SETTLING_2 = 10e-6
# Setting 2 is counted from QT_ON + SETTLING_2 over 38 us, 19 periods at the slowest setting 2 seen
# (0.504 MHz at ss, 1.62 V and 125 C) and 14 for a good part at Q -10 % from RQ (about 0.39 MHz).
STOP_TIME = 96e-6
MINIMUM_PERIODS = 10
LEVEL_3DB = -3.0


# COUNTS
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
    setting_1 = oscillation_frequency(time[first], differential[first], TEST_ON + SETTLING_1)
    setting_2 = oscillation_frequency(time, differential, QT_ON + SETTLING_2)
    return setting_1 + setting_2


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


# TEST MODE, BOTH SETTINGS IN ONE RUN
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

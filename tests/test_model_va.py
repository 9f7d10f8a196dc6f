import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import compare  # noqa: E402
from simulate import load  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "jb_biquad.osdi")

# R1 opens in test mode, so the input steps 10 mV at 1 us, in filter mode, and leaves the integrators a
# differential state for TEST to start from.
# Ideal OTAs, no switch resistance and no virtual-ground load leave the textbook Tow-Thomas. The
# damping switch joins a node of its own to VG1, so it keeps 1 Ohm.
IDEAL = ("a0_1=1e9 gbw_1=1e15 fp2_1=1e16 a0_2=1e9 gbw_2=1e15 fp2_2=1e16 rsw=0 rsw_q=1 rsw_x=0 rsw_y=0 rsw_x2=0 "
         "cvg=0 cvg_2=0")

DECK = """* model test
.model dut jb_biquad_model {parameters}
vdd vdd 0 1.8
vtest test 0 {test}
vqt qt 0 {qt}
vinp inp 0 dc 0.9 ac 0.5 pwl(0 0.9 1u 0.9 1.001u 0.905)
vinn inn 0 dc 0.9 ac 0.5 180 pwl(0 0.9 1u 0.9 1.001u 0.895)
ndut inp inn outp outn test qt osc vdd 0 dut
cload_p outp 0 2p
cload_n outn 0 2p
.control
pre_osdi {osdi}
set num_threads=1
{analysis}
.endc
.end
"""


def run(tmp_path, parameters, test, analysis, qt="0"):
    if not os.path.isfile(OSDI):
        pytest.fail(f"missing {OSDI}: run make model first")
    deck = tmp_path / "model.sp"
    deck.write_text(DECK.format(parameters=parameters, test=test, qt=qt, osdi=OSDI, analysis=analysis))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_filter_corner_and_gain(tmp_path):
    run(tmp_path, IDEAL, "0", "ac dec 400 1k 10meg\n"
        "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))\n"
        "let gain_re = real(gain)\nlet gain_im = imag(gain)\nwrdata gain.txt gain_re gain_im")
    freq, values = load(str(tmp_path), "gain.txt", 2)
    assert values[0, 0] == pytest.approx(1.0, rel=1e-3)
    gain = np.abs(values[:, 0] + 1j * values[:, 1])
    # Q = RQ/R = 0.7 puts the -3 dB corner at 0.98985 f0.
    f0 = 1 / (2 * math.pi * 20e3 * 8e-12)
    corner = freq[np.nonzero(gain < gain[0] / math.sqrt(2))[0][0]]
    assert corner == pytest.approx(0.98985 * f0, rel=0.01)


def test_oscillation_near_pole_and_osc_follows_output(tmp_path):
    run(tmp_path, IDEAL, "pwl(0 0 2u 0 2.0002u 1.8)", "tran 1n 40u 0 5n\n"
        "let differential = v(outp) - v(outn)\nwrdata wave.txt differential v(osc)")
    time, values = load(str(tmp_path), "wave.txt", 2)
    hertz, vppd = compare.oscillation_frequency(time, values[:, 0], 22e-6)
    f0 = 1 / (2 * math.pi * 20e3 * 8e-12)
    assert hertz == pytest.approx(f0, rel=0.005)
    assert 0.3 < vppd < 1.5
    late = time > 22e-6
    high = values[late, 0] > 0.05
    low = values[late, 0] < -0.05
    assert np.all(values[late, 1][high] > 1.7)
    assert np.all(values[late, 1][low] < 0.1)


def test_input_open_in_test_mode(tmp_path):
    # Filter mode passes the input at unity gain; in test mode R1 is open and nothing passes.
    analysis = ("ac lin 3 10k 30k\nlet gain = (v(outp) - v(outn)) / (v(inp) - v(inn))\n"
                "let gain_re = real(gain)\nlet gain_im = imag(gain)\nwrdata gain.txt gain_re gain_im")
    run(tmp_path, IDEAL, "0", analysis)
    _, filter_mode = load(str(tmp_path), "gain.txt", 2)
    run(tmp_path, IDEAL, "1.8", analysis)
    _, test_mode = load(str(tmp_path), "gain.txt", 2)
    assert np.abs(filter_mode[0, 0] + 1j * filter_mode[0, 1]) == pytest.approx(1.0, rel=1e-2)
    assert np.max(np.abs(test_mode[:, 0] + 1j * test_mode[:, 1])) < 1e-6


def test_osc_low_in_filter_mode(tmp_path):
    run(tmp_path, IDEAL, "0", "tran 1n 5u 0 5n\nwrdata osc.txt v(osc)")
    _, values = load(str(tmp_path), "osc.txt", 1)
    assert np.max(np.abs(values)) < 0.01


def test_finite_gbw_lowers_the_oscillation(tmp_path):
    run(tmp_path, IDEAL.replace("gbw_1=1e15", "gbw_1=50e6").replace("gbw_2=1e15", "gbw_2=50e6"),
        "pwl(0 0 2u 0 2.0002u 1.8)", "tran 1n 40u 0 5n\nlet differential = v(outp) - v(outn)\n"
        "wrdata wave.txt differential")
    time, values = load(str(tmp_path), "wave.txt", 1)
    hertz, _ = compare.oscillation_frequency(time, values[:, 0], 22e-6)
    f0 = 1 / (2 * math.pi * 20e3 * 8e-12)
    # R1 is open in test mode, so the first integrator sees less conductance than in filter mode and
    # the oscillation falls by about 1.2 f0/GBW, 2.4 % at 50 MHz (1.5 to 2.4 f0/GBW with R1 in).
    assert 0.968 * f0 < hertz < 0.984 * f0


# SETTING 2
def setting_2_ratio(tmp_path, parameters):
    """Frequency of setting 1 over that of setting 2, QT rising at 42 us."""
    run(tmp_path, parameters, "pwl(0 0 2u 0 2.0002u 1.8)", "tran 1n 84u 0 5n\n"
        "let differential = v(outp) - v(outn)\nwrdata wave.txt differential", qt="pwl(0 0 42u 0 42.0002u 1.8)")
    time, values = load(str(tmp_path), "wave.txt", 1)
    first = time < 42e-6
    setting_1, _ = compare.oscillation_frequency(time[first], values[first, 0], 22e-6)
    setting_2, vppd = compare.oscillation_frequency(time, values[:, 0], 62e-6)
    return setting_1 / setting_2, vppd


def test_setting_2_reads_q(tmp_path):
    # Damping of 2 RQ at VG1 alone: w2 = w0 sqrt(1 - 1/(4 Q^2)) with Q = 0.7, a ratio of 1.4289; the second
    # limiter's current pulses raise it by about 2%.
    ratio, vppd = setting_2_ratio(tmp_path, IDEAL)
    assert 1.4289 < ratio < 1.4289 * 1.035
    assert 0.3 < vppd < 1.5


def test_setting_2_ratio_falls_with_higher_q(tmp_path):
    # RQ and RY up by 10%: Q = 0.77, 1 / sqrt(1 - 1/(4 Q^2)) = 1.3218, well below the nominal ratio.
    ratio, _ = setting_2_ratio(tmp_path, IDEAL + " rq=15.4e3 ry=30.8e3")
    assert 1.3218 < ratio < 1.3218 * 1.035


def test_qt_alone_leaves_filter_mode(tmp_path):
    run(tmp_path, IDEAL, "0", "ac dec 400 1k 10meg\n"
        "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))\n"
        "let gain_re = real(gain)\nlet gain_im = imag(gain)\nwrdata gain.txt gain_re gain_im", qt="1.8")
    freq, values = load(str(tmp_path), "gain.txt", 2)
    gain = np.abs(values[:, 0] + 1j * values[:, 1])
    f0 = 1 / (2 * math.pi * 20e3 * 8e-12)
    corner = freq[np.nonzero(gain < gain[0] / math.sqrt(2))[0][0]]
    assert corner == pytest.approx(0.98985 * f0, rel=0.01)

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import runts  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 1.86e-6, 0.05e-9)


def ramp():
    """The counted run's input: 20 uV below the offset, up to 20 uV above, hold, and back down."""
    return np.interp(TIME, [0, 0.1e-6, 0.9e-6, 1.0e-6, 1.8e-6], [-20e-6, -20e-6, 20e-6, 20e-6, -20e-6])


def edge(start, rising, width=0.2e-9):
    shape = np.clip((TIME - start) / width, 0, 1)
    return VDD * (shape if rising else 1 - shape)


def pulse(start, end, height, width=0.2e-9):
    """A pulse from 0 to height between start and end, with straight edges."""
    up = np.clip((TIME - start) / width, 0, 1)
    down = np.clip((TIME - end) / width, 0, 1)
    return height * (up - down)


def clean():
    """OSC rises after the offset on the way up and falls after it on the way down."""
    return edge(0.5e-6, True) - VDD + edge(1.4e-6, False)


def write(folder, osc, vdiff=None, supply=VDD, time=TIME):
    vdiff = ramp() if vdiff is None else vdiff
    table = np.column_stack([time, osc, np.full_like(time, supply), vdiff])
    np.savetxt(os.path.join(folder, "comparator_wave.txt"), table)


def figures(folder):
    return {key: float(value) for key, value in (line.split(" = ") for line in runts.measure(folder))}


# KNOWN ANSWERS

def test_one_edge_each_way_gives_no_runt(tmp_path):
    write(tmp_path, clean())
    assert figures(tmp_path) == {"osc_runts": 0, "osc_runts_rising": 0, "osc_runts_falling": 0}


def test_full_runt_before_the_fall_counts_two(tmp_path):
    # a 1 ns dip to ground one CLK cycle before the true falling edge
    write(tmp_path, clean() - pulse(1.38e-6, 1.381e-6, VDD))
    assert figures(tmp_path) == {"osc_runts": 2, "osc_runts_rising": 0, "osc_runts_falling": 2}


def test_partial_dip_that_stays_above_half_counts_one(tmp_path):
    # down to 1.1 V, below the high band but above VDD/2
    write(tmp_path, clean() - pulse(1.38e-6, 1.381e-6, VDD - 1.1))
    assert figures(tmp_path)["osc_runts_falling"] == 1


def test_runts_are_told_apart_by_ramp(tmp_path):
    # a full runt counts two and a partial bump to 0.6 V counts one, on either ramp
    full_rising, partial_rising = pulse(0.48e-6, 0.481e-6, VDD), pulse(0.48e-6, 0.481e-6, 0.6)
    full_falling, partial_falling = -pulse(1.38e-6, 1.381e-6, VDD), -pulse(1.38e-6, 1.381e-6, VDD - 1.1)
    write(tmp_path, clean() + full_rising + partial_falling)
    assert figures(tmp_path) == {"osc_runts": 3, "osc_runts_rising": 2, "osc_runts_falling": 1}
    write(tmp_path, clean() + partial_rising + full_falling)
    assert figures(tmp_path) == {"osc_runts": 3, "osc_runts_rising": 1, "osc_runts_falling": 2}


def test_wobble_about_half_counts_every_crossing(tmp_path):
    # a rising edge that stalls about VDD/2, crossing it three times, before it settles high
    times = [0, 0.5e-6, 0.5002e-6, 0.5010e-6, 0.5012e-6, 0.5020e-6, 0.5022e-6, 0.5030e-6, 0.5032e-6]
    levels = [0, 0, 1.0, 1.0, 0.8, 0.8, 1.0, 1.0, VDD]
    osc = np.where(TIME < 1.0e-6, np.interp(TIME, times, levels), edge(1.4e-6, False))
    write(tmp_path, osc)
    assert figures(tmp_path)["osc_runts_rising"] == 2


def test_chatter_over_two_samples_counts(tmp_path):
    # high for one CLK cycle, low again for one, then high for good
    osc = clean() + pulse(0.46e-6, 0.48e-6, VDD)
    write(tmp_path, osc)
    assert figures(tmp_path)["osc_runts_rising"] == 2


def test_small_kickback_ripple_is_not_a_runt(tmp_path):
    ripple = 0.05 * np.sin(2 * np.pi * 50e6 * TIME)
    write(tmp_path, np.clip(clean() + ripple, -0.05, VDD + 0.05))
    assert figures(tmp_path)["osc_runts"] == 0


def test_bands_follow_the_supply(tmp_path):
    # a dip to 1.35 V is below the high band at 1.8 V and within it at 1.62 V
    write(tmp_path, clean() - pulse(1.38e-6, 1.381e-6, VDD - 1.35))
    assert figures(tmp_path)["osc_runts_falling"] == 1
    write(tmp_path, clean() * 1.62 / VDD - pulse(1.38e-6, 1.381e-6, 1.62 - 1.35), supply=1.62)
    assert figures(tmp_path)["osc_runts_falling"] == 0


# SWAPPED OR MISSING EDGES

def test_swapped_polarity_fails(tmp_path):
    write(tmp_path, VDD - clean())
    with pytest.raises(runts.MeasurementError):
        runts.measure(tmp_path)


def test_missing_rising_edge_fails(tmp_path):
    write(tmp_path, np.zeros_like(TIME))
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_osc_stuck_high_after_the_ramps_fails(tmp_path):
    write(tmp_path, edge(0.5e-6, True))
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_input_that_never_falls_fails(tmp_path):
    write(tmp_path, clean(), vdiff=np.interp(TIME, [0, 0.1e-6, 0.9e-6], [-20e-6, -20e-6, 20e-6]))
    assert runts.main(["runts", str(tmp_path)]) == 1


# MISSING AND GARBLED INPUT

def test_missing_file_fails(tmp_path):
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "comparator_wave.txt").write_text("0 0 1.8 0\nnan x 1.8 0\n")
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    np.savetxt(tmp_path / "comparator_wave.txt", np.column_stack([TIME, clean(), np.full_like(TIME, VDD)]))
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_time_running_backwards_fails(tmp_path):
    time = TIME.copy()
    time[500] = time[498]
    write(tmp_path, clean(), time=time)
    assert runts.main(["runts", str(tmp_path)]) == 1

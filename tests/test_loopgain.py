import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(2, 10, 401)


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def write_runs(folder, name, amplifier, z_out, z_load):
    """Writes the two runs of a loop whose driver is -amplifier * V(B) behind z_out, loaded by z_load."""
    v_load = 1.0 / (1.0 + amplifier + z_out / z_load)
    v_driver = v_load - 1.0
    v_node = 1.0 / (1.0 / z_load + (1.0 + amplifier) / z_out)
    current = -(1.0 + amplifier) * v_node / z_out
    columns_v = []
    for vector in (v_driver, v_load):
        columns_v += [FREQUENCY, vector.real, vector.imag]
    np.savetxt(os.path.join(folder, f"loop_{name}_v.txt"), np.column_stack(columns_v))
    np.savetxt(os.path.join(folder, f"loop_{name}_i.txt"), np.column_stack([FREQUENCY, current.real, current.imag]))


def exact_margin(amplifier_of, z_out_of, z_load_of):
    """Phase margin of the loaded loop a * z_load / (z_load + z_out), by bisection on a dense grid."""
    def loaded(f):
        return amplifier_of(f) * z_load_of(f) / (z_load_of(f) + z_out_of(f))
    low, high = 1e2, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loaded(middle)) > 1:
            low = middle
        else:
            high = middle
    grid = np.logspace(2, math.log10(low), 2000)
    phase = np.degrees(np.unwrap(np.angle(loaded(grid))))
    return low, 180.0 + phase[-1]


KICK_TIME = np.linspace(0, 3e-6, 601)


def kick(grows=False, size=-0.03, tau=0.1e-6, rest=0.889):
    """Output common mode after the kick: decaying from a stable point, or running to VSS from a latched one."""
    after = KICK_TIME >= loopgain.KICK_TIME
    delay = KICK_TIME[after] - loopgain.KICK_TIME
    excursion = np.zeros_like(KICK_TIME)
    excursion[after] = size * (np.exp(delay / tau) if grows else np.exp(-delay / tau))
    return rest + np.clip(excursion, -rest, 1.8 - rest)


def write_kick(folder, first, second):
    np.savetxt(os.path.join(folder, "cm_kick.txt"), np.column_stack([KICK_TIME, first, KICK_TIME, second]))


def fill(folder, margins=(None, None, None, None)):
    loads = [
        (lambda f: two_pole(f, 1e3, 1e4, 5e7), lambda f: 1e3 + 0 * f, lambda f: 1 / (1j * 2 * math.pi * f * 2e-12) + 0 * f),
        (lambda f: two_pole(f, 3e3, 2e3, 2e7), lambda f: 50 + 0 * f, lambda f: 2e4 + 0 * f),
        (lambda f: two_pole(f, 1e2, 1e5, 1e8), lambda f: 5e3 + 0 * f, lambda f: 5e3 + 0 * f),
        (lambda f: two_pole(f, 5e2, 1e4, 3e7), lambda f: 2e2 + 0 * f, lambda f: 1e5 + 0 * f),
    ]
    expected = []
    for (_, name), (amplifier, z_out, z_load) in zip(loopgain.LOOPS, loads):
        write_runs(folder, name, amplifier(FREQUENCY), z_out(FREQUENCY), z_load(FREQUENCY))
        expected.append(exact_margin(amplifier, z_out, z_load))
    write_kick(folder, kick(), kick())
    return expected


def figures(lines):
    values = {}
    for line in lines:
        key, value = line.split(" = ")
        values.setdefault(key, []).append(float(value))
    return values


# KNOWN ANSWERS

def test_margins_match_the_loaded_two_pole_loops(tmp_path):
    expected = fill(tmp_path)
    values = figures(loopgain.measure(tmp_path))
    got = values["ota_pm_deg"] + values["cmfb_pm_deg"]
    for (crossing, margin), measured in zip(expected, got):
        assert measured == pytest.approx(margin, abs=0.3)
    unity = [values[f"{name}_unity_mhz"][0] for _, name in loopgain.LOOPS]
    for (crossing, _), measured in zip(expected, unity):
        assert measured == pytest.approx(crossing / 1e6, rel=0.01)


def test_heavy_loading_is_not_ignored(tmp_path):
    # 1 kOhm driving 2 pF: voltage injection alone would read a different margin
    fill(tmp_path)
    frequency = FREQUENCY
    amplifier = two_pole(frequency, 1e3, 1e4, 5e7)
    z_load = 1 / (1j * 2 * math.pi * frequency * 2e-12)
    voltage_only = amplifier + 1e3 / z_load
    _, margin_voltage_only = loopgain.phase_margin(frequency, voltage_only)
    measured = figures(loopgain.measure(tmp_path))["ota_pm_deg"][0]
    assert abs(measured - margin_voltage_only) > 2.0


def test_single_pole_loop_reads_ninety_degrees():
    frequency = np.logspace(0, 9, 901)
    gain = 1e4 / (1 + 1j * frequency / 1e2)
    crossing, margin = loopgain.phase_margin(frequency, gain)
    assert crossing == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.2)


# WRONG LOOPS

def test_two_integrator_loop_starts_at_minus_180_and_reads_its_margin():
    # w0^2/s^2 * (1 + s/wz) with wz = w0/4: the phase starts at -180 deg and rises towards -90 deg
    frequency = np.logspace(0, 9, 901)
    s = 1j * frequency
    w0, wz = 1e6, 0.25e6
    gain = (w0 / s) ** 2 * (1 + s / wz)
    crossing, margin = loopgain.phase_margin(frequency, gain)
    expected_crossing = math.sqrt((16 + math.sqrt(256 + 4)) / 2) * 1e6
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(expected_crossing / wz)), abs=0.3)


def test_positive_feedback_reads_a_negative_margin():
    frequency = np.logspace(0, 9, 901)
    gain = -1e4 / (1 + 1j * frequency / 1e2)
    _, margin = loopgain.phase_margin(frequency, gain)
    assert margin == pytest.approx(-90.0, abs=0.5)


def test_three_pole_loop_past_minus_180_reads_a_negative_margin():
    # 1e4 / (1 + s/100)(1 + s/1e4)^2 crosses unity beyond its -180 deg point
    frequency = np.logspace(0, 9, 901)
    s = 1j * frequency
    gain = 1e4 / ((1 + s / 1e2) * (1 + s / 1e4) ** 2)
    crossing, margin = loopgain.phase_margin(frequency, gain)
    phase = -math.degrees(math.atan(crossing / 1e2)) - 2 * math.degrees(math.atan(crossing / 1e4))
    assert margin < 0
    assert margin == pytest.approx(180 + phase, abs=0.5)


def test_loop_that_never_crosses_unity_is_refused():
    frequency = np.logspace(0, 3, 301)
    gain = 1e4 / (1 + 1j * frequency / 1e2)
    with pytest.raises(loopgain.MeasurementError):
        loopgain.phase_margin(frequency, gain)


# STABLE AND LATCHED COMMON-MODE LOOPS

def test_stable_loop_returns_and_latched_loop_does_not():
    stable, stable_peak = loopgain.kick_residual(KICK_TIME, kick())
    latched, latched_peak = loopgain.kick_residual(KICK_TIME, kick(grows=True))
    assert stable == pytest.approx(0.0, abs=1e-6)
    assert stable_peak == pytest.approx(0.03, rel=1e-6)
    assert latched == pytest.approx(1.0)
    assert latched_peak == pytest.approx(0.889)


def test_slow_return_leaves_its_share():
    # 3 us after a kick that decays with 1.35 us, exp(-2.7 / 1.35) of it is left
    residual, _ = loopgain.kick_residual(KICK_TIME, kick(tau=1.35e-6))
    assert residual == pytest.approx(math.exp(-2.0), rel=0.01)


def test_upward_kick_reads_the_same():
    residual, peak = loopgain.kick_residual(KICK_TIME, kick(size=0.03, grows=True))
    assert residual == pytest.approx(1.0) and peak == pytest.approx(1.8 - 0.889)


@pytest.mark.parametrize("first_grows", [False, True])
def test_each_ota_keeps_its_own_figure(tmp_path, first_grows):
    fill(tmp_path)
    write_kick(tmp_path, kick(grows=first_grows), kick(grows=not first_grows))
    values = figures(loopgain.measure(tmp_path))
    expected = [1.0, 0.0] if first_grows else [0.0, 1.0]
    assert values["cm_kick_residual"] == pytest.approx(expected, abs=1e-4)


def test_kick_that_moves_nothing_fails():
    with pytest.raises(loopgain.MeasurementError):
        loopgain.kick_residual(KICK_TIME, np.full_like(KICK_TIME, 0.889))


def test_kick_record_without_time_before_the_kick_fails():
    late = KICK_TIME + loopgain.KICK_TIME
    with pytest.raises(loopgain.MeasurementError):
        loopgain.kick_residual(late, kick())


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("name", ["loop_ota2_cm_i.txt", "cm_kick.txt"])
def test_missing_file_fails(tmp_path, name):
    fill(tmp_path)
    os.remove(tmp_path / name)
    assert loopgain.main(["loopgain", str(tmp_path)]) == 1


def test_kick_record_with_one_common_mode_fails(tmp_path):
    fill(tmp_path)
    np.savetxt(tmp_path / "cm_kick.txt", np.column_stack([KICK_TIME, kick()]))
    assert loopgain.main(["loopgain", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "loop_ota1_dm_v.txt").write_text("1e3 0.5 nan\nabc\n")
    assert loopgain.main(["loopgain", str(tmp_path)]) == 1


def test_wrong_column_count_fails(tmp_path):
    fill(tmp_path)
    np.savetxt(tmp_path / "loop_ota1_cm_v.txt", np.ones((5, 4)))
    assert loopgain.main(["loopgain", str(tmp_path)]) == 1

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import bench  # noqa: E402
import blocks  # noqa: E402
import fits  # noqa: E402
import simulate  # noqa: E402
from simulate import MeasurementError  # noqa: E402

FREQ = np.logspace(1, 9, 401)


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
    lines, ends = blocks.network_strings(NETWORK, "xr1p_")
    assert len(lines) == 2
    assert ends == ["INP", "r1p"]


def test_parallel_units_ends():
    lines, ends = blocks.network_strings(NETWORK, "xc1p_")
    assert len(lines) == 2
    assert ends == ["VG1P", "OUT1P"]


def test_broken_string_fails():
    with pytest.raises(MeasurementError):
        blocks.network_strings(NETWORK, "xr3p_")


def test_missing_string_fails():
    with pytest.raises(MeasurementError):
        blocks.network_strings(NETWORK, "xr2p_")


def test_wire_load():
    assert blocks.wire_capacitance(NETWORK, "VG1P") == pytest.approx(50e-15)
    with pytest.raises(MeasurementError):
        blocks.wire_capacitance(NETWORK, "VG2P")


def test_value_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        fits.value_at(FREQ, FREQ, 1e10)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        simulate.load(str(tmp_path), "resistors.txt", 10, rows=1)


def test_garbled_output_fails(tmp_path):
    (tmp_path / "resistors.txt").write_text(" 0.0 2.0e4 0.0 oops\n")
    with pytest.raises(MeasurementError):
        simulate.load(str(tmp_path), "resistors.txt", 2, rows=1)


def test_output_with_wrong_width_fails(tmp_path):
    (tmp_path / "switches.txt").write_text(" 0.0 17.2 0.0 12.1\n")
    with pytest.raises(MeasurementError):
        simulate.load(str(tmp_path), "switches.txt", 10, rows=1)


def test_simulator_error_in_log_fails(tmp_path):
    class Done:
        def wait(self):
            return 0

    log_path = tmp_path / "ota.log"
    log_path.write_text("Circuit: ota\nError: no such vector gain1\n")
    with pytest.raises(MeasurementError):
        simulate.finish(str(tmp_path), "ota", Done(), open(tmp_path / "unused.log", "w"))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


def test_transient_fallback_fails():
    assert simulate.FAILURES.match("Note: Transient op started")
    assert simulate.FAILURES.match("doAnalyses: TRAN:  Timestep too small")
    assert not simulate.FAILURES.match("Note: Source stepping completed")
    assert not simulate.FAILURES.match("Initial Transient Solution")

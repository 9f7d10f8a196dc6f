import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plot  # noqa: E402


def test_corner_of_a_known_low_pass():
    frequency = np.logspace(3, 8, 501)
    x = frequency / 1e6
    gain = -10 * np.log10(1 + x ** 4)
    # 3 dB down, not 1/sqrt(2): x^4 = 10^0.3 - 1
    assert plot.corner_3db(frequency, gain) == pytest.approx(1e6 * (10 ** 0.3 - 1) ** 0.25, rel=1e-3)
    assert plot.corner_3db(frequency, gain - 6) == pytest.approx(1e6 * (10 ** 0.3 - 1) ** 0.25, rel=1e-3)


def test_flat_response_fails():
    frequency = np.logspace(3, 8, 50)
    with pytest.raises(plot.PlotError):
        plot.corner_3db(frequency, np.zeros(50))


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.load(tmp_path / "none.txt", 2)
    path = tmp_path / "ac_response.txt"
    path.write_text("1e3 0.0\n2e3 nope\n")
    with pytest.raises(plot.PlotError):
        plot.load(path, 2)
    assert plot.main([str(tmp_path), "--out", str(tmp_path)]) == 1


def test_record_shorter_than_its_window_fails(tmp_path):
    time = np.linspace(0, 30e-6, 3000)
    table = np.column_stack([time, np.sin(2e6 * time), time, np.zeros_like(time), time, np.full_like(time, 1.8)])
    path = tmp_path / "wave.txt"
    np.savetxt(path, table)
    with pytest.raises(plot.PlotError):
        plot.plot_oscillation(str(tmp_path), str(tmp_path / "out.png"), str(path), window=(36, 40))

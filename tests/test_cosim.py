import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cosim  # noqa: E402
from postrun import MeasurementError  # noqa: E402

HIGH = cosim.SUPPLY
CASES = os.path.join(os.path.dirname(__file__), "cases")
FOUR = "count_lo = 3010\ncount_hi = 3620\nratio_lo = 5816\nratio_hi = 6062\n"


# LIMITS FILE

def test_limits_known_answer(tmp_path):
    path = tmp_path / "limits.txt"
    path.write_text("# written by study/study.py\n" + FOUR)
    limits = cosim.read_limits(str(path))
    assert limits == (3010, 3620, 5816, 6062)
    assert (limits.ratio_lo, limits.ratio_hi) == (5816, 6062)


def test_limits_in_any_order_of_lines(tmp_path):
    path = tmp_path / "limits.txt"
    path.write_text("".join(reversed(FOUR.splitlines(keepends=True))))
    assert cosim.read_limits(str(path)) == (3010, 3620, 5816, 6062)


@pytest.mark.parametrize("text", [
    "count_lo = 3010\ncount_hi = 3620\n",
    FOUR.replace("ratio_lo = 5816\n", ""),
    FOUR.replace("ratio_hi = 6062\n", ""),
    FOUR.replace("6062", "many"),
    FOUR.replace("6062", "1.48"),
    FOUR.replace("ratio_lo = 5816", "ratio_lo = 6100"),
    FOUR.replace("count_lo = 3010", "count_lo = 3700"),
    FOUR + "ratio_lo = 5817\n",
    FOUR.replace("3620", "70000"),
    FOUR.replace("6062", "70000"),
    FOUR + "ratio_mid = 5939\n",
    "",
])
def test_limits_garbled_fail(tmp_path, text):
    path = tmp_path / "limits.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        cosim.read_limits(str(path))


def test_limits_missing_fail(tmp_path):
    with pytest.raises(MeasurementError):
        cosim.read_limits(str(tmp_path / "limits.txt"))
    with pytest.raises(MeasurementError):
        cosim.limits_file(str(tmp_path))


def test_own_limits_are_readable():
    limits = cosim.read_limits(os.path.join(CASES, "counter_limits.txt"))
    assert limits.count_lo < 3300 < limits.count_hi
    assert limits.ratio_lo < 1.45 * cosim.RATIO_UNIT < limits.ratio_hi


def test_limits_option_needs_a_file(capsys):
    assert cosim.main_with_limits(lambda folder, limits_path: [], ["bench.py", "--limits"], "bench") == 1
    assert "needs a file" in capsys.readouterr().err


def test_limits_option_reaches_the_bench(tmp_path, capsys):
    seen = []
    measure = lambda folder, limits_path: seen.append((folder, limits_path)) or ["x = 1"]  # noqa: E731
    argv = ["bench.py", "--limits", "tests/cases/counter_limits.txt", str(tmp_path)]
    assert cosim.main_with_limits(measure, argv, "bench") == 0
    assert seen == [(str(tmp_path), "tests/cases/counter_limits.txt")]
    cosim.main_with_limits(measure, ["bench.py", str(tmp_path)], "bench")
    assert seen[-1] == (str(tmp_path), cosim.LIMITS)


# COUNTER BLOCK

def test_counter_block_carries_the_limits_in_port_order():
    limits = cosim.Limits(3010, 3620, 5816, 6062)
    text = "\n".join(cosim.counter_block(limits, "/root"))
    bits = "".join(f"{value:016b}" for value in limits)
    nodes = " ".join("vdd" if bit == "1" else "0" for bit in bits)
    assert f"alimits [{nodes}]" in text
    assert "[lo15_d" in text and "rhi0_d]" in text
    assert "aports [clk rst_n start osc]" in text and "d_osc" not in text


def test_counter_block_shows_counts_only_with_done():
    lines = cosim.counter_block(cosim.Limits(3010, 3620, 5816, 6062), "/root", digital_clock=True)
    gates = [line for line in lines if line.startswith("ashown_")]
    assert len(gates) == 32 and all("done_d]" in line for line in gates)
    outputs = next(line for line in lines if line.startswith("aoutputs"))
    assert "[qt busy done pass fail count_pass ratio_pass first15" in outputs and "first15_shown" in outputs
    assert any("d_osc" in line for line in lines)
    assert any(line.startswith("aports [rst_n start osc]") for line in lines)


# FINAL OUTPUTS

def write_final(folder, counts, extra=None):
    values = {name: 0.0 for name in cosim.STATUS}
    values.update({"done": HIGH, "pass": HIGH, "count_pass": HIGH, "ratio_pass": HIGH})
    for name, count in zip(("first", "second"), counts):
        values.update({f"{name}{k}": HIGH if count >> k & 1 else 0.0 for k in range(16)})
    values.update(extra or {})
    path = folder / "final.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return str(path)


def test_final_counts_known_answer(tmp_path):
    found, counts = cosim.read_final(write_final(tmp_path, (3296, 4783)))
    assert counts == (3296, 4783)
    assert found["done"] and found["pass"] and found["ratio_pass"] and not found["fail"] and not found["qt"]


@pytest.mark.parametrize("counts", [(1, 0x8000), (0x8000, 1), (0x00FF, 0)])
def test_final_bits_and_counts_are_not_swapped(tmp_path, counts):
    assert cosim.read_final(write_final(tmp_path, counts))[1] == counts


def test_final_half_level_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cosim.read_final(write_final(tmp_path, (3296, 4783), {"qt": 0.9}))


def test_final_missing_bit_fails(tmp_path):
    path = write_final(tmp_path, (3296, 4783))
    lines = open(path).read().splitlines()
    (tmp_path / "final.txt").write_text("\n".join(line for line in lines if not line.startswith("second7 ")) + "\n")
    with pytest.raises(MeasurementError):
        cosim.read_final(path)


def test_final_garbled_and_missing_fail(tmp_path):
    (tmp_path / "final.txt").write_text("done = high\n")
    with pytest.raises(MeasurementError):
        cosim.read_final(str(tmp_path / "final.txt"))
    with pytest.raises(MeasurementError):
        cosim.read_final(str(tmp_path / "none.txt"))


# WAVES AND ARMING

def test_wave_known_answer(tmp_path):
    time = np.arange(200) * 1e-9
    table = np.column_stack([time, time * 2, time, time * 3])
    table = np.vstack([table[:50], table[49:]])  # one repeated point
    np.savetxt(tmp_path / "wave.txt", table)
    found, first, second = cosim.read_wave(str(tmp_path / "wave.txt"), vectors=2)
    assert len(found) == 200
    assert first[10] == pytest.approx(20e-9) and second[10] == pytest.approx(30e-9)


def test_wave_wrong_columns_fail(tmp_path):
    np.savetxt(tmp_path / "wave.txt", np.zeros((200, 4)))
    with pytest.raises(MeasurementError):
        cosim.read_wave(str(tmp_path / "wave.txt"), vectors=3)


def test_arming_candidates_beside_the_holdoff():
    edges = np.arange(20) * 1e-6
    assert cosim.arming_candidates(edges, 5.5e-6) == {6}
    assert cosim.arming_candidates(edges, 5e-6 + 10e-9) == {5, 6}
    assert cosim.arming_candidates(edges, 30e-6) == set()

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "study"))
import collect  # noqa: E402
import population  # noqa: E402
import records  # noqa: E402
import study  # noqa: E402
from population import StudyError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# RUN FOLDERS
def run_tree(root, samples=4):
    """Run folders as signoff and the make target leave them, from the logs in tests/cases."""
    for corner in collect.MODEL_RUNS:
        folder = root / f"study.model.{corner}"
        (folder / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "model_run.log"), folder / "spec" / "model" / corner / "command.log")
        (folder / "command.txt").write_text(f"signoff sim sweeps/study.toml model --corner {corner} --samples 0 -j 1\n")
    unit = root / "study.resistor_unit"
    for corner in ("tt", "res_high_nominal"):
        for temp in ("-40.0", "27.0", "125.0"):
            (unit / "spec" / "resistor_unit" / f"{corner}_temp_{temp}").mkdir(parents=True)
            shutil.copy(os.path.join(CASES, "unit_run.log"),
                        unit / "spec" / "resistor_unit" / f"{corner}_temp_{temp}" / "run.log")
    (unit / "command.txt").write_text("signoff sim sweeps/study.toml resistor_unit --corner tt --at temp=-40,27,125\n")
    osc = root / "study.osc_mismatch"
    for sample in range(1, samples + 1):
        (osc / "spec" / "osc" / f"tt_sample_{sample}").mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "osc_run.log"), osc / "spec" / "osc" / f"tt_sample_{sample}" / "run.log")
        shutil.copy(os.path.join(CASES, "osc_post.log"), osc / "spec" / "osc" / f"tt_sample_{sample}" / "post.log")
    (osc / "spec" / "osc" / "tt").mkdir(parents=True)
    (osc / "command.txt").write_text("signoff sim signoff/biquad.toml osc --corner tt --samples 4 -j 2\n")
    return root


def test_collected_inputs(tmp_path):
    runs_folder = run_tree(tmp_path / "runs")
    written = collect.collect(str(runs_folder), str(tmp_path / "inputs"), os.path.join(CASES, "network.spice"))
    assert "tt_hot_low_supply.txt" in written and "resistor_unit.csv" in written
    network = population.read_parameters(tmp_path / "inputs" / "network.txt")
    assert network == {"unit_width_um": 2.85, "unit_length_um": 16.32,
                       "segment_width_um": 1.41, "segment_length_um": 85.65}
    values = population.read_parameters(tmp_path / "inputs" / "tt_cold.txt")
    assert values["f3db_transistor_mhz"] == 0.99005 and values["gbw_1"] == 8.94682e+07
    assert "--corner tt_cold " in (tmp_path / "inputs" / "tt_cold.txt").read_text().splitlines()[0]
    rows = population.read_unit_record(tmp_path / "inputs" / "resistor_unit.csv")
    assert [(row["corner"], row["temp"]) for row in rows] == [
        ("res_high_nominal", -40.0), ("res_high_nominal", 27.0), ("res_high_nominal", 125.0),
        ("tt", -40.0), ("tt", 27.0), ("tt", 125.0)]
    assert rows[0]["unit_ohm"] == 2002.08 and rows[0]["unit_length_um"] == 16.32
    f3db, fosc = records.read_mismatch(tmp_path / "inputs" / "osc_mismatch.csv", "")
    assert list(f3db) == [0.989159] * 4 and list(fosc) == [0.97183] * 4


def test_study_stops_without_its_resistor_record(tmp_path, capsys):
    collect.collect(str(run_tree(tmp_path / "runs")), str(tmp_path / "inputs"), os.path.join(CASES, "network.spice"))
    (tmp_path / "inputs" / "resistor_unit.csv").unlink()
    assert study.main(["--inputs", str(tmp_path / "inputs"), "--out", str(tmp_path / "out")]) == 1
    assert "resistor_unit.csv" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_collection_without_a_run_fails_and_writes_nothing(tmp_path):
    runs_folder = run_tree(tmp_path / "runs")
    shutil.rmtree(runs_folder / "study.model.ss_nominal")
    with pytest.raises(StudyError, match="ss_nominal"):
        collect.collect(str(runs_folder), str(tmp_path / "inputs"))
    assert not (tmp_path / "inputs").exists()


def test_collection_of_a_garbled_log_fails(tmp_path):
    runs_folder = run_tree(tmp_path / "runs")
    log = runs_folder / "study.resistor_unit" / "spec" / "resistor_unit" / "tt_temp_27.0" / "run.log"
    log.write_text(log.read_text().replace("unit_ohm = 2002.08", "unit_ohm = nan ohm"))
    with pytest.raises(StudyError, match="unit_ohm"):
        collect.collect(str(runs_folder), str(tmp_path / "inputs"))


def test_collection_needs_every_sample(tmp_path):
    runs_folder = run_tree(tmp_path / "runs")
    shutil.rmtree(runs_folder / "study.osc_mismatch" / "spec" / "osc" / "tt_sample_2")
    with pytest.raises(StudyError, match="samples"):
        collect.collect(str(runs_folder), str(tmp_path / "inputs"))


def test_collection_needs_the_network_sizes(tmp_path):
    network = tmp_path / "network.spice"
    network.write_text((open(os.path.join(CASES, "network.spice")).read()).replace("xrxp_1", "xry_1"))
    with pytest.raises(StudyError, match="xrxp_"):
        collect.collect(str(run_tree(tmp_path / "runs")), str(tmp_path / "inputs"), str(network))
    assert not (tmp_path / "inputs").exists()


def test_collection_needs_the_command(tmp_path):
    runs_folder = run_tree(tmp_path / "runs")
    (runs_folder / "study.model.tt" / "command.txt").unlink()
    with pytest.raises(StudyError, match="command"):
        collect.collect(str(runs_folder), str(tmp_path / "inputs"))


# COMMANDS AND THE NEW RUNS
def test_passives_and_crossings_collected(tmp_path):
    written = collect.collect(str(run_tree(tmp_path / "runs")), str(tmp_path / "inputs"),
                              os.path.join(CASES, "network.spice"))
    for corner in ("res_high_nominal", "res_low_cold", "res_high_hot", "slow_hot", "fast_passives_high"):
        assert f"{corner}.txt" in written
        first = (tmp_path / "inputs" / f"{corner}.txt").read_text().splitlines()[0]
        assert first.startswith(f"# model bench at {corner}: signoff sim ") and f"--corner {corner} " in first
    table = (tmp_path / "inputs" / "runs.md").read_text()
    assert "| slow_hot | 0.086 | -0.273 | 0.360 | -0.328 | 0.99005 |" in table


def test_every_input_begins_with_its_command(tmp_path):
    collect.collect(str(run_tree(tmp_path / "runs")), str(tmp_path / "inputs"), os.path.join(CASES, "network.spice"))
    first = (tmp_path / "inputs" / "osc_mismatch.csv").read_text().splitlines()[0]
    assert first == "# osc bench, mismatch samples at tt: signoff sim signoff/biquad.toml osc --corner tt --samples 4 -j 2"
    first = (tmp_path / "inputs" / "resistor_unit.csv").read_text().splitlines()[0]
    assert first.startswith("# resistor_unit bench: signoff sim sweeps/study.toml resistor_unit --corner tt ")


@pytest.mark.parametrize("run, command, message", [
    ("model.tt_cold", "signoff sim sweeps/study.toml model --corner tt_hot --samples 0 -j 1", "tt_cold"),
    ("model.tt", "signoff sim sweeps/study.toml model --corner tt_hot --samples 0 -j 1", "corner tt"),
    ("model.slow_hot", "signoff sim sweeps/crossings.toml model --corner slow_hot --corner fast_cold", "slow_hot"),
    ("osc_mismatch", "signoff sim signoff/biquad.toml qratio --corner tt --samples 4 -j 2", "osc bench"),
])
def test_command_of_another_run_fails(tmp_path, run, command, message):
    runs_folder = run_tree(tmp_path / "runs")
    (runs_folder / f"study.{run}" / "command.txt").write_text(command + "\n")
    with pytest.raises(StudyError, match=message):
        collect.collect(str(runs_folder), str(tmp_path / "inputs"))
    assert not (tmp_path / "inputs").exists()

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import compare  # noqa: E402
import fault_list  # noqa: E402
import population  # noqa: E402
import screen  # noqa: E402
from simulate import MeasurementError, read_response, read_waveform, simulate  # noqa: E402

SOURCE = os.path.join(ROOT, "model", "jb_biquad.va")
OSDI = os.path.join(ROOT, "build", "model", "jb_biquad.osdi")
PARAMETERS = os.path.join(HERE, "inputs", "tt.txt")
TEMP = 27.0
VDD = 1.8
WORKERS = 2  # ngspice processes at once
COLUMNS = ("name", "element", "kind", "test_only", "hertz_1", "vppd_1", "hertz_2", "vppd_2", "runaway",
           "corner_hz", "pole_hz", "quality", "gain_db", "note")
PARAMETER = "parameter real "
# The model has no rails, so a swing past them is outside what it can judge. A run whose output
# leaves the rails by half the supply is stopped there, because it grows without bound.
RAIL_VPPD = 2 * VDD
RUNAWAY = (-VDD / 2, 1.5 * VDD)


def model_parameters(source_text, fitted):
    """The fitted values of the model's own parameters, at their defaults where the fit gives none."""
    names = [line.split(PARAMETER, 1)[1].split()[0] for line in source_text.splitlines() if PARAMETER in line]
    if not names:
        raise MeasurementError("no parameters in the model's text")
    return {name: fitted[name] for name in names if name in fitted}


def setting(time, wave, start, stop):
    """Frequency and swing of one setting, or None where it does not oscillate there."""
    chosen = (time >= start - 1e-6) & (time <= stop)
    try:
        return compare.oscillation_frequency(time[chosen], wave[chosen], start, stop)
    except MeasurementError:
        return None, None


def stopped(deck):
    """The model deck with its transient stopped where an output runs away."""
    anchor = "\ntran "
    if deck.count(anchor) != 1:
        raise MeasurementError("model deck without exactly one transient")
    low, high = RUNAWAY
    stops = "".join(f"\nstop when v({node}) {sign} {level:g}" for node in ("outp", "outn")
                    for sign, level in (("<", low), (">", high)))
    return deck.replace(anchor, stops + anchor)


def run_fault(entry, source, fitted, folder):
    os.makedirs(folder, exist_ok=True)
    text, values = fault_list.inject(source, fitted, entry)
    osdi = OSDI
    if entry["edits"]:
        copy = os.path.join(folder, "jb_biquad.va")
        with open(copy, "w") as handle:
            handle.write(text)
        osdi = os.path.join(folder, "jb_biquad.osdi")
        build = subprocess.run(["openvaf", copy, "-o", osdi], capture_output=True, text=True)
        if build.returncode != 0 or not os.path.isfile(osdi):
            raise MeasurementError(f"{entry['name']}: openvaf failed: {build.stdout[-300:]}{build.stderr[-300:]}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
    row = {name: entry[name] for name in ("name", "element", "kind", "test_only")}
    notes = []

    simulate(folder, "model", stopped(compare.model_deck(values, TEMP, VDD, osdi)))
    time, wave = read_waveform(folder, "model.txt")
    row["runaway"] = None
    if time[-1] < compare.STOP_TIME * (1 - 1e-6):
        row["runaway"] = 1 if time[-1] < compare.QT_ON else 2
        notes.append(f"runs past the rails at {time[-1] * 1e6:.1f} us")
    row["hertz_1"], row["vppd_1"] = setting(time, wave, compare.TEST_ON + compare.SETTLING_1, compare.QT_ON)
    row["hertz_2"], row["vppd_2"] = setting(time, wave, compare.QT_ON + compare.SETTLING_2, compare.STOP_TIME)
    if max(row["vppd_1"] or 0, row["vppd_2"] or 0) > RAIL_VPPD:
        notes.append("swing past the rails")

    simulate(folder, "model_ac", compare.model_response_deck(values, TEMP, VDD, osdi))
    freq, gain = read_response(folder, "model_ac.txt")
    row["gain_db"] = float(20 * np.log10(abs(gain[0]))) if gain[0] != 0 else None
    try:
        row["corner_hz"] = compare.corner_frequency(freq, gain)
    except MeasurementError as error:
        row["corner_hz"] = None
        notes.append(str(error))
    try:
        row["pole_hz"], row["quality"] = screen.quality_factor(freq, gain)
    except screen.ScreenError as error:
        row["pole_hz"] = row["quality"] = None
        notes.append(str(error))
    row["note"] = "; ".join(notes)
    return row


def campaign(folder, parameters_path=PARAMETERS, names=None):
    with open(SOURCE) as handle:
        source = handle.read()
    fitted = model_parameters(source, population.read_parameters(parameters_path))
    entries = [entry for entry in [fault_list.fault("nominal", "none", "none")] + fault_list.faults()
               if names is None or entry["name"] in names or entry["name"] == "nominal"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_fault, entry, source, fitted, os.path.join(folder, entry["name"])) for entry in entries]
        rows = [job.result() for job in jobs]
    nominal = next((row for row in rows if row["name"] == "nominal"), None)
    for entry, row in zip(entries, rows):
        if entry["same_test"]:
            if nominal is None:
                raise MeasurementError(f"{entry['name']} takes its counts from the nominal run, which was not run")
            row.update({name: nominal[name] for name in ("hertz_1", "vppd_1", "hertz_2", "vppd_2", "runaway")})
            row["note"] = "; ".join(filter(None, ["counts of the nominal run", row["note"]]))
    return rows


def write_results(rows, path, parameters_path):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by study/campaign.py (make faults) from {os.path.relpath(parameters_path, ROOT)}\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: "" if row[name] is None else
                             (f"{row[name]:.6g}" if isinstance(row[name], float) and math.isfinite(row[name])
                              else row[name]) for name in COLUMNS})


def main(argv=None):
    parser = argparse.ArgumentParser(description="inject each fault into a copy of the model and run it")
    parser.add_argument("folder", help="run folder, under build/")
    parser.add_argument("--parameters", default=PARAMETERS, help="fitted parameters of the nominal part")
    parser.add_argument("--only", nargs="*", help="names of the faults to run")
    args = parser.parse_args(argv)
    try:
        rows = campaign(os.path.abspath(args.folder), args.parameters, args.only)
    except (MeasurementError, fault_list.FaultError, population.StudyError) as error:
        print(f"campaign: {error}", file=sys.stderr)
        return 1
    write_results(rows, os.path.join(args.folder, "results.csv"), args.parameters)
    print(f"wrote {len(rows)} runs in {os.path.join(args.folder, 'results.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

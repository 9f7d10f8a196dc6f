import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GENERATOR = "study/mutations.py (make study_mutations)"
TESTS = ("tests/test_study.py", "tests/test_study_rules.py")
COPIED = ("study", "tests", "signoff", "sweeps", "spice", "model")
# This test checks the list above against the code, which a mutation changes on purpose.
DESELECTED = "tests/test_study_rules.py::test_every_mutation_finds_its_place_once"

# Each mutation: name, file, the text it replaces (exactly once) and its replacement. The last one
# puts another run's file in place of an input.
MUTATIONS = (
    ("guard band 3 to 0 sigma", "study/limits.py", "GUARD_SIGMAS = 3", "GUARD_SIGMAS = 0"),
    ("guard band 3 to 6 sigma", "study/limits.py", "GUARD_SIGMAS = 3", "GUARD_SIGMAS = 6"),
    ("the two medians swapped in the count limits", "study/limits.py",
     "counts.set_limits(*medians,", "counts.set_limits(*medians[::-1],"),
    ("the two medians swapped in the ratio limits", "study/limits.py",
     "counts.set_ratio_limits(*medians,", "counts.set_ratio_limits(*medians[::-1],"),
    ("chi-square bound turned from upper to lower", "study/records.py",
     "chi2.ppf(1 - confidence, samples - 1)", "chi2.ppf(confidence, samples - 1)"),
    ("harmonic shift divided instead of multiplied", "study/frequencies.py",
     "return linear * shift", "return linear / shift"),
    ("transistor ratio inverted", "study/transistors.py",
     'return values[f"{name}_transistor_mhz"] / values[f"{name}_model_mhz"]',
     'return values[f"{name}_model_mhz"] / values[f"{name}_transistor_mhz"]'),
    ("tester at -40 C (its condition)", "study/population.py", 'TESTER = "tt"', 'TESTER = "tt_cold"'),
    ("tester at -40 C (the harmonic shift's temperature)", "study/frequencies.py",
     "TEST_CELSIUS = 27.0", "TEST_CELSIUS = -40.0"),
    ("extra RQ mismatch dropped", "study/study.py",
     'extra = {"rq": summary["rq_sigma"]} if residual > 0 else {}', "extra = {}"),
    ("input file tt_cold.txt holding the run at tt_hot", "study/inputs/tt_cold.txt", None, "study/inputs/tt_hot.txt"),
)

FAILED = re.compile(r"^FAILED (\S+)", re.MULTILINE)


def apply(copy, mutation):
    _, path, old, new = mutation
    target = os.path.join(copy, path)
    if old is None:
        shutil.copy(os.path.join(copy, new), target)
        return
    with open(target) as handle:
        text = handle.read()
    if text.count(old) != 1:
        raise ValueError(f"{path}: {old!r} found {text.count(old)} times, expected once")
    with open(target, "w") as handle:
        handle.write(text.replace(old, new))


def run(mutation, root=ROOT):
    """Failed tests of the study on a scratch copy with one mutation, or with none."""
    with tempfile.TemporaryDirectory() as scratch:
        for folder in COPIED:
            shutil.copytree(os.path.join(root, folder), os.path.join(scratch, folder),
                            ignore=shutil.ignore_patterns("__pycache__", "*.png"))
        if mutation:
            apply(scratch, mutation)
        result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf",
                                 "--deselect", DESELECTED, *TESTS], cwd=scratch, capture_output=True, text=True,
                                timeout=900)
    if result.returncode not in (0, 1):
        raise RuntimeError(f"pytest could not run the tests:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return sorted({name.split("::", 1)[1] for name in FAILED.findall(result.stdout)})


def write(path, rows):
    lines = [f"<!-- written by {GENERATOR} -->", "",
             "| Mutation | Tests that fail on it |", "|---|---|"]
    for name, failed in rows:
        lines.append(f"| {name} | {', '.join(failed) if failed else 'none: a listed miss'} |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the study's tests against mutations of its code")
    parser.add_argument("--out", default=os.path.join(HERE, "mutations.md"))
    args = parser.parse_args(argv)
    baseline = run(None)
    if baseline:
        print(f"the study's tests fail without a mutation: {', '.join(baseline)}", file=sys.stderr)
        return 1
    rows = []
    for mutation in MUTATIONS:
        failed = run(mutation)
        rows.append((mutation[0], failed))
        print(f"{mutation[0]}: {len(failed)} failed", flush=True)
    write(args.out, rows)
    return 0 if all(failed for _, failed in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

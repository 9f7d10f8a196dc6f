import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "study"))
import population  # noqa: E402
import twin  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "jb_biquad.osdi")
INPUTS = os.path.join(ROOT, "study", "inputs")

# Both sides solve the same equations. The corner differs only by ngspice's interpolation between
# 2000 points a decade, and the oscillation by its time step of at most 1 ns and reltol 1e-6 over
# twelve periods. 0.02 % is 0.7 count of 3300, below the count's own quantisation.
# R1 opens with TEST, so the input's 5 mV kick is held in filter mode and TEST rises after it.
F3DB_TOLERANCE = 2e-4
FOSC_TOLERANCE = 2e-4

DECK = """* jasper-biquad model against the study's equations
.param vcm={vcm}
vdd vdd 0 1.8
vtest test 0 pwl(0 0 1u 0 1.001u 1.8)
vqt qt 0 {qt}
vinp inp 0 dc {vcm} ac 0.5 pwl(0 {{vcm+5m}} 1u {{vcm+5m}} 1.001u {vcm})
vinn inn 0 dc {vcm} ac 0.5 180 pwl(0 {{vcm-5m}} 1u {{vcm-5m}} 1.001u {vcm})
n1 inp inn outp outn test qt osc vdd 0 biquad
.model biquad jb_biquad_model {parameters}
.temp 27
.control
pre_osdi {osdi}
set num_threads=1
option reltol=1e-6 abstol=1e-12 vntol=1e-9
tran 1n {stop} 0 1n
let differential = v(outp) - v(outn)
wrdata {folder}/wave.txt differential
alter vtest dc = 0
ac dec 2000 1k 10meg
let gain = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_low find gain at=1k
let drop = gain - gain_low + 3
meas ac corner when drop=0 fall=1
echo "f3db = $&corner"
.endc
.end
"""


def run_model(params, folder, setting=1, periods=40):
    if not os.path.isfile(OSDI):
        pytest.fail(f"no compiled model at {OSDI}: run make model")
    values = " ".join(f"{name}={params[name]:.10g}" for name in twin.PARAMETERS)
    unit = twin.PERIOD[setting] / float(twin.nominal_f0(params))
    stop = 1e-6 + periods * unit
    deck = os.path.join(folder, "check.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(vcm=params["vcm"], parameters=values, osdi=OSDI, stop=f"{stop:.4g}",
                                 folder=folder, qt=1.8 if setting == 2 else 0.0))
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=300, cwd=folder)
    lines = [line for line in run.stdout.splitlines() if line.startswith("f3db = ")]
    if run.returncode != 0 or not lines:
        pytest.fail(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    corner = float(lines[-1].split("=")[1])

    table = np.loadtxt(os.path.join(folder, "wave.txt"))
    time, wave = table[:, 0], table[:, 1]
    late = time > stop - 14 * unit
    edges = twin.rising_crossings(time[late], wave[late])
    return corner, (len(edges) - 1) / (edges[-1] - edges[0])


@pytest.mark.parametrize("corner", population.PROCESS + tuple(population.CHECKS))
def test_model_agrees_with_the_study(corner, tmp_path):
    params = population.read_parameters(os.path.join(INPUTS, corner + ".txt"))
    f3db, fosc = run_model(params, str(tmp_path))
    assert f3db == pytest.approx(float(twin.f3db(params)), rel=F3DB_TOLERANCE)
    assert fosc == pytest.approx(twin.fosc_transient(params, celsius=27.0)[0], rel=FOSC_TOLERANCE)


@pytest.mark.parametrize("corner", ("tt", "ss_cold"))
def test_model_agrees_with_the_study_in_setting_2(corner, tmp_path):
    params = population.read_parameters(os.path.join(INPUTS, corner + ".txt"))
    _, fosc = run_model(params, str(tmp_path), setting=2)
    assert fosc == pytest.approx(twin.fosc_transient(params, celsius=27.0, setting=2)[0], rel=FOSC_TOLERANCE)

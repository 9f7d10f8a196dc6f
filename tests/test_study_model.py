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
F3DB_TOLERANCE = 2e-4
FOSC_TOLERANCE = 2e-4

DECK = """* jasper-biquad model against the study's equations
.param vcm={vcm}
vdd vdd 0 1.8
vtest test 0 1.8
vinp inp 0 dc {vcm} ac 0.5 pwl(0 {vcm} 100n {vcm} 101n {{vcm+5m}} 300n {{vcm+5m}} 301n {vcm})
vinn inn 0 dc {vcm} ac 0.5 180 pwl(0 {vcm} 100n {vcm} 101n {{vcm-5m}} 300n {{vcm-5m}} 301n {vcm})
n1 inp inn outp outn test 0 osc vdd 0 biquad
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


def run_model(params, folder, periods=40):
    if not os.path.isfile(OSDI):
        pytest.fail(f"no compiled model at {OSDI}: run make model")
    values = " ".join(f"{name}={params[name]:.10g}" for name in twin.PARAMETERS)
    stop = periods / float(twin.nominal_f0(params))
    deck = os.path.join(folder, "check.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(vcm=params["vcm"], parameters=values, osdi=OSDI, stop=f"{stop:.4g}",
                                 folder=folder))
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=300, cwd=folder)
    lines = [line for line in run.stdout.splitlines() if line.startswith("f3db = ")]
    if run.returncode != 0 or not lines:
        pytest.fail(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    corner = float(lines[-1].split("=")[1])

    table = np.loadtxt(os.path.join(folder, "wave.txt"))
    time, wave = table[:, 0], table[:, 1]
    late = time > stop - 14 / float(twin.nominal_f0(params))
    edges = twin.rising_crossings(time[late], wave[late])
    return corner, (len(edges) - 1) / (edges[-1] - edges[0])


@pytest.mark.parametrize("corner", population.PROCESS + tuple(population.CHECKS))
def test_model_agrees_with_the_study(corner, tmp_path):
    params = population.read_parameters(os.path.join(INPUTS, corner + ".txt"))
    f3db, fosc = run_model(params, str(tmp_path))
    assert f3db == pytest.approx(float(twin.f3db(params)), rel=F3DB_TOLERANCE)
    assert fosc == pytest.approx(twin.fosc_transient(params, celsius=27.0)[0], rel=FOSC_TOLERANCE)

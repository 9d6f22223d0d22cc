import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "search.sp"
POST = ROOT / "benches" / "search_post.py"
STANDIN = ROOT / "tests" / "cases" / "standin_classe_pa.sp"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import kit  # noqa: E402
import rawfile  # noqa: E402

# What a hand run adds to the committed bench, and the ngspice set-up of the sign-off runs
PARAMETERS = ".param vdd=1.8 vpa=1.2"
INCLUDES = (".include ../cells/classe_pa.sp\n", ".include ../cells/cal_logic.sp\n")
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$")
TROUBLE = re.compile(r"^\s*(error|warning)\b|failed!|singular matrix|timestep too small", re.MULTILINE | re.IGNORECASE)

# name: edits to the copy of the stand-in, as (old text, new text)
RUNS = {
    "planned": [],
    "bank3_quiet": [("bank3=2.2", "bank3=0.8")],
    "settling_tail": [("tail=0 ", "tail=0.01 ")],
    "done_never_rises": [("vdone done vss pwl(0 0 487.825n 0 487.875n {vdd})", "vdone done vss 0")],
    "no_better": [("vbetter better vss", "vbetter unnamed vss")],
}


class Run(NamedTuple):
    ngspice: subprocess.CompletedProcess
    post: subprocess.CompletedProcess
    figures: dict
    folder: Path


# DECK AND RUN

def deck(edits):
    """The committed bench with the parameters, the kit and the stand-in in place of its includes."""
    title, body = BENCH.read_text().split("\n", 1)
    standin = STANDIN.read_text()
    for old, new in edits:
        assert old in standin, f"the stand-in has no {old!r}"
        standin = standin.replace(old, new)
    for line in INCLUDES:
        assert line in body, f"the bench has no {line!r}"
        body = body.replace(line, "")
    models = f".lib {kit.models()} tt"
    return "\n".join([title, PARAMETERS, models, standin, body])


def simulate(folder, edits):
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(deck(edits))
    ngspice = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                             env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    post = subprocess.run(["python3", str(POST), str(folder / "search.raw")], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    figures = {}
    for line in post.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return Run(ngspice, post, figures, folder)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("search_standin")
    # Each run re-raises its own failure in its own tests
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {name: pool.submit(simulate, base / name, edits) for name, edits in RUNS.items()}


def measured(run):
    """Figures of a run that must go through: ngspice clean, the measurement exits 0."""
    log = run.ngspice.stdout + run.ngspice.stderr
    trouble = TROUBLE.search(log)
    assert run.ngspice.returncode == 0, log[-4000:]
    # ngspice passes over an init file it does not find
    assert "Compatibility modes selected: hs a" in log, "the run folder's .spiceinit was not read"
    assert not trouble, f"{trouble.group(0)!r} in\n{log[-4000:]}"
    assert run.post.returncode == 0, run.post.stderr
    return run.figures


def stopped(run, reason):
    assert run.post.returncode != 0, run.post.stdout
    assert run.post.stderr.startswith("search_post: "), run.post.stderr
    assert re.search(reason, run.post.stderr), run.post.stderr
    return run.figures


@pytest.fixture(scope="module")
def planned(runs):
    return measured(runs["planned"].result())


# LOAD POWER
# 1 nH of bond wire before 50 ohm passes 0.9561 of the fundamental, 0.8525 of the second and 0.7360 of
# the third harmonic; the stand-in's harmonics are 0.05 and 0.03 of the fundamental.

SLOT_DBM = {0: 9.6207, 1: 9.7927, 2: 9.3561, 3: 9.5334, 4: 9.7071, 5: 9.8774, 6: 9.4452, 7: 9.6207,
            8: 9.4452, 9: 9.6207, 10: 9.1752, 11: 9.3561, 12: 9.5334, 13: 9.7071, 14: 9.2661, 15: 9.4452}


def test_load_power_of_every_code(planned):
    for code, expected in SLOT_DBM.items():
        assert planned[f"pout_code{code}_dbm"] == pytest.approx(expected, abs=0.005), code
    assert planned["best_code"] == 5
    assert planned["best_slot_dbm"] == pytest.approx(9.8774, abs=0.005)


def test_calibrated_code(planned):
    assert planned["cycles"] == 16
    assert planned["cal_code"] == 4
    assert planned["pout_dbm"] == pytest.approx(9.7071, abs=0.005)
    # 1.03 V against 1.01 V, and 1.01 V against code 0's 1 V
    assert planned["cal_error_db"] == pytest.approx(0.1703, abs=0.003)
    assert planned["cal_gain_over_reset_db"] == pytest.approx(0.0864, abs=0.003)


def test_harmonics_at_the_load(planned):
    assert planned["h2_dbc"] == pytest.approx(-27.017, abs=0.1)
    assert planned["h3_dbc"] == pytest.approx(-32.730, abs=0.2)


# RAILS
# 10 mA from 1.8 V and 40 mA from 1.2 V at the sources; 40 mA through the RFC from the vpa pin,
# 1.2 V less 40 mA in 0.2 ohm.

def test_power_from_both_rails(planned):
    assert planned["total_power_mw"] == pytest.approx(66.0, abs=0.05)


def test_drain_efficiency_over_the_rfc_power(planned):
    # 9.345 mW over 47.68 mW
    assert planned["drain_eff_pct"] == pytest.approx(19.605, abs=0.02)


def test_vdd_pin_ripple(planned):
    # 5 mA at 4.88 GHz in 1 nH and 0.2 ohm, peak to peak
    # trapezoidal integration at the 10 ps step reads the inductor 0.8% high
    assert planned["vdd_ripple_v"] == pytest.approx(0.3066, abs=0.005)


# STRESS

def test_stress_in_the_final_window(planned):
    # bit 3's node, 1.172 + 2.2 V, with its gate low at code 4
    assert planned["vds_hv_v"] == pytest.approx(3.372, abs=0.01)
    assert planned["vdg_hv_v"] == pytest.approx(3.372, abs=0.01)
    # v(mid) 0.9 V with the switch off, 1.55 V below the gate with it on
    assert planned["vds_sw_v"] == pytest.approx(0.9, abs=0.002)
    assert planned["vdg_sw_v"] == pytest.approx(1.55, abs=0.002)


def test_stress_worst_from_another_device(runs):
    figures = measured(runs["bank3_quiet"].result())
    # bit 2's node, 1.172 + 1.8 V; bit 1's node, 1.172 + 1.5 V, against its low gate
    assert figures["vds_hv_v"] == pytest.approx(2.972, abs=0.01)
    assert figures["vdg_hv_v"] == pytest.approx(2.672, abs=0.01)
    assert figures["vds_hv_search_v"] == pytest.approx(4.472, abs=0.01)


def test_stress_over_the_whole_search(planned):
    # bit 2's step in code 9's slot counts; bit 3's before the search does not
    assert planned["vds_hv_search_v"] == pytest.approx(4.472, abs=0.01)
    assert planned["vdg_hv_search_v"] == pytest.approx(4.472, abs=0.01)


# STACK

def test_cascode_gate(planned):
    # 195.9 ps at 1.70 V and 50 ps of gate ramps above 0.5 V at a mean of 1.7357 V, over 245.9 ps
    assert planned["cg_ripple_v"] == pytest.approx(0.1, abs=0.001)
    assert planned["cg_mean_on_v"] == pytest.approx(1.7073, abs=0.001)


def test_cascode_at_its_current_peak(planned):
    # drain 0.45 V, source 0.35 V, gate 1.70 V; the kit's vth at that bias, tt and 27 C, from an .op of
    # the same device is 0.9250 V
    assert planned["cascode_vds_at_current_peak_v"] == pytest.approx(0.10, abs=0.005)
    assert planned["cascode_vth_at_current_peak_v"] == pytest.approx(0.925, abs=0.003)
    assert planned["cascode_overdrive_at_current_peak_v"] == pytest.approx(0.425, abs=0.005)


def test_switch_turn_on(planned):
    assert planned["vdrain_turn_on_v"] == pytest.approx(1.6, abs=0.005)
    assert planned["gate_duty_pct"] == pytest.approx(60.0, abs=0.05)


# DETECTION PATH

def test_codes_won(planned):
    # the edges that decide codes 1, 5 and 15
    assert planned["codes_won"] == 3


def test_detection_path_written(runs):
    run = runs["planned"].result()
    vectors = rawfile.read(run.folder / "search.raw")
    time = vectors["time"]
    late = time > 200e-9
    assert np.allclose(vectors["vdet"], 0.62, atol=1e-6)
    assert np.allclose(vectors["vhold"], 0.6, atol=1e-6)
    assert np.allclose(vectors["track"], 0, atol=1e-6)
    assert np.allclose(vectors["load"][late], 0, atol=1e-6)
    assert np.interp(140e-9, time, vectors["better"]) == pytest.approx(1.8, abs=1e-6)


# RUNS THAT FAIL

def test_settling_tail_stops_the_measurement(runs):
    figures = stopped(runs["settling_tail"].result(), r"halves of code 6's slot")
    assert "pout_code6_dbm" not in figures
    assert "best_code" not in figures


def test_done_never_rising_fails(runs):
    figures = stopped(runs["done_never_rises"].result(), r"done never rises")
    assert "cycles" not in figures
    assert "pout_dbm" not in figures


def test_missing_vector_fails(runs):
    run = runs["no_better"].result()
    stopped(run, r"better")
    assert not run.figures

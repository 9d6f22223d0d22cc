import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))

import rawfile  # noqa: E402
import sweep  # noqa: E402

PERIOD = 1 / 2.44e9
# One RF period, in ps: the switch gate falls through 0.5 V at 207.22 ps and rises through it at 402.73 ps
GATE = [(0, 1.8), (200, 1.8), (210, 0), (400, 0), (PERIOD * 1e12, 1.8)]
TURN_OFF = 200e-12 + 10e-12 * 1.3 / 1.8
# From the turn-off the drain rises by RISE on a half cosine over RISE_TIME, then falls back before the turn-on
LOW = 0.2
RISE = 2.0
RISE_TIME = 120e-12
FALL_TIME = 70e-12
CAPACITANCE = 1.5e-12
# Current into the drain node while the switch conducts; none of it charges the node
ON_CURRENT = 0.06
START = 20 * PERIOD
STOP = START + 24 * PERIOD


def off_state(capacitance=CAPACITANCE, rise=RISE):
    """Vectors of a drain node of a known capacitance charged by a known current through each off-interval."""
    time = np.union1d(np.arange(0, 60 * PERIOD, 1e-12),
                      (np.arange(60)[:, None] * PERIOD + np.array([TURN_OFF, TURN_OFF + RISE_TIME])).ravel())
    phase = np.mod(time, PERIOD)
    moments, levels = zip(*GATE)
    gate = np.interp(phase * 1e12, moments, levels)
    since = phase - TURN_OFF
    rising = (since >= 0) & (since <= RISE_TIME)
    falling = (since > RISE_TIME) & (since <= RISE_TIME + FALL_TIME)
    drain = np.full_like(time, LOW)
    drain[rising] = LOW + rise * (1 - np.cos(np.pi * since[rising] / RISE_TIME)) / 2
    drain[falling] = LOW + rise * (1 + np.cos(np.pi * (since[falling] - RISE_TIME) / FALL_TIME)) / 2
    charging = np.full_like(time, ON_CURRENT)
    charging[rising] = capacitance * rise * np.pi / (2 * RISE_TIME) * np.sin(np.pi * since[rising] / RISE_TIME)
    charging[falling] = -capacitance * rise * np.pi / (2 * FALL_TIME) * np.sin(
        np.pi * (since[falling] - RISE_TIME) / FALL_TIME)
    return {"time": time, "vgate": gate, "vdrain": drain, "charging": charging}


# DRAIN CAPACITANCE

@pytest.mark.parametrize("capacitance", [1.5e-12, 3.0e-12])
def test_known_capacitor_charged_by_a_known_current(capacitance):
    assert sweep.drain_capacitance(off_state(capacitance), START, STOP) == pytest.approx(capacitance, rel=2e-3)


def test_capacitance_at_half_the_rise():
    # the same capacitor over half the rise holds half the charge
    assert sweep.drain_capacitance(off_state(rise=1.0), START, STOP) == pytest.approx(1.5e-12, rel=2e-3)


def test_gate_that_never_falls():
    vectors = off_state()
    vectors["vgate"] = np.full_like(vectors["time"], 1.8)
    with pytest.raises(sweep.SweepError, match="no whole off-interval"):
        sweep.drain_capacitance(vectors, START, STOP)


def test_drain_that_does_not_rise():
    vectors = off_state()
    vectors["vdrain"] = LOW - vectors["vdrain"]
    with pytest.raises(sweep.SweepError, match="does not rise"):
        sweep.drain_capacitance(vectors, START, STOP)


# BENCH INPUTS

TOP = """.subckt classe_pa rf_in rf_out drain vdd vss
xcore taper_out drain vss pa_core
xout drain rf_out vss pa_outnet
.ends classe_pa
"""
MID = """.subckt pa_mid mid vss
xlm mid cb vss coil ls=1.16n
xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141
.ends pa_mid
"""


def test_probed_top():
    text = sweep.probed_top(TOP, MID)
    assert "xout network_in rf_out vss pa_outnet\nvnet drain network_in 0\n" in text
    assert "xcore taper_out drain vss pa_core\n" in text
    assert ".subckt cb_replica top vss\nxcb top vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141\n.ends cb_replica\n" in text


def test_probed_top_of_the_cells():
    text = sweep.probed_top(sweep.TOP.read_text(), sweep.MID.read_text())
    assert text.count("vnet drain network_in 0") == 1
    assert text.count(".subckt cb_replica") == 1


@pytest.mark.parametrize("top", [TOP.replace("xout drain", "xout rf_in"), TOP.replace("xout drain rf_out vss pa_outnet\n", ""),
                                 TOP + "xout drain rf_out vss pa_outnet\n"])
def test_top_without_one_output_network(top):
    with pytest.raises(sweep.SweepError, match="no single line"):
        sweep.probed_top(top, MID)


@pytest.mark.parametrize("mid", [MID.replace("xcb cb", "xblock cb"), MID + "xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"])
def test_mid_without_one_dc_block(mid):
    with pytest.raises(sweep.SweepError, match="not one"):
        sweep.probed_top(TOP, mid)


# SIGNOFF'S VALUES

def values_csv(path, corners=("tt", "ss_hot"), codes=(0, 1), skip=(), extra=()):
    """values.csv as signoff writes it, each figure a known function of its point."""
    lines = ["row,where,value,unit,netlist", "pout,tt,13.6,dBm,schematic"]
    for corner_index, corner in enumerate(corners):
        for code in codes:
            for figure_index, figure in enumerate(sweep.FIGURES):
                if (corner, code, figure) not in skip:
                    value = 100 * corner_index + 10 * code + figure_index / 10
                    lines.append(f"sweep_{figure},{corner} code={float(code)},{value},u,schematic")
    path.write_text("\n".join([*lines, *extra]) + "\n")
    return path


def test_values_land_at_their_points(tmp_path):
    points = sweep.read_values(values_csv(tmp_path / "values.csv"), ("tt", "ss_hot"), (0, 1))
    assert sorted(points) == [("ss_hot", 0), ("ss_hot", 1), ("tt", 0), ("tt", 1)]
    assert points[("tt", 1)]["pout_dbm"] == pytest.approx(10.0)
    assert points[("ss_hot", 0)]["cb_pf"] == pytest.approx(100.7)
    assert points[("ss_hot", 1)]["drain_eff_pct"] == pytest.approx(110.1)


def test_value_missing_at_one_point(tmp_path):
    path = values_csv(tmp_path / "values.csv", skip={("ss_hot", 1, "cb_pf")})
    with pytest.raises(sweep.SweepError, match="no cb_pf at ss_hot, code 1"):
        sweep.read_values(path, ("tt", "ss_hot"), (0, 1))


def test_point_that_was_not_asked_for(tmp_path):
    path = values_csv(tmp_path / "values.csv", extra=["sweep_pout_dbm,tt code=2.0,13.0,dBm,schematic"])
    with pytest.raises(sweep.SweepError, match="not among the corners and codes"):
        sweep.read_values(path, ("tt", "ss_hot"), (0, 1))


def test_value_twice(tmp_path):
    path = values_csv(tmp_path / "values.csv", extra=["sweep_pout_dbm,tt code=1.0,13.0,dBm,schematic"])
    with pytest.raises(sweep.SweepError, match="appears twice"):
        sweep.read_values(path, ("tt", "ss_hot"), (0, 1))


@pytest.mark.parametrize("value", ["", "abc", "nan", "inf"])
def test_value_not_a_number(tmp_path, value):
    path = values_csv(tmp_path / "values.csv", skip={("tt", 0, "h2_dbc")},
                      extra=[f"sweep_h2_dbc,tt code=0.0,{value},dBc,schematic"])
    with pytest.raises(sweep.SweepError, match="h2_dbc at tt code=0.0"):
        sweep.read_values(path, ("tt", "ss_hot"), (0, 1))


def test_unknown_figure(tmp_path):
    path = values_csv(tmp_path / "values.csv", extra=["sweep_pout_w,tt code=0.0,0.02,W,schematic"])
    with pytest.raises(sweep.SweepError, match="no figure of the sweep"):
        sweep.read_values(path, ("tt", "ss_hot"), (0, 1))


def test_no_values(tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.read_values(tmp_path / "values.csv", ("tt",), (0,))
    (tmp_path / "values.csv").write_text("row,where\n")
    with pytest.raises(sweep.SweepError, match="holds no rows"):
        sweep.read_values(tmp_path / "values.csv", ("tt",), (0,))


# CORNERS FROM SIGNOFF

def test_command_takes_the_corners_from_signoff(tmp_path):
    argv = sweep.command(("tt", "ss_hot", "ff_cold"), range(16), tmp_path, schematic=True, jobs=2)
    assert argv[:4] == ["signoff", "sim", "benches/sweep.toml", "sweep"]
    assert argv[argv.index("--corner") + 1] == "tt,ss_hot,ff_cold"
    assert argv[argv.index("--at") + 1] == "code=" + ",".join(map(str, range(16)))
    assert "--schematic" in argv


def test_bench_holds_no_corner_of_its_own():
    deck = (ROOT / "benches" / "sweep.sp").read_text()
    for word in (".lib", ".temp", ".param vdd", ".param vpa", "PDK_ROOT"):
        assert word not in deck, word
    assert "{vdd}" in deck and "{vpa}" in deck
    assert not any(name in (ROOT / "sizing" / "sweep.py").read_text() for name in ("sky130.lib.spice", "libs.tech", ".temp "))


def test_signoff_reads_the_configuration():
    done = subprocess.run(["signoff", "validate", sweep.CONFIG], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


# POST

def test_post_needs_the_run_folder_and_code(tmp_path):
    with pytest.raises(sweep.SweepError, match="SIGNOFF_DIR is not set"):
        sweep.post({"SIGNOFF_CODE": "0"})
    with pytest.raises(sweep.SweepError, match="SIGNOFF_CODE is not set"):
        sweep.post({"SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(sweep.SweepError, match="no bank code"):
        sweep.post({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CODE": "16"})
    with pytest.raises(rawfile.RawFileError):
        sweep.post({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CODE": "3"})


def test_post_prints_nothing_when_the_run_wrote_nothing(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "sizing" / "sweep.py"), "--post"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CODE="0"))
    assert done.returncode == 1
    assert not done.stdout
    assert done.stderr.startswith("sweep: ")


# ONE POINT THROUGH SIGNOFF
# The reset code at tt on the schematic: the deck, the post and the reader together.

@pytest.fixture(scope="module")
def point(tmp_path_factory):
    out = tmp_path_factory.mktemp("sweep_point") / "signoff"
    return sweep.simulate(("tt",), (0,), out, schematic=True, jobs=1)[("tt", 0)]


def test_point_through_signoff(point):
    # pa_mid's MIM of 141 by 141 um at about 2 fF/um2
    assert point["cb_pf"] == pytest.approx(40, rel=0.05)
    assert 10 < point["pout_dbm"] < 17
    assert 20 < point["drain_eff_pct"] < 60
    assert point["h2_dbc"] < -15 and point["h3_dbc"] < -15
    assert 1.2 < point["vdrain_peak_v"] < 5.5
    assert 1 < point["drain_capacitance_pf"] < 10

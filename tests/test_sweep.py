import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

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


# CORNERS

@pytest.mark.parametrize("corner, files", [
    ("tt", ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
            "corners/tt.spice", "rescap/res_typical__cap_typical.spice"]),
    ("ss_hot", ["parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                "corners/ss.spice", "rescap/res_high__cap_high.spice"]),
    ("ff_cold", ["parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                 "corners/ff.spice", "rescap/res_low__cap_low.spice"]),
])
def test_kit_files_of_each_corner(corner, files):
    table = sweep.corner_table(corner)
    text = sweep.kit_models(table["process"], table.get("res", "typ"), table.get("cap", "typ"))
    for name in files:
        assert f"/{name}\n" in text + "\n", name
    for other in ("res_nom", "res_high", "res_low"):
        assert (other in text) == (other in " ".join(files)), other


def test_corner_figures_in_the_deck():
    text = sweep.deck("ss_hot", 5, 60e-9)
    assert ".temp 125\n" in text
    assert ".param vdd=1.62 vpa=1.1\n" in text
    assert "vcode0 code0 vss {vdd*1}\n" in text and "vcode1 code1 vss {vdd*0}\n" in text
    assert "vcode2 code2 vss {vdd*1}\n" in text and "vcode3 code3 vss {vdd*0}\n" in text
    assert "vnet drain network_in 0\n" in text


def test_unknown_process():
    with pytest.raises(sweep.SweepError, match="no section xx"):
        sweep.kit_models("xx", "typ", "typ")


def test_unknown_corner():
    with pytest.raises(sweep.SweepError, match="no corner nokit_hot"):
        sweep.corner_table("nokit_hot")

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import model  # noqa: E402
import model_fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

# Block parameters of a made-up corner, near tt's
PARAMS = {
    "r_in": 16.0, "x_in": 11.5, "eta_net": 0.7, "eta_tc": 0.0, "ron_ref": 2.4, "ron_vdd": 0.0, "ron_tc": 0.0,
    "c_0": 4.4e-12, "c_b0": 45e-15, "c_b1": 95e-15, "c_b2": 185e-15, "c_b3": 350e-15, "c_opt": 0.92e-12,
    "idd_ref": 14e-3, "det_0": 0.1, "det_1": 0.6, "det_2": 0.0, "det_3": 0.0,
}
CONSTANTS = {"k_p": 0.96, "a_ron": 3.4, "k_cv": 0.16, "a_on": 3.5, "b_on": 1.54, "b_cond": 0.33}


# DETECTOR FIT

def readings(det_0, det_1, det_2, det_3=0.0):
    amplitude = lambda level: math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
    return {level: det_0 + det_1 * amplitude(level) + det_2 * amplitude(level) ** 2 + det_3 * amplitude(level) ** 3
            for level in model.DETECTOR_LEVELS}


def test_detector_fit_recovers_a_known_law():
    found = model.detector_fit(readings(0.1, 0.6, 0.02, -0.004))
    assert found["det_0"] == pytest.approx(0.1, abs=1e-9)
    assert found["det_1"] == pytest.approx(0.6, abs=1e-9)
    assert found["det_2"] == pytest.approx(0.02, abs=1e-9)
    assert found["det_3"] == pytest.approx(-0.004, abs=1e-9)
    # twice the slope is read as twice the slope
    assert model.detector_fit(readings(0.1, 1.2, 0.0))["det_1"] == pytest.approx(1.2, abs=1e-9)


def test_detector_fit_refuses_a_falling_reading():
    values = readings(0.1, 0.6, 0.0)
    values[12], values[14] = values[14], values[12]
    with pytest.raises(model.ModelError, match="does not rise"):
        model.detector_fit(values)


def test_detector_fit_refuses_too_few_readings():
    with pytest.raises(model.ModelError, match="at least 5"):
        model.detector_fit({6: 0.5, 8: 0.6, 10: 0.7, 12: 0.8})


# LOAD POWER

def test_load_power_is_the_class_e_law_without_losses():
    params = dict(PARAMS, x_in=0.0)
    constants = dict(CONSTANTS, a_ron=0.0, k_cv=0.0)
    # eta k_p vpa^2 / R: 0.7 * 0.96 * 1.44 / 16
    assert model.load_power(params, constants, 1.2, 0) == pytest.approx(0.06048, rel=1e-12)
    # the excess reactance divides by 1 + (X/R)^2
    params["x_in"] = 16.0
    assert model.load_power(params, constants, 1.2, 0) == pytest.approx(0.06048 / 2, rel=1e-12)


def test_load_power_falls_with_code_above_the_optimum():
    powers = [model.load_power(PARAMS, CONSTANTS, 1.2, code) for code in range(16)]
    assert all(later < earlier for earlier, later in zip(powers, powers[1:]))


def test_load_power_peaks_at_the_optimum_inside_the_bank():
    params = dict(PARAMS, c_0=PARAMS["c_opt"] - PARAMS["c_b3"])
    powers = [model.load_power(params, CONSTANTS, 1.2, code) for code in range(16)]
    assert int(np.argmax(powers)) == 8


# FIT

def synthetic_corners(constants):
    corners = {}
    for name, ron, x_in, eta, vpa in (("a", 2.4, 11.5, 0.71, 1.2), ("b", 5.6, 14.6, 0.58, 1.1), ("c", 1.35, 8.3, 0.82, 1.3)):
        params = dict(PARAMS, ron_ref=ron, x_in=x_in, eta_net=eta)
        table = {}
        for code in range(16):
            c_d = model.drain_capacitance(params, code)
            v_on = vpa * (constants["a_on"] - constants["b_on"] * x_in / params["r_in"]) * (1 - params["c_opt"] / c_d)
            load = model.load_power(params, constants, vpa, code)
            fundamental = load / eta
            drain = fundamental + 0.5 * c_d * v_on ** 2 * model.FREQUENCY + constants["b_cond"] * ron / params["r_in"] * fundamental
            table[code] = {"pout_dbm": 10 * math.log10(load / 1e-3), "drain_eff_pct": 100 * load / drain,
                           "vdrain_turn_on_v": v_on}
        corners[name] = (params, vpa, table)
    return corners


def test_fit_recovers_known_constants():
    found, errors = model_fit.fit(synthetic_corners(CONSTANTS))
    for name, value in CONSTANTS.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name
    assert max(abs(error) for values in errors.values() for error in values) < 1e-4


def test_fit_sees_twice_the_power_constant():
    found, _ = model_fit.fit(synthetic_corners(dict(CONSTANTS, k_p=2 * CONSTANTS["k_p"])))
    assert found["k_p"] == pytest.approx(2 * CONSTANTS["k_p"], rel=1e-4)


def test_read_sweep_reads_a_table():
    table = model_fit.read_sweep(CASES / "sweep_good.csv")
    assert table[0]["pout_dbm"] == 13.67
    assert table[15]["vdrain_turn_on_v"] == 2.51


@pytest.mark.parametrize("name, message", [
    ("sweep_missing.csv", "cannot read"),
    ("sweep_no_column.csv", "no columns"),
    ("sweep_garbled.csv", "not a number"),
    ("sweep_short.csv", "not 0 to 15"),
])
def test_read_sweep_refuses_a_bad_table(name, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_sweep(CASES / name)


def test_read_fit_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_fit(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{constants")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_fit(tmp_path / "garbled.json")
    (tmp_path / "short.json").write_text(json.dumps({"constants": {"k_p": 1.0}}))
    with pytest.raises(model.ModelError, match="no constants"):
        model.read_fit(tmp_path / "short.json")


def test_committed_fit_is_readable():
    assert set(model.read_fit()) == set(CONSTANTS)


# SEARCH MEASUREMENT

def search_vectors(table, kept):
    """A made-up model search: clk rising at 12.5 ns + k 25 ns, rst_n released at 110 ns, code k from
    the k-th rising edge after it, the kept code from the 16th with done."""
    time = np.arange(0, 520e-9, 0.05e-9)
    vdd = 1.8
    clock = np.where(((time - 12.5e-9) % 25e-9 < 12.5e-9) & (time >= 12.5e-9), vdd, 0.0)
    release = 110e-9
    edges = 12.5e-9 + 25e-9 * np.arange(21)
    after = edges[edges > release]
    code = np.zeros_like(time, dtype=int)
    for index, edge in enumerate(after[:15]):
        code[time >= edge + 0.3e-9] = index + 1
    code[time >= after[15] + 0.3e-9] = kept
    done = np.where(time >= after[15] + 0.3e-9, vdd, 0.0)
    vectors = {"time": time, "clk": clock, "rst_n": np.where(time >= release, vdd, 0.0), "done": done,
               "vddv": np.full_like(time, vdd), "pload": np.array([table[value] for value in code])}
    for bit in range(4):
        vectors[f"b{bit}"] = np.where(code >> bit & 1, vdd, 0.0)
    return vectors


@pytest.mark.parametrize("best", [3, 12])
def test_search_figures_read_slots_and_the_kept_code(best):
    table = {code: 12.0 + 0.01 * code for code in range(16)}
    table[best] = 13.0
    found = model.search_figures(search_vectors(table, kept=5))
    assert found["slots"] == pytest.approx(table, abs=1e-9)
    assert found["best_code"] == best
    assert found["cal_code"] == 5
    assert found["pout_dbm"] == pytest.approx(12.05, abs=1e-9)
    assert found["cal_error_db"] == pytest.approx(0.95, abs=1e-9)
    assert found["cycles"] == 16


def test_search_figures_refuse_a_missing_vector():
    vectors = search_vectors({code: 12.0 for code in range(16)}, kept=0)
    del vectors["pload"]
    with pytest.raises(model.ModelError, match="no vector pload"):
        model.search_figures(vectors)


def test_search_figures_refuse_a_search_that_never_ends():
    vectors = search_vectors({code: 12.0 for code in range(16)}, kept=0)
    vectors["done"][:] = 0
    with pytest.raises(model.ModelError, match="done never rises"):
        model.search_figures(vectors)


# DECKS

def test_compose_drops_listed_cells_and_inlines_the_logic(tmp_path):
    body = tmp_path / "deck.sp"
    body.write_text(f"title\n.include {ROOT}/cells/pa_sh.sp\n.include {ROOT}/cells/cal_logic.sp\nvx a 0 1\n.end\n")
    text = model.compose(body, "* header", ".subckt pa_sh in hold track load vdd vss\n.ends\n")
    assert text.startswith("title\n* header\n")
    assert "cells/pa_sh.sp" not in text
    assert ".subckt cal_logic" in text and "$ROOT" not in text


def test_shifted_header_raises_the_temperature():
    assert ".temp 52" in model.shifted_header(".option seed=1\n.temp 27\n", 25)
    with pytest.raises(model.ModelError, match="not once"):
        model.shifted_header(".option seed=1\n", 25)


# TRANSISTORS' FINAL WINDOW

def transistor_vectors(amplitude, kept):
    vectors = search_vectors({code: 0.0 for code in range(16)}, kept)
    fine = np.arange(0, 520e-9, 0.005e-9)
    vectors = {name: np.interp(fine, vectors["time"], values) for name, values in vectors.items() if name != "time"}
    vectors["time"] = fine
    vectors["vout"] = amplitude * np.sin(2 * np.pi * model.FREQUENCY * fine)
    return vectors


def test_transistor_final_reads_the_kept_code_and_its_power():
    found = model.transistor_final(transistor_vectors(1.5, kept=9))
    assert found["cal_code"] == 9
    # 1.5 V peak into 50 ohm: 22.5 mW, 13.522 dBm
    assert found["pout_dbm"] == pytest.approx(13.522, abs=0.002)
    # twice the amplitude is 6 dB more
    assert model.transistor_final(transistor_vectors(3.0, kept=9))["pout_dbm"] == pytest.approx(19.543, abs=0.002)


def test_transistor_final_refuses_a_search_that_never_ends():
    vectors = transistor_vectors(1.5, kept=0)
    vectors["done"][:] = 0
    with pytest.raises(model.ModelError, match="done never rises"):
        model.transistor_final(vectors)


def test_transistor_final_refuses_a_missing_vector():
    vectors = transistor_vectors(1.5, kept=0)
    del vectors["vout"]
    with pytest.raises(model.ModelError, match="no vector vout"):
        model.transistor_final(vectors)

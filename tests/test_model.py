import json
import math
import os
import subprocess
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
    "vdd_ref": 1.8, "r_in": 16.0, "x_in": 11.5, "eta_net": 0.7, "eta_tc": 0.0, "ron_cas": 1.45, "ron_sw": 0.8,
    "vt_sw": 0.17, "cas_vdd": -1.0, "ron_tc": 0.0035, "gate_high": 1.6, "gateb_high": 1.55, "gate_on": 0.51,
    "gateb_on": 0.5, "c_0": 4.9e-12, "c_b0": 42e-15, "c_b1": 84e-15, "c_b2": 168e-15, "c_b3": 336e-15,
    "ce_0": 3.9e-12, "ce_b0": 46e-15, "ce_b1": 92e-15, "ce_b2": 182e-15, "ce_b3": 356e-15,
    "g_b0": 45e-6, "g_b1": 74e-6, "g_b2": 116e-6, "g_b3": 189e-6, "c_opt": 0.91e-12, "c_mid": 3.3e-12,
    "v_mid": 1.5, "g_mid": 6.5e-3, "b_mid": -60e-3, "idd_ref": 12.6e-3, "det_0": 0.19, "det_1": 0.38,
    "det_2": 0.17, "det_3": -0.037,
}
CONSTANTS = {"k_p": 0.96, "a_ron": 3.4, "k_cv": 0.16, "k_bank": 0.4, "a_on": 3.5, "b_on": 1.54, "b_cond": 0.33}


# COMPILED MODEL
# The card below has round numbers, and the expected figures were worked out by hand from the
# equations of the datasheet's model section. At vpa 1.0 V, vdd 1.8 V, code 0:
#   Ron = (ron_cas + ron_sw (1.8 - 0.3)/(1.3 - 0.3)) (0.5/0.5) = 2.5 ohm
#   P_0 = vpa^2 R/(R^2 + X^2) sin^2(pi/2) / (1 + 2 Ron/R) = 0.04 / 1.3125 = 30.476 mW
#   V_on = vpa (2 - 12/16)(1 - 1/2) = 0.625 V, P_cv = 2 pF V_on^2 f / 2 = 0.9531 mW
#   rho = 0.5, P_mid = 4 pF (0.5 V)^2 f / 2 + 8 mS (1 V)^2 / 8 = 2.22 mW
#   P_f = P_0 - (P_cv + P_mid)/2 = 28.890 mW, P_load = 0.8 P_f = 23.1117 mW
#   I_pa = (P_f + P_cv + P_mid + (2.5/16) P_f) / vpa = 36.5768 mA, I_dd = 10 mA
# Code 15 adds 1.5 pF and 1.5 mS: V_on = 0.8929 V, P_cv = 1.9452 mW, P_cvb = 1.4589 mW,
# beta = (1.5 mS)(25 ohm) = 0.0375, P_f = (P_0 - (P_cv + P_mid)/2 - P_cvb/4) / 1.0375 = 27.016 mW,
# P_bank = 1.0131 mW, P_load = 21.6126 mW, I_pa = 37.8741 mA. At vpa 1.5 V and vdd 2.0 V the gates
# and v_mid rise by 0.2 V: Ron = 2.25 ohm, P_0 = 0.09/1.28125 = 70.244 mW, P_mid = 1.7568 + 1.44 =
# 3.1968 mW, I_dd = 10 mA (2.0/1.8).
CARD = {
    "vdd_ref": 1.8, "t_ref": 27, "r_in": 16, "x_in": 12, "eta_net": 0.8, "eta_tc": 0, "ron_cas": 1, "ron_sw": 1,
    "vt_sw": 0.3, "cas_vdd": 0, "ron_tc": 0, "gate_high": 1.3, "gateb_high": 1.3, "gate_on": 0.5, "gateb_on": 0.5,
    "share_b": 0.8, "c_0": 2e-12, "c_b0": 0.1e-12, "c_b1": 0.2e-12, "c_b2": 0.4e-12, "c_b3": 0.8e-12,
    "ce_0": 2e-12, "ce_b0": 0.1e-12, "ce_b1": 0.2e-12, "ce_b2": 0.4e-12, "ce_b3": 0.8e-12,
    "g_b0": 1e-4, "g_b1": 2e-4, "g_b2": 4e-4, "g_b3": 8e-4, "c_opt": 1e-12, "c_mid": 4e-12, "v_mid": 1.0,
    "g_mid": 8e-3, "b_mid": -0.5 * 2 * math.pi * 2.44e9 * 4e-12, "idd_ref": 10e-3, "det_0": 0.1, "det_1": 0.5,
    "det_2": 0, "det_3": 0, "k_p": 1, "a_ron": 2, "k_cv": 0.5, "k_bank": 0.25, "a_on": 2, "b_on": 1, "b_cond": 1,
}
# (vpa, vdd, code): load power (mW), drain-rail current (mA), core-rail current (mA)
HAND = {
    (1.0, 1.8, 0): (23.1117, 36.5768, 10.0),
    (1.0, 1.8, 15): (21.6126, 37.8741, 10.0),
    (1.5, 2.0, 0): (54.0586, 54.9447, 11.1111),
    (1.5, 2.0, 15): (50.6113, 56.9260, 11.1111),
}
# typed to 6 digits, so a relative tolerance of 1e-4 holds them and refuses any factor of 2
HAND_TOLERANCE = 1e-4


def compiled_model_figures(folder, card):
    """Load power and both rails' currents of the compiled model at the HAND points, one instance
    each, from an operating point in ngspice."""
    if not model.OSDI.exists():
        pytest.fail(f"{model.OSDI} is missing: run make model")
    lines = ["compiled model at four points",
             ".model stage classe_pa_model " + " ".join(f"{name}={value:.10g}" for name, value in card.items())]
    for index, (vpa, vdd, code) in enumerate(HAND):
        lines += [f"vpa{index} pa{index} 0 {vpa}", f"vdd{index} dd{index} 0 {vdd}"]
        lines += [f"vb{index}_{bit} b{index}_{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines.append(f"nstage{index} " + " ".join(f"b{index}_{bit}" for bit in range(4)) +
                     f" det{index} pa{index} dd{index} 0 pload{index} stage")
    lines += [".control", "op"]
    for index in range(len(HAND)):
        lines.append(f"print v(pload{index}) i(vpa{index}) i(vdd{index})")
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(model.SPICE_INIT + f"osdi {model.OSDI}\n")
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not model.TROUBLE.search(log), log[-2000:]
    found = dict(model.FIGURE.findall(log.replace("v(", "v_").replace("i(", "i_").replace(")", "")))
    figures = {}
    for index, point in enumerate(HAND):
        names = (f"v_pload{index}", f"i_vpa{index}", f"i_vdd{index}")
        assert all(name in found for name in names), f"ngspice printed no {names}: {log[-2000:]}"
        pload_dbm, ipa, idd = (float(found[name]) for name in names)
        figures[point] = (10 ** (pload_dbm / 10), -1e3 * ipa, -1e3 * idd)
    return figures


def misses(figures):
    """The HAND figures that the compiled model misses, as (point, quantity, model, hand)."""
    found = []
    for point, expected in HAND.items():
        for quantity, value, hand in zip(("load power", "drain rail", "core rail"), figures[point], expected):
            if not math.isclose(value, hand, rel_tol=HAND_TOLERANCE):
                found.append((point, quantity, value, hand))
    return found


def test_compiled_model_gives_the_hand_figures(tmp_path):
    assert misses(compiled_model_figures(tmp_path, CARD)) == []


@pytest.mark.parametrize("name, factor, quantities", [
    ("eta_net", 0.5, {"load power"}),
    ("idd_ref", 2.0, {"core rail"}),
    ("b_cond", 2.0, {"drain rail"}),
])
def test_a_factor_of_two_misses_the_hand_figures(tmp_path, name, factor, quantities):
    # a card that halves or doubles one term stands for a .va that does
    found = misses(compiled_model_figures(tmp_path, dict(CARD, **{name: CARD[name] * factor})))
    assert {quantity for _, quantity, _, _ in found} == quantities
    assert len(found) == 4 * len(quantities)


# KIT

def test_compose_stops_without_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    body = tmp_path / "deck.sp"
    body.write_text("title\nvx a 0 1\n.end\n")
    with pytest.raises(model.ModelError, match="PDK_ROOT is not set"):
        model.compose(body, "* header", "")


def test_bench_stops_without_pdk_root(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header"), SIGNOFF_NETLIST=str(tmp_path / "cells"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_VPA="1.2", SIGNOFF_TEMP="27")
    (tmp_path / "header").write_text(".temp 27\n")
    (tmp_path / "cells").write_text("")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr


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


def test_detector_slope_of_a_linear_detector():
    # 0.5 V of reading per volt of amplitude at 10 mW into 50 ohm (1 V peak): 0.5 V ln(10)/20 a dB
    params = dict(PARAMS, det_1=0.5, det_2=0.0, det_3=0.0)
    assert model.detector_slope_mv_per_db(params, 10e-3) == pytest.approx(57.565, abs=1e-3)
    assert model.detector_slope_mv_per_db(dict(params, det_1=1.0), 10e-3) == pytest.approx(115.13, abs=1e-2)


# STAGE

def test_stack_resistance_follows_the_gate_drive():
    params = dict(PARAMS, ron_cas=1.0, ron_sw=1.0, vt_sw=0.3, gate_high=1.8, gateb_high=1.8, gate_on=0.5, gateb_on=0.5)
    assert model.stack_resistance(params) == pytest.approx(2.0, rel=1e-12)
    # half the overdrive doubles the switch's share
    assert model.stack_resistance(dict(params, gate_high=1.05, gateb_high=1.05)) == pytest.approx(3.0, rel=1e-12)
    # gateb carries four fifths of the switch: its overdrive alone halved gives 1 + 1/0.6
    assert model.stack_resistance(dict(params, gateb_high=1.05)) == pytest.approx(1 + 1 / 0.6, rel=1e-12)
    # half the on-fraction doubles the whole stack's loss
    assert model.stack_resistance(dict(params, gate_on=0.25, gateb_on=0.25)) == pytest.approx(4.0, rel=1e-12)


def test_load_power_without_losses():
    params = dict(PARAMS, x_in=0.0, c_mid=1e-12, v_mid=0.0, g_b0=0.0, g_b1=0.0, g_b2=0.0, g_b3=0.0,
                  gate_on=0.5, gateb_on=0.5)
    constants = dict(CONSTANTS, a_ron=0.0, k_cv=0.0)
    # eta k_p vpa^2 / R: 0.7 * 0.96 * 1.44 / 16
    assert model.load_power(params, constants, 1.2, 0) == pytest.approx(0.06048, rel=1e-12)
    # the excess reactance divides by 1 + (X/R)^2
    assert model.load_power(dict(params, x_in=16.0), constants, 1.2, 0) == pytest.approx(0.06048 / 2, rel=1e-12)
    # an on-fraction of a quarter keeps sin^2(pi/4), half the power
    quarter = dict(params, gate_on=0.25, gateb_on=0.25)
    assert model.load_power(quarter, constants, 1.2, 0) == pytest.approx(0.06048 / 2, rel=1e-12)


def test_bank_loss_is_its_conductance_at_the_drain_swing():
    params = dict(PARAMS, c_mid=1e-12, v_mid=0.0, x_in=0.0)
    constants = dict(CONSTANTS, k_cv=0.0, k_bank=0.0)
    powers = model.stage_powers(params, constants, 1.2, 15)
    # |V_d1|^2 = 2 P_f R at X = 0, so the bank's resistance takes g R P_f
    g = sum(PARAMS[f"g_b{bit}"] for bit in range(4))
    assert powers["bank"] == pytest.approx(g * 16.0 * powers["fund"], rel=1e-12)
    assert model.stage_powers(params, constants, 1.2, 0)["bank"] == 0


def test_bank_turn_on_loss_is_its_share_of_the_bits_energy():
    params = dict(PARAMS, c_mid=1e-12, v_mid=0.0, **{f"g_b{bit}": 0.0 for bit in range(4)})
    constants = dict(CONSTANTS, k_cv=0.0, k_bank=0.5)
    powers = model.stage_powers(params, constants, 1.2, 8)
    v_on = 1.2 * (3.5 - 1.54 * 11.5 / 16) * (1 - 0.91 / (4.9 + 0.336))
    assert powers["cvb"] == pytest.approx(0.5 * 356e-15 * v_on ** 2 * 2.44e9, rel=1e-12)
    assert powers["cv"] == pytest.approx(0.5 * 3.9e-12 * v_on ** 2 * 2.44e9, rel=1e-12)
    free = model.stage_powers(params, dict(constants, k_bank=0.0), 1.2, 8)["fund"]
    assert free - powers["fund"] == pytest.approx(0.5 * powers["cvb"], rel=1e-9)


def test_common_node_loss():
    # rho = 1 - 0.5: 4 pF at 0.5 V over 2 at 2.44 GHz, and 8 mS at half of 1 V over 2
    params = dict(PARAMS, c_mid=4e-12, v_mid=1.0, g_mid=8e-3, b_mid=-0.5 * 2 * math.pi * 2.44e9 * 4e-12)
    assert model.common_node_loss(params) == pytest.approx(1.22e-3 + 1e-3, rel=1e-12)


def test_load_power_falls_with_code_above_the_optimum():
    # a bank whose loss steps are binary like its capacitance steps
    params = dict(PARAMS, **{f"g_b{bit}": 45e-6 * 2 ** bit for bit in range(4)})
    powers = [model.load_power(params, CONSTANTS, 1.2, code) for code in range(16)]
    assert all(later < earlier for earlier, later in zip(powers, powers[1:]))


# PEAK CASE

def test_peak_case_spans_twice_what_lets_the_row_fail():
    case, constants, scale, required = model.peak_case(PARAMS, CONSTANTS, 1.2, 7.0)
    powers = [model.load_power(case, constants, 1.2, code) for code in range(16)]
    span = 10 * math.log10(max(powers) / min(powers))
    assert int(np.argmax(powers)) == model.PEAK_CODE
    slope = model.detector_slope_mv_per_db(PARAMS, max(powers))
    # the slope is taken at the peak of the unscaled case, a few thousandths of a dB away
    assert required == pytest.approx(0.5 + 7.0 / slope, rel=1e-3)
    assert span == pytest.approx(model.PEAK_SPAN_FACTOR * required, rel=1e-6)
    assert scale > 1 and case["c_0"] > 0
    # the stack's energy capacitance keeps its ratio to the charge capacitance
    assert case["ce_0"] / case["c_0"] == pytest.approx(PARAMS["ce_0"] / PARAMS["c_0"], rel=1e-12)
    # a larger threshold asks for a wider span
    assert model.peak_case(PARAMS, CONSTANTS, 1.2, 14.0)[2] > scale


def test_peak_case_with_a_fit_that_holds_the_stack_share_at_zero():
    case, constants, _, _ = model.peak_case(PARAMS, dict(CONSTANTS, k_cv=0.0), 1.2, 7.0)
    assert constants["k_cv"] == CONSTANTS["k_bank"]
    powers = [model.load_power(case, constants, 1.2, code) for code in range(16)]
    assert int(np.argmax(powers)) == model.PEAK_CODE


def test_peak_case_that_cannot_be_built_stops():
    # no turn-on loss: no scale of the bank makes a peak
    with pytest.raises(model.ModelError, match="no scale"):
        model.peak_case(dict(PARAMS, **{f"g_b{bit}": 0.0 for bit in range(4)}),
                        dict(CONSTANTS, k_cv=0.0, k_bank=0.0), 1.2, 7.0)


# FIT

def synthetic_corners(constants):
    corners = {}
    for name, ron_sw, x_in, eta, vpa, scale in (("a", 0.8, 11.5, 0.71, 1.2, 1.0), ("b", 1.9, 14.6, 0.58, 1.1, 2.0),
                                                ("c", 0.45, 8.3, 0.82, 1.3, 0.6)):
        params = dict(PARAMS, ron_sw=ron_sw, x_in=x_in, eta_net=eta,
                      **{f"g_b{bit}": scale * PARAMS[f"g_b{bit}"] for bit in range(4)})
        table = {}
        for code in range(16):
            c_d = model.drain_capacitance(params, code)
            v_on = vpa * (constants["a_on"] - constants["b_on"] * x_in / params["r_in"]) * (1 - params["c_opt"] / c_d)
            powers = model.stage_powers(params, constants, vpa, code)
            load = eta * powers["fund"]
            drain = sum(powers.values()) + constants["b_cond"] * model.stack_resistance(params) / params["r_in"] * powers["fund"]
            table[code] = {"pout_dbm": 10 * math.log10(load / 1e-3), "drain_eff_pct": 100 * load / drain,
                           "vdrain_turn_on_v": v_on}
        corners[name] = (params, vpa, table)
    return corners


def test_fit_recovers_known_constants():
    found, record = model_fit.fit(synthetic_corners(CONSTANTS))
    for name, value in CONSTANTS.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name
    assert record["worst_pout_error_db"] < 1e-4
    assert record["worst_slope_error_db"] < 1e-4


def test_fit_sees_twice_the_power_constant():
    found, _ = model_fit.fit(synthetic_corners(dict(CONSTANTS, k_p=2 * CONSTANTS["k_p"])))
    assert found["k_p"] == pytest.approx(2 * CONSTANTS["k_p"], rel=1e-4)


def test_fit_holds_a_negative_share_at_zero():
    # transistors made by a law whose stack gives power back at turn-on
    found, record = model_fit.fit(synthetic_corners(dict(CONSTANTS, k_cv=-0.05)))
    assert found["k_cv"] == 0 and record["held_at_zero"] == ["k_cv"]
    assert found["k_bank"] > 0
    assert record["worst_pout_error_db"] < 0.01


def test_fit_that_does_not_converge_stops(monkeypatch):
    monkeypatch.setattr(model_fit, "ITERATIONS", 1)
    with pytest.raises(model_fit.FitError, match="did not converge"):
        model_fit.fit(synthetic_corners(CONSTANTS))


def test_fit_with_a_residual_out_of_bounds_stops():
    corners = synthetic_corners(CONSTANTS)
    # code 15 at one corner 1 dB low: the law cannot follow it
    corners["b"][2][15]["pout_dbm"] -= 1.0
    with pytest.raises(model_fit.FitError, match="out of bounds"):
        model_fit.fit(corners)


def test_fit_record_gives_both_slopes():
    _, record = model_fit.fit(synthetic_corners(CONSTANTS))
    corners = synthetic_corners(CONSTANTS)
    table = corners["a"][2]
    assert record["code_slope"]["a"]["transistors_db"] == pytest.approx(table[0]["pout_dbm"] - table[15]["pout_dbm"],
                                                                       abs=1e-4)
    assert record["code_slope"]["a"]["model_db"] == pytest.approx(record["code_slope"]["a"]["transistors_db"], abs=1e-4)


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


# SIGNOFF RUNS

def point_runs(tmp_path, codes=(0, 15), corners=("tt", "ss_hot")):
    """Run folders of model_point under tmp_path/spec, each log with its figures."""
    for corner in corners:
        for code in codes:
            folder = tmp_path / "spec" / "model_point" / f"{corner}_code_{float(code)}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"pout_dbm = {13.5 - 0.01 * code}\ndrain_eff_pct = 38.1\n"
                                            f"vdrain_turn_on_v = {2.2 + 0.01 * code}\n")


def test_collect_reads_each_run_from_its_log(tmp_path):
    point_runs(tmp_path)
    stdout = (CASES / "signoff_points.txt").read_text()
    found = model_fit.collect(stdout, "model_point", ("tt", "ss_hot"), (("code", (0, 15)),), tmp_path)
    assert found[("tt", (("code", 15.0),))] == {"pout_dbm": 13.35, "drain_eff_pct": 38.1, "vdrain_turn_on_v": 2.35}
    assert found[("ss_hot", (("code", 0.0),))]["pout_dbm"] == 13.5
    assert model_fit.corner_points(found, "tt")[15]["vdrain_turn_on_v"] == 2.35


def test_collect_stops_on_a_failed_run(tmp_path):
    point_runs(tmp_path)
    stdout = (CASES / "signoff_points_failed.txt").read_text()
    with pytest.raises(model_fit.FitError, match="ss_hot code=15: ngspice: exit code 1"):
        model_fit.collect(stdout, "model_point", ("tt", "ss_hot"), (("code", (0, 15)),), tmp_path)


def test_collect_stops_on_a_missing_run(tmp_path):
    point_runs(tmp_path)
    stdout = (CASES / "signoff_points.txt").read_text()
    with pytest.raises(model_fit.FitError, match="ff_cold code=0: no line"):
        model_fit.collect(stdout, "model_point", ("tt", "ss_hot", "ff_cold"), (("code", (0, 15)),), tmp_path)


def test_a_figure_printed_twice_is_not_read(tmp_path):
    point_runs(tmp_path)
    log = tmp_path / "spec" / "model_point" / "tt_code_0.0" / "run.log"
    log.write_text(log.read_text() + "pout_dbm = 12.0\n")
    found = model_fit.collect((CASES / "signoff_points.txt").read_text(), "model_point", ("tt", "ss_hot"),
                              (("code", (0, 15)),), tmp_path)
    with pytest.raises(model_fit.FitError, match="no single pout_dbm"):
        model_fit.corner_points(found, "tt")


def test_sim_command_takes_the_corners_from_signoff():
    command = model_fit.sim_command(model_fit.CONFIG, "model_point", ("tt", "ff_cold"), (("code", (0, 15)),),
                                    True, 2, "build/x")
    assert command == ["signoff", "sim", "sizing/model_fit.toml", "model_point", "--corner", "tt,ff_cold",
                       "--samples", "0", "-j", "2", "--at", "code=0,15", "--schematic", "--out", "build/x"]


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


def test_transistor_deck_is_the_search_benchs_circuit():
    # the model bench's own copy differs from the search bench only in its probes and its end
    search = (ROOT / "benches" / "search.sp").read_text()
    own = (ROOT / "benches" / "model" / "transistors.sp").read_text()
    circuit = search[search.index("* SUPPLIES"):search.index("* CASCODE THRESHOLD")]
    assert circuit in own


def test_block_check_refuses_a_bank_bit_with_no_loss():
    with pytest.raises(model.ModelError, match="bit 2 of the bank"):
        model.check_blocks(dict(PARAMS, g_b2=-1e-6))
    with pytest.raises(model.ModelError, match="threshold"):
        model.check_blocks(dict(PARAMS, vt_sw=1.9))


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


# SUPPLY MODE

@pytest.mark.parametrize("text, message", [("", "--at kept"), ("three", "--at kept"), ("16", "not a code"),
                                           ("2.5", "not a code")])
def test_kept_code_from_signoff_is_refused(monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_KEPT", text)
    with pytest.raises(model.ModelError, match=message):
        model.kept_from_environment()


def test_kept_code_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_KEPT", "3.0")
    assert model.kept_from_environment() == 3


def test_block_figures_of_a_stage_with_no_power(capsys):
    # a switch that never turns on: the printed load power floors at 1 pW, as the model's pload does
    model.say_blocks(dict(PARAMS, gate_on=0.0, gateb_on=0.0, gate_high=0.0, gateb_high=0.0, q_b3=27.0, r_b3=7.5),
                     CONSTANTS, 1.2)
    printed = capsys.readouterr().out
    assert "model_code0_dbm = -90.0000" in printed

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import calmap  # noqa: E402
import records  # noqa: E402
import waveforms  # noqa: E402

CASES = ROOT / "tests" / "cases"
POINT = (1.8, 1.2, 27)
# Block parameters and constants of a made-up point, near tt's
PARAMS = {
    "vdd_ref": 1.8, "r_in": 16.0, "x_in": 11.5, "eta_net": 0.7, "eta_tc": 0.0, "ron_cas": 1.45, "ron_sw": 0.8,
    "vt_sw": 0.17, "cas_vdd": -1.0, "ron_tc": 0.0035, "gate_high": 1.6, "gateb_high": 1.55, "gate_on": 0.51,
    "gateb_on": 0.5, "c_0": 4.9e-12, "c_b0": 42e-15, "c_b1": 84e-15, "c_b2": 168e-15, "c_b3": 336e-15,
    "ce_0": 3.9e-12, "ce_b0": 46e-15, "ce_b1": 92e-15, "ce_b2": 182e-15, "ce_b3": 356e-15,
    "g_b0": 45e-6, "g_b1": 90e-6, "g_b2": 180e-6, "g_b3": 360e-6, "c_opt": 0.91e-12, "c_mid": 3.3e-12,
    "v_mid": 1.5, "g_mid": 6.5e-3, "b_mid": -60e-3, "idd_ref": 12.6e-3, "det_0": 0.19, "det_1": 0.38,
    "det_2": 0.17, "det_3": -0.037,
}
CONSTANTS = {"k_p": 0.96, "a_ron": 3.4, "k_cv": 0.0, "k_bank": 0.4, "a_on": 3.5, "b_on": 1.54, "b_cond": 0.6}


def search_result(code0=10.0, peak=5, pout=12.25):
    """A model search whose slots rise by 0.5 dB a code from code0 up to the peak code and fall after it."""
    slots = {code: code0 + 0.5 * min(code, 2 * peak - code) for code in range(16)}
    best = max(slots, key=slots.get)
    return {"slots": slots, "best_code": best, "best_dbm": slots[best], "cal_code": 4, "pout_dbm": pout,
            "cal_error_db": slots[best] - pout, "cycles": 16}


# ROWS

def test_calibration_gain_is_calibrated_less_code_0():
    # code 0's slot 10.0 dBm, calibrated 12.25 dBm: 2.25 dB gained, and 12.5 - 12.25 dB of error
    row = calmap.point_row(POINT, search_result(), 1e-2)
    assert row["cal_gain_db"] == pytest.approx(2.25, abs=1e-12)
    assert row["cal_error_db"] == pytest.approx(0.25, abs=1e-12)
    assert row["code0_slot_dbm"] == 10.0
    assert (row["best_code"], row["best_dbm"], row["cal_code"]) == (5, 12.5, 4)
    # a search that keeps a code below code 0's slot loses
    assert calmap.point_row(POINT, search_result(pout=9.5), 1e-2)["cal_gain_db"] == pytest.approx(-0.5, abs=1e-12)


def test_model_code_0_power_in_dbm():
    assert calmap.point_row(POINT, search_result(), 1e-2)["model_code0_dbm"] == pytest.approx(10.0, abs=1e-12)
    assert calmap.point_row(POINT, search_result(), 2e-2)["model_code0_dbm"] == pytest.approx(13.0103, abs=1e-4)


@pytest.mark.parametrize("garble", [
    lambda result: result.pop("pout_dbm"),
    lambda result: result["slots"].pop(9),
    lambda result: result["slots"].update({3: math.nan}),
    lambda result: result.update(pout_dbm=math.inf),
    lambda result: result.update(cal_code=16),
    lambda result: result.update(cal_code=True),
    lambda result: result.update(best_code=4),
    lambda result: result.update(best_dbm=12.0),
    lambda result: result.update(cal_error_db=-0.25),
    lambda result: result.update(cycles=0),
    lambda result: result.update(slots=[10.0] * 16),
])
def test_garbled_search_result_is_refused(garble):
    result = search_result()
    garble(result)
    with pytest.raises(calmap.CalmapError):
        calmap.point_row(POINT, result, 1e-2)


def test_model_power_of_zero_is_refused():
    with pytest.raises(calmap.CalmapError, match="no value in dBm"):
        calmap.point_row(POINT, search_result(), 0.0)


# GRID FROM SIGNOFF

def grid_run(tmp_path, garble=None, fail=None, drop=None):
    """signoff sim's report of the model_own grid and each run's log under tmp_path, with one point's
    log garbled, one run failed and one left out where asked."""
    lines = []
    for point in calmap.GRID:
        vdd, vpa, temp = point
        folder = f"tt_vdd_{float(vdd)}_vpa_{float(vpa)}_temp_{float(temp)}"
        head = f"model_own tt vdd={float(vdd)} vpa={float(vpa)} temp={float(temp)}"
        if point == drop:
            continue
        if point == fail:
            lines.append(f"{head}: the command of bench model_own exited with 1: model: ngspice failed on search")
            continue
        result = search_result()
        figures = {f"model_slot{code}_dbm": value for code, value in result["slots"].items()}
        figures.update(model_best_code=result["best_code"], model_cal_code=result["cal_code"],
                       model_pout_dbm=result["pout_dbm"], model_search_cycles=16, model_code0_dbm=10.0)
        if point == garble:
            del figures["model_slot9_dbm"]
        (tmp_path / "spec" / "model_own" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "model_own" / folder / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures.items()))
        lines.append(f"{head}: " + ", ".join(f"{name}={value}" for name, value in list(figures.items())[:3]) +
                     " and 19 more")
    return "\n".join([*lines, "Not a sign-off."]) + "\n"


def test_grid_rows_from_signoff(tmp_path):
    rows = calmap.grid_rows(grid_run(tmp_path), tmp_path)
    assert [(row["vdd"], row["vpa"], row["temp"]) for row in rows] == list(calmap.GRID)
    assert all(row["status"] == "ok" for row in rows)
    assert rows[0]["cal_gain_db"] == pytest.approx(2.25, abs=1e-12)
    assert rows[0]["model_code0_dbm"] == pytest.approx(10.0, abs=1e-12)


def test_grid_rows_keep_failed_points(tmp_path):
    stdout = grid_run(tmp_path, garble=(1.62, 1.3, 125), fail=(1.98, 1.1, -40), drop=(1.8, 1.2, 27))
    rows = {(row["vdd"], row["vpa"], row["temp"]): row for row in calmap.grid_rows(stdout, tmp_path)}
    assert [point for point, row in rows.items() if row["status"] == "failed"] == [
        (1.62, 1.3, 125), (1.8, 1.2, 27), (1.98, 1.1, -40)]
    assert "model_slot9_dbm" in rows[(1.62, 1.3, 125)]["error"]
    assert "ngspice failed on search" in rows[(1.98, 1.1, -40)]["error"]
    assert "no run" in rows[(1.8, 1.2, 27)]["error"]
    calmap.write_table(tmp_path / "calmap.csv", list(rows.values()), ["signoff", "sim"])
    assert len(calmap.read_table(tmp_path / "calmap.csv")) == 27


def test_grid_command_takes_the_corner_from_signoff():
    command = calmap.grid_command(True, 2, "build/calmap")
    assert command[:6] == ["signoff", "sim", "sizing/model_fit.toml", "model_own", "--corner", "tt"]
    assert "vdd=1.62,1.8,1.98" in command and "vpa=1.1,1.2,1.3" in command and "temp=-40,27,125" in command
    assert "--schematic" in command


def test_an_unforeseen_exception_is_named():
    row = calmap.failed_row(POINT, KeyError("PDK_ROOT"))
    assert row["error"] == "KeyError: 'PDK_ROOT'"
    assert calmap.failed_row(POINT, calmap.CalmapError("no pload"))["error"] == "no pload"


def test_main_writes_failed_points_and_exits_non_zero(tmp_path, monkeypatch):
    stdout = grid_run(tmp_path / "work", garble=(1.62, 1.3, 125))
    monkeypatch.setattr(calmap.model_fit, "run_signoff", lambda command: stdout)
    monkeypatch.setattr(calmap.model, "read_fit", lambda: dict(CONSTANTS))
    monkeypatch.setattr(calmap.model, "OSDI", tmp_path / "model.osdi")
    (tmp_path / "model.osdi").write_text("")
    monkeypatch.setattr(calmap, "plot", lambda rows, path: path.write_text("plot"))
    assert calmap.main(["--work", str(tmp_path / "work"), "--out", str(tmp_path)]) == 1
    table = calmap.read_table(tmp_path / "calmap.csv")
    assert [(row["vdd"], row["vpa"], row["temp"]) for row in table if row["status"] == "failed"] == [(1.62, 1.3, 125)]
    assert "run: signoff sim sizing/model_fit.toml model_own --corner tt" in (tmp_path / "calmap.csv").read_text()


def test_missing_fit_writes_no_table(tmp_path, monkeypatch):
    def missing():
        raise calmap.model.ModelError("cannot read the model's fit")
    monkeypatch.setattr(calmap.model, "read_fit", missing)
    assert calmap.main(["--work", str(tmp_path / "work"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "calmap.csv").exists()


# TABLE

def test_table_round_trip_and_generator_line(tmp_path):
    rows = [calmap.point_row(point, search_result(), 1e-2) for point in calmap.GRID]
    rows[4] = calmap.failed_row(calmap.GRID[4], "ngspice failed on det (exit status 1), with, commas")
    calmap.write_table(tmp_path / "calmap.csv", rows[::-1])
    text = (tmp_path / "calmap.csv").read_text()
    assert text.startswith("# generated by sizing/calmap.py (make calmap): the calibration search on the Verilog-A model")
    assert "1.62, 1.80, 1.98 V by vpa 1.1, 1.2, 1.3 V by -40, 27, 125 C" in text.splitlines()[0]
    table = calmap.read_table(tmp_path / "calmap.csv")
    assert [(row["vdd"], row["vpa"], row["temp"]) for row in table] == list(calmap.GRID)
    assert table[4]["status"] == "failed" and table[4]["error"] == "ngspice failed on det (exit status 1), with, commas"
    assert table[0]["pout_dbm"] == pytest.approx(12.25) and table[0]["cal_code"] == 4


def test_case_with_a_failed_point_is_read():
    table = calmap.read_table(CASES / "calmap_failed.csv")
    failed = [row for row in table if row["status"] == "failed"]
    assert [(row["vdd"], row["vpa"], row["temp"]) for row in failed] == [(1.98, 1.3, 125)]


@pytest.mark.parametrize("case, message", [
    ("calmap_garbled.csv", "garbled"),
    ("calmap_duplicate.csv", "twice"),
    ("calmap_short.csv", "no row at 1 grid points"),
    ("calmap_no_generator.csv", "does not start"),
    ("calmap_failed_with_figures.csv", "holds figures"),
    ("calmap_off_grid.csv", "off the grid"),
    ("calmap_code_16.csv", "outside 0 to 15"),
    ("calmap_missing.csv", "cannot read"),
])
def test_garbled_table_is_refused(case, message):
    with pytest.raises(calmap.CalmapError, match=message):
        calmap.read_table(CASES / case)


def test_write_refuses_a_row_without_status(tmp_path):
    with pytest.raises(calmap.CalmapError, match="neither ok nor failed"):
        calmap.write_table(tmp_path / "calmap.csv", [{"vdd": 1.8, "vpa": 1.2, "temp": 27}])


# SUPPLY MODULATION

def supply_vectors(kept, scale=1.0, current_sign=1.0):
    """The sweep's vectors from the model's law, each rail drawing twice its load power."""
    vpa = np.array(records.VPA_SWEEP)
    vectors = {"vpa": vpa}
    for code, suffix in ((0, "zero"), (kept, "kept")):
        power = np.array([records.model.load_power(PARAMS, CONSTANTS, value, code) for value in vpa]) * scale
        vectors[f"pload_{suffix}"] = 10 * np.log10(power / 1e-3)
        vectors[f"ipa_{suffix}"] = current_sign * 2 * power / vpa
    return vectors


def test_supply_rows_known_answer():
    rows = records.supply_rows(supply_vectors(3), PARAMS, CONSTANTS, 3)
    assert [row["vpa_v"] for row in rows] == list(records.VPA_SWEEP)
    assert all(row["drain_eff_code0_pct"] == pytest.approx(50.0) for row in rows)
    assert all(row["drain_eff_kept_pct"] == pytest.approx(50.0) for row in rows)
    # load power against the law: the square of vpa
    assert rows[-1]["pload_code0_dbm"] - rows[0]["pload_code0_dbm"] == pytest.approx(20 * math.log10(1.3 / 1.1), abs=1e-9)
    # a larger code above the optimum gives less
    assert all(row["pload_kept_dbm"] < row["pload_code0_dbm"] for row in rows)


@pytest.mark.parametrize("vectors, message", [
    (supply_vectors(3, scale=2.0), "apart"),
    (supply_vectors(3, current_sign=-1.0), "less than the load power"),
    ({**supply_vectors(3), "vpa": np.array(records.VPA_SWEEP[:-1])}, "sweep's vpa"),
    ({key: value for key, value in supply_vectors(3).items() if key != "ipa_kept"}, "no vector ipa_kept"),
])
def test_supply_rows_refuse(vectors, message):
    with pytest.raises(records.RecordError, match=message):
        records.supply_rows(vectors, PARAMS, CONSTANTS, 3)


def test_supply_rows_refuse_the_wrong_kept_code():
    # the kept stage's vectors at code 3 read as code 8
    with pytest.raises(records.RecordError, match="apart"):
        records.supply_rows(supply_vectors(3), PARAMS, CONSTANTS, 8)


def test_supply_vectors_from_a_log():
    figures = {f"param_{name}": [value] for name, value in PARAMS.items()}
    for name in records.model.SUPPLY_VECTORS:
        figures.update({f"supply_{name}_{index}": [float(index)] for index in range(3)})
    vectors, params = records.supply_vectors(figures)
    assert vectors["ipa_kept"].tolist() == [0.0, 1.0, 2.0]
    assert params["ce_0"] == PARAMS["ce_0"]
    figures.pop("supply_vpa_1")
    with pytest.raises(records.RecordError, match="not 0 to"):
        records.supply_vectors(figures)
    figures.pop("param_g_b3")
    with pytest.raises(records.RecordError, match="g_b3"):
        records.supply_vectors(figures)


# CROSSINGS

def crossing_run(tmp_path, model_dbm=12.31, transistor_dbm=12.12, error=None):
    """signoff sim's report of the model bench at both crossings and each run's log, the second run
    failed; error sets the first's pout_error_db."""
    figures = {"model_cal_code": 0, "model_pout_dbm": model_dbm, "transistor_cal_code": 1,
               "transistor_pout_dbm": transistor_dbm,
               "pout_error_db": abs(model_dbm - transistor_dbm) if error is None else error}
    (tmp_path / "spec" / "model" / "ss_cold_low").mkdir(parents=True)
    (tmp_path / "spec" / "model" / "ss_cold_low" / "command.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return ("model ss_cold_low: model_cal_code=0, model_pout_dbm=12.31 and 30 more\n"
            "model ff_hot_low: the command of bench model exited with 1: model: done never rises\nNot a sign-off.\n")


def test_crossing_rows_known_answer(tmp_path):
    rows = records.crossing_rows(crossing_run(tmp_path), tmp_path, records.crossing_table())
    assert rows[0]["status"] == "ok" and rows[0]["pout_error_db"] == pytest.approx(0.19, abs=1e-9)
    assert (rows[0]["process"], rows[0]["vdd"], rows[0]["vpa"], rows[0]["temp"]) == ("ss", 1.62, 1.1, -40)
    assert rows[1]["status"] == "failed" and "done never rises" in rows[1]["error"]
    records.write_crossings(tmp_path / "crossings.csv", rows, ["signoff", "sim", "x"], "every cell as its schematic")
    lines = (tmp_path / "crossings.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by sizing/records.py") and lines[0].endswith("run: signoff sim x")
    assert lines[2] == "ss_cold_low,ss,1.62,1.10,-40,ok,0,12.310,1,12.120,0.190,"
    assert lines[3].startswith("ff_hot_low,ff,1.62,1.10,125,failed,,,,,,")


def test_crossing_with_a_wrong_difference_is_refused(tmp_path):
    # a difference printed with its sign swapped or halved is not the figures' own
    rows = records.crossing_rows(crossing_run(tmp_path, error=0.095), tmp_path, records.crossing_table())
    assert rows[0]["status"] == "failed" and "not the difference" in rows[0]["error"]


def test_crossing_table_refuses_an_unknown_crossing():
    with pytest.raises(records.RecordError, match="nokit_cold"):
        records.crossing_table(("ss_cold_low", "nokit_cold"))


def test_kept_code_from_the_map():
    assert records.kept_code(CASES / "calmap_failed.csv") == 2


def test_kept_code_from_a_failed_point_is_refused():
    with pytest.raises(records.RecordError, match="failed point"):
        records.kept_code(CASES / "calmap_failed_tt.csv")


# WAVEFORMS

def sine_run(stop):
    time = np.arange(0, stop, 1e-12)
    return {"time": time, "vdrain": 1.2 + np.sin(2 * np.pi * 2.44e9 * time), "vgate": 0.9 + 0 * time}


def test_three_periods_from_the_start():
    moments, drain, gate = waveforms.periods(sine_run(70e-9), 60e-9)
    assert moments[0] == 60e-9
    assert moments[-1] - moments[0] == pytest.approx(3 / 2.44e9, rel=1e-12)
    # three whole periods of the sine: its mean is its offset
    assert np.trapezoid(drain, moments) / (moments[-1] - moments[0]) == pytest.approx(1.2, abs=1e-4)
    assert np.all(gate == 0.9)


def test_run_that_ends_inside_the_periods_is_refused():
    with pytest.raises(waveforms.WaveformError, match="not"):
        waveforms.periods(sine_run(61e-9), 60e-9)


def test_run_without_the_gate_is_refused():
    run = sine_run(70e-9)
    run.pop("vgate")
    with pytest.raises(waveforms.WaveformError, match="vgate"):
        waveforms.periods(run, 60e-9)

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
    "r_in": 16.0, "x_in": 11.5, "eta_net": 0.7, "eta_tc": 0.0, "ron_ref": 2.4, "ron_vdd": 0.0, "ron_tc": 0.0,
    "c_0": 4.4e-12, "c_b0": 45e-15, "c_b1": 95e-15, "c_b2": 185e-15, "c_b3": 350e-15, "c_opt": 0.92e-12,
    "idd_ref": 14e-3, "det_0": 0.1, "det_1": 0.6, "det_2": 0.0, "det_3": 0.0,
}
CONSTANTS = {"k_p": 0.96, "a_ron": 3.4, "k_cv": 0.16, "a_on": 3.5, "b_on": 1.54, "b_cond": 0.33}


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


# FAILURES

def raising_runner(point, work, netlist, constants):
    if point == (1.98, 1.1, -40):
        raise RuntimeError("ngspice failed on search (singular matrix), at line 7")
    return calmap.point_row(point, search_result(), 1e-2)


def fake_search(folder, header, netlist, card):
    """The model search's figures, garbled at vdd 1.62 V, vpa 1.3 V and 125 C."""
    result = search_result()
    if all(line in header.splitlines() for line in (".temp 125", ".param vdd=1.62", ".param vpa=1.3")):
        result["slots"].pop(0)
    return result


@pytest.fixture
def stand_ins(tmp_path, monkeypatch):
    """run_point with the block benches and the model search stood in for, so no ngspice runs."""
    monkeypatch.setattr(calmap.model, "read_fit", lambda: dict(CONSTANTS))
    monkeypatch.setattr(calmap.model_fit, "corner_netlist", lambda: "")
    monkeypatch.setattr(calmap.model, "OSDI", tmp_path / "model.osdi")
    (tmp_path / "model.osdi").write_text("")
    monkeypatch.setattr(calmap.sweep, "kit_models", lambda process, res, cap: f"* {process} {res} {cap}")
    monkeypatch.setattr(calmap.model, "blocks", lambda header, netlist, folder: dict(PARAMS))
    monkeypatch.setattr(calmap.model, "model_search", fake_search)
    monkeypatch.setattr(calmap, "plot", lambda rows, path: path.write_text("plot"))
    return tmp_path


def test_a_failing_point_stays_in_the_table(tmp_path):
    # run_point turns every failure into a failed row; a runner that raises stands for a crashed worker
    rows = calmap.run_grid(calmap.GRID, tmp_path, "", {}, 1, runner=raising_runner)
    calmap.write_table(tmp_path / "calmap.csv", rows)
    table = calmap.read_table(tmp_path / "calmap.csv")
    assert len(table) == 27
    failed = [row for row in table if row["status"] == "failed"]
    assert [(row["vdd"], row["vpa"], row["temp"]) for row in failed] == [(1.98, 1.1, -40)]
    assert "singular matrix" in failed[0]["error"]
    assert all(row["cal_gain_db"] == pytest.approx(2.25, abs=1e-3) for row in table if row["status"] == "ok")


def test_run_point_records_an_error_as_a_failed_row(tmp_path, monkeypatch):
    # the kit's library has no section nokit: the header fails before any simulation
    monkeypatch.setattr(calmap, "PROCESS", "nokit")
    row = calmap.run_point((1.8, 1.2, 27), tmp_path, "", dict(CONSTANTS))
    assert row["status"] == "failed" and "nokit" in row["error"]


def test_an_unforeseen_exception_is_named():
    row = calmap.failed_row(POINT, KeyError("PDK_ROOT"))
    assert row["error"] == "KeyError: 'PDK_ROOT'"
    assert calmap.failed_row(POINT, calmap.CalmapError("no pload"))["error"] == "no pload"


def test_a_garbled_result_is_a_failed_row_and_the_exit_non_zero(stand_ins):
    assert calmap.main(["--work", str(stand_ins / "work"), "--out", str(stand_ins), "--jobs", "2"]) == 1
    table = calmap.read_table(stand_ins / "calmap.csv")
    failed = [row for row in table if row["status"] == "failed"]
    assert [(row["vdd"], row["vpa"], row["temp"]) for row in failed] == [(1.62, 1.3, 125)]
    assert "not 0 to 15" in failed[0]["error"]
    good = [row for row in table if row["status"] == "ok"]
    assert len(good) == 26
    # the model's law at code 0 for the made-up parameters, at each point's vpa
    for row in good:
        law = calmap.model.load_power(PARAMS, CONSTANTS, row["vpa"], 0)
        assert row["model_code0_dbm"] == pytest.approx(10 * math.log10(law / 1e-3), abs=1e-3)
    assert (stand_ins / "calmap.png").read_text() == "plot"


def test_all_points_good_exit_zero(stand_ins, monkeypatch):
    monkeypatch.setattr(calmap.model, "model_search", lambda *arguments: search_result())
    assert calmap.main(["--work", str(stand_ins / "work"), "--out", str(stand_ins), "--jobs", "1"]) == 0
    assert all(row["status"] == "ok" for row in calmap.read_table(stand_ins / "calmap.csv"))


def test_missing_fit_writes_no_table(stand_ins, monkeypatch):
    def missing():
        raise calmap.model.ModelError("cannot read the model's fit")
    monkeypatch.setattr(calmap.model, "read_fit", missing)
    assert calmap.main(["--work", str(stand_ins / "work"), "--out", str(stand_ins)]) == 1
    assert not (stand_ins / "calmap.csv").exists()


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

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "search_post.py"
SINE_DECK = ROOT / "tests" / "cases" / "rawfile_sine.sp"
FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$")

sys.path.insert(0, str(ROOT / "benches"))

import rawfile  # noqa: E402

# Product constants
FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
WINDOW = 24 * PERIOD
SLOT_DELAY = 5e-9
FINAL_DELAY = 15e-9

# Timing of the synthetic search: rising clk edges at 5 ns + k 25 ns, rst_n high at power-up, low
# from 20 ns and released at 70 ns, between a falling and a rising edge, so that a falling edge taken
# for a rising one moves every slot and the cycle count.
CLOCK = 25e-9
FIRST_EDGE = 5e-9
LAST_EDGE_IN_RESET = 55e-9
RESET_FALL = 20e-9
RELEASE = 70e-9
LOGIC_DELAY = 0.3e-9
RAMP = 50e-12
SUPPLY_RAMP = 2e-9
VDD = 1.8
STEP = PERIOD / 40
STOP = 490e-9
SEED = 7

# vout amplitude outside the measured windows, far from every code's
FILLER = 0.2
# Slot power peaks at code 6, 0.05 dB per code squared
PEAK_DBM = 13.5
SLOT_DBM = {code: PEAK_DBM - 0.05 * (code - 6) ** 2 for code in range(16)}
DRAIN_POWER = 0.06
TOTAL_POWER = 0.085
# Peak of each stress vector in the final window; negative is a negative peak
STRESS_PEAKS = {"vds_hv_cascode": 3.0, "vds_hv_bank": 4.0, "vdg_hv_cascode": 2.5, "vdg_hv_bank": -4.5,
                "vds_sw_switch": 1.2, "vdg_sw_switch": -1.6}
SEARCH_SPIKE = 7.0
SWITCH_SPIKE = 1.9
# Outside the search: before the edge that starts code 0's slot
START_UP_SPIKE = 9.0

# One RF period of the stack's nodes, in ps: the switch gate's 0.5 V crossings at 10 and 255.9 ps
# (60% duty), v(mid) at its highest while the gate is high from 110 to 130 ps, where the drain is at
# 0.45 V; v(mid) is higher still while the gate rises or falls.
GATE = [(0, 0), (35, 1.75), (230.9, 1.75), (265.9, 0)]
MID = [(0, 0.9), (10, 0.9), (30, 0.2), (100, 0.2), (110, 0.35), (130, 0.35), (140, 0.2), (160, 0.2), (170, 0.3),
       (190, 0.3), (200, 0.2), (240, 0.2), (265.9, 0.9)]
DRAIN = [(0, 1.6), (25, 1.6), (45, 0.2), (90, 0.2), (100, 0.45), (140, 0.45), (150, 0.2), (160, 0.2), (170, 0.6),
         (190, 0.6), (200, 0.2), (235, 0.2), (300, 3.2), (330, 3.2), (380, 1.6)]
# v(mid) higher at 170 to 190 ps, where the drain is at 0.6 V
LATE_PEAK = [(0, 0.9), (10, 0.9), (30, 0.2), (100, 0.2), (110, 0.3), (130, 0.3), (140, 0.2), (160, 0.2), (170, 0.35),
             (190, 0.35), (200, 0.2), (240, 0.2), (265.9, 0.9)]
VDD_RIPPLE = 0.02
# better is high across these rising clk edges (rising_edge numbering) and in one gap between edges
BETTER_EDGES = (0, 1, 2, 7, 16, 17)


def rising_edge(k):
    """The k-th rising clk edge after the release, k from 1; k = 0 is the last edge before it."""
    return LAST_EDGE_IN_RESET + k * CLOCK


def amplitude(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def dbm_of_amplitude(value):
    return 10 * np.log10(value ** 2 / 100 / 1e-3)


# SYNTHETIC SEARCH

def logic(time, supply, start_level, changes):
    """Logic node at start_level that switches at the given times with linear ramps centred on them."""
    points = [(0.0, start_level)]
    for when, level in sorted(changes):
        points += [(when - RAMP / 2, points[-1][1]), (when + RAMP / 2, level)]
    moments, levels = zip(*points)
    return supply * np.interp(time, moments, levels)


def periodic(time, template):
    """The template of one RF period, in ps, repeated from t = 0."""
    moments, levels = zip(*template, (PERIOD * 1e12, template[0][1]))
    return np.interp(np.mod(time, PERIOD) * 1e12, moments, levels)


def breakpoints(stop):
    """Every corner of the periodic templates, so that the samples hold them exactly."""
    corners = np.unique([moment for template in (GATE, MID, DRAIN, LATE_PEAK) for moment, _ in template])
    starts = np.arange(0, stop, PERIOD)
    return (starts[:, None] + corners[None, :] * 1e-12).ravel()


def search_run(slot_dbm=SLOT_DBM, codes=range(1, 16), cal_code=6, final_amplitude=None, done_edge=16,
               stop=STOP, harmonics=(0.0, 0.0), stress=STRESS_PEAKS, inverted_clock=False, swapped_reset=False,
               tail=None, mid=MID, logic_delay=LOGIC_DELAY, reset_code=0):
    """Vectors of a search whose code k holds load power slot_dbm[k] in its slot, and a filler elsewhere;
    reset_code is on the bits from the start until the first edge after the release.
    tail is (k, fraction): the amplitude in slot k starts that fraction high and falls linearly to its value."""
    if final_amplitude is None:
        final_amplitude = amplitude(slot_dbm[cal_code])
    done = rising_edge(done_edge) + logic_delay if done_edge else None
    # each slot starts at its code edge, logic_delay after the clk edge; the reset code holds from reset
    windows = [(rising_edge(k) + (logic_delay if k else 0) + SLOT_DELAY, amplitude(slot_dbm[code]))
               for k, code in enumerate((reset_code, *codes))]
    if done:
        windows.append((done + FINAL_DELAY, final_amplitude))
    final_start = done + FINAL_DELAY if done else stop

    rng = np.random.default_rng(SEED)
    grid = np.arange(0, stop, STEP) + rng.uniform(-0.3, 0.3, int(np.ceil(stop / STEP))) * STEP
    bounds = [moment for start, _ in windows for moment in (start, start + WINDOW) if moment < stop]
    moments = breakpoints(stop)
    time = np.union1d(np.clip(grid, 0, stop), [*bounds, *moments[moments < stop], stop])
    omega_t = 2 * np.pi * FREQUENCY * time

    envelope = np.full_like(time, FILLER)
    for start, value in windows:
        envelope[(time >= start) & (time <= start + WINDOW)] = value
    if tail:
        start = rising_edge(tail[0]) + (logic_delay if tail[0] else 0) + SLOT_DELAY
        inside = (time >= start) & (time <= start + WINDOW)
        envelope[inside] *= 1 + tail[1] * (1 - (time[inside] - start) / WINDOW)
    second, third = harmonics
    vout = envelope * (np.sin(omega_t) + second * np.sin(2 * omega_t + 0.7) + third * np.sin(3 * omega_t + 1.1))

    # Ripple in the final window only, where no logic edge is read
    supply_ripple = np.where(time > final_start - 1e-9, VDD_RIPPLE / 2 * np.sin(2 * omega_t), 0)
    supply = VDD * np.minimum(time / SUPPLY_RAMP, 1) + supply_ripple
    rises = np.arange(FIRST_EDGE, stop, CLOCK)
    clock_level = 1 if inverted_clock else 0
    clock_changes = [(rise, 1 - clock_level) for rise in rises] + [(rise + CLOCK / 2, clock_level) for rise in rises]
    reset_changes = [(RESET_FALL, 1), (RELEASE, 0)] if swapped_reset else [(RESET_FALL, 0), (RELEASE, 1)]
    schedule = [(rising_edge(k) + logic_delay, code) for k, code in enumerate(codes, start=1)]
    if done:
        schedule.append((done, cal_code))

    vectors = {"time": time, "vout": vout, "vddv": supply,
               "clk": logic(time, supply, clock_level, clock_changes),
               "rst_n": logic(time, supply, 0 if swapped_reset else 1, reset_changes),
               "done": logic(time, supply, 0, [(done, 1)] if done else [])}
    for bit in range(4):
        vectors[f"b{bit}"] = logic(time, supply, (reset_code >> bit) & 1,
                                   [(when, (code >> bit) & 1) for when, code in schedule])

    # Power drawn during the search differs from the final window's
    settled = time >= final_start - 1e-9
    ripple = 0.03 * np.sin(2 * omega_t)
    vectors["prfc"] = np.where(settled, DRAIN_POWER, 2 * DRAIN_POWER) + ripple
    vectors["ptotal"] = np.where(settled, TOTAL_POWER, 2 * TOTAL_POWER) + ripple

    # Stress: flat crest at the peak, 0.3 of it the other way, and a larger spike during the search
    shape = np.clip(1.25 * np.sin(omega_t + 0.4), -0.3, 1)
    for name, peak in stress.items():
        vectors[name] = peak * shape
    vectors["vds_hv_cascode"] = np.where((time > 300e-9) & (time < 301e-9), SEARCH_SPIKE, vectors["vds_hv_cascode"])
    vectors["vds_sw_switch"] = np.where((time > 250e-9) & (time < 251e-9), SWITCH_SPIKE, vectors["vds_sw_switch"])
    vectors["vdg_hv_bank"] = np.where((time > 30e-9) & (time < 31e-9), START_UP_SPIKE, vectors["vdg_hv_bank"])

    # Detection path
    vectors["vdet"] = np.full_like(time, 0.62)
    vectors["vhold"] = np.full_like(time, 0.6)
    vectors["track"] = np.zeros_like(time)
    vectors["load"] = logic(time, supply, 1, [(RELEASE, 0)])
    high = [(rising_edge(k) - 5e-9, 1) for k in BETTER_EDGES] + [(rising_edge(k) + 5e-9, 0) for k in BETTER_EDGES]
    between = rising_edge(10) + 8e-9
    vectors["better"] = logic(time, supply, 0, high + [(between, 1), (between + 5e-9, 0)])

    # Stack
    vectors["vgate"] = periodic(time, GATE)
    vectors["vmid"] = periodic(time, mid)
    vectors["vdrain"] = periodic(time, DRAIN)
    vectors["vcg"] = 1.8 - 0.1 * vectors["vgate"] / 1.75
    return vectors


def threshold_table(sources=np.arange(0, 1.51, 0.01), steps=np.arange(0, 2.01, 0.1)):
    """The replica's vth in a sweep of its source voltage at each drain-source voltage: 0.8 V, 0.3 V a volt
    of source and 10 mV a volt of drain-source."""
    vsource = np.tile(sources, steps.size)
    vds = np.repeat(steps, sources.size)
    return {"v-sweep": vsource, "vsource": vsource, "vds": vds, "vth": 0.8 + 0.3 * vsource + 0.01 * vds}


# RAW FILES

def written_name(name):
    """Name and type as ngspice's write gives a let vector: v(name) where it keeps the voltage type."""
    if name == "time":
        return "time", "time"
    if name in ("prfc", "ptotal"):
        return name, "power"
    if name.endswith("_cascode") or name in ("better", "load"):
        return name, "notype"
    return f"v({name})", "voltage"


def write_raw(path, vectors, form="binary", table=threshold_table()):
    """The run's vectors, and beside them the threshold table unless it is None."""
    if table is not None:
        write_raw(path.with_name("search_vth.raw"), table, form, None)
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: search_post test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += ["\t{}\t{}\t{}".format(index, *written_name(name)) for index, name in enumerate(names)]
    if form == "binary":
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        points = [f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) for index, row in enumerate(table)]
        path.write_text("\n".join(lines) + "\nValues:\n" + "\n\n".join(points) + "\n\n")


def run_post(arguments, env=None):
    result = subprocess.run(["python3", str(POST), *arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def post_file(path):
    result, figures = run_post([str(path)])
    path.unlink()
    return result, figures


def measured(tmp_path, vectors, form="binary"):
    path = tmp_path / "search.raw"
    write_raw(path, vectors, form)
    result, figures = post_file(path)
    assert result.returncode == 0, result.stderr
    return figures


def failed(path):
    result, figures = run_post([str(path)])
    assert result.returncode != 0, result.stdout
    assert result.stderr.startswith("search_post: "), result.stderr
    return result.stderr, figures


def failed_on(tmp_path, vectors):
    path = tmp_path / "search.raw"
    write_raw(path, vectors)
    return failed(path)


@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    return measured(tmp_path_factory.mktemp("planned"), search_run())


# KNOWN ANSWERS

def test_planned_slot_powers(planned):
    for code in range(16):
        assert planned[f"pout_code{code}_dbm"] == pytest.approx(SLOT_DBM[code], abs=0.01), code
    assert planned["best_code"] == 6
    assert planned["best_slot_dbm"] == pytest.approx(PEAK_DBM, abs=0.01)


def test_planned_final_window(planned):
    drain_efficiency = 100 * 1e-3 * 10 ** (PEAK_DBM / 10) / DRAIN_POWER
    assert planned["cal_code"] == 6
    assert planned["pout_dbm"] == pytest.approx(PEAK_DBM, abs=0.01)
    assert planned["drain_eff_pct"] == pytest.approx(drain_efficiency, rel=2e-3)
    assert planned["total_power_mw"] == pytest.approx(1e3 * TOTAL_POWER, rel=2e-3)
    assert planned["cal_error_db"] == pytest.approx(0, abs=2e-3)


def test_planned_stress_takes_the_worst_magnitude_in_the_final_window(planned):
    assert planned["vds_hv_v"] == pytest.approx(4.0, rel=1e-6)
    assert planned["vdg_hv_v"] == pytest.approx(4.5, rel=1e-6)
    assert planned["vds_sw_v"] == pytest.approx(1.2, rel=1e-6)
    assert planned["vdg_sw_v"] == pytest.approx(1.6, rel=1e-6)


def test_planned_cycles(planned):
    assert planned["cycles"] == 16


def test_planned_output_order(tmp_path):
    path = tmp_path / "search.raw"
    write_raw(path, search_run())
    result, _ = post_file(path)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == (["cycles"] + [f"pout_code{code}_dbm" for code in range(16)]
                     + ["best_code", "best_slot_dbm", "codes_won", "vds_hv_search_v", "vdg_hv_search_v",
                        "vds_sw_search_v", "vdg_sw_search_v",
                        "cal_code", "pout_dbm", "h2_dbc", "h3_dbc", "drain_eff_pct",
                        "total_power_mw", "vds_hv_v", "vdg_hv_v", "vds_sw_v", "vdg_sw_v", "cal_error_db",
                        "cal_gain_over_reset_db", "cg_ripple_v", "cg_mean_on_v", "cascode_vds_at_current_peak_v",
                        "cascode_vth_at_current_peak_v", "cascode_overdrive_at_current_peak_v", "vdd_ripple_v",
                        "vdrain_turn_on_v", "gate_duty_pct"])


def test_planned_stack(planned):
    # 195.9 ps at 1.70 V and 50 ps of gate ramps above 0.5 V at a mean of 1.7357 V, over 245.9 ps
    assert planned["cg_ripple_v"] == pytest.approx(0.1, abs=1e-4)
    assert planned["cg_mean_on_v"] == pytest.approx(1.70726, abs=1e-4)
    assert planned["gate_duty_pct"] == pytest.approx(60.0, abs=0.01)
    assert planned["vdrain_turn_on_v"] == pytest.approx(1.6, abs=1e-4)
    assert planned["cascode_vds_at_current_peak_v"] == pytest.approx(0.1, abs=1e-4)
    # source 0.35 V, drain-source 0.1 V
    assert planned["cascode_vth_at_current_peak_v"] == pytest.approx(0.906, abs=1e-4)
    assert planned["cascode_overdrive_at_current_peak_v"] == pytest.approx(0.444, abs=1e-4)
    assert planned["vdd_ripple_v"] == pytest.approx(VDD_RIPPLE, rel=0.02)


def test_current_peak_later_in_the_period(tmp_path):
    figures = measured(tmp_path, search_run(mid=LATE_PEAK))
    assert figures["cascode_vds_at_current_peak_v"] == pytest.approx(0.25, abs=1e-4)
    assert figures["cascode_vth_at_current_peak_v"] == pytest.approx(0.9075, abs=1e-4)
    assert figures["cascode_overdrive_at_current_peak_v"] == pytest.approx(0.4425, abs=1e-4)


def test_planned_calibration_gain(planned):
    # code 6 kept, the reset code 0 six codes from the peak: 0.05 dB times 36
    assert planned["cal_gain_over_reset_db"] == pytest.approx(1.8, abs=0.005)


@pytest.mark.parametrize("reset_dbm, final_dbm, gain", [(12.9, 13.5, 0.6), (13.5, 12.9, -0.6), (11.0, 13.5, 2.5)])
def test_calibration_gain_over_the_reset_slot_of_the_run(tmp_path, reset_dbm, final_dbm, gain):
    # the reset code's slot moves and the final window with it, in both orders
    slot_dbm = {**SLOT_DBM, 0: reset_dbm}
    figures = measured(tmp_path, search_run(slot_dbm=slot_dbm, final_amplitude=amplitude(final_dbm)))
    assert figures["pout_code0_dbm"] == pytest.approx(reset_dbm, abs=0.01)
    assert figures["cal_gain_over_reset_db"] == pytest.approx(gain, abs=0.005)


def test_calibration_gain_reads_no_other_code(tmp_path):
    # code 0 worth 0.5 dB more than the plan: the gain falls by exactly that
    slot_dbm = {**SLOT_DBM, 0: SLOT_DBM[0] + 0.5}
    figures = measured(tmp_path, search_run(slot_dbm=slot_dbm))
    assert figures["cal_gain_over_reset_db"] == pytest.approx(1.3, abs=0.005)
    assert figures["cal_error_db"] == pytest.approx(0, abs=2e-3)


def test_reset_slot_with_another_code(tmp_path):
    codes = [1, 2, 0, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
    stderr, figures = failed_on(tmp_path, search_run(codes=codes, reset_code=3))
    assert "holds code 3, not the reset code 0" in stderr
    assert not any(name.startswith("pout_code") for name in figures)
    assert "cal_gain_over_reset_db" not in figures


def test_planned_codes_won(planned):
    # the edges after codes 1, 6 and 15; not the edge that applies code 1, nor those before or after the search
    assert planned["codes_won"] == 3


def test_planned_stress_over_the_whole_search(planned):
    assert planned["vds_hv_search_v"] == pytest.approx(SEARCH_SPIKE, rel=1e-6)
    assert planned["vdg_hv_search_v"] == pytest.approx(4.5, rel=1e-6)
    # the thin switch: a spike during the search, and |vdg| from the gate's high level
    assert planned["vds_sw_search_v"] == pytest.approx(SWITCH_SPIKE, rel=1e-6)
    assert planned["vdg_sw_search_v"] == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("fraction", [1e-3, -1e-3])
def test_slot_halves_within_the_limit(tmp_path, fraction):
    figures = measured(tmp_path, search_run(tail=(6, fraction)))
    assert figures["best_code"] == 6


@pytest.mark.parametrize("fraction", [5e-3, -5e-3])
def test_slot_still_settling(tmp_path, fraction):
    stderr, figures = failed_on(tmp_path, search_run(tail=(6, fraction)))
    assert "halves of code 6's slot" in stderr
    assert "pout_code6_dbm" not in figures
    assert "best_code" not in figures


@pytest.mark.parametrize("value", [0.5, 1.5])
def test_sine_of_known_amplitude(tmp_path, value):
    figures = measured(tmp_path, search_run(final_amplitude=value))
    assert figures["pout_dbm"] == pytest.approx(dbm_of_amplitude(value), abs=0.01)


def test_harmonics_in_dbc(tmp_path):
    figures = measured(tmp_path, search_run(harmonics=(10 ** (-25 / 20), 10 ** (-32 / 20))))
    # Linear interpolation between samples 40 to a period apart loses about 0.15 dB at 3 f0
    assert figures["h2_dbc"] == pytest.approx(-25, abs=0.1)
    assert figures["h3_dbc"] == pytest.approx(-32, abs=0.2)


def test_final_window_below_the_best_slot(tmp_path):
    figures = measured(tmp_path, search_run(final_amplitude=amplitude(PEAK_DBM - 0.3)))
    assert figures["cal_error_db"] == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("best, kept", [(6, 9), (9, 6)])
def test_swapped_pair_gives_the_positive_difference(tmp_path, best, kept):
    slot_dbm = dict(SLOT_DBM)
    slot_dbm[best], slot_dbm[kept] = 13.6, 13.0
    figures = measured(tmp_path, search_run(slot_dbm=slot_dbm, cal_code=kept))
    assert figures["best_code"] == best
    assert figures["cal_code"] == kept
    assert figures["cal_error_db"] == pytest.approx(0.6, abs=0.005)


def test_stress_worst_in_the_other_order(tmp_path):
    stress = dict(STRESS_PEAKS, vds_hv_cascode=4.0, vds_hv_bank=3.0, vdg_hv_cascode=-4.5, vdg_hv_bank=2.5)
    figures = measured(tmp_path, search_run(stress=stress))
    assert figures["vds_hv_v"] == pytest.approx(4.0, rel=1e-6)
    assert figures["vdg_hv_v"] == pytest.approx(4.5, rel=1e-6)


def test_slot_follows_the_code_edge(tmp_path):
    # with 1.5 ns from the clk edge to the code, a slot timed from the clk edge would take in filler
    figures = measured(tmp_path, search_run(logic_delay=1.5e-9))
    for code in (0, 1, 6, 15):
        assert figures[f"pout_code{code}_dbm"] == pytest.approx(SLOT_DBM[code], abs=0.01)


def test_done_one_cycle_late(tmp_path):
    figures = measured(tmp_path, search_run(done_edge=17, stop=520e-9))
    assert figures["cycles"] == 17
    assert figures["pout_dbm"] == pytest.approx(PEAK_DBM, abs=0.01)


def test_falling_clock_edge_changes_the_answer(tmp_path):
    # The same as taking falling edges of the planned clock for rising ones: 5 ns after a falling edge,
    # a slot runs into the next code
    stderr, figures = failed_on(tmp_path, search_run(inverted_clock=True))
    assert "code changes inside the slot" in stderr
    assert not any(name.startswith("pout_code") for name in figures)


def test_falling_reset_edge_changes_the_answer(tmp_path):
    stderr, _ = failed_on(tmp_path, search_run(swapped_reset=True))
    assert "rst_n falls" in stderr


def test_reset_released_twice_counts_from_the_last_release(tmp_path, planned):
    vectors = search_run()
    time = vectors["time"]
    vectors["rst_n"] = np.where((time > 30e-9) & (time < 40e-9), vectors["vddv"], vectors["rst_n"])
    assert measured(tmp_path, vectors) == planned


def test_done_high_before_the_release_is_not_the_end_of_the_search(tmp_path, planned):
    vectors = search_run()
    time = vectors["time"]
    vectors["done"] = np.where((time > 10e-9) & (time < 15e-9), vectors["vddv"], vectors["done"])
    assert measured(tmp_path, vectors) == planned


def test_ascii_raw_gives_the_same_figures(tmp_path, planned):
    figures = measured(tmp_path, search_run(), form="ascii")
    assert figures == pytest.approx(planned, abs=1e-4)


def test_signoff_dir_names_the_run_folder(tmp_path, planned):
    write_raw(tmp_path / "search.raw", search_run())
    result, figures = run_post([], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    (tmp_path / "search.raw").unlink()
    assert result.returncode == 0, result.stderr
    assert figures == planned


# SEARCHES THAT FAIL

def test_done_never_rises(tmp_path):
    stderr, figures = failed_on(tmp_path, search_run(done_edge=None))
    assert "cycles" not in figures
    assert figures["best_code"] == 6
    assert "done never rises" in stderr
    assert "pout_dbm" not in figures
    assert "cal_gain_over_reset_db" not in figures


def test_final_window_past_the_end_of_the_run(tmp_path):
    stderr, figures = failed_on(tmp_path, search_run(stop=478e-9))
    assert "final window" in stderr and "outside the run" in stderr
    assert "pout_dbm" not in figures


def test_code_change_inside_a_slot(tmp_path):
    vectors = search_run()
    time = vectors["time"]
    glitch = (time > rising_edge(6) + SLOT_DELAY + 2e-9) & (time < rising_edge(6) + SLOT_DELAY + 2.5e-9)
    vectors["b0"] = np.where(glitch, vectors["vddv"], vectors["b0"])
    stderr, _ = failed_on(tmp_path, vectors)
    assert "code changes inside the slot" in stderr


def test_code_change_inside_the_final_window(tmp_path):
    vectors = search_run()
    time = vectors["time"]
    start = rising_edge(16) + LOGIC_DELAY + FINAL_DELAY
    vectors["b3"] = np.where((time > start + 8e-9) & (time < start + 8.5e-9), vectors["vddv"], vectors["b3"])
    stderr, _ = failed_on(tmp_path, vectors)
    assert "code changes inside the final window" in stderr


def test_code_applied_twice(tmp_path):
    stderr, _ = failed_on(tmp_path, search_run(codes=[1, 2, 3, 4, 5, 6, 5, 8, 9, 10, 11, 12, 13, 14, 15]))
    assert "code 5 is applied a second time" in stderr


# INPUTS THAT FAIL

def test_missing_file(tmp_path):
    stderr, _ = failed(tmp_path / "search.raw")
    assert "cannot read" in stderr


def test_no_file_and_no_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result, _ = run_post([], env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_data_after_the_plot(tmp_path):
    path = tmp_path / "search.raw"
    write_raw(path, search_run())
    path.write_bytes(path.read_bytes() + bytes(8))
    stderr, _ = failed(path)
    assert "bytes of data" in stderr


def test_truncated_file(tmp_path):
    path = tmp_path / "search.raw"
    write_raw(path, search_run())
    path.write_bytes(path.read_bytes()[:-100])
    stderr, _ = failed(path)
    assert "bytes of data" in stderr


@pytest.mark.parametrize("missing, message", [("done", "no vector done"), ("vout", "no vector vout"),
                                              ("vds_sw_switch", "no vector named vds_sw_*"),
                                              ("better", "no vector better"), ("vgate", "no vector vgate"),
                                              ("vhold", "no vector vhold")])
def test_missing_vector(tmp_path, missing, message):
    vectors = search_run()
    del vectors[missing]
    stderr, figures = failed_on(tmp_path, vectors)
    assert message in stderr
    assert not figures


@pytest.mark.parametrize("name", ["prfc", "ptotal"])
def test_power_drawn_with_the_wrong_sign(tmp_path, name):
    vectors = search_run()
    vectors[name] = -vectors[name]
    stderr, figures = failed_on(tmp_path, vectors)
    assert "mean power" in stderr
    assert "cal_error_db" not in figures


def test_no_load_power_in_the_final_window(tmp_path):
    stderr, figures = failed_on(tmp_path, search_run(final_amplitude=0.0))
    assert "load power is 0.0" in stderr
    assert "pout_dbm" not in figures


GARBLES = {
    "no_data_line": (b"\nBinary:\n", b"\nBinery:\n"),
    "variable_count": (b"No. Variables: ", b"No. Variables: 1"),
    "point_count_word": (b"No. Points: ", b"No. Points: many"),
    "more_points": (b"No. Points: ", b"No. Points: 1"),
    "complex_flags": (b"Flags: real", b"Flags: complex"),
    "variable_index": (b"\t3\t", b"\tthree\t"),
    "stray_line": (b"Plotname:", b"%%\nPlotname:"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_header(tmp_path, garble):
    path = tmp_path / "search.raw"
    write_raw(path, search_run())
    content = path.read_bytes()
    old, new = GARBLES[garble]
    header_end = content.index(b"Binary:\n") + len(b"Binary:\n")
    assert content[:header_end].count(old) == 1, garble
    path.write_bytes(content[:header_end].replace(old, new) + content[header_end:])
    failed(path)


def test_vector_named_twice(tmp_path):
    vectors = search_run()
    vectors["vout_twin"] = vectors["vout"] / 2
    path = tmp_path / "search.raw"
    write_raw(path, vectors)
    content = path.read_bytes()
    path.write_bytes(content.replace(b"\tv(vout_twin)\t", b"\tvout\t", 1))
    stderr, _ = failed(path)
    assert "appears twice" in stderr


def test_no_threshold_table(tmp_path):
    path = tmp_path / "search.raw"
    write_raw(path, search_run(), table=None)
    stderr, figures = failed(path)
    assert "search_vth.raw: cannot read" in stderr
    assert not figures


def test_threshold_table_without_vth(tmp_path):
    table = threshold_table()
    del table["vth"]
    path = tmp_path / "search.raw"
    write_raw(path, search_run(), table=table)
    stderr, _ = failed(path)
    assert "no vector vth in the threshold table" in stderr


def test_threshold_table_short_of_a_point(tmp_path):
    table = {name: values[:-1] for name, values in threshold_table().items()}
    path = tmp_path / "search.raw"
    write_raw(path, search_run(), table=table)
    stderr, figures = failed(path)
    assert "not a whole sweep" in stderr
    assert "cascode_vth_at_current_peak_v" not in figures


def test_current_peak_outside_the_threshold_table(tmp_path):
    path = tmp_path / "search.raw"
    write_raw(path, search_run(), table=threshold_table(sources=np.arange(0.4, 1.51, 0.01)))
    stderr, figures = failed(path)
    assert "outside the threshold table" in stderr
    assert "cascode_vth_at_current_peak_v" not in figures


def test_time_running_backwards(tmp_path):
    vectors = search_run()
    vectors["time"][[1000, 1001]] = vectors["time"][[1001, 1000]]
    stderr, _ = failed_on(tmp_path, vectors)
    assert "time runs backwards" in stderr


def test_value_not_a_number(tmp_path):
    vectors = search_run()
    vectors["vout"][2000] = np.nan
    stderr, _ = failed_on(tmp_path, vectors)
    assert "not a finite number" in stderr


def test_ascii_value_not_a_number(tmp_path):
    path = tmp_path / "search.raw"
    time = np.array([0.0, 1e-12, 2e-12])
    write_raw(path, {"time": time, "vout": np.zeros(3)}, form="ascii")
    path.write_text(path.read_text().replace("\t0.000000000000000e+00\n\n 2", "\t0.0O0e+00\n\n 2"))
    stderr, _ = failed(path)
    assert "could not convert" in stderr


# WHAT NGSPICE WRITES

def test_reader_reads_what_ngspice_writes(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(SINE_DECK)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    # write names a let vector that keeps the voltage type v(name)
    assert b"\tv(vout)\tvoltage\n" in (tmp_path / "sine.raw").read_bytes()
    binary = rawfile.read(tmp_path / "sine.raw")
    ascii = rawfile.read(tmp_path / "sine_ascii.raw")
    assert list(binary) == ["time", "vout", "ptotal", "vds_hv_divider"]
    assert list(ascii) == list(binary)
    for name in binary:
        assert np.allclose(ascii[name], binary[name], rtol=1e-14, atol=0), name
    time = binary["time"]
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(5e-9, rel=1e-9)
    source = np.sin(2 * np.pi * 1e9 * time)
    assert np.allclose(binary["vout"], 0.5 * source, rtol=0, atol=1e-6)
    assert np.allclose(binary["vds_hv_divider"], 0.5 * source, rtol=0, atol=1e-6)
    assert np.allclose(binary["ptotal"], source ** 2 / 2e3, rtol=0, atol=1e-9)

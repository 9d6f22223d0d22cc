import os
import sys
from pathlib import Path

import numpy as np

import rawfile

# PRODUCT CONSTANTS
FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
LOAD = 50.0
PERIODS = 24
WINDOW = PERIODS * PERIOD
SLOT_DELAY = 5e-9
FINAL_DELAY = 15e-9
SEARCH_CODES = 15
POINTS_PER_PERIOD = 200
# The two halves of a slot that has settled agree within this
HALVES_AGREE_DB = 0.01
# Code that cal_fsm applies while rst_n is low
RESET_CODE = 0
# The thin switch conducts above this gate voltage
SWITCH_THRESHOLD = 0.5
# The thin switch is a fixed resistance once its gate is within 10% of its highest level, so the
# current peaks where v(mid) peaks
GATE_HIGH_FRACTION = 0.9

REQUIRED = ("time", "vout", "clk", "rst_n", "done", "b0", "b1", "b2", "b3", "vddv", "prfc", "ptotal",
            "vdet", "vhold", "track", "better", "load", "vdrain", "vmid", "vcg", "vgate")
THRESHOLD_TABLE = ("vsource", "vds", "vth")
STRESS = {"vds_hv_v": "vds_hv_", "vdg_hv_v": "vdg_hv_", "vds_sw_v": "vds_sw_", "vdg_sw_v": "vdg_sw_"}


class MeasurementError(Exception):
    pass


def ns(time):
    return f"{time * 1e9:.3f} ns"


# INPUT

def raw_path(arguments):
    if len(arguments) > 1:
        raise MeasurementError("usage: search_post.py [search.raw]")
    if arguments:
        return Path(arguments[0])
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasurementError("no raw file given and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]) / "search.raw"


def check_vectors(vectors):
    missing = [name for name in REQUIRED if name not in vectors]
    if missing:
        raise MeasurementError(f"no vector {', '.join(missing)} among {', '.join(vectors)}")
    for prefix in STRESS.values():
        if not any(name.startswith(prefix) for name in vectors):
            raise MeasurementError(f"no vector named {prefix}*")
    time = vectors["time"]
    if len(time) < 2:
        raise MeasurementError("the run holds fewer than two points")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasurementError(f"time runs backwards after {ns(time[backwards[0]])}")


def threshold_path(path):
    return path.with_name("search_vth.raw")


def check_table(table):
    missing = [name for name in THRESHOLD_TABLE if name not in table]
    if missing:
        raise MeasurementError(f"no vector {', '.join(missing)} in the threshold table, among {', '.join(table)}")


def check_inside_run(vectors, start, stop, what):
    time = vectors["time"]
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"{what} from {ns(start)} to {ns(stop)} falls outside the run, "
                               f"{ns(time[0])} to {ns(time[-1])}")


# EDGES AND CODES

def upward_crossings(time, excess):
    """Times at which excess rises through zero, interpolated between samples."""
    index = np.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0))
    fraction = excess[index] / (excess[index] - excess[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(vectors, name):
    return upward_crossings(vectors["time"], vectors[name] - vectors["vddv"] / 2)


def falling_edges(vectors, name):
    return upward_crossings(vectors["time"], vectors["vddv"] / 2 - vectors[name])


def reset_release(vectors):
    rises = rising_edges(vectors, "rst_n")
    if not rises.size:
        raise MeasurementError("rst_n never rises")
    release = rises[-1]
    falls = falling_edges(vectors, "rst_n")
    if np.any(falls > release):
        raise MeasurementError(f"rst_n falls at {ns(falls[-1])}, after its release at {ns(release)}")
    return release


def code_edge(vectors, edge):
    """Time at which the code that the clk edge applies is on b3..b0: the last crossing of any bit
    within the slot delay after the edge, or the edge itself where the code holds."""
    crossings = [moment for bit in range(4) for moment in
                 (*rising_edges(vectors, f"b{bit}"), *falling_edges(vectors, f"b{bit}"))
                 if edge < moment <= edge + SLOT_DELAY]
    return max(crossings, default=edge)


def code_at(vectors, times):
    time = vectors["time"]
    threshold = np.interp(times, time, vectors["vddv"]) / 2
    bits = [np.interp(times, time, vectors[f"b{bit}"]) > threshold for bit in range(4)]
    return sum(bit.astype(int) << position for position, bit in enumerate(bits))


def applied_code(vectors, start, stop, what):
    """Code on b3..b0 at the window's middle, which must hold through the window."""
    time = vectors["time"]
    middle = int(code_at(vectors, np.array([(start + stop) / 2]))[0])
    seen = np.unique(code_at(vectors, time[(time >= start) & (time <= stop)]))
    if np.any(seen != middle):
        raise MeasurementError(f"the code changes inside {what} from {ns(start)} to {ns(stop)}: "
                               f"codes {', '.join(map(str, seen))}")
    return middle


# WINDOWS

def window(vectors, name, start, stop):
    """Samples inside the window with the values at its ends interpolated."""
    time, values = vectors["time"], vectors[name]
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def mean(time, values):
    """Trapezoidal mean over the samples."""
    return np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0])


def load_power(vectors, start, length=WINDOW):
    time, vout = window(vectors, "vout", start, start + length)
    return mean(time, vout ** 2) / LOAD


def settled_slot_power(vectors, start, code):
    """Load power of a slot whose two halves agree."""
    halves = [dbm(load_power(vectors, start + half * WINDOW / 2, WINDOW / 2)) for half in (0, 1)]
    if abs(halves[1] - halves[0]) > HALVES_AGREE_DB:
        raise MeasurementError(f"the halves of code {code}'s slot from {ns(start)} differ by "
                               f"{halves[1] - halves[0]:+.4f} dB, more than {HALVES_AGREE_DB} dB: it has not settled")
    return load_power(vectors, start)


def harmonic(vectors, start, order):
    """Magnitude of the DFT of vout at order times f0, on a uniform grid of whole periods."""
    # ngspice shortens its steps at every switching edge, so trapezoids on its own samples would leak
    # the fundamental into the harmonics
    grid = start + np.arange(PERIODS * POINTS_PER_PERIOD) * PERIOD / POINTS_PER_PERIOD
    vout = np.interp(grid, vectors["time"], vectors["vout"])
    return abs(np.sum(vout * np.exp(-2j * np.pi * order * FREQUENCY * (grid - start))))


def harmonic_dbc(vectors, start, order):
    ratio = harmonic(vectors, start, order) / harmonic(vectors, start, 1)
    return decibels(ratio ** 2, f"H{order} against the fundamental")


def drain_efficiency_pct(vectors, pout, start):
    """Load power over the mean power drawn through the RFC in the window."""
    drain_power = mean(*window(vectors, "prfc", start, start + WINDOW))
    if not drain_power > 0:
        raise MeasurementError(f"mean power through the RFC is {drain_power} W in the window from {ns(start)}")
    return 100 * pout / drain_power


def peak(vectors, prefix, start, stop):
    """Largest magnitude over every vector of the group."""
    return max(np.max(np.abs(window(vectors, name, start, stop)[1]))
               for name in vectors if name.startswith(prefix))


def span(vectors, name, start, stop):
    values = window(vectors, name, start, stop)[1]
    return np.max(values) - np.min(values)


def gate_above(time, gate, level):
    """Per sample interval of a piecewise-linear gate, the part of it above level, as fractions."""
    low, high = gate[:-1], gate[1:]
    crossing = np.divide(level - low, high - low, out=np.zeros_like(low), where=high != low)
    begin = np.where((low < level) & (high >= level), crossing, 0.0)
    end = np.where((low >= level) & (high < level), crossing, 1.0)
    end = np.where((low < level) & (high < level), 0.0, end)
    return begin, end


def conduction(vectors, name, start, stop):
    """Share of the window with the switch gate above its threshold, and the mean of a vector there."""
    time, gate = window(vectors, "vgate", start, stop)
    values = window(vectors, name, start, stop)[1]
    begin, end = gate_above(time, gate, SWITCH_THRESHOLD)
    step = np.diff(time)
    at_begin = values[:-1] + begin * np.diff(values)
    at_end = values[:-1] + end * np.diff(values)
    on_time = np.sum(step * (end - begin))
    if not on_time > 0:
        raise MeasurementError(f"the switch gate stays below {SWITCH_THRESHOLD} V from {ns(start)} to {ns(stop)}")
    return on_time / (stop - start), np.sum(step * (end - begin) * (at_begin + at_end) / 2) / on_time


def turn_on_drain(vectors, start, stop):
    """Mean drain voltage at the switch gate's rising crossings of its threshold."""
    time, gate = window(vectors, "vgate", start, stop)
    crossings = upward_crossings(time, gate - SWITCH_THRESHOLD)
    if not crossings.size:
        raise MeasurementError(f"the switch gate never rises through {SWITCH_THRESHOLD} V "
                               f"from {ns(start)} to {ns(stop)}")
    return np.mean(np.interp(crossings, vectors["time"], vectors["vdrain"]))


def current_peak(vectors, start, stop):
    """Index of the sample where v(mid) peaks while the switch gate is high."""
    time = vectors["time"]
    inside = np.flatnonzero((time >= start) & (time <= stop))
    gate = vectors["vgate"][inside]
    if not np.max(gate) > SWITCH_THRESHOLD:
        raise MeasurementError(f"the switch gate stays below {SWITCH_THRESHOLD} V from {ns(start)} to {ns(stop)}")
    high = inside[gate >= GATE_HIGH_FRACTION * np.max(gate)]
    return high[np.argmax(vectors["vmid"][high])]


def threshold(table, source, drain_source):
    """vth of the cascode's replica at a source and drain-source voltage, interpolated in its table,
    a sweep of the source voltage inside one of the drain-source voltage."""
    vsource, vds, vth = (table[name] for name in THRESHOLD_TABLE)
    # the bench writes vds as a difference of node voltages, a few fV off its steps
    steps = np.unique(np.round(vds, 6))
    points = vsource.size // steps.size
    grid = vsource[:points]
    if (points < 2 or vsource.size != points * steps.size or np.any(np.diff(grid) <= 0)
            or not np.allclose(vsource.reshape(steps.size, points), grid, rtol=0, atol=1e-6)
            or not np.allclose(vds.reshape(steps.size, points), steps[:, None], rtol=0, atol=1e-6)):
        raise MeasurementError("the threshold table is not a whole sweep of the source voltage "
                               "at each drain-source voltage")
    if not (grid[0] <= source <= grid[-1] and steps[0] <= drain_source <= steps[-1]):
        raise MeasurementError(f"the cascode's source at {source:.3f} V and drain-source at {drain_source:.3f} V "
                               f"lie outside the threshold table, {grid[0]:.2f} to {grid[-1]:.2f} V and "
                               f"{steps[0]:.2f} to {steps[-1]:.2f} V")
    by_step = [np.interp(source, grid, row) for row in vth.reshape(steps.size, points)]
    return float(np.interp(drain_source, steps, by_step))


def codes_won(vectors, edges):
    """Decision edges at which better is high."""
    time = vectors["time"]
    better = np.interp(edges, time, vectors["better"])
    return int(np.count_nonzero(better > np.interp(edges, time, vectors["vddv"]) / 2))


def decibels(ratio, what):
    if not ratio > 0:
        raise MeasurementError(f"{what} is {ratio}, which has no value in dB")
    return 10 * np.log10(ratio)


def dbm(power):
    return decibels(power / 1e-3, "load power")


# FIGURES

def figures(vectors, table):
    """Figures in print order, as each is measured."""
    clock = rising_edges(vectors, "clk")
    release = reset_release(vectors)
    done_rises = rising_edges(vectors, "done")
    done_rises = done_rises[done_rises > release]
    done = done_rises[0] if done_rises.size else None

    # Cycles
    if done is not None:
        # the edge at which done rose is the last at or before its crossing
        yield "cycles", int(np.count_nonzero((clock > release) & (clock <= done)))

    # Search slots
    before = clock[clock < release]
    after = clock[clock > release]
    if not before.size:
        raise MeasurementError(f"no rising clk edge before rst_n's release at {ns(release)}")
    if after.size < SEARCH_CODES + 1:
        raise MeasurementError(f"{after.size} rising clk edges after rst_n's release; "
                               f"the search needs {SEARCH_CODES + 1}")
    slot_powers = {}
    for edge in (before[-1], *after[:SEARCH_CODES]):
        start = code_edge(vectors, edge) + SLOT_DELAY
        what = f"the slot after the clk edge at {ns(edge)}"
        check_inside_run(vectors, start, start + WINDOW, what)
        code = applied_code(vectors, start, start + WINDOW, what)
        if edge == before[-1] and code != RESET_CODE:
            raise MeasurementError(f"{what}, before rst_n's release, holds code {code}, not the reset code {RESET_CODE}")
        if code in slot_powers:
            raise MeasurementError(f"code {code} is applied a second time, in {what}")
        slot_powers[code] = settled_slot_power(vectors, start, code)
        yield f"pout_code{code}_dbm", dbm(slot_powers[code])
    best_code = max(slot_powers, key=slot_powers.get)
    yield "best_code", best_code
    yield "best_slot_dbm", dbm(slot_powers[best_code])
    # better decides code k at the edge after the one that applied it
    yield "codes_won", codes_won(vectors, after[1:SEARCH_CODES + 1])

    # Whole search, from the edge that starts code 0's slot to the end of the run
    for figure, prefix in (("vds_hv_search_v", "vds_hv_"), ("vdg_hv_search_v", "vdg_hv_"),
                           ("vds_sw_search_v", "vds_sw_"), ("vdg_sw_search_v", "vdg_sw_")):
        yield figure, peak(vectors, prefix, before[-1], vectors["time"][-1])

    # Final window
    if done is None:
        raise MeasurementError("done never rises after rst_n's release, so there is no final window")
    start = done + FINAL_DELAY
    stop = start + WINDOW
    what = f"the final window after done rises at {ns(done)}"
    check_inside_run(vectors, start, stop, what)
    yield "cal_code", applied_code(vectors, start, stop, what)
    pout = load_power(vectors, start)
    yield "pout_dbm", dbm(pout)
    yield "h2_dbc", harmonic_dbc(vectors, start, 2)
    yield "h3_dbc", harmonic_dbc(vectors, start, 3)
    yield "drain_eff_pct", drain_efficiency_pct(vectors, pout, start)
    total_power = mean(*window(vectors, "ptotal", start, stop))
    if not total_power > 0:
        raise MeasurementError(f"mean power from the rails is {total_power} W in {what}")
    yield "total_power_mw", 1e3 * total_power
    for figure, prefix in STRESS.items():
        yield figure, peak(vectors, prefix, start, stop)
    yield "cal_error_db", dbm(slot_powers[best_code]) - dbm(pout)
    # the reset code's slot of this run, read in reset before the search starts
    yield "cal_gain_over_reset_db", dbm(pout) - dbm(slot_powers[RESET_CODE])

    # Stack in the final window
    duty, cg_mean = conduction(vectors, "vcg", start, stop)
    yield "cg_ripple_v", span(vectors, "vcg", start, stop)
    yield "cg_mean_on_v", cg_mean
    index = current_peak(vectors, start, stop)
    drain_source = vectors["vdrain"][index] - vectors["vmid"][index]
    vth = threshold(table, vectors["vmid"][index], drain_source)
    yield "cascode_vds_at_current_peak_v", drain_source
    yield "cascode_vth_at_current_peak_v", vth
    yield "cascode_overdrive_at_current_peak_v", vectors["vcg"][index] - vectors["vmid"][index] - vth
    yield "vdd_ripple_v", span(vectors, "vddv", start, stop)
    yield "vdrain_turn_on_v", turn_on_drain(vectors, start, stop)
    yield "gate_duty_pct", 100 * duty


def main(arguments):
    try:
        path = raw_path(arguments)
        vectors = rawfile.read(path)
        check_vectors(vectors)
        table = rawfile.read(threshold_path(path))
        check_table(table)
        for name, value in figures(vectors, table):
            text = str(value) if isinstance(value, int) else f"{value:.4f}"
            print(f"{name} = {text}", flush=True)
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"search_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

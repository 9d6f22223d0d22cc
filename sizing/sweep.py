import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rawfile  # noqa: E402
import search_post  # noqa: E402

CONFIG = "benches/sweep.toml"
BENCH = "sweep"
CORNERS = ("tt", "ss_hot", "ff_cold")
CODES = range(16)
# The window of the bench's 24 RF periods opens here
WINDOW_START = 60e-9
TOP = ROOT / "cells" / "classe_pa.sp"
MID = ROOT / "cells" / "pa_mid.sp"
PROBED = ROOT / "build" / "sweep" / "classe_pa_probed.sp"
WORK = ROOT / "build" / "sweep" / "signoff"
# The output network's instance in classe_pa, which gets a 0 V source in series at its drain
OUTPUT_NETWORK = re.compile(r"^(xout) drain (.*pa_outnet)$", re.MULTILINE)
# pa_mid's DC block
DC_BLOCK = re.compile(r"^xcb\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim\w*\s.*)$", re.MULTILINE)
FIGURES = ("pout_dbm", "drain_eff_pct", "h2_dbc", "h3_dbc", "vdrain_peak_v", "vdrain_turn_on_v",
           "drain_capacitance_pf", "cb_pf")
# signoff's rows that record the figures, in benches/sweep.toml
ROW_PREFIX = "sweep_"
# pa_core is swept as its extracted layout, the rest of the power chain as schematics
VIEW = "pa_core extracted with its fingers merged, other cells schematic"
SCHEMATIC_VIEW = "every cell schematic"


class SweepError(Exception):
    pass


# BENCH INPUTS

def probed_top(top_text, mid_text):
    """classe_pa with vnet in series with the output network's drain, and pa_mid's DC block alone as
    cb_replica."""
    text, found = OUTPUT_NETWORK.subn(r"\1 network_in \2\nvnet drain network_in 0", top_text)
    if found != 1:
        raise SweepError("classe_pa has no single line 'xout drain ... pa_outnet'")
    blocks = DC_BLOCK.findall(mid_text)
    if len(blocks) != 1:
        raise SweepError(f"pa_mid has {len(blocks)} lines 'xcb ... sky130_fd_pr__cap_mim...', not one")
    return "\n".join(["* written by sizing/sweep.py from cells/classe_pa.sp and cells/pa_mid.sp", text.strip(),
                      "", ".subckt cb_replica top vss", f"xcb top vss {blocks[0].strip()}", ".ends cb_replica", ""])


def write_probed_top():
    PROBED.parent.mkdir(parents=True, exist_ok=True)
    PROBED.write_text(probed_top(TOP.read_text(), MID.read_text()))


# MEASURES

def drain_capacitance(vectors, start, stop):
    """Mean over the off-intervals of the charge into the drain node from the switch's turn-off to
    the drain's peak, over the drain's rise."""
    time = vectors["time"]
    turn_offs = search_post.upward_crossings(time, search_post.SWITCH_THRESHOLD - vectors["vgate"])
    turn_ons = search_post.upward_crossings(time, vectors["vgate"] - search_post.SWITCH_THRESHOLD)
    values = []
    for turn_off in turn_offs[(turn_offs >= start) & (turn_offs <= stop)]:
        following = turn_ons[turn_ons > turn_off]
        if not following.size or following[0] > stop:
            continue
        off = (time > turn_off) & (time < following[0])
        peak_time = time[off][np.argmax(vectors["vdrain"][off])]
        moments, current = search_post.window(vectors, "charging", turn_off, peak_time)
        charge = np.sum(np.diff(moments) * (current[1:] + current[:-1]) / 2)
        rise = np.max(vectors["vdrain"][off]) - np.interp(turn_off, time, vectors["vdrain"])
        if not rise > 0:
            raise SweepError(f"the drain does not rise after the switch turns off at {search_post.ns(turn_off)}")
        values.append(charge / rise)
    if not values:
        raise SweepError(f"no whole off-interval from {search_post.ns(start)} to {search_post.ns(stop)}")
    return float(np.mean(values))


def point_figures(vectors, start, code):
    stop = start + search_post.WINDOW
    search_post.check_inside_run(vectors, start, stop, f"code {code}'s window")
    power = search_post.settled_slot_power(vectors, start, code)
    return {
        "pout_dbm": search_post.dbm(power),
        "drain_eff_pct": search_post.drain_efficiency_pct(vectors, power, start),
        "h2_dbc": search_post.harmonic_dbc(vectors, start, 2),
        "h3_dbc": search_post.harmonic_dbc(vectors, start, 3),
        "vdrain_peak_v": search_post.peak(vectors, "vdrain", start, stop),
        "vdrain_turn_on_v": search_post.turn_on_drain(vectors, start, stop),
        "drain_capacitance_pf": 1e12 * drain_capacitance(vectors, start, stop),
    }


def post(environment):
    """The bench's figures from the run folder that signoff names."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_CODE"):
        if name not in environment:
            raise SweepError(f"{name} is not set: the post runs under signoff sim with --at code=N")
    code = float(environment["SIGNOFF_CODE"])
    if code not in CODES:
        raise SweepError(f"code {environment['SIGNOFF_CODE']} is no bank code")
    vectors = rawfile.read(Path(environment["SIGNOFF_DIR"]) / "point.raw")
    missing = [name for name in ("time", "vout", "prfc", "charging", "vdrain", "vgate") if name not in vectors]
    if missing:
        raise SweepError(f"the run wrote no vector {', '.join(missing)}")
    return point_figures(vectors, WINDOW_START, int(code))


# RUNS

def command(corners, codes, out, schematic=False, jobs=3):
    """signoff sim over the corners and codes; signoff writes every corner's header."""
    return (["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners),
             "--at", "code=" + ",".join(str(code) for code in codes), "-j", str(jobs), "--out", str(out)]
            + ["--schematic"] * schematic)


def read_values(path, corners, codes):
    """{(corner, code): {figure: value}} from signoff's values.csv; every figure at every point."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise SweepError(f"{path} holds no rows with columns row, where and value")
    points = {(corner, code): {} for corner in corners for code in codes}
    for record in records:
        if not record["row"].startswith(ROW_PREFIX):
            continue
        figure = record["row"].removeprefix(ROW_PREFIX)
        found = re.fullmatch(r"(\w+) code=([0-9.]+)", record["where"])
        if figure not in FIGURES or not found:
            raise SweepError(f"{path}: {record['row']} at {record['where']!r} is no figure of the sweep")
        point = (found[1], int(float(found[2])))
        if point not in points or float(found[2]) != point[1]:
            raise SweepError(f"{path}: {record['where']} is not among the corners and codes that were asked for")
        if figure in points[point]:
            raise SweepError(f"{path}: {figure} at {record['where']} appears twice")
        try:
            value = float(record["value"])
        except ValueError:
            raise SweepError(f"{path}: {figure} at {record['where']} is {record['value']!r}") from None
        if not np.isfinite(value):
            raise SweepError(f"{path}: {figure} at {record['where']} is {record['value']}")
        points[point][figure] = value
    for (corner, code), figures in points.items():
        if missing := [figure for figure in FIGURES if figure not in figures]:
            raise SweepError(f"{path}: no {', '.join(missing)} at {corner}, code {code}")
    return points


def simulate(corners, codes, out, schematic=False, jobs=3):
    write_probed_top()
    done = subprocess.run(command(corners, codes, out, schematic, jobs), cwd=ROOT)
    if done.returncode:
        raise SweepError(f"signoff sim exited with status {done.returncode}")
    return read_values(Path(out) / "spec" / "values.csv", corners, codes)


# RECORD

def plot(results, path, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    for corner in CORNERS:
        points = [results[(corner, code)] for code in CODES]
        axes[0].plot(CODES, [point["pout_dbm"] for point in points], marker=".", label=corner)
        axes[1].plot(CODES, [point["drain_eff_pct"] for point in points], marker=".", label=corner)
    axes[0].set(xlabel="bank code", ylabel="load power (dBm)")
    axes[1].set(xlabel="bank code", ylabel="drain efficiency (%)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"{view}, codes forced, sizing/sweep.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72)


def write_csv(path, corner, results, view):
    columns = ["code", *FIGURES]
    lines = [f"# generated by sizing/sweep.py through signoff sim {CONFIG} {BENCH} at {corner} as signoff defines it, "
             f"{view}, codes forced from sources, window of {search_post.PERIODS} RF periods from "
             f"{WINDOW_START * 1e9:.0f} ns; cb_pf is pa_mid's DC block at the corner's MIM",
             ",".join(columns)]
    lines += [",".join([str(code), *(f"{results[(corner, code)][figure]:.4g}" for figure in FIGURES)]) for code in CODES]
    path.write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="Load power, drain efficiency, harmonics, drain voltages, drain "
                                     "capacitance and Cb against every bank code at tt, ss_hot and ff_cold, "
                                     "codes forced, through signoff sim")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--schematic", action="store_true", help="pa_core as its schematic, not its extraction")
    parser.add_argument("--post", action="store_true", help="the bench's figures, in a run of signoff sim")
    options = parser.parse_args(arguments)
    try:
        if options.post:
            for name, value in post(os.environ).items():
                print(f"{name} = {value:.6g}")
            return 0
        view = SCHEMATIC_VIEW if options.schematic else VIEW
        results = simulate(CORNERS, CODES, WORK, options.schematic, options.jobs)
        out = Path(options.out)
        for corner in CORNERS:
            write_csv(out / f"sweep_{corner}.csv", corner, results, view)
            best = max(CODES, key=lambda code: results[(corner, code)]["pout_dbm"])
            print(f"{corner}: best code {best} at {results[(corner, best)]['pout_dbm']:.2f} dBm, "
                  f"code 0 {results[(corner, 0)]['pout_dbm']:.2f} dBm, code 15 {results[(corner, 15)]['pout_dbm']:.2f} dBm, "
                  f"Cb {results[(corner, 0)]['cb_pf']:.2f} pF")
        print(f"code 0 drain capacitance at tt: {results[('tt', 0)]['drain_capacitance_pf']:.3f} pF")
        plot(results, out / "sweep.png", view)
    except (SweepError, search_post.MeasurementError, rawfile.RawFileError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

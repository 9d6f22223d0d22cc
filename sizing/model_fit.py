import argparse
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import model  # noqa: E402

CONFIG = ROOT / "sizing" / "model_fit.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
# every code of the bank, about 3 CPU-seconds each
CODES = tuple(range(16))
POINT_FIGURES = ("pout_dbm", "drain_eff_pct", "vdrain_turn_on_v")
# Gauss-Newton on the load power: most iterations, the relative step of the difference Jacobian,
# and the largest relative update and relative fall of the squared residuals at which it has
# converged; the difference Jacobian leaves updates of about 1e-6 at the optimum
ITERATIONS = 60
STEP = 1e-6
CONVERGED_STEP = 1e-5
CONVERGED_COST = 1e-9
START = {"k_p": 1.0, "a_ron": 2.0, "k_cv": 0.3, "k_bank": 1.0}
POWER_CONSTANTS = tuple(START)
# BOUNDS ON THE RESULT
# a point's load power, half of model_agreement's limit
RESIDUAL_LIMIT_DB = 0.25
# the model's fall from code 0 to code 15 against the transistors'
SLOPE_LIMIT_DB = 0.1
# the turn-on voltage's fit
TURN_ON_LIMIT_V = 0.25
# a point's drain efficiency
EFFICIENCY_LIMIT_PCT = 3.0

# signoff sim's line for one run: bench, corner, the --at values, then its figures or what went wrong
RUN_LINE = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<corner>[A-Za-z_]\w*)(?P<at>(?: [A-Za-z_]\w*=\S+)*): (?P<rest>.*)$")
PAIR = re.compile(r"^([A-Za-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class FitError(Exception):
    pass


class BoundsError(FitError):
    """A converged fit with a figure outside its bound; it carries the fit so that it can be recorded."""

    def __init__(self, message, constants, record):
        super().__init__(message)
        self.constants = constants
        self.record = record


# SIGNOFF RUNS

def sim_command(config, bench, corners, at=(), schematic=False, jobs=2, out=None):
    """signoff sim of one bench at signoff's own corners, with --at sweeps of (name, values)."""
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs)]
    for name, values in at:
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    if schematic:
        command.append("--schematic")
    if out is not None:
        command += ["--out", str(within_root(out))]
    return command


def within_root(path):
    """A path under the project's root as relative to it, since signoff runs from the root."""
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


def rooted(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def parse_runs(stdout, bench):
    """Each run that signoff sim reports for the bench, by (corner, ((name, value), ...)): its run
    folder's name where it printed figures, or its error text. signoff shortens a long list of
    figures on its own line, so the figures are read from the run's log."""
    runs = {}
    for line in stdout.splitlines():
        match = RUN_LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        pairs = [item.split("=", 1) for item in match["at"].split()]
        try:
            key = (match["corner"], tuple(sorted((name, float(value)) for name, value in pairs)))
        except ValueError:
            raise FitError(f"signoff sim printed an --at value that is not a number: {line}") from None
        if key in runs:
            raise FitError(f"signoff sim reported bench {bench} at {describe(key)} twice")
        first = match["rest"].split(", ")[0]
        if PAIR.match(first):
            runs[key] = ("figures", "_".join([match["corner"], *(f"{name}_{value}" for name, value in pairs)]))
        else:
            runs[key] = ("error", match["rest"])
    return runs


def describe(key):
    corner, at = key
    return " ".join([corner, *(f"{name}={value:g}" for name, value in at)])


def expected_keys(corners, at):
    keys = [()]
    for name, values in at:
        keys = [(*key, (name, float(value))) for key in keys for value in values]
    return [(corner, tuple(sorted(key))) for corner in corners for key in keys]


def log_figures(folder):
    """Every figure that a run printed, each name once, from its command.log or run.log."""
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).exists()]
    if len(logs) != 1:
        raise FitError(f"{folder} holds {len(logs)} of command.log and run.log, not one")
    figures = {}
    for name, value in model.FIGURE.findall(logs[0].read_text()):
        figures.setdefault(name, []).append(float(value))
    return figures


def collect(stdout, bench, corners, at, out):
    """The figures of every run that the sweep asked for, from the runs' logs under out; a missing
    or failed run, or a figure printed twice, stops the fit."""
    runs = parse_runs(stdout, bench)
    wanted = expected_keys(corners, at)
    problems = [f"{describe(key)}: no line" for key in wanted if key not in runs]
    problems += [f"{describe(key)}: {runs[key][1]}" for key in wanted if key in runs and runs[key][0] == "error"]
    if problems:
        raise FitError(f"signoff sim of {bench} gave no figures for " + "; ".join(problems))
    found = {}
    for key in wanted:
        figures = log_figures(rooted(out) / "spec" / bench / runs[key][1])
        found[key] = {name: values[0] for name, values in figures.items() if len(values) == 1}
    return found


def run_signoff(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "SIGNOFF ERROR" in done.stdout + done.stderr:
        raise FitError(f"{' '.join(command)} could not run: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def need(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{what} printed no single {', '.join(missing)}")
    return figures


# INPUTS

def corner_parameters(figures, key):
    """A corner's block parameters and rails from the model_blocks bench's figures."""
    need(figures, ("corner_vpa", "corner_temp", *(f"param_{name}" for name in model.MODEL_PARAMETERS)),
         f"model_blocks at {describe(key)}")
    params = {name[len("param_"):]: value for name, value in figures.items() if name.startswith("param_")}
    return params, figures["corner_vpa"], figures["corner_temp"]


def corner_points(runs, corner):
    table = {}
    for key, figures in runs.items():
        if key[0] == corner:
            need(figures, POINT_FIGURES, f"model_point at {describe(key)}")
            table[int(dict(key[1])["code"])] = {name: figures[name] for name in POINT_FIGURES}
    return table


# FIT

def fit_turn_on(points):
    """a_on and b_on of v_on = vpa (a_on - b_on X/R)(1 - C_opt/C_d) by least squares over every
    code at every corner; points are (params, vpa, code, measured v_on)."""
    rows, values = [], []
    for params, vpa, code, v_on in points:
        share = 1 - params["c_opt"] / model.drain_capacitance(params, code)
        rows.append([vpa * share, -vpa * share * params["x_in"] / params["r_in"]])
        values.append(v_on)
    (a_on, b_on), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    worst = float(np.max(np.abs(np.array(rows) @ np.array([a_on, b_on]) - np.array(values))))
    return float(a_on), float(b_on), worst


def power_residuals(theta, points, turn_on, free, held):
    constants = dict(held, **dict(zip(free, theta)), a_on=turn_on[0], b_on=turn_on[1])
    residuals = []
    for params, vpa, code, pout_dbm in points:
        power = model.load_power(params, constants, vpa, code)
        residuals.append(10 * np.log10(max(power, 1e-12) / 1e-3) - pout_dbm)
    return np.array(residuals)


def gauss_newton(points, turn_on, free, held):
    """The free constants by Gauss-Newton on the load power in dB, the others held; stops with an
    error where the steps do not shrink below CONVERGED_STEP."""
    theta = np.array([START[name] for name in free])
    cost = np.inf
    for iteration in range(ITERATIONS):
        residual = power_residuals(theta, points, turn_on, free, held)
        fall, cost = cost - residual @ residual, residual @ residual
        jacobian = np.array([(power_residuals(theta + step, points, turn_on, free, held) - residual) / step[index]
                             for index, step in enumerate(np.diag(STEP * np.maximum(np.abs(theta), 1e-3)))]).T
        if np.linalg.matrix_rank(jacobian) < len(theta):
            raise FitError(f"the load power does not tell {', '.join(free)} apart: "
                           f"the Jacobian's rank is {np.linalg.matrix_rank(jacobian)}")
        update, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        theta = theta + update
        if not np.all(np.isfinite(theta)):
            raise FitError(f"the power fit diverges at iteration {iteration + 1}: {theta}")
        relative = np.max(np.abs(update) / np.maximum(np.abs(theta), 1e-3))
        if relative < CONVERGED_STEP and abs(fall) <= CONVERGED_COST * cost + 1e-20:
            return dict(zip(free, (float(value) for value in theta))), iteration + 1
    raise FitError(f"the power fit did not converge in {ITERATIONS} iterations: the last relative step was "
                   f"{relative:.2e} against {CONVERGED_STEP:g}, and the squared residuals fell by {fall:.2e} "
                   f"of {cost:.2e}")


def fit_power(points, turn_on):
    """k_p, a_ron, k_cv and k_bank by Gauss-Newton on the load power in dB, with a_ron, k_cv and
    k_bank not below zero: the most negative is held at zero and the rest fitted again."""
    held = {}
    while True:
        free = tuple(name for name in POWER_CONSTANTS if name not in held)
        found, iterations = gauss_newton(points, turn_on, free, held)
        negative = {name: value for name, value in found.items() if name != "k_p" and value < 0}
        if not negative:
            break
        held[min(negative, key=negative.get)] = 0.0
    if not found["k_p"] > 0:
        raise FitError(f"the power fit ends at k_p {found['k_p']:.4g}, not positive")
    return {**held, **found}, iterations, sorted(held)


def fit_conduction(points, constants):
    """b_cond of the conduction loss b_cond (Ron/R) P_fund, from the measured drain power less the
    model's fundamental, bank, turn-on and common-node powers; points are (params, vpa, code,
    pout_dbm, drain_eff_pct)."""
    rows, values = [], []
    for params, vpa, code, pout_dbm, efficiency in points:
        load = 1e-3 * 10 ** (pout_dbm / 10)
        powers = model.stage_powers(params, constants, vpa, code)
        rows.append(model.stack_resistance(params) / params["r_in"] * powers["fund"])
        values.append(load / (efficiency / 100) - sum(powers.values()))
    rows, values = np.array(rows), np.array(values)
    return max(float(rows @ values / (rows @ rows)), 0.0)


def model_efficiency_pct(params, constants, vpa, code):
    powers = model.stage_powers(params, constants, vpa, code)
    drain = sum(powers.values()) + constants["b_cond"] * model.stack_resistance(params) / params["r_in"] * powers["fund"]
    return 100 * params["eta_net"] * powers["fund"] / drain


def fit(corners):
    """corners: name -> (params, vpa, {code: figures}). Returns the constants and the fit's record;
    a fit that did not converge or a residual outside its bound stops with FitError."""
    every = [(params, vpa, code, row) for params, vpa, table in corners.values() for code, row in table.items()]
    a_on, b_on, turn_on_worst = fit_turn_on([(params, vpa, code, row["vdrain_turn_on_v"])
                                             for params, vpa, code, row in every])
    power, iterations, held = fit_power([(params, vpa, code, row["pout_dbm"]) for params, vpa, code, row in every],
                                        (a_on, b_on))
    constants = {**power, "a_on": a_on, "b_on": b_on}
    constants["b_cond"] = fit_conduction([(params, vpa, code, row["pout_dbm"], row["drain_eff_pct"])
                                          for params, vpa, code, row in every], constants)
    errors, efficiency_errors, slopes = {}, {}, {}
    for name, (params, vpa, table) in corners.items():
        model_dbm = {code: 10 * float(np.log10(model.load_power(params, constants, vpa, code) / 1e-3)) for code in table}
        errors[name] = {code: round(model_dbm[code] - row["pout_dbm"], 4) for code, row in sorted(table.items())}
        efficiency_errors[name] = {code: round(model_efficiency_pct(params, constants, vpa, code) - row["drain_eff_pct"], 3)
                                   for code, row in sorted(table.items())}
        slopes[name] = {"model_db": round(model_dbm[0] - model_dbm[15], 4),
                        "transistors_db": round(table[0]["pout_dbm"] - table[15]["pout_dbm"], 4)}
    record = {
        "iterations": iterations,
        "held_at_zero": held,
        "turn_on_worst_v": round(turn_on_worst, 4),
        "pout_error_db": errors,
        "worst_pout_error_db": max(abs(error) for values in errors.values() for error in values.values()),
        "drain_eff_error_pct": efficiency_errors,
        "worst_drain_eff_error_pct": max(abs(error) for values in efficiency_errors.values() for error in values.values()),
        "code_slope": slopes,
        "worst_slope_error_db": round(max(abs(slope["model_db"] - slope["transistors_db"]) for slope in slopes.values()), 4),
    }
    check_bounds(record, constants)
    return constants, record


def check_bounds(record, constants=None):
    problems = []
    if record["worst_pout_error_db"] > RESIDUAL_LIMIT_DB:
        problems.append(f"a point's load power is {record['worst_pout_error_db']:.3f} dB off, beyond {RESIDUAL_LIMIT_DB} dB")
    if record["worst_slope_error_db"] > SLOPE_LIMIT_DB:
        problems.append(f"the code slope is {record['worst_slope_error_db']:.3f} dB off at a corner, beyond {SLOPE_LIMIT_DB} dB")
    if record["turn_on_worst_v"] > TURN_ON_LIMIT_V:
        problems.append(f"a point's turn-on voltage is {record['turn_on_worst_v']:.3f} V off, beyond {TURN_ON_LIMIT_V} V")
    if record["worst_drain_eff_error_pct"] > EFFICIENCY_LIMIT_PCT:
        problems.append(f"a point's drain efficiency is {record['worst_drain_eff_error_pct']:.2f} points off, "
                        f"beyond {EFFICIENCY_LIMIT_PCT}")
    if problems:
        record["bounds_missed"] = problems
        raise BoundsError("the fit is out of bounds: " + "; ".join(problems), constants, record)


# RUN

def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(arguments):
    parser = argparse.ArgumentParser(description="Fits the model's free constants to the transistors at tt, ss_hot "
                                     "and ff_cold, through signoff sim of sizing/model_fit.toml.")
    parser.add_argument("--schematic", action="store_true", help="every cell as its schematic, as signoff sim --schematic")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(model.FIT))
    parser.add_argument("--work", default=str(ROOT / "build" / "model_fit"))
    options = parser.parse_args(arguments)
    work = Path(options.work)
    blocks_command = sim_command(CONFIG, "model_blocks", CORNERS, (), options.schematic, options.jobs, work / "blocks")
    points_at = (("code", CODES),)
    points_command = sim_command(CONFIG, "model_point", CORNERS, points_at, options.schematic, options.jobs,
                                 work / "points")
    blocks = collect(run_signoff(blocks_command), "model_blocks", CORNERS, (), work / "blocks")
    points = collect(run_signoff(points_command), "model_point", CORNERS, points_at, work / "points")
    corners, records = {}, {}
    for name in CORNERS:
        params, vpa, temp = corner_parameters(blocks[(name, ())], (name, ()))
        table = corner_points(points, name)
        corners[name] = (params, vpa, table)
        records[name] = {"vpa": vpa, "temp": temp, **params,
                         "transistors": {str(code): row for code, row in sorted(table.items())}}
    missed = None
    try:
        constants, record = fit(corners)
    except BoundsError as error:
        # A converged fit outside a bound is still written, with the miss named in it, and the run fails.
        constants, record, missed = error.constants, error.record, error
    view = "every cell as its schematic" if options.schematic else "the cells as signoff/classe_pa.toml configures them"
    result = {
        "generated": "by sizing/model_fit.py (make model-fit) from the block benches and the transistor points of "
                     f"sizing/model_fit.toml at {', '.join(CORNERS)}, codes {', '.join(map(str, CODES))}, {view}: "
                     f"{' '.join(blocks_command)}; {' '.join(points_command)}; do not edit",
        "constants": constants,
        **record,
        "corners": records,
    }
    Path(options.out).write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps({"constants": constants, "iterations": record["iterations"], "held_at_zero": record["held_at_zero"],
                      "worst_pout_error_db": record["worst_pout_error_db"], "code_slope": record["code_slope"]}, indent=1))
    print(f"cpu minutes = {cpu_minutes():.1f}")
    if missed is not None:
        raise missed
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (FitError, model.ModelError, OSError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        sys.exit(1)

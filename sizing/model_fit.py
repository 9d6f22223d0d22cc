import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import model  # noqa: E402
import sweep  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
COLUMNS = ("code", "pout_dbm", "drain_eff_pct", "vdrain_turn_on_v")
# Gauss-Newton on the load power: iterations and the relative step of the difference Jacobian
ITERATIONS = 40
STEP = 1e-6
START = {"k_p": 1.0, "a_ron": 2.0, "k_cv": 0.3}


class FitError(Exception):
    pass


# INPUTS

def read_sweep(path):
    """Rows of a corner's code sweep (sizing/sweep.py) as floats, codes 0 to 15."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    rows = list(csv.DictReader(lines))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise FitError(f"{path} has no columns {', '.join(COLUMNS)}")
    try:
        table = {int(row["code"]): {column: float(row[column]) for column in COLUMNS[1:]} for row in rows}
    except (TypeError, ValueError) as error:
        raise FitError(f"{path} has a value that is not a number: {error}") from None
    if sorted(table) != list(range(16)):
        raise FitError(f"{path} holds codes {sorted(table)}, not 0 to 15")
    return table


def header(process, res, cap, vdd, vpa, temp):
    """A corner's header as signoff writes one: the kit's section, the seed, temperature and rails."""
    models = sweep.kit_models(process, res, cap)
    return f"{models}\n.option seed=1\n.temp {temp:g}\n.param vdd={vdd:g}\n.param vpa={vpa:g}\n"


def corner_header(name):
    table = sweep.corner_table(name)
    vdd, vpa, temp = table["vdd"], table["params"]["vpa"], table["temp"]
    return header(table["process"], table.get("res", "typ"), table.get("cap", "typ"), vdd, vpa, temp), vdd, vpa, temp


def corner_netlist():
    """The configured leaf cells, a drawn one as its merged extraction, and the coil model."""
    try:
        cells = sweep.leaf_cells()
    except sweep.SweepError as error:
        raise FitError(str(error)) from None
    # the coil model is included once, here
    return "\n".join([(ROOT / "models" / "coil.sp").read_text(), *cells])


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
    return float(a_on), float(b_on)


def power_residuals(theta, points, turn_on):
    constants = {"k_p": theta[0], "a_ron": theta[1], "k_cv": theta[2], "a_on": turn_on[0], "b_on": turn_on[1]}
    residuals = []
    for params, vpa, code, pout_dbm in points:
        power = model.load_power(params, constants, vpa, code)
        residuals.append(10 * np.log10(max(power, 1e-12) / 1e-3) - pout_dbm)
    return np.array(residuals)


def fit_power(points, turn_on):
    """k_p, a_ron and k_cv by Gauss-Newton on the load power in dB."""
    theta = np.array([START["k_p"], START["a_ron"], START["k_cv"]])
    for _ in range(ITERATIONS):
        residual = power_residuals(theta, points, turn_on)
        jacobian = np.array([(power_residuals(theta + step, points, turn_on) - residual) / step[index]
                             for index, step in enumerate(np.diag(STEP * np.maximum(np.abs(theta), 1e-3)))]).T
        update, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        theta = theta + update
    if not np.all(np.isfinite(theta)) or np.any(theta < 0):
        raise FitError(f"the power fit ends at k_p, a_ron, k_cv = {theta}, not all finite and positive")
    return {"k_p": float(theta[0]), "a_ron": float(theta[1]), "k_cv": float(theta[2])}


def fit_conduction(points, constants):
    """b_cond of the conduction loss b_cond (Ron/R) P_fund, from the measured drain power less the
    model's fundamental and turn-on loss; points are (params, vpa, code, pout_dbm, drain_eff_pct)."""
    rows, values = [], []
    for params, vpa, code, pout_dbm, efficiency in points:
        load = 1e-3 * 10 ** (pout_dbm / 10)
        fundamental = model.load_power(params, constants, vpa, code) / params["eta_net"]
        drain = load / (efficiency / 100)
        rows.append(params["ron_ref"] / params["r_in"] * fundamental)
        values.append(drain - fundamental - model.turn_on_loss(params, constants, vpa, code))
    rows, values = np.array(rows), np.array(values)
    return max(float(rows @ values / (rows @ rows)), 0.0)


def fit(corners):
    """corners: name -> (params, vpa, sweep table). Returns the constants and each point's error."""
    turn_on = fit_turn_on([(params, vpa, code, row["vdrain_turn_on_v"])
                           for params, vpa, table in corners.values() for code, row in table.items()])
    points = [(params, vpa, code, row["pout_dbm"]) for params, vpa, table in corners.values() for code, row in table.items()]
    constants = {**fit_power(points, turn_on), "a_on": turn_on[0], "b_on": turn_on[1]}
    constants["b_cond"] = fit_conduction([(params, vpa, code, row["pout_dbm"], row["drain_eff_pct"])
                                          for params, vpa, table in corners.values() for code, row in table.items()],
                                         constants)
    errors = {}
    for name, (params, vpa, table) in corners.items():
        errors[name] = [round(10 * float(np.log10(model.load_power(params, constants, vpa, code) / 1e-3)) - row["pout_dbm"], 4)
                        for code, row in sorted(table.items())]
    return constants, errors


# RUN

def main(arguments):
    parser = argparse.ArgumentParser(description="Fits the model's free constants across the corner runs.")
    parser.add_argument("--out", default=str(model.FIT))
    parser.add_argument("--work", default=str(ROOT / "build" / "model_fit"))
    options = parser.parse_args(arguments)
    netlist = corner_netlist()
    corners, records = {}, {}
    for name in CORNERS:
        header, vdd, vpa, temp = corner_header(name)
        params = model.blocks(header, netlist, Path(options.work) / name)
        corners[name] = (params, vpa, read_sweep(ROOT / "doc" / f"sweep_{name}.csv"))
        records[name] = {"vdd": vdd, "vpa": vpa, "temp": temp, **params}
    constants, errors = fit(corners)
    worst = max(abs(error) for values in errors.values() for error in values)
    result = {
        "generated": "by sizing/model_fit.py from the block benches of benches/model at tt, ss_hot and ff_cold "
                     "and the code sweeps doc/sweep_*.csv (make sweep, extracted core); do not edit",
        "constants": constants,
        "corners": records,
        "pout_error_db": errors,
        "worst_pout_error_db": worst,
    }
    Path(options.out).write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps({"constants": constants, "worst_pout_error_db": worst}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (FitError, model.ModelError, sweep.SweepError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        sys.exit(1)

import argparse
import csv
import io
import math
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import calmap  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402

# SUPPLY POINT
# signoff's corner tt: its rails and temperature, at which the kept code is read from the calibration map
VDD = 1.8
TEMP = 27
VPA = 1.2
# the sweep of benches/model/supply.sp
VPA_SWEEP = tuple(round(1.1 + 0.02 * step, 2) for step in range(11))
# the deck's load power against the model's law in Python
AGREE_DB = 0.01
WORK = ROOT / "build" / "records"
# CROSSINGS
# two crossings of the specification's ranges that sizing/model_fit.py does not fit
CROSSINGS_CONFIG = ROOT / "benches" / "crossings.toml"
CROSSINGS = ("ss_cold_low", "ff_hot_low")
CROSSING_COLUMNS = ("crossing", "process", "vdd", "vpa", "temp", "status", "model_cal_code", "model_pout_dbm",
                    "transistor_cal_code", "transistor_pout_dbm", "pout_error_db", "error")
CROSSING_FIGURES = ("model_cal_code", "model_pout_dbm", "transistor_cal_code", "transistor_pout_dbm", "pout_error_db")
COLUMNS = ("vpa_v", "pload_code0_dbm", "ipa_code0_ma", "drain_eff_code0_pct",
           "pload_kept_dbm", "ipa_kept_ma", "drain_eff_kept_pct")


class RecordError(Exception):
    pass


# KEPT CODE

def kept_code(path):
    """The model's kept code at the supply point, from the calibration map."""
    for row in calmap.read_table(path):
        if (row["vdd"], row["vpa"], row["temp"]) == (VDD, VPA, TEMP):
            if row["status"] != "ok":
                raise RecordError(f"{path} holds a failed point at vdd {VDD}, vpa {VPA}, {TEMP} C: {row['error']}")
            return row["cal_code"]
    raise RecordError(f"{path} has no row at vdd {VDD}, vpa {VPA}, {TEMP} C")


# SWEEP

def supply_rows(vectors, params, constants, kept):
    """Rows of the sweep, each vpa once; a missing vector, a vpa off the sweep, a rail current that is
    not positive or below the load power, or a load power away from the model's law is refused."""
    for name in ("vpa", "pload_zero", "pload_kept", "ipa_zero", "ipa_kept"):
        if name not in vectors:
            raise RecordError(f"the supply sweep wrote no vector {name}")
    if len(vectors["vpa"]) != len(VPA_SWEEP) or not np.allclose(vectors["vpa"], VPA_SWEEP, atol=1e-6):
        raise RecordError(f"the supply sweep's vpa is {np.round(vectors['vpa'], 4).tolist()}, not {list(VPA_SWEEP)}")
    rows = []
    for index, vpa in enumerate(VPA_SWEEP):
        row = {"vpa_v": vpa}
        for code, label, suffix in ((0, "code0", "zero"), (kept, "kept", "kept")):
            pload, ipa = float(vectors[f"pload_{suffix}"][index]), float(vectors[f"ipa_{suffix}"][index])
            law = model.load_power(params, constants, vpa, code)
            if not law > 0:
                raise RecordError(f"the model's law gives {law!r} W at code {code} and vpa {vpa} V")
            law_dbm = 10 * math.log10(law / 1e-3)
            if abs(pload - law_dbm) > AGREE_DB:
                raise RecordError(f"at code {code} and vpa {vpa} V the deck gives {pload:.4f} dBm and the model's "
                                  f"law {law_dbm:.4f} dBm, more than {AGREE_DB} dB apart")
            load_w = 1e-3 * 10 ** (pload / 10)
            if not ipa * vpa > load_w:
                raise RecordError(f"at code {code} and vpa {vpa} V the drain rail draws {ipa * 1e3:.3f} mA, "
                                  f"less than the load power of {load_w * 1e3:.2f} mW needs")
            row.update({f"pload_{label}_dbm": pload, f"ipa_{label}_ma": 1e3 * ipa,
                        f"drain_eff_{label}_pct": 100 * load_w / (ipa * vpa)})
        rows.append(row)
    return rows


def supply_vectors(figures):
    """The sweep's vectors and the block parameters from a model_supply run's log."""
    params = {name[len("param_"):]: values[0] for name, values in figures.items()
              if name.startswith("param_") and len(values) == 1}
    missing = [name for name in model.MODEL_PARAMETERS if name not in params]
    if missing:
        raise RecordError(f"the supply run printed no parameter {', '.join(missing)}")
    vectors = {}
    for name in model.SUPPLY_VECTORS:
        found = {}
        for key, values in figures.items():
            prefix = f"supply_{name}_"
            if key.startswith(prefix) and key[len(prefix):].isdigit():
                if len(values) != 1:
                    raise RecordError(f"the supply run printed {key} {len(values)} times")
                found[int(key[len(prefix):])] = values[0]
        if sorted(found) != list(range(len(found))):
            raise RecordError(f"the supply run's points of {name} are {sorted(found)}, not 0 to {len(found) - 1}")
        if found:
            vectors[name] = np.array([found[index] for index in range(len(found))])
    return vectors, params


def supply_run(kept, schematic, work):
    command = model_fit.sim_command(model_fit.CONFIG, "model_supply", (calmap.CORNER,), (("kept", (kept,)),),
                                    schematic, 1, work)
    runs = model_fit.parse_runs(model_fit.run_signoff(command), "model_supply")
    key = (calmap.CORNER, (("kept", float(kept)),))
    if key not in runs:
        raise RecordError(f"{' '.join(command)} reported no run")
    kind, text = runs[key]
    if kind == "error":
        raise RecordError(f"the supply run failed: {text}")
    return supply_vectors(model_fit.log_figures(model_fit.rooted(work) / "spec" / "model_supply" / text)), command


# CROSSINGS

def crossing_table(names=CROSSINGS, path=CROSSINGS_CONFIG):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text()).get("corner", [])}
    missing = [name for name in names if name not in corners]
    if missing:
        raise RecordError(f"{path} has no corner {', '.join(missing)}")
    return {name: corners[name] for name in names}


def crossing_rows(stdout, work, table):
    """A row for each crossing: the model's and the transistors' calibrated load power, or why not."""
    runs = model_fit.parse_runs(stdout, "model")
    rows = []
    for name, corner in table.items():
        row = {"crossing": name, "process": corner["process"], "vdd": corner["vdd"], "vpa": corner["params"]["vpa"],
               "temp": corner["temp"]}
        try:
            if (name, ()) not in runs:
                raise RecordError("signoff sim reported no run at this crossing")
            kind, text = runs[(name, ())]
            if kind == "error":
                raise RecordError(text)
            figures = model_fit.log_figures(model_fit.rooted(work) / "spec" / "model" / text)
            for figure in CROSSING_FIGURES:
                if len(figures.get(figure, ())) != 1:
                    raise RecordError(f"the model bench printed no single {figure}")
                row[figure] = figures[figure][0]
            if abs(row["pout_error_db"] - abs(row["model_pout_dbm"] - row["transistor_pout_dbm"])) > 1e-3:
                raise RecordError(f"pout_error_db {row['pout_error_db']} is not the difference of the two load powers")
            row.update(status="ok", error="")
        except (RecordError, model_fit.FitError) as error:
            row = {key: row[key] for key in ("crossing", "process", "vdd", "vpa", "temp")}
            row.update(status="failed", error=" ".join(str(error).split()))
        rows.append(row)
    return rows


def write_crossings(path, rows, command, view):
    text = io.StringIO()
    text.write(f"# generated by sizing/records.py (make records): the Verilog-A model against the transistors' "
               f"search at {', '.join(CROSSINGS)}, crossings that sizing/model_fit.py does not fit (it fits "
               f"{', '.join(model_fit.CORNERS)}); {view}; run: {' '.join(command)}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(CROSSING_COLUMNS)
    for row in rows:
        writer.writerow([format_cell(column, row.get(column, "")) for column in CROSSING_COLUMNS])
    Path(path).write_text(text.getvalue())


def format_cell(column, value):
    if value == "" or column in ("crossing", "process", "status", "error"):
        return value
    if column in ("vdd", "vpa"):
        return f"{value:.2f}"
    if column in ("temp", "model_cal_code", "transistor_cal_code"):
        return f"{value:g}"
    return f"{value:.3f}"


def write_table(path, rows, kept, command):
    lines = [f"# generated by sizing/records.py (make records): the drain rail swept on the Verilog-A model alone "
             f"(benches/model/supply.sp, one DC sweep), its parameters from the block benches at signoff's corner "
             f"{calmap.CORNER}, vdd {VDD:.2f} V, {TEMP} C; code 0 and the kept code {kept}, the model search's "
             f"at vpa {VPA} V (sizing/calmap.py); drain efficiency is load power over vpa times the rail current; "
             f"run: {' '.join(command)}",
             ",".join(COLUMNS)]
    lines += [",".join(f"{row[name]:.2f}" if name == "vpa_v" else f"{row[name]:.3f}" for name in COLUMNS)
              for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(rows, kept, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    vpa = [row["vpa_v"] for row in rows]
    for label, name, style in (("code 0", "code0", "-"), (f"kept code {kept}", "kept", "--")):
        axes[0].plot(vpa, [row[f"pload_{name}_dbm"] for row in rows], style, marker=".", label=label)
        axes[1].plot(vpa, [row[f"ipa_{name}_ma"] for row in rows], style, marker=".", label=label)
    axes[0].set(xlabel="vpa (V)", ylabel="load power (dBm)")
    axes[1].set(xlabel="vpa (V)", ylabel="drain-rail current (mA)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"sizing/records.py: supply modulation on the Verilog-A model, corner {calmap.CORNER}, "
                    f"vdd {VDD:.2f} V, {TEMP} C\nparameters from block benches", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


# RUN

def main(arguments):
    parser = argparse.ArgumentParser(description="Load power and drain-rail current against vpa on the model, and the "
                                     "model against the transistors at two crossings.")
    parser.add_argument("--calmap", default=str(ROOT / "doc" / "calmap.csv"))
    parser.add_argument("--schematic", action="store_true", help="every cell as its schematic, as signoff sim --schematic")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    work, out = Path(options.work), Path(options.out)
    view = "every cell as its schematic" if options.schematic else "the cells as signoff/classe_pa.toml configures them"
    kept = kept_code(options.calmap)
    constants = model.read_fit()
    (vectors, params), command = supply_run(kept, options.schematic, work / "supply")
    rows = supply_rows(vectors, params, constants, kept)
    write_table(out / "supply_modulation.csv", rows, kept, command)
    plot(rows, kept, out / "supply_modulation.png")
    for row in (rows[0], rows[len(rows) // 2], rows[-1]):
        print(f"vpa {row['vpa_v']:.2f} V: code 0 {row['pload_code0_dbm']:.2f} dBm, {row['ipa_code0_ma']:.1f} mA; "
              f"kept code {kept} {row['pload_kept_dbm']:.2f} dBm, {row['ipa_kept_ma']:.1f} mA")
    # CROSSINGS
    command = ["signoff", "sim", str(CROSSINGS_CONFIG.relative_to(ROOT)), "model", "--corner", ",".join(CROSSINGS),
               "--samples", "0", "-j", str(options.jobs), *(["--schematic"] if options.schematic else []),
               "--out", str(model_fit.within_root(work / "crossings"))]
    rows = crossing_rows(model_fit.run_signoff(command), work / "crossings", crossing_table())
    write_crossings(out / "model_crossings.csv", rows, command, view)
    for row in rows:
        if row["status"] == "ok":
            print(f"{row['crossing']}: model {row['model_pout_dbm']:.2f} dBm (code {row['model_cal_code']:.0f}), "
                  f"transistors {row['transistor_pout_dbm']:.2f} dBm (code {row['transistor_cal_code']:.0f}), "
                  f"{row['pout_error_db']:.3f} dB apart")
        else:
            print(f"{row['crossing']}: failed: {row['error']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 1 if any(row["status"] != "ok" for row in rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, calmap.CalmapError, model.ModelError, model_fit.FitError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import classe  # noqa: E402
import rawfile  # noqa: E402
import search_post  # noqa: E402

BLOCKS = ROOT / "benches" / "model"
FIT = ROOT / "sizing" / "model_fit.json"
OSDI = ROOT / "build" / "model" / "classe_pa.osdi"
CELLS = ROOT / "cells"
STANDARD_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE)
TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)
TROUBLE = re.compile(r"^\s*error\b|singular matrix|timestep too small|no such vector|cannot open",
                     re.MULTILINE | re.IGNORECASE)

# PRODUCT CONSTANTS
FREQUENCY = search_post.FREQUENCY
LOAD = search_post.LOAD
LOADED_Q = 3.0
RFC = 100e-9
# detector bench levels, dBm
DETECTOR_LEVELS = tuple(range(6, 19, 2))
# temperature step of the tempco runs, K
TEMPERATURE_STEP = 25.0
# the model search's clock: codes 1 to 15 from the rising edges after rst_n's release at 110 ns
SEARCH_CODES = search_post.SEARCH_CODES
SLOT_DELAY = search_post.SLOT_DELAY
FINAL_DELAY = search_post.FINAL_DELAY
WINDOW = search_post.WINDOW


class ModelError(Exception):
    pass


# DECKS

def compose(body_path, header, netlist):
    """A block deck with the corner's header and the configured cells: the deck's own includes of
    listed cells are dropped, other project files are inlined with $ROOT put in, and the kit's
    standard cells are included."""
    text = body_path.read_text()
    title, _, body = text.partition("\n")
    listed = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE))

    def include(match):
        path = (body_path.parent / match.group(1)).resolve()
        if path.parent == CELLS and path.stem in listed:
            return ""
        if path.is_relative_to(ROOT) and path.parent == CELLS:
            return path.read_text().replace("$ROOT", str(ROOT))
        return match.group(0)

    body = INCLUDE.sub(include, body)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    return "\n".join([title, header, netlist, f".include {library}", body])


def simulate(folder, name, text, osdi=False):
    """Runs one deck in its own folder and returns the figures that it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICE_INIT
    if osdi:
        if not OSDI.exists():
            raise ModelError(f"{OSDI} is missing: run make model")
        init += f"osdi {OSDI}\n"
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = TROUBLE.search(log)
    if done.returncode or trouble:
        reason = trouble.group(0) if trouble else f"exit status {done.returncode}"
        raise ModelError(f"ngspice failed on {name} ({reason}): see {folder / (name + '.log')}")
    figures = {}
    for key, value in FIGURE.findall(log):
        figures.setdefault(key, []).append(float(value))
    return figures


def one(figures, name, deck):
    values = figures.get(name)
    if not values or len(values) != 1 or not math.isfinite(values[0]):
        raise ModelError(f"{deck} printed no single finite {name}")
    return values[0]


def shifted_header(header, step):
    """The header with its temperature raised by step."""
    found = TEMP.findall(header)
    if len(found) != 1:
        raise ModelError(f"the header sets the temperature {len(found)} times, not once")
    return TEMP.sub(f".temp {float(found[0]) + step:g}", header)


# BLOCK BENCHES

def detector_fit(readings):
    """Least-squares cubic of the detector's reading in the load's peak amplitude."""
    levels = np.array(sorted(readings), dtype=float)
    amplitude = np.sqrt(2 * LOAD * 1e-3 * 10 ** (levels / 10))
    values = np.array([readings[level] for level in sorted(readings)])
    if len(levels) < 5:
        raise ModelError(f"the detector gave {len(levels)} readings; the fit needs at least 5")
    if np.any(np.diff(values) <= 0):
        raise ModelError("the detector's reading does not rise with load power: " +
                         ", ".join(f"{value:.4f}" for value in values))
    coefficients = np.polyfit(amplitude, values, 3)
    worst = float(np.max(np.abs(np.polyval(coefficients, amplitude) - values)))
    det_3, det_2, det_1, det_0 = (float(value) for value in coefficients)
    return {"det_0": det_0, "det_1": det_1, "det_2": det_2, "det_3": det_3, "det_fit_error_v": worst}


def blocks(header, netlist, folder):
    """The model's physical parameters at the header's corner, from the short block benches."""
    params = {}
    runs = {name: compose(BLOCKS / f"{name}.sp", header, netlist) for name in ("ron", "cap", "outnet", "det", "drive")}
    warm = shifted_header(header, TEMPERATURE_STEP)

    found = simulate(folder / "ron", "ron", runs["ron"])
    params["ron_ref"] = one(found, "ron", "ron")
    params["ron_vdd"] = one(found, "ron_vdd", "ron")
    found = simulate(folder / "ron_warm", "ron", compose(BLOCKS / "ron.sp", warm, netlist))
    params["ron_tc"] = math.log(one(found, "ron", "ron at the raised temperature") / params["ron_ref"]) / TEMPERATURE_STEP

    found = simulate(folder / "cap", "cap", runs["cap"])
    params["c_0"] = 1e-15 * one(found, "cap_code0_ff", "cap")
    for bit in range(4):
        params[f"c_b{bit}"] = 1e-15 * one(found, f"cap_step{1 << bit}_ff", "cap")

    found = simulate(folder / "outnet", "outnet", runs["outnet"])
    params["r_in"] = one(found, "rin", "outnet")
    params["x_in"] = one(found, "xin", "outnet")
    params["eta_net"] = one(found, "eta", "outnet")
    found = simulate(folder / "outnet_warm", "outnet", compose(BLOCKS / "outnet.sp", warm, netlist))
    params["eta_tc"] = (one(found, "eta", "outnet at the raised temperature") / params["eta_net"] - 1) / TEMPERATURE_STEP

    found = simulate(folder / "det", "det", runs["det"])
    params.update(detector_fit({level: one(found, f"vdet_{level}", "det") for level in DETECTOR_LEVELS}))

    found = simulate(folder / "drive", "drive", runs["drive"])
    params["idd_ref"] = 1e-3 * one(found, "idd_ma", "drive")
    params["gate_on_fraction"] = one(found, "gate_on_fraction", "drive")
    params["gate_high_v"] = one(found, "gate_high_v", "drive")

    for name in ("ron_ref", "c_0", "r_in", "eta_net", "idd_ref", "det_1"):
        if not params[name] > 0:
            raise ModelError(f"block parameter {name} is {params[name]!r}, not positive")
    params["c_opt"] = classe.finite_q_shunt_capacitance(FREQUENCY, params["r_in"], LOADED_Q, RFC)
    return params


# MODEL

def read_fit(path=FIT):
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model's fit {path}: {error}") from None
    constants = fit.get("constants")
    names = ("k_p", "a_ron", "k_cv", "a_on", "b_on", "b_cond")
    if not isinstance(constants, dict) or any(not isinstance(constants.get(name), (int, float)) for name in names):
        raise ModelError(f"{path} has no constants {', '.join(names)}")
    return {name: float(constants[name]) for name in names}


MODEL_PARAMETERS = ("r_in", "x_in", "eta_net", "eta_tc", "ron_ref", "ron_vdd", "ron_tc", "c_0", "c_b0", "c_b1",
                    "c_b2", "c_b3", "c_opt", "idd_ref", "det_0", "det_1", "det_2", "det_3")


def model_card(params, constants, vdd, temp):
    values = {name: params[name] for name in MODEL_PARAMETERS}
    values.update(constants)
    values.update(vdd_ref=vdd, t_ref=temp)
    fields = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f".model classe_pa_stage classe_pa_model {fields}\n"


def drain_capacitance(params, code):
    return params["c_0"] + sum(params[f"c_b{bit}"] for bit in range(4) if code >> bit & 1)


def turn_on_loss(params, constants, vpa, code):
    """C_d V_on^2 f / 2, the drain's charge discharged into the switch at each turn-on, in W."""
    c_d = drain_capacitance(params, code)
    v_on = vpa * max(constants["a_on"] - constants["b_on"] * params["x_in"] / params["r_in"], 0) * (1 - params["c_opt"] / c_d)
    return 0.5 * c_d * v_on ** 2 * FREQUENCY


def load_power(params, constants, vpa, code):
    """The model's load power in W, as models/classe_pa.va computes it at the reference point."""
    r, x = params["r_in"], params["x_in"]
    p_fund = (constants["k_p"] * vpa ** 2 * r / (r ** 2 + x ** 2) / (1 + constants["a_ron"] * params["ron_ref"] / r)
              - constants["k_cv"] * turn_on_loss(params, constants, vpa, code))
    return params["eta_net"] * max(p_fund, 0.0)


def model_search(folder, header, netlist, card):
    """The search on the model: slot and final load power from the model's own pload output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_card.spice").write_text(card)
    simulate(folder, "search", compose(BLOCKS / "search.sp", header, netlist), osdi=True)
    vectors = rawfile.read(folder / "model_search.raw")
    return search_figures(vectors)


def final_window(vectors, release, search):
    """done's first rise after rst_n's release, the final window's start and the code held through it."""
    done = search_post.rising_edges(vectors, "done")
    done = done[done > release]
    if not done.size:
        raise ModelError(f"done never rises in {search}")
    start = done[0] + FINAL_DELAY
    what = f"the final window of {search} after done rises at {search_post.ns(done[0])}"
    search_post.check_inside_run(vectors, start, start + WINDOW, what)
    return done[0], start, search_post.applied_code(vectors, start, start + WINDOW, what)


def window_dbm(vectors, start, stop):
    time, values = search_post.window(vectors, "pload", start, stop)
    return 10 * math.log10(search_post.mean(time, 10 ** (values / 10)))


def search_figures(vectors):
    """Load power of every code's slot, the kept code and the calibrated load power, from the same
    slots and final window as the transistors' search."""
    for name in ("time", "clk", "rst_n", "done", "b0", "b1", "b2", "b3", "vddv", "pload"):
        if name not in vectors:
            raise ModelError(f"the model search wrote no vector {name}")
    try:
        clock = search_post.rising_edges(vectors, "clk")
        release = search_post.reset_release(vectors)
        before, after = clock[clock < release], clock[clock > release]
        if not before.size or after.size < SEARCH_CODES + 1:
            raise ModelError(f"the model search has {before.size} clk edges before rst_n's release "
                             f"and {after.size} after; it needs 1 and {SEARCH_CODES + 1}")
        slots = {}
        for edge in (before[-1], *after[:SEARCH_CODES]):
            start = search_post.code_edge(vectors, edge) + SLOT_DELAY
            what = f"the model's slot after the clk edge at {search_post.ns(edge)}"
            search_post.check_inside_run(vectors, start, start + WINDOW, what)
            code = search_post.applied_code(vectors, start, start + WINDOW, what)
            if code in slots:
                raise ModelError(f"code {code} is applied a second time, in {what}")
            slots[code] = window_dbm(vectors, start, start + WINDOW)
        done, start, kept = final_window(vectors, release, "the model search")
        pout = window_dbm(vectors, start, start + WINDOW)
        cycles = int(np.count_nonzero((clock > release) & (clock <= done)))
    except search_post.MeasurementError as error:
        raise ModelError(str(error)) from None
    best = max(slots, key=slots.get)
    return {"slots": slots, "best_code": best, "best_dbm": slots[best], "cal_code": kept, "pout_dbm": pout,
            "cal_error_db": slots[best] - pout, "cycles": cycles}


# TRANSISTORS

def transistor_final(vectors):
    """The transistors' kept code and calibrated load power from the search's final window. The
    slots are the search bench's to judge; this bench compares the calibrated power alone."""
    for name in ("time", "vout", "clk", "rst_n", "done", "b0", "b1", "b2", "b3", "vddv"):
        if name not in vectors:
            raise ModelError(f"the transistors' search wrote no vector {name}")
    try:
        _, start, code = final_window(vectors, search_post.reset_release(vectors), "the transistors' search")
        pout = search_post.dbm(search_post.load_power(vectors, start))
    except search_post.MeasurementError as error:
        raise ModelError(str(error)) from None
    return {"cal_code": code, "pout_dbm": pout}


def transistor_search(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, "search", compose(ROOT / "benches" / "search.sp", header, netlist))
    return transistor_final(rawfile.read(folder / "search.raw"))


# DETECTION PATH OFFSETS

def offsets(folder, header, netlist):
    """The comparator's threshold, lowest over its common modes, and the S/H pedestal at this seed."""
    found = simulate(folder / "compare", "compare", compose(ROOT / "benches" / "compare.sp", header, netlist))
    thresholds = found.get("threshold_mv")
    if not thresholds:
        raise ModelError("the compare bench printed no threshold_mv")
    found = simulate(folder / "sample", "sample", compose(ROOT / "benches" / "sample.sp", header, netlist))
    return {"cmp_threshold_mv": min(thresholds), "sh_pedestal_mv": one(found, "pedestal_mv", "sample")}


# RUN

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VPA", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VPA"]),
            float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_SEED", ""))


def say(name, value):
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    header, netlist, folder, vdd, vpa, temp, seed = environment()
    constants = read_fit()
    params = blocks(header, netlist, folder / "blocks")
    for name in ("ron_ref", "r_in", "x_in", "eta_net"):
        say(name, params[name])
    say("c_0_ff", 1e15 * params["c_0"])
    say("c_opt_ff", 1e15 * params["c_opt"])
    say("det_1", params["det_1"])
    say("gate_high_v", params["gate_high_v"])
    say("gate_on_fraction", params["gate_on_fraction"])
    model = model_search(folder / "model_search", header, netlist, model_card(params, constants, vdd, temp))
    say("model_cal_code", model["cal_code"])
    say("model_pout_dbm", model["pout_dbm"])
    say("model_search_cycles", model["cycles"])
    if seed:
        # mismatch sample: the model's own corner and a flat peak inside the bank
        found = offsets(folder / "offsets", header, netlist)
        say("cmp_threshold_mv", found["cmp_threshold_mv"])
        say("sh_pedestal_mv", found["sh_pedestal_mv"])
        peak = dict(params, c_0=params["c_opt"] - params["c_b3"])
        flat = model_search(folder / "flat_peak", header, netlist, model_card(peak, constants, vdd, temp))
        say("flat_peak_cal_code", flat["cal_code"])
        say("flat_peak_cal_error_db", flat["cal_error_db"])
        say("own_cal_error_db", model["cal_error_db"])
        say("cal_error_db", max(model["cal_error_db"], flat["cal_error_db"]))
        return
    transistors = transistor_search(folder / "search", header, netlist)
    say("transistor_cal_code", transistors["cal_code"])
    say("transistor_pout_dbm", transistors["pout_dbm"])
    say("pout_difference_db", model["pout_dbm"] - transistors["pout_dbm"])
    say("pout_error_db", abs(model["pout_dbm"] - transistors["pout_dbm"]))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, rawfile.RawFileError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

import argparse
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
# four fifths of the switch's width is on gateb, one fifth on gate (pa_core)
SHARE_B = 0.8
# the model's floors on the switch's overdrive and on-fraction (models/classe_pa.va)
V_OV_MIN = 0.01
ON_MIN = 0.05
# detector bench levels, dBm
DETECTOR_LEVELS = tuple(range(6, 19, 2))
# temperature step of the tempco runs, K
TEMPERATURE_STEP = 25.0
# the model search's clock: codes 1 to 15 from the rising edges after rst_n's release at 110 ns
SEARCH_CODES = search_post.SEARCH_CODES
SLOT_DELAY = search_post.SLOT_DELAY
FINAL_DELAY = search_post.FINAL_DELAY
WINDOW = search_post.WINDOW
# the peak case: C_opt at code 8, and a span across the bank of this many times the least that
# lets model_cal_error fail, 0.5 dB and the comparator's threshold over the detector's slope
CAL_ERROR_LIMIT_DB = 0.5
PEAK_CODE = 8
PEAK_SPAN_FACTOR = 2.0


class ModelError(Exception):
    pass


# DECKS

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set: the kit's standard cells are read from "
                         f"$PDK_ROOT/{STANDARD_CELLS}")
    return Path(root)


def compose(body_path, header, netlist):
    """A block deck with the corner's header and the configured cells: the deck's own includes of
    listed cells are dropped, other project files are inlined with $ROOT put in, and the kit's
    standard cells are included."""
    library = kit_root() / STANDARD_CELLS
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


def blocks(header, netlist, folder, vdd):
    """The model's physical parameters at the header's corner, whose core rail is vdd, from the
    short block benches."""
    params = {"vdd_ref": vdd}
    warm = shifted_header(header, TEMPERATURE_STEP)

    found = simulate(folder / "ron", "ron", compose(BLOCKS / "ron.sp", header, netlist))
    stack = one(found, "ron", "ron")
    params["ron_cas"] = one(found, "ron_cas", "ron")
    params["ron_sw"] = one(found, "ron_sw", "ron")
    params["vt_sw"] = one(found, "vt_sw", "ron")
    params["cas_vdd"] = one(found, "ron_cas_vdd", "ron")
    found = simulate(folder / "ron_warm", "ron", compose(BLOCKS / "ron.sp", warm, netlist))
    params["ron_tc"] = math.log(one(found, "ron", "ron at the raised temperature") / stack) / TEMPERATURE_STEP

    found = simulate(folder / "cap", "cap", compose(BLOCKS / "cap.sp", header, netlist))
    params["c_0"] = 1e-15 * one(found, "cap_code0_ff", "cap")
    params["ce_0"] = 1e-15 * one(found, "cape_code0_ff", "cap")
    for bit in range(4):
        params[f"c_b{bit}"] = 1e-15 * one(found, f"cap_step{1 << bit}_ff", "cap")
        params[f"ce_b{bit}"] = 1e-15 * one(found, f"cape_step{1 << bit}_ff", "cap")

    found = simulate(folder / "bank", "bank", compose(BLOCKS / "bank.sp", header, netlist))
    for bit in range(4):
        params[f"g_b{bit}"] = 1e-6 * one(found, f"bank_g_step{1 << bit}_us", "bank")
        params[f"q_b{bit}"] = one(found, f"bank_q_step{1 << bit}", "bank")
        params[f"r_b{bit}"] = one(found, f"bank_r_step{1 << bit}", "bank")

    found = simulate(folder / "mid", "mid", compose(BLOCKS / "mid.sp", header, netlist))
    params["v_mid"] = one(found, "mid_off_v", "mid")
    params["c_mid"] = 1e-15 * one(found, "c_mid_ff", "mid")
    params["g_mid"] = 1e-3 * one(found, "mid_g_ms", "mid")
    params["b_mid"] = 1e-3 * one(found, "mid_b_ms", "mid")

    found = simulate(folder / "outnet", "outnet", compose(BLOCKS / "outnet.sp", header, netlist))
    params["r_in"] = one(found, "rin", "outnet")
    params["x_in"] = one(found, "xin", "outnet")
    params["eta_net"] = one(found, "eta", "outnet")
    found = simulate(folder / "outnet_warm", "outnet", compose(BLOCKS / "outnet.sp", warm, netlist))
    params["eta_tc"] = (one(found, "eta", "outnet at the raised temperature") / params["eta_net"] - 1) / TEMPERATURE_STEP

    found = simulate(folder / "det", "det", compose(BLOCKS / "det.sp", header, netlist))
    params.update(detector_fit({level: one(found, f"vdet_{level}", "det") for level in DETECTOR_LEVELS}))

    found = simulate(folder / "drive", "drive", compose(BLOCKS / "drive.sp", header, netlist))
    params["idd_ref"] = 1e-3 * one(found, "idd_ma", "drive")
    params["gate_on"] = one(found, "gate_on_fraction", "drive")
    params["gate_high"] = one(found, "gate_high_v", "drive")
    params["gateb_on"] = one(found, "gateb_on_fraction", "drive")
    params["gateb_high"] = one(found, "gateb_high_v", "drive")

    check_blocks(params)
    params["c_opt"] = classe.finite_q_shunt_capacitance(FREQUENCY, params["r_in"], LOADED_Q, RFC)
    return params


def check_blocks(params):
    """Refuses block figures that the model's card would reject or that contradict the benches."""
    for name in ("ron_sw", "c_0", "c_mid", "r_in", "eta_net", "idd_ref", "det_1"):
        if not params[name] > 0:
            raise ModelError(f"block parameter {name} is {params[name]!r}, not positive")
    for name in ("ron_cas", "v_mid", "g_mid", *(f"c_b{bit}" for bit in range(4))):
        if not params[name] >= 0:
            raise ModelError(f"block parameter {name} is {params[name]!r}, below zero")
    for bit in range(4):
        if not params[f"g_b{bit}"] > 0:
            raise ModelError(f"bit {bit} of the bank adds a conductance of {params[f'g_b{bit}']!r} S at "
                             f"{FREQUENCY / 1e9:g} GHz, not a loss")
    if not params["vt_sw"] < params["vdd_ref"]:
        raise ModelError(f"the switch's threshold {params['vt_sw']!r} V is not below vdd {params['vdd_ref']} V")
    if not 0 < params["eta_net"] <= 1:
        raise ModelError(f"the network's efficiency is {params['eta_net']!r}, not in (0, 1]")
    for name in ("gate_on", "gateb_on"):
        if not 0 <= params[name] <= 1:
            raise ModelError(f"the drive bench's {name} is {params[name]!r}, not in [0, 1]")


# MODEL

CONSTANTS = ("k_p", "a_ron", "k_cv", "k_bank", "a_on", "b_on", "b_cond")


def read_fit(path=FIT):
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model's fit {path}: {error}") from None
    constants = fit.get("constants")
    if not isinstance(constants, dict) or any(not isinstance(constants.get(name), (int, float)) for name in CONSTANTS):
        raise ModelError(f"{path} has no constants {', '.join(CONSTANTS)}")
    return {name: float(constants[name]) for name in CONSTANTS}


MODEL_PARAMETERS = ("vdd_ref", "r_in", "x_in", "eta_net", "eta_tc", "ron_cas", "ron_sw", "vt_sw", "cas_vdd", "ron_tc",
                    "gate_high", "gateb_high", "gate_on", "gateb_on", "c_0", "c_b0", "c_b1", "c_b2", "c_b3",
                    "ce_0", "ce_b0", "ce_b1", "ce_b2", "ce_b3",
                    "g_b0", "g_b1", "g_b2", "g_b3", "c_opt", "c_mid", "v_mid", "g_mid", "b_mid", "idd_ref",
                    "det_0", "det_1", "det_2", "det_3")


def model_card(params, constants, temp):
    values = {name: params[name] for name in MODEL_PARAMETERS}
    values.update(constants)
    values.update(t_ref=temp, share_b=SHARE_B)
    fields = " ".join(f"{name}={value:.8g}" for name, value in values.items())
    return f".model classe_pa_stage classe_pa_model {fields}\n"


def drain_capacitance(params, code):
    return params["c_0"] + sum(params[f"c_b{bit}"] for bit in range(4) if code >> bit & 1)


def bank_conductance(params, code):
    return sum(params[f"g_b{bit}"] for bit in range(4) if code >> bit & 1)


def on_fraction(params):
    """The switch's on-fraction, its segments' weighted by their widths."""
    return max((1 - SHARE_B) * params["gate_on"] + SHARE_B * params["gateb_on"], ON_MIN)


def stack_resistance(params):
    """The stack's resistance at the drive bench's gate levels and on-fraction, at the reference point."""
    threshold = params["vt_sw"]
    overdrive = max((1 - SHARE_B) * max(params["gate_high"] - threshold, 0)
                    + SHARE_B * max(params["gateb_high"] - threshold, 0), V_OV_MIN)
    switch = params["ron_sw"] * (params["vdd_ref"] - threshold) / overdrive
    return (params["ron_cas"] + switch) * 0.5 / on_fraction(params)


def turn_on_voltage(params, constants, vpa, code):
    """V_on = vpa (a_on - b_on X/R)(1 - C_opt/C_d), zero where C_d is the Class-E optimum."""
    share = 1 - params["c_opt"] / drain_capacitance(params, code)
    return vpa * max(constants["a_on"] - constants["b_on"] * params["x_in"] / params["r_in"], 0) * share


def turn_on_loss(params, constants, vpa, code):
    """The stack's and the bank's energy discharged into the switch at each turn-on, C_E V_on^2 f / 2
    each in W, with C_E the capacitance that holds the drain's energy at the cap bench's top."""
    v_on = turn_on_voltage(params, constants, vpa, code)
    steps = sum(params[f"ce_b{bit}"] for bit in range(4) if code >> bit & 1)
    return 0.5 * params["ce_0"] * v_on ** 2 * FREQUENCY, 0.5 * steps * v_on ** 2 * FREQUENCY


def common_node_loss(params):
    """The common node's charge left at turn-on and the coil's loss, in W."""
    rho = 1 + params["b_mid"] / (2 * math.pi * FREQUENCY * params["c_mid"])
    return (0.5 * params["c_mid"] * (params["v_mid"] * rho) ** 2 * FREQUENCY
            + 0.125 * params["g_mid"] * params["v_mid"] ** 2)


def stage_powers(params, constants, vpa, code):
    """The model's fundamental, the bank's resistive loss, the stack's and the bank's turn-on losses
    and the common node's loss, in W at the reference point, as models/classe_pa.va computes them."""
    r, x = params["r_in"], params["x_in"]
    p_cv, p_cvb = turn_on_loss(params, constants, vpa, code)
    p_mid = common_node_loss(params)
    p_0 = (constants["k_p"] * vpa ** 2 * r / (r ** 2 + x ** 2) * math.sin(math.pi * on_fraction(params)) ** 2
           / (1 + constants["a_ron"] * stack_resistance(params) / r))
    beta = bank_conductance(params, code) * (r ** 2 + x ** 2) / r
    p_fund = max(p_0 - constants["k_cv"] * (p_cv + p_mid) - constants["k_bank"] * p_cvb, 0.0) / (1 + beta)
    return {"fund": p_fund, "bank": beta * p_fund, "cv": p_cv, "cvb": p_cvb, "mid": p_mid}


def load_power(params, constants, vpa, code):
    """The model's load power in W at the reference point."""
    return params["eta_net"] * stage_powers(params, constants, vpa, code)["fund"]


def detector_slope_mv_per_db(params, load_w):
    """The detector's reading per dB of load power at load_w, from its cubic."""
    amplitude = math.sqrt(2 * LOAD * load_w)
    slope = params["det_1"] + amplitude * (2 * params["det_2"] + 3 * amplitude * params["det_3"])
    return 1e3 * slope * amplitude * math.log(10) / 20


def code_span_db(params, constants, vpa):
    """Load power's span across the bank in dB, infinite where a code gives none."""
    powers = [load_power(params, constants, vpa, code) for code in range(16)]
    if min(powers) <= 0:
        return math.inf
    return 10 * math.log10(max(powers) / min(powers))


# PEAK CASE

def peak_case(params, constants, vpa, threshold_mv):
    """The corner's model with C_opt at code 8, the stack's share of the turn-on loss raised to the
    bank's, so that the drain's whole energy at turn-on costs alike and load power peaks at C_opt,
    and the bank scaled so that load power spans PEAK_SPAN_FACTOR times the least span at which a
    kept code can miss model_cal_error's limit. Returns the case's parameters and constants, the
    bank's scale and that least span."""
    shares = dict(constants, k_cv=max(constants["k_cv"], constants["k_bank"]))

    def case(scale):
        steps = {f"{kind}_b{bit}": scale * params[f"{kind}_b{bit}"] for kind in ("c", "ce", "g") for bit in range(4)}
        c_0 = params["c_opt"] - steps["c_b3"]
        return dict(params, c_0=c_0, ce_0=params["ce_0"] * c_0 / params["c_0"], **steps)

    peak_w = load_power(case(1.0), shares, vpa, PEAK_CODE)
    if not peak_w > 0:
        raise ModelError("the peak case gives no load power at its peak")
    required = CAL_ERROR_LIMIT_DB + threshold_mv / detector_slope_mv_per_db(params, peak_w)
    target = PEAK_SPAN_FACTOR * required
    # code 0's capacitance stays above a twentieth of C_opt
    low, high = 1.0, 0.95 * params["c_opt"] / params["c_b3"]
    if not high > low or code_span_db(case(high), shares, vpa) < target:
        raise ModelError(f"no scale of the bank's steps up to {high:.2f} makes the peak case span {target:.3f} dB")
    if code_span_db(case(low), shares, vpa) < target:
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if code_span_db(case(middle), shares, vpa) < target else (low, middle)
        low = high
    return case(low), shares, low, required


# SEARCHES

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
    simulate(folder, "transistors", compose(BLOCKS / "transistors.sp", header, netlist))
    return transistor_final(rawfile.read(folder / "transistors.raw"))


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


def say_blocks(params, constants, vpa):
    """The block figures, and the model's load power at code 0 and code 15 and its span across the bank."""
    for name in ("ron_cas", "ron_sw", "vt_sw", "gate_high", "gateb_high", "gate_on", "gateb_on", "r_in", "x_in",
                 "eta_net", "v_mid", "det_1"):
        say(name, params[name])
    say("ron_rf", stack_resistance(params))
    say("c_0_ff", 1e15 * params["c_0"])
    say("c_opt_ff", 1e15 * params["c_opt"])
    say("c_mid_ff", 1e15 * params["c_mid"])
    say("bank_q_step8", params["q_b3"])
    say("bank_r_step8", params["r_b3"])
    say("common_node_loss_mw", 1e3 * common_node_loss(params))
    # the model's pload output floors load power at 1 pW, as here
    code0, code15 = (10 * math.log10(max(load_power(params, constants, vpa, code), 1e-12) / 1e-3) for code in (0, 15))
    say("model_code0_dbm", code0)
    say("model_code15_dbm", code15)
    say("model_code_slope_db", code0 - code15)


def say_search(prefix, result):
    for code in range(16):
        say(f"{prefix}slot{code}_dbm", result["slots"][code])
    say(f"{prefix}best_code", result["best_code"])
    say(f"{prefix}cal_code", result["cal_code"])
    say(f"{prefix}pout_dbm", result["pout_dbm"])
    say(f"{prefix}search_cycles", result["cycles"])


def say_parameters(params):
    """Every block parameter at full precision, for the fit (sizing/model_fit.py)."""
    for name in sorted(params):
        print(f"param_{name} = {params[name]:.10g}", flush=True)


def supply_sweep(folder, header, card, kept):
    """The model's load power and drain-rail current against vpa at code 0 and the kept code
    (benches/model/supply.sp), printed a point each."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_card.spice").write_text(card)
    (folder / "kept_code.spice").write_text(
        ".param " + " ".join(f"kept_b{bit}={kept >> bit & 1}" for bit in range(4)) + "\n")
    simulate(folder, "supply", compose(BLOCKS / "supply.sp", header, ""), osdi=True)
    vectors = rawfile.read(folder / "supply.raw")
    for name in SUPPLY_VECTORS:
        if name not in vectors:
            raise ModelError(f"the supply sweep wrote no vector {name}")
        for index, value in enumerate(vectors[name]):
            print(f"supply_{name}_{index} = {value:.10g}", flush=True)


SUPPLY_VECTORS = ("vpa", "pload_zero", "pload_kept", "ipa_zero", "ipa_kept")


def kept_from_environment():
    text = os.environ.get("SIGNOFF_KEPT", "")
    try:
        kept = float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_KEPT is {text!r}: run with --at kept=CODE") from None
    if kept not in range(16):
        raise ModelError(f"SIGNOFF_KEPT is {text!r}, not a code from 0 to 15")
    return int(kept)


def main(arguments):
    parser = argparse.ArgumentParser(description="The Verilog-A model against the transistors at one corner or sample.")
    parser.add_argument("--own", action="store_true",
                        help="the block benches and the model's own search alone, with no transistor search")
    parser.add_argument("--blocks", action="store_true", help="the block benches alone, every parameter printed")
    parser.add_argument("--supply", action="store_true",
                        help="the block benches and the model against vpa at code 0 and at the code --at kept=N")
    options = parser.parse_args(arguments)
    header, netlist, folder, vdd, vpa, temp, seed = environment()
    kit_root()
    kept = kept_from_environment() if options.supply else None
    params = blocks(header, netlist, folder / "blocks", vdd)
    if options.blocks or options.supply:
        say("corner_vpa", vpa)
        say("corner_temp", temp)
        say_parameters(params)
    if options.blocks:
        return 0
    constants = read_fit()
    if options.supply:
        supply_sweep(folder / "supply", header, model_card(params, constants, temp), kept)
        return 0
    say_blocks(params, constants, vpa)
    model = model_search(folder / "model_search", header, netlist, model_card(params, constants, temp))
    say_search("model_", model)
    if options.own:
        return 0
    if seed:
        # mismatch sample: the model's own corner and a peak inside the bank
        found = offsets(folder / "offsets", header, netlist)
        say("cmp_threshold_mv", found["cmp_threshold_mv"])
        say("sh_pedestal_mv", found["sh_pedestal_mv"])
        case, shares, scale, required = peak_case(params, constants, vpa, found["cmp_threshold_mv"])
        peak = model_search(folder / "peak", header, netlist, model_card(case, shares, temp))
        span = max(peak["slots"].values()) - min(peak["slots"].values())
        say("peak_step_scale", scale)
        say("peak_required_span_db", required)
        say("peak_span_db", span)
        if not span > required:
            raise ModelError(f"the peak case spans {span:.3f} dB across the bank, not more than the "
                             f"{required:.3f} dB at which model_cal_error can fail")
        say("peak_cal_code", peak["cal_code"])
        say("peak_cal_error_db", peak["cal_error_db"])
        say("own_cal_error_db", model["cal_error_db"])
        say("cal_error_db", max(model["cal_error_db"], peak["cal_error_db"]))
        return 0
    transistors = transistor_search(folder / "transistors", header, netlist)
    say("transistor_cal_code", transistors["cal_code"])
    say("transistor_pout_dbm", transistors["pout_dbm"])
    say("pout_difference_db", model["pout_dbm"] - transistors["pout_dbm"])
    say("pout_error_db", abs(model["pout_dbm"] - transistors["pout_dbm"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, rawfile.RawFileError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import kit  # noqa: E402

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

# What a hand run adds to a committed bench, and the ngspice set-up of the sign-off runs
PARAMETERS = ".param vdd=1.8 vpa=1.2"
KIT_BENCHES = {"sample", "compare", "pick"}
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
INCLUDE = re.compile(r"^\.include \.\./(\S+)[ \t]*$", re.MULTILINE)

FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.MULTILINE | re.IGNORECASE)
TROUBLE = re.compile(r"^\s*(error|warning)\b|failed!|singular matrix|timestep too small",
                     re.MULTILINE | re.IGNORECASE)

# STAND-INS
LOADS = "standin_loads.sp"
STARTUP = "standin_startup.sp"
RESISTOR = "standin_res_high_po.sp"
LOOP = "standin_loop.sp"
CROSSINGS = "standin_loop_crossings.sp"
DETECTION = "standin_detection.sp"
CHAIN = "standin_chain.sp"
PICK = "standin_pick.sp"
IDLE = "standin_idle.sp"

# Edits to the copies of the stand-ins
ROUTE_GATE_AWAY = (STARTUP, "gate", "bias")
BRANCH_AT_RB = (RESISTOR, "rbody rb r1 20k", "rbody rb r1 20k\ncbranch rb b 10f")
LAST_WORST = (CROSSINGS, "notch_series=1k notch_shunt=50 resonance_series=100 resonance_inductance=25n",
              "notch_series=300 notch_shunt=100 resonance_series=1.5k resonance_inductance=2.5u")
RING = (DETECTION, "on_resistance=2k inductance=1p", "on_resistance=250 inductance=122.8n")
OFFSET_BELOW = (DETECTION, "offset=0.5m", "offset=-0.5m")
PEDESTAL_REVERSED = (DETECTION, "bopened opened vss v = 1.8*(1 - v(closed))", "bopened opened vss v = 1.8*v(closed)")
INPUTS_SWAPPED = (DETECTION, "(v(inp) - v(inn) + v(track)", "(v(inn) - v(inp) + v(track)")
PICK_SWAPPED = (PICK, "(v(inp) - v(inn) + v(track)", "(v(inn) - v(inp) + v(track)")

# name: bench, stand-in files, edits as (file, old text, new text); slowest first
RUNS = {
    "pick": ("pick", [PICK], []),
    "pick_threshold_42mv": ("pick", [PICK], [(PICK, "threshold=7m", "threshold=42m")]),
    "pick_inputs_swapped": ("pick", [PICK], [PICK_SWAPPED]),
    "pick_negative": ("pick", [PICK], [(PICK, "threshold=7m", "threshold=-3m")]),
    "compare": ("compare", [DETECTION], []),
    "compare_negative": ("compare", [DETECTION], [(DETECTION, "threshold=7m", "threshold=-3m")]),
    "compare_minus_8mv": ("compare", [DETECTION], [(DETECTION, "threshold=7m", "threshold=-8m")]),
    "compare_inputs_swapped": ("compare", [DETECTION], [INPUTS_SWAPPED]),
    "compare_short_trial": ("compare", [DETECTION], [(DETECTION, "stop=1", "stop=20n")]),
    "sample": ("sample", [CHAIN, DETECTION], []),
    "sample_3k": ("sample", [CHAIN, DETECTION], [(DETECTION, "on_resistance=2k", "on_resistance=3k")]),
    "sample_pedestal_reversed": ("sample", [CHAIN, DETECTION], [PEDESTAL_REVERSED]),
    "sample_ring_last_above": ("sample", [CHAIN, DETECTION], [RING]),
    "sample_ring_last_below": ("sample", [CHAIN, DETECTION], [RING, OFFSET_BELOW]),
    "sample_slow_hold": ("sample", [CHAIN, DETECTION], [(DETECTION, "on_resistance=2k", "on_resistance=10k")]),
    "sample_dead_hold": ("sample", [CHAIN, DETECTION], [(DETECTION, "on_resistance=2k", "on_resistance=1T")]),
    "sample_never_fires": ("sample", [CHAIN, DETECTION], [(DETECTION, "threshold=7m", "threshold=1")]),
    "startup": ("startup", [STARTUP, LOADS], []),
    "startup_40ns": ("startup", [STARTUP, LOADS], [(STARTUP, "settling=20n", "settling=40n")]),
    "startup_from_above": ("startup", [STARTUP, LOADS], [(STARTUP, "start=0 ", "start=1.7 ")]),
    "startup_early_big_late_small": ("startup", [STARTUP, LOADS],
                                     [(STARTUP, "settling=20n early=0 late=0", "settling=10n early=0.3 late=0.04")]),
    "startup_early_small_late_big": ("startup", [STARTUP, LOADS],
                                     [(STARTUP, "settling=20n early=0 late=0", "settling=10n early=0.04 late=0.3")]),
    "startup_at_rail": ("startup", [STARTUP, LOADS], [(STARTUP, "level=0.85", "level=1.75")]),
    "startup_slow_drift": ("startup", [STARTUP, LOADS], [(STARTUP, "settling=20n", "settling=1u")]),
    "startup_drift_1us": ("startup", [STARTUP, LOADS], [(STARTUP, "drift=0 ", "drift=0.06 ")]),
    "startup_no_gate": ("startup", [STARTUP, LOADS], [ROUTE_GATE_AWAY]),
    "loop": ("loop", [LOOP, RESISTOR, LOADS], []),
    "loop_4ms": ("loop", [LOOP, RESISTOR, LOADS], [(LOOP, "transconductance=2m", "transconductance=4m")]),
    "loop_positive": ("loop", [LOOP, RESISTOR, LOADS], [(LOOP, "transconductance=2m", "transconductance=-2m")]),
    "loop_first_worst": ("loop", [CROSSINGS, RESISTOR, LOADS], []),
    "loop_last_worst": ("loop", [CROSSINGS, RESISTOR, LOADS], [LAST_WORST]),
    "loop_branch_at_rb": ("loop", [LOOP, RESISTOR, LOADS], [BRANCH_AT_RB]),
    "loop_no_rb": ("loop", [LOOP, RESISTOR, LOADS], [(RESISTOR, "rhead r0 rb 400", "rhead r0 inner 400"),
                                                      (RESISTOR, "rbody rb r1 20k", "rbody inner r1 20k")]),
    # one port short in the subcircuit line
    "pick_garbled": ("pick", [PICK], [(PICK, "inp inn clk track better vdd vss", "inp inn clk track vdd vss")]),
    "compare_garbled": ("compare", [DETECTION], [(DETECTION, "clk track better vdd vss", "clk track vdd vss")]),
    "sample_garbled": ("sample", [CHAIN, DETECTION], [(DETECTION, "in hold track load vdd vss", "in hold track vdd vss")]),
    "startup_garbled": ("startup", [STARTUP, LOADS], [(STARTUP, "in out vdd vss", "in out vdd")]),
    "loop_garbled": ("loop", [LOOP, RESISTOR, LOADS], [(LOOP, "in out vdd vss", "in out vdd")]),
    "idle": ("idle", [IDLE], []),
    "idle_toggling": ("idle", [IDLE], [(IDLE, "toggle=0 ", "toggle=1 ")]),
    "idle_gateb": ("idle", [IDLE], [(IDLE, "toggle_b=0", "toggle_b=1")]),
    "idle_stops_early": ("idle", [IDLE], [(IDLE, "toggle=0 ", "toggle=1 "), (IDLE, "end=1 ", "end=150n ")]),
    "idle_starts_late": ("idle", [IDLE], [(IDLE, "toggle=0 ", "toggle=1 "), (IDLE, "start=140n ", "start=170n ")]),
    "idle_gateb_unfollowing": ("idle", [IDLE], [(IDLE, "follow=1", "follow=0")]),
    "idle_garbled": ("idle", [IDLE], [(IDLE, "gate gateb mid cg n0", "gate mid cg n0")]),
}


class Run(NamedTuple):
    returncode: int
    log: str
    figures: dict


# DECK AND RUN

def kit_lines():
    """The kit's models at tt and its standard cells, from PDK_ROOT."""
    return [f".lib {kit.models()} tt", f".include {kit.standard_cells()}"]


def inline(text):
    """The project's includes in place, with the project root for $ROOT, which ngspice leaves as is."""
    text = INCLUDE.sub(lambda match: (ROOT / match.group(1)).read_text(), text)
    return text.replace("$ROOT", str(ROOT))


def deck(bench, standins, edits):
    """The committed bench with the parameters, the kit and the stand-ins after its title line."""
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    texts = {name: (CASES / name).read_text() for name in standins}
    for name, old, new in edits:
        assert old in texts[name], f"{name} has no {old!r}"
        texts[name] = texts[name].replace(old, new)
    models = kit_lines() if bench in KIT_BENCHES else []
    return "\n".join([title, PARAMETERS, *models, *texts.values(), inline(body)])


def simulate(folder, bench, standins, edits):
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(deck(bench, standins, edits))
    result = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    figures = {}
    for name, value in FIGURE.findall(log):
        figures.setdefault(name, []).append(float(value))
    return Run(result.returncode, log, figures)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("bench_measures")
    # Each run re-raises its own failure in its own tests
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {name: pool.submit(simulate, base / name, *case) for name, case in RUNS.items()}


def checked(run, *names):
    """Every value printed under each name, for a run that must go through: exit 0, no error in
    the log, every figure printed."""
    trouble = TROUBLE.search(run.log)
    assert run.returncode == 0, run.log[-4000:]
    # ngspice passes over an init file it does not find
    assert "Compatibility modes selected: hs a" in run.log, "the run folder's .spiceinit was not read"
    assert not trouble, f"{trouble.group(0)!r} in\n{run.log[-4000:]}"
    missing = [name for name in names if name not in run.figures]
    assert not missing, f"not printed: {missing}\n{run.log[-4000:]}"
    return [run.figures[name] for name in names]


def measured(run, *names):
    """The one value printed under each name."""
    values = checked(run, *names)
    assert all(len(value) == 1 for value in values), dict(zip(names, values))
    return [value[0] for value in values]


def stopped(run, names, reason):
    """A run that must stop short: exit non-zero, none of the figures printed, and the log says why."""
    printed = {name: run.figures[name] for name in names if name in run.figures}
    assert run.returncode != 0, run.log[-4000:]
    assert not printed, f"printed {printed}"
    assert re.search(reason, run.log), run.log[-4000:]


# GARBLED STAND-IN

@pytest.mark.parametrize("name", ["startup_garbled", "loop_garbled", "sample_garbled", "compare_garbled",
                                  "pick_garbled", "idle_garbled"])
def test_garbled_standin_fails(runs, name):
    run = runs[name].result()
    assert run.returncode != 0, run.log[-4000:]
    assert not run.figures, run.figures
    assert "Too many parameters for subcircuit" in run.log, run.log[-4000:]


# START-UP
# Running mean over 8 RF periods, settled within 2% of its final value, from the supply's 90% point

PERIOD = 1 / 2.44e9
WINDOW = 8 * PERIOD
SPAN = 300e-9
SUPPLY_90 = 9e-9
BAND = 0.02
# Stand-in gate
LEVEL = 0.85
DISTURBANCE_END = 155e-9


def window_gain(settling):
    """The window's mean of exp(-t/settling) over its last WINDOW is gain*exp(-t/settling)."""
    return settling / WINDOW * np.expm1(WINDOW / settling)


def exponential_settle(settling, start=0.0, level=LEVEL):
    """The mean of an exponential approach leaves the band last at the returned time, in ns."""
    gain = window_gain(settling)
    final = level + (start - level) * gain * np.exp(-SPAN / settling)
    decay = BAND * abs(final) / (abs(start - level) * gain) + np.exp(-SPAN / settling)
    return (-settling * np.log(decay) - SUPPLY_90) * 1e9


def disturbance_settle(height, level=LEVEL):
    """A disturbance of this height leaves the mean when the window holds less than BAND*level/height of it."""
    return (DISTURBANCE_END + WINDOW * (1 - BAND * level / height) - SUPPLY_90) * 1e9


@pytest.mark.parametrize("name, expected", [
    ("startup", exponential_settle(20e-9)),
    ("startup_40ns", exponential_settle(40e-9)),
    ("startup_from_above", exponential_settle(20e-9, start=1.7)),
])
def test_startup_exponential(runs, name, expected):
    settle_ns, gate_mean_v = measured(runs[name].result(), "settle_ns", "gate_mean_v")
    assert settle_ns == pytest.approx(expected, abs=0.1)
    assert gate_mean_v == pytest.approx(LEVEL, abs=1e-3)


@pytest.mark.parametrize("name, late_height", [
    ("startup_early_big_late_small", 0.04),
    ("startup_early_small_late_big", 0.3),
])
def test_startup_takes_the_last_exit(runs, name, late_height):
    settle_ns, = measured(runs[name].result(), "settle_ns")
    assert settle_ns == pytest.approx(disturbance_settle(late_height), abs=0.1)


# A gate at the rail, or one still at 0.22 V after a 1 us settling, is outside the supply's middle half.
@pytest.mark.parametrize("name", ["startup_at_rail", "startup_slow_drift"])
def test_startup_unbiased_gate_is_the_whole_run(runs, name):
    run = runs[name].result()
    settle_ns, = measured(run, "settle_ns")
    assert settle_ns == pytest.approx((SPAN - SUPPLY_90) * 1e9, abs=0.1)
    assert "is not a self-biased level" in run.log


# A drift of 60 mV with a 1 us time constant ends well inside the band about the last mean, but
# moves the mean by 2.3 mV over the last 50 ns, more than a tenth of the 17.9 mV band.
DRIFT = 0.06
DRIFT_TIME = 1e-6


def test_startup_drift_is_the_whole_run(runs):
    run = runs["startup_drift_1us"].result()
    settle_ns, gate_drift_mv = measured(run, "settle_ns", "gate_drift_mv")
    gain = window_gain(DRIFT_TIME)
    drift = DRIFT * gain * (np.exp(-(SPAN - 50e-9) / DRIFT_TIME) - np.exp(-SPAN / DRIFT_TIME))
    assert gate_drift_mv == pytest.approx(drift * 1e3, abs=0.01)
    assert settle_ns == pytest.approx((SPAN - SUPPLY_90) * 1e9, abs=0.1)
    assert "still drifts" in run.log


def test_startup_settled_gate_has_no_drift(runs):
    gate_drift_mv, = measured(runs["startup"].result(), "gate_drift_mv")
    assert abs(gate_drift_mv) < 0.01


def test_startup_without_gate_fails(runs):
    stopped(runs["startup_no_gate"].result(), ["settle_ns", "gate_mean_v"], r"no gate node v\(xin\.gate\)")


# LOOP
# With gm the only active element and the resistor the only path from output to gate, the loop
# gain at the break is the return ratio of gm.

LOOP_FIGURES = ["loop_gain_db", "unity_ghz", "phase_margin_deg"]
FREQUENCY = np.logspace(3, 11, 160001)
# Stand-ins: coupling and source, gate, output, resistor head, body and end capacitors, taper input
COUPLING_C = 1e-12
SOURCE_R = 50
GATE_C = 25e-15
OUTPUT_R = 5e3
OUTPUT_C = 80e-15
HEAD_R = 400
BODY_R = 20e3
END_C = 6e-15
TAPER_C = 50e-15
# Trap inductor and capacitor of the crossings stand-in's notch, and its resonance capacitor
NOTCH = (6.33e-6, 10e-12)
RESONANCE_C = 1e-12


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def return_ratio(frequency, transconductance=2e-3):
    s = 2j * np.pi * frequency
    gate = parallel(1 / (s * (GATE_C + END_C)), 1 / (s * COUPLING_C) + SOURCE_R)
    feedback = HEAD_R + BODY_R
    output = parallel(OUTPUT_R, 1 / (s * (OUTPUT_C + END_C + TAPER_C)), feedback + gate)
    return transconductance * output * gate / (gate + feedback)


def notch(frequency, series, shunt):
    s = 2j * np.pi * frequency
    inductance, capacitance = NOTCH
    trap = shunt + s * inductance + 1 / (s * capacitance)
    return trap / (series + trap)


def resonance(frequency, series, inductance):
    s = 2j * np.pi * frequency
    return 1 / (1 + s * series * RESONANCE_C + s * s * inductance * RESONANCE_C)


def crossings(frequency, loop):
    """0 dB crossings as (GHz, phase margin in degrees, falling), on a grid fine enough to be exact."""
    gain = 20 * np.log10(abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for i in np.nonzero(np.diff(gain > 0))[0]:
        fraction = gain[i] / (gain[i] - gain[i + 1])
        frequency_at = frequency[i] * (frequency[i + 1] / frequency[i]) ** fraction
        margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
        found.append((frequency_at / 1e9, margin, gain[i] > 0))
    return found


def check_loop(run, loop):
    loop_gain_db, unity_ghz, phase_margin_deg = measured(run, *LOOP_FIGURES)
    found = crossings(FREQUENCY, loop)
    assert loop_gain_db == pytest.approx(20 * np.log10(abs(loop[0])), abs=0.05)
    assert unity_ghz == pytest.approx(next(at for at, _, falling in found if falling), rel=0.01)
    assert phase_margin_deg == pytest.approx(min(margin for _, margin, _ in found), abs=0.5)
    return found


@pytest.mark.parametrize("name, transconductance", [("loop", 2e-3), ("loop_4ms", 4e-3)])
def test_loop_known_answer(runs, name, transconductance):
    found = check_loop(runs[name].result(), return_ratio(FREQUENCY, transconductance))
    assert len(found) == 1


@pytest.mark.parametrize("name, notch_values, resonance_values, worst", [
    ("loop_first_worst", (1e3, 50), (100, 25e-9), 0),
    ("loop_last_worst", (300, 100), (1.5e3, 2.5e-6), -1),
])
def test_loop_worst_of_several_crossings(runs, name, notch_values, resonance_values, worst):
    loop = (return_ratio(FREQUENCY) * notch(FREQUENCY, *notch_values)
            * resonance(FREQUENCY, *resonance_values))
    found = check_loop(runs[name].result(), loop)
    margins = [margin for _, margin, _ in found]
    assert len(found) == 3
    assert margins[worst] == min(margins)
    # the other end's margin is clearly larger, so taking the wrong end shows
    assert margins[-1 - worst] > min(margins) + 20


@pytest.mark.parametrize("name, reason", [
    ("loop_positive", "no negative feedback"),
    ("loop_branch_at_rb", "rb is not a plain node"),
    ("loop_no_rb", "rb is not a plain node"),
])
def test_loop_prints_nothing(runs, name, reason):
    stopped(runs[name].result(), LOOP_FIGURES, reason)


# SAMPLE
# Stand-ins: drain amplitudes, detector levels, ramp and ripple; hold path, hold capacitor,
# pedestal capacitor and its 1.8 V step; track offset. The hold samples the detector's ripple
# through its RC, which moves the pedestal by up to 0.07 mV and a ringing hold's exit by 0.04 ns.

LOW_AMPLITUDE = 2.0
STEP_DB = 0.5
LOW_LEVEL = 0.8
HIGH_LEVEL = 0.85
RAMP = 11e-9
RIPPLE = 0.5e-3
ON_RESISTANCE = 2e3
HOLD_C = 500e-15
INJECT_C = 1.5e-15
INJECT_STEP = 1.8
OFFSET = 0.5e-3
# Bench: bond wire into the load, code edge, detector window 10 ns after it, 1 mV band
BOND_L = 1e-9
LOAD_R = 50
CODE_EDGE = 112.85e-9
DETECTOR_WINDOW = (10e-9, 10.8196e-9)
SETTLE_BAND = 1e-3
# The stand-in comparator fires about 13.1 ns after the code edge: the strobe 12.15 ns after it, the
# kit clock buffer's delay and the stand-in's RC. The buffer's delay is not typed in, so that part is
# held to 0.25 ns, and the hold's own share is held exactly by differences between runs.
FIRE_DELAY = 12.15e-9 + 1e-9 * np.log(2) + 0.2e-9

STEP = HIGH_LEVEL - LOW_LEVEL
PEDESTAL = INJECT_STEP * INJECT_C / (HOLD_C + INJECT_C)
HOLD_TIME = ON_RESISTANCE * (HOLD_C + INJECT_C)
# The hold rises to HIGH_LEVEL + OFFSET, so it enters the band about the detector's settled level
# SETTLE_BAND + OFFSET below its own final value.
HOLD_SETTLE = HOLD_TIME * np.log(STEP / (SETTLE_BAND + OFFSET))
DETECTOR_ERROR = 1 - (np.mean(DETECTOR_WINDOW)) / RAMP
BOND = 1 / (1 + (2 * np.pi * 2.44e9 * BOND_L / LOAD_R) ** 2)
POUT_CODE0 = 10 * np.log10((LOW_AMPLITUDE * 10 ** (STEP_DB / 20)) ** 2 / 2 / LOAD_R * BOND / 1e-3)

SAMPLE_FIGURES = {
    "settle_ns": ((FIRE_DELAY + HOLD_SETTLE) * 1e9, 0.25),
    "step_mv": (STEP * 1e3, 0.05),
    "pout_code0_dbm": (POUT_CODE0, 0.01),
    "pout_code15_dbm": (POUT_CODE0 - STEP_DB, 0.01),
    "slope_mv_per_db": (STEP * 1e3 / STEP_DB, 1.0),
    "ripple_mv": (2 * RIPPLE * 1e3, 0.01),
    "reading_error_pct": (DETECTOR_ERROR * 100, 0.05),
    "pedestal_mv": (PEDESTAL * 1e3, 0.1),
    "held_offset_mv": ((OFFSET + PEDESTAL) * 1e3, 0.1),
    "track_error_mv": (OFFSET * 1e3, 0.02),
    "vdet_v": (HIGH_LEVEL, 1e-4),
}
SAMPLE_STOPS = "sample: the hold is not within 1 mV of the settled detector reading"


def ringing_settle(resistance, inductance, offset):
    """Last exit of a series RLC step response from the band about the settled detector level, in
    ns after the hold closes, and the side it leaves from."""
    capacitance = HOLD_C + INJECT_C
    decay = resistance / (2 * inductance)
    ring = np.sqrt(1 / (inductance * capacitance) - decay ** 2)
    time = np.linspace(0, 20e-9, 400001)
    error = offset - STEP * np.exp(-decay * time) * (np.cos(ring * time) + decay / ring * np.sin(ring * time))
    last = np.nonzero(abs(error) > SETTLE_BAND)[0][-1]
    return time[last + 1] * 1e9, np.sign(error[last])


@pytest.mark.parametrize("figure", SAMPLE_FIGURES)
def test_sample_known_answer(runs, figure):
    expected, tolerance = SAMPLE_FIGURES[figure]
    value, = measured(runs["sample"].result(), figure)
    assert value == pytest.approx(expected, abs=tolerance)


def test_sample_hold_share_is_exact(runs):
    two, = measured(runs["sample"].result(), "settle_ns")
    three, = measured(runs["sample_3k"].result(), "settle_ns")
    assert three - two == pytest.approx(HOLD_SETTLE / 2 * 1e9, abs=0.03)


def test_sample_pedestal_of_either_sign(runs):
    names = ["pedestal_mv", "held_offset_mv", "settle_ns"]
    pedestal_mv, held_offset_mv, settle_ns = measured(runs["sample_pedestal_reversed"].result(), *names)
    base, = measured(runs["sample"].result(), "settle_ns")
    assert pedestal_mv == pytest.approx(-PEDESTAL * 1e3, abs=0.1)
    assert held_offset_mv == pytest.approx((OFFSET - PEDESTAL) * 1e3, abs=0.1)
    assert settle_ns == pytest.approx(base, abs=0.03)


@pytest.mark.parametrize("name, offset, side", [
    ("sample_ring_last_above", OFFSET, 1),
    ("sample_ring_last_below", -OFFSET, -1),
])
def test_sample_ringing_hold_takes_the_last_exit(runs, name, offset, side):
    expected, last_side = ringing_settle(250, 122.8e-9, offset)
    assert last_side == side
    base, = measured(runs["sample"].result(), "settle_ns")
    settle_ns, = measured(runs[name].result(), "settle_ns")
    assert settle_ns - base == pytest.approx(expected - HOLD_SETTLE * 1e9, abs=0.06)


# A hold with a 5 ns time constant is still 4.9 mV short when the rising edge opens it, and a
# hold that never closes keeps the old code's reading.
@pytest.mark.parametrize("name", ["sample_slow_hold", "sample_dead_hold"])
def test_sample_unsettled_hold_gives_no_figure(runs, name):
    stopped(runs[name].result(), SAMPLE_FIGURES, SAMPLE_STOPS)


def test_sample_without_decision_gives_no_figure(runs):
    stopped(runs["sample_never_fires"].result(), SAMPLE_FIGURES, "no strobe that closed the hold")


# COMPARE
# Bisection over inp - inn from -30 to 30 mV in 11 steps: 0.03 mV apart, and the sources are set
# to about 10 uV, so a threshold is known to 0.03 mV. Common modes from 0.55 V to vdd - 0.3 V.

COMMONS = [0.55, 0.74, 0.93, 1.12, 1.31, 1.5]
COMMON_SLOPE = 5e-3
DECISION_DELAY = 1e-9 * np.log(2)
COMPARE_FIGURES = ["common_mode_v", "threshold_mv", "decision_ns"]


@pytest.mark.parametrize("name, threshold", [("compare", 7e-3), ("compare_negative", -3e-3)])
def test_compare_known_answer(runs, name, threshold):
    commons, thresholds, decisions = checked(runs[name].result(), *COMPARE_FIGURES)
    assert commons == pytest.approx(COMMONS, abs=1e-6)
    expected = [(threshold + COMMON_SLOPE * (common - 0.8)) * 1e3 for common in COMMONS]
    assert thresholds == pytest.approx(expected, abs=0.03)
    assert decisions == pytest.approx([DECISION_DELAY * 1e9] * len(COMMONS), abs=0.01)


def test_compare_threshold_of_minus_8_mv(runs):
    thresholds, = checked(runs["compare_minus_8mv"].result(), "threshold_mv")
    assert thresholds[2] == pytest.approx((-8e-3 + COMMON_SLOPE * 0.13) * 1e3, abs=0.03)


def test_compare_swapped_inputs_give_no_figure(runs):
    stopped(runs["compare_inputs_swapped"].result(), COMPARE_FIGURES, r"threshold lies below -30 mV")


def test_compare_short_trial_gives_no_figure(runs):
    run = runs["compare_short_trial"].result()
    stopped(run, COMPARE_FIGURES, r"compare: undecided trial")
    assert "Timestep too small" in run.log


# PICK
# Stand-ins: a detector at 0.8 V at 13 dBm and 100 mV per dB, an ideal hold and a comparator with
# a threshold in volts, so a threshold of 7 mV is 0.07 dB. The kept codes and deficits below were
# worked by hand from the bench's tables (dBm at codes 0 to 15).
# Interior: 12.30 12.42 12.54 12.65 12.76 12.86 12.96 13.05 13.13 13.28 13.45 13.30 13.12 12.92 12.70 12.46
# Top:      12.20 to 13.32 in steps of 0.08, then 13.50
# Flat:     13.00

PICK_FIGURES = ["interior_code", "interior_deficit_db", "top_code", "top_deficit_db", "flat_code",
                "flat_deficit_db"]


@pytest.mark.parametrize("name, expected", [
    # every rise of 0.08 dB or more wins
    ("pick", (10, 0, 15, 0, 0, 0)),
    # 0.42 dB: interior wins at 4 (12.76) and 9 (13.28); top at 6 (12.68) and 12 (13.16)
    ("pick_threshold_42mv", (9, 13.45 - 13.28, 12, 13.50 - 13.16, 0, 0)),
    # only a fall wins, and every code reads above code 0
    ("pick_inputs_swapped", (0, 13.45 - 12.30, 0, 13.50 - 12.20, 0, 0)),
    # an equal reading wins, so the flat table keeps the last code
    ("pick_negative", (10, 0, 15, 0, 15, 0)),
])
def test_pick_known_answer(runs, name, expected):
    figures = measured(runs[name].result(), *PICK_FIGURES)
    for figure, value, want in zip(PICK_FIGURES, figures, expected):
        assert value == pytest.approx(want, abs=2e-3), figure


# IDLE
# Stand-ins: each switch gate crosses vdd/2 twice a period of its cosine, at 2.5 + 5k ns at 100 MHz
# and at 1.67 + 3.33k ns at 150 MHz, so none falls on an edge of the 160 to 200 ns window. A toggle
# starts at a crest, so one that starts at 170 ns adds that step to its six crossings. rf_out
# carries 0.1 V at 200 MHz from 150 ns, after 1 V before; the 1 nH bond wire into 50 ohm passes
# 1/(1 + (wL/50)^2) of its power. The drain draws 1 mA at 1.2 V and the core rail 1 mA at 1.8 V,
# each through its 0.2 ohm lead and, for vpa, the RFC's 0.5 ohm. vpa is 0 V in the last two cases.

IDLE_FIGURES = ["gate_crossings", "pout_dbm", "vpa_ma", "vdd_ma"]
IDLE_POWER_DBM = 10 * np.log10(0.1**2 / 2 / 50 / (1 + (2 * np.pi * 200e6 * BOND_L / LOAD_R) ** 2) / 1e-3)
IDLE_VPA_MA = 1e3 * 1.2 / (1.2e3 + 0.2 + 0.5)
IDLE_VDD_MA = 1e3 * 1.8 / (1.8e3 + 0.2)
# Both gates follow the 2.44 GHz drive above 0.2 V over the drive's last 40 ns: 97.6 periods, two
# crossings each
IDLE_DRIVE_CROSSINGS = 2 * 2 * 2.44e9 * 40e-9


@pytest.mark.parametrize("name, crossings", [
    ("idle", 0),
    ("idle_toggling", 8),
    ("idle_gateb", 12),
    ("idle_stops_early", 0),
    ("idle_starts_late", 7),
])
def test_idle_known_answer(runs, name, crossings):
    gate_crossings, pout_dbm, vpa_ma, vdd_ma = checked(runs[name].result(), *IDLE_FIGURES)
    assert gate_crossings == [crossings] * 4
    assert pout_dbm == pytest.approx([IDLE_POWER_DBM] * 4, abs=0.01)
    assert vpa_ma == pytest.approx([IDLE_VPA_MA, IDLE_VPA_MA, 0, 0], abs=1e-4)
    assert vdd_ma == pytest.approx([IDLE_VDD_MA] * 4, abs=1e-4)


def test_idle_driven_cases_follow_the_drive(runs):
    drive_crossings, = checked(runs["idle"].result(), "drive_crossings")
    assert drive_crossings == pytest.approx([IDLE_DRIVE_CROSSINGS] * 2, abs=2)


def test_idle_gate_that_misses_the_drive_stops_the_run(runs):
    run = runs["idle_gateb_unfollowing"].result()
    assert run.returncode != 0, run.log[-4000:]
    assert "drive_crossings" not in run.figures
    assert re.search(r"idle: the switch gates crossed vdd/2 only", run.log), run.log[-4000:]

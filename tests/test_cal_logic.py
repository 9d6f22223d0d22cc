import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import kit  # noqa: E402

DECK = ROOT / "tests" / "cases" / "cal_logic_smoke.sp"
TRACE = "cal_logic_smoke.txt"
INCLUDE_FROM_ROOT = re.compile(r"^\.include \$ROOT/(\S+)[ \t]*$", re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
TROUBLE = re.compile(r"error|cannot|fail|mismatch", re.IGNORECASE)

# Timing of the smoke deck
PERIOD = 25e-9
RESET_RELEASE = 60e-9
FIRST_EDGE = 80.05e-9
STOP = 530e-9
SETTLE = 1e-9
EARLY = 0.3e-9
RAIL = 0.02

# name: (vdd, whether codes 3 and 9 win)
CASES = {
    "wins": (1.8, True),
    "no_win": (1.8, False),
    "wins_at_1v62": (1.62, True),
    "wins_at_1v98": (1.98, True),
}


def rising_edge(k):
    """Time of the k-th rising clock edge after reset release, k from 1."""
    return FIRST_EDGE + (k - 1) * PERIOD


# DECK AND TRACE

def flatten(text):
    """Inline the project's includes, and put the project root for $ROOT and the kit's folder for
    $PDK_ROOT, which ngspice leaves as they are."""
    text = INCLUDE_FROM_ROOT.sub(lambda match: flatten((ROOT / match.group(1)).read_text()), text)
    if "$PDK_ROOT" in text:
        text = text.replace("$PDK_ROOT", str(kit.root().parent))
    return text.replace("$ROOT", str(ROOT))


def variant(vdd, wins):
    text = DECK.read_text()
    edits = [(".param vdd=1.8", f".param vdd={vdd}")]
    if not wins:
        edits.append((".param better_high={vdd}", ".param better_high=0"))
    for old, new in edits:
        assert old in text, f"{DECK.name} has no line {old}"
        text = text.replace(old, new)
    return flatten(text)


def read_trace(path):
    lines = path.read_text().splitlines()
    names = [name.removeprefix("v(").removesuffix(")") for name in lines[0].split()]
    data = np.loadtxt(lines[1:], ndmin=2)
    assert names[0] == "time" and data.shape[1] == len(names), f"garbled header {lines[0]!r}"
    assert data[-1, 0] >= STOP * (1 - 1e-6), f"trace ends at {data[-1, 0]} s"
    return {name: data[:, column] for column, name in enumerate(names)}


def simulate(folder, vdd, wins):
    folder.mkdir()
    (folder / "deck.sp").write_text(variant(vdd, wins))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not TROUBLE.search(log), log
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    return figures, read_trace(folder / TRACE)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    build = subprocess.run(["make", "logic"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    base = tmp_path_factory.mktemp("cal_logic")
    # Each case re-raises its own failure in its own tests
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, base / name, *case) for name, case in CASES.items()}
    return futures


# CHECKS

def level(trace, name, time, vdd):
    value = np.interp(time, trace["time"], trace[name])
    if abs(value) <= RAIL:
        return 0
    if abs(value - vdd) <= RAIL:
        return 1
    raise AssertionError(f"{name} = {value:.3f} V at {time * 1e9:.2f} ns is off both rails")


def state(trace, time, vdd):
    code = sum(level(trace, f"b{bit}", time, vdd) << bit for bit in range(4))
    return code, level(trace, "load", time, vdd), level(trace, "done", time, vdd)


def check_reset(figures, trace, vdd, kept):
    for time in np.arange(1e-9, rising_edge(1) - EARLY, 1e-9):
        assert state(trace, time, vdd) == (0, 1, 0), f"at {time * 1e9:.1f} ns"


def check_search(figures, trace, vdd, kept):
    assert rising_edge(1) < figures["load_fall"] < rising_edge(1) + SETTLE, figures["load_fall"]
    for k in range(1, 16):
        for time in (rising_edge(k) + SETTLE, rising_edge(k + 1) - EARLY):
            assert state(trace, time, vdd) == (k, 0, 0), f"cycle {k - 1} at {time * 1e9:.2f} ns"


def check_kept(figures, trace, vdd, kept):
    assert rising_edge(16) < figures["done_rise"] < rising_edge(16) + SETTLE, figures["done_rise"]
    # A bare bridge edge is 24 ps; a kit buffer into 20 fF is slower
    assert 50e-12 < figures["done_rise_time"] < 500e-12, figures["done_rise_time"]
    for time in np.arange(rising_edge(16) + SETTLE, STOP, 0.5e-9):
        assert state(trace, time, vdd) == (kept, 0, 1), f"at {time * 1e9:.1f} ns"


CHECKS = [check_reset, check_search, check_kept]


# SMOKE DECK

@pytest.mark.parametrize("check", CHECKS, ids=lambda check: check.__name__)
@pytest.mark.parametrize("case", CASES)
def test_smoke(runs, case, check):
    vdd, wins = CASES[case]
    figures, trace = runs[case].result()
    check(figures, trace, vdd, 9 if wins else 0)


# CHECKS ON IDEAL TRACES

def ideal_run(vdd=1.8, kept=9, delay=0.2e-9, done_edge=16):
    """Outputs of a search whose changes come `delay` after the rising edges."""
    steps = ([(0.0, 0, 1, 0)]
             + [(rising_edge(k) + delay, k, 0, 0) for k in range(1, done_edge)]
             + [(rising_edge(done_edge) + delay, kept, 0, 1)])
    starts, codes, loads, dones = (np.array(column) for column in zip(*steps))
    time = np.arange(0.0, STOP + 1e-9, 0.05e-9)
    index = np.searchsorted(starts, time, side="right") - 1
    trace = {"time": time, "load": vdd * loads[index], "done": vdd * dones[index]}
    trace.update({f"b{bit}": vdd * ((codes[index] >> bit) & 1) for bit in range(4)})
    figures = {"load_fall": starts[1], "done_rise": starts[-1], "done_rise_time": 0.15e-9}
    return figures, trace


def test_checks_pass_an_ideal_search():
    figures, trace = ideal_run()
    for check in CHECKS:
        check(figures, trace, 1.8, 9)


FAULTS = {
    "falling_edge": {"delay": PERIOD / 2 + 0.2e-9},
    "one_cycle_late": {"delay": PERIOD + 0.2e-9},
    "done_one_cycle_late": {"done_edge": 17},
    "keeps_the_next_code": {"kept": 10},
    "half_swing": {"vdd": 0.9},
}


@pytest.mark.parametrize("fault", FAULTS)
def test_checks_catch(fault):
    figures, trace = ideal_run(**FAULTS[fault])
    with pytest.raises(AssertionError):
        for check in CHECKS:
            check(figures, trace, 1.8, 9)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / TRACE
    path.write_text("time v(b0) v(b1)\n0 0\n1e-9 0\n")
    with pytest.raises((AssertionError, ValueError)):
        read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_trace(tmp_path / TRACE)


# KIT

def test_smoke_deck_takes_the_kit_from_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A").mkdir()
    assert f".lib {tmp_path}/sky130A/libs.tech/combined/sky130.lib.spice tt\n" in variant(1.8, True)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        variant(1.8, True)

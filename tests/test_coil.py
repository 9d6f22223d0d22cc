import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COIL = ROOT / "models" / "coil.sp"
FREQUENCY = 2.44e9
FIGURE = re.compile(r"^(q|l)_(\w+) = (\S+)$", re.MULTILINE)

# instance line, its Q at 2.44 GHz and the metal's share of its loss, as the cells state them
COILS = {
    "l2": (ROOT / "cells" / "pa_outnet.sp", "xl2", 10.0, 0.88),
    "lm": (ROOT / "cells" / "pa_mid.sp", "xlm", 10.0, 0.85),
}


def parameters(cell, name):
    line = next(line for line in cell.read_text().splitlines() if line.startswith(name + " "))
    return " ".join(word for word in line.split() if "=" in word)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the coil's met5 resistor needs the sky130A kit")
    return f"{root}/sky130A/libs.tech/combined/sky130.lib.spice"


def measure(folder, instances):
    """Q and inductance at 2.44 GHz of each coil with its far end grounded."""
    lines = ["coil Q", f".lib {kit()} tt", f".include {COIL}"]
    for name, params in instances.items():
        lines += [f"x{name} a_{name} 0 0 coil {params}", f"v{name} a_{name} 0 dc 0 ac 1"]
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for name in instances:
        lines += [f"let z_{name} = -1/i(v{name})",
                  f"let q_{name} = imag(z_{name})/real(z_{name})",
                  f"let l_{name} = imag(z_{name})/(2*pi*{FREQUENCY})",
                  f"print q_{name} l_{name}"]
    lines += [".endc", ".end"]
    deck = folder / "coil.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {(kind, name): float(value) for kind, name, value in FIGURE.findall(run.stdout)}
    for name in instances:
        assert ("q", name) in figures and ("l", name) in figures, run.stdout
    return figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """One ngspice run for every case: the kit's library takes most of a run's time."""
    instances = {}
    for coil, (cell, name, _, _) in COILS.items():
        params = parameters(cell, name)
        instances[coil] = params
        # the substrate's loss removed: a shunt of 1 Gohm carries no current
        instances[coil + "_metal"] = re.sub(r"rsi=\S+", "rsi=1g", params)
    length = float(re.search(r"length=(\S+)", instances["lm"]).group(1))
    instances["lm_doubled"] = re.sub(r"length=\S+", f"length={2 * length:g}", instances["lm"])
    return measure(tmp_path_factory.mktemp("coil"), instances)


@pytest.mark.parametrize("coil", sorted(COILS))
def test_q_and_metal_share_as_stated(figures, coil):
    _, _, q, share = COILS[coil]
    assert figures[("q", coil)] == pytest.approx(q, abs=0.1)
    assert q / figures[("q", coil + "_metal")] == pytest.approx(share, abs=0.02)


def test_doubled_metal_fails_the_q(figures):
    assert figures[("q", "lm_doubled")] < 6.5


def test_net_inductance_of_lm_with_its_block(figures):
    """Lm less the DC block's reactance at 2.44 GHz stays above the 0.98 nH that the trial's best point had."""
    side = float(re.search(r"^xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=\S+",
                           COILS["lm"][0].read_text(), re.MULTILINE).group(1))
    # cap_mim_m3_1 at 2 fF/um2, 11.5% low at the kit's low corner
    block = 0.885 * 2e-15 * side * side
    omega = 2 * math.pi * FREQUENCY
    assert figures[("l", "lm")] - 1 / (omega * omega * block) >= 0.98e-9


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit()

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CI = ROOT / ".ci" / "run"
PENDING = "# Open items\nclasse_pa:spec:pout  stand-in row\n"
# Every tool that the run checks; each is a stand-in that records its call
TOOLS = ("make", "bash", "git", "patch", "g++", "perl", "python3", "ngspice", "verilator", "iverilog", "vvp",
         "openvaf", "yosys", "openroad", "magic", "netgen", "klayout", "signoff")
# What the script itself runs from PATH
SHELL_TOOLS = ("bash", "cat", "date", "dirname", "mktemp")
KIT_FILES = ("libs.tech/combined/sky130.lib.spice", "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def stand_in(folder, name, status=0):
    path = folder / name
    path.write_text(f'#!/bin/sh\necho "{name} $*" >> "{folder / "calls"}"\nexit {status}\n')
    path.chmod(0o755)


@pytest.fixture
def tree(tmp_path):
    """A copy of the run script in an empty project, a kit, a flow and stand-in tools on PATH."""
    project = tmp_path / "project"
    (project / ".ci").mkdir(parents=True)
    (project / "signoff").mkdir()
    shutil.copy(CI, project / ".ci" / "run")
    (project / "signoff" / "pending").write_text(PENDING)
    for name in KIT_FILES:
        (tmp_path / "pdk" / "sky130A" / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "pdk" / "sky130A" / name).write_text("* kit\n")
    (tmp_path / "flow" / "platforms" / "sky130hd").mkdir(parents=True)
    (tmp_path / "flow" / "Makefile").write_text("# flow\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in SHELL_TOOLS:
        (tools / name).symlink_to(shutil.which(name))
    for name in TOOLS:
        if name != "bash":
            stand_in(tools, name)
    environment = {"PATH": str(tools), "PDK_ROOT": str(tmp_path / "pdk"), "FLOW_HOME": str(tmp_path / "flow")}
    return project, tools, environment


def run(tree, **changes):
    project, tools, environment = tree
    environment = {**environment, **changes}
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run([str(project / ".ci" / "run")], capture_output=True, text=True, timeout=60, env=environment)
    calls = (tools / "calls").read_text().splitlines() if (tools / "calls").exists() else []
    return done, calls


def assert_pending_last(done):
    assert done.stdout.endswith("signoff/pending:\n" + PENDING), done.stdout


# RUNS THAT GO THROUGH

def test_checks_then_builds_and_tests(tree):
    done, calls = run(tree)
    assert done.returncode == 0, done.stdout + done.stderr
    assert calls == ["python3 -m pip install --quiet --disable-pip-version-check pytest numpy gdstk",
                     "python3 -c import pytest, numpy, gdstk", "make clean", "make all", "make test"]
    assert "ci duration = " in done.stdout
    assert_pending_last(done)


def test_failing_test_step_still_prints_the_open_items(tree):
    project, tools, _ = tree
    (tools / "make").write_text(f'#!/bin/sh\necho "make $*" >> "{tools / "calls"}"\n[ "$1" != test ]\n')
    done, calls = run(tree)
    assert done.returncode != 0
    assert calls[-1] == "make test"
    assert "ci duration" not in done.stdout
    assert_pending_last(done)


# RUNS THAT STOP BEFORE THE BUILD

def stopped(tree, message, **changes):
    done, calls = run(tree, **changes)
    assert done.returncode == 1, done.stdout + done.stderr
    assert message in done.stderr, done.stderr
    assert not any(call.startswith("make") for call in calls), calls
    assert_pending_last(done)


def test_no_pdk_root(tree):
    stopped(tree, "PDK_ROOT is not set", PDK_ROOT=None)


def test_pdk_root_without_the_kit(tree):
    _, tools, _ = tree
    stopped(tree, "which holds no sky130A kit", PDK_ROOT=str(tools))


def test_kit_without_its_models(tree):
    project, _, environment = tree
    (Path(environment["PDK_ROOT"]) / "sky130A" / KIT_FILES[0]).unlink()
    stopped(tree, "has no libs.tech/combined/sky130.lib.spice")


def test_no_flow_home(tree):
    stopped(tree, "FLOW_HOME is not set", FLOW_HOME=None)


def test_flow_home_without_the_flow(tree):
    _, tools, _ = tree
    stopped(tree, "which holds no flow Makefile", FLOW_HOME=str(tools))


@pytest.mark.parametrize("tool", [tool for tool in TOOLS if tool != "bash"])
def test_missing_tool(tree, tool):
    _, tools, _ = tree
    (tools / tool).unlink()
    stopped(tree, f"missing tool: {tool}")


def test_packages_that_do_not_import(tree):
    _, tools, _ = tree
    (tools / "python3").write_text(f'#!/bin/sh\necho "python3 $*" >> "{tools / "calls"}"\n[ "$1" != -c ]\n')
    stopped(tree, "cannot import pytest, numpy and gdstk")


def test_script_checks_every_tool_listed_here():
    text = CI.read_text()
    assert all(f" {tool} " in text or f" {tool};" in text for tool in TOOLS)


def test_run_leaves_the_home_folder_alone(tree):
    project, tools, environment = tree
    (tools / "make").write_text(f'#!/bin/sh\necho "make $* $HOME" >> "{tools / "calls"}"\n')
    done, calls = run(tree, HOME=os.environ.get("HOME", "/nonexistent"))
    assert done.returncode == 0, done.stderr
    homes = {call.split()[-1] for call in calls if call.startswith("make")}
    assert len(homes) == 1 and homes != {os.environ.get("HOME")}
    assert not any(Path(homes.pop()).iterdir())

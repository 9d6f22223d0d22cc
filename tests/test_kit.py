import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "sizing" / "tables.py"
sys.path.insert(0, str(ROOT / "sizing"))

import kit  # noqa: E402

# A folder of one machine, written into a file
MACHINE_PATH = re.compile(r"(?<![\w$.~-])/(opt|usr/local|home|root|work|Users|mnt|srv)/")
# Files that still name one, each with what it names
# This file holds the pattern's own examples
EXAMPLES = "tests/test_kit.py"


def without(name):
    return {key: value for key, value in os.environ.items() if key != name}


def run_tables(env):
    return subprocess.run([sys.executable, str(TABLES)], cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)


# KIT FROM THE ENVIRONMENT

def test_kit_files_under_pdk_root(monkeypatch, tmp_path):
    for name in (kit.MODELS, kit.STANDARD_CELLS):
        (tmp_path / "sky130A" / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "sky130A" / name).write_text("* kit file\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.models() == tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.standard_cells() == tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.models()


def test_empty_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="holds no sky130A kit"):
        kit.models()


def test_kit_without_its_models(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="has no libs.tech/combined/sky130.lib.spice"):
        kit.models()


def test_tool_not_on_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="ngspice is not on PATH"):
        kit.tool("ngspice")


# THE TABLES' GENERATOR

def test_tables_stop_without_pdk_root():
    before = {path: path.read_text() for path in (ROOT / "sizing" / "tables").glob("*.csv")}
    done = run_tables(without("PDK_ROOT"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.strip() == "tables: PDK_ROOT is not set: it names the folder that holds the sky130A kit"
    assert not done.stdout
    assert {path: path.read_text() for path in before} == before


def test_tables_stop_with_pdk_root_elsewhere(tmp_path):
    done = run_tables(dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert done.returncode == 1
    assert f"tables: PDK_ROOT is {tmp_path}, which holds no sky130A kit" in done.stderr


def test_tables_stop_without_ngspice(tmp_path):
    done = run_tables(dict(os.environ, PATH=str(tmp_path)))
    assert done.returncode == 1
    assert "tables: ngspice is not on PATH" in done.stderr


# NO MACHINE PATHS

def tracked_files():
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert listed.returncode == 0, listed.stderr
    names = [name for name in listed.stdout.split("\0") if name]
    assert "sizing/kit.py" in names and "Makefile" in names
    return names


def machine_paths(name):
    try:
        text = (ROOT / name).read_text()
    except UnicodeDecodeError:
        return []
    return [f"{name}:{number}: {line.strip()}" for number, line in enumerate(text.splitlines(), start=1)
            if MACHINE_PATH.search(line)]


def test_pattern_finds_a_machine_path():
    assert MACHINE_PATH.search('MODELS = "/opt/pdk/sky130A"')
    assert MACHINE_PATH.search(".include /home/user/kit.spice")
    assert not MACHINE_PATH.search("#!/usr/bin/env bash")
    assert not MACHINE_PATH.search(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt")


def test_no_machine_path_in_the_project():
    found = [line for name in tracked_files() if name != EXAMPLES for line in machine_paths(name)]
    assert not found, "\n".join(found)

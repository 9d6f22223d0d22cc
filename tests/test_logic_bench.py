import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "logic_best_dropped.patch"
FIGURE_LINE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)
CASE_LINE = re.compile(r"^case (\w+)\s.*reference (\d+), kept (\S+), done at edge (\d+), (pass|FAIL)$",
                       re.MULTILINE)
SAMPLE_LINE = re.compile(r"^sample points: (\d+) of 6 output bits", re.MULTILINE)

# Cases of the self-checking bench
BENCH_CASES = 16

spec = importlib.util.spec_from_file_location("logic_driver", DRIVER)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def project_copy(base):
    """The RTL, the driver and its benches, copied as a project."""
    copy = base / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "cal_fsm.sv", copy / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", copy / "benches" / "logic")
    shutil.copy(DRIVER, copy / "benches")
    return copy


def drive(root, folder, *args):
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(root / "benches" / "logic.py"), *args], cwd=root, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    """The driver's two figures, its last two lines."""
    found = [re.fullmatch(r"(\w+) = (\d+)", line) for line in stdout.splitlines()[-2:]]
    assert all(found), stdout
    named = {match.group(1): int(match.group(2)) for match in found}
    assert list(named) == ["failures", "unknown_outputs"], stdout
    return named


def assert_no_figure(result):
    assert result.returncode != 0, result.stdout
    assert not FIGURE_LINE.search(result.stdout), result.stdout


# PARSING

def test_figure_reads_the_last_line():
    assert logic.figure("case a pass\nfailures = 3\n\n", "failures") == 3
    assert logic.figure("failures=12", "failures") == 12


@pytest.mark.parametrize("text", [
    "",
    "case a pass",
    "failures = ",
    "failures = -1",
    "failures = 1.5",
    "failures = 0x",
    "failures = 0 0",
    "failures: 0",
    "failures = 0\nfailures = 0",
    "failures = 0\ncase a pass",
])
def test_figure_rejects(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


# BENCHES ON THE RTL

def test_clean_rtl(tmp_path):
    result = drive(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
    cases = CASE_LINE.findall(result.stdout)
    assert len(cases) == BENCH_CASES, result.stdout
    assert all(case[4] == "pass" and case[3] == "16" and case[1] == case[2] for case in cases)


def test_patched_copy_fails(tmp_path):
    copy = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = drive(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0
    cases = {case[0]: case for case in CASE_LINE.findall(result.stdout)}
    assert cases["top"][1:] == ("15", "14", "16", "FAIL"), result.stdout


def test_reset_counts_an_unknown_output(tmp_path):
    # done left out of reset stays unknown at every sample point
    copy = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "logic_done_unreset.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = drive(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    samples = SAMPLE_LINE.findall(result.stdout)
    assert len(samples) == 1 and int(samples[0]) > 100, result.stdout
    counted = figures(result.stdout)
    assert counted["unknown_outputs"] == int(samples[0])
    assert counted["failures"] > 0


# RUNS THAT MUST FAIL

@pytest.mark.parametrize("bench", ["logic_tb_garbled.sv", "logic_tb_silent.sv", "logic_tb_fatal.sv",
                                   "logic_tb_early.sv"])
def test_bad_bench_output_fails(tmp_path, bench):
    copy = project_copy(tmp_path)
    shutil.copy(CASES / bench, copy / "benches" / "logic" / "cal_fsm_tb.sv")
    assert_no_figure(drive(copy, tmp_path / "run"))


def test_missing_bench_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "benches" / "logic" / "cal_fsm_reset_tb.sv").unlink()
    assert_no_figure(drive(copy, tmp_path / "run"))


def test_missing_rtl_fails(tmp_path):
    assert_no_figure(drive(ROOT, tmp_path / "run", "--rtl", str(tmp_path / "cal_fsm.sv")))


def test_compile_failure_fails(tmp_path):
    copy = project_copy(tmp_path)
    rtl = copy / "rtl" / "cal_fsm.sv"
    text = rtl.read_text()
    rtl.write_text(text[:len(text) // 2])
    assert_no_figure(drive(copy, tmp_path / "run"))

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
STANDIN = CASE / "standin.toml"
sys.path.insert(0, str(ROOT / "sizing"))

import crossings  # noqa: E402

# The case's missing value, at the crossing where its values.csv lacks it
POUT_FF_HOT_LOW = "pout,ff_hot_low,11.3,dBm,schematic\n"


def cells_of(text, row):
    """Cells of a list-table row that starts with the given first cell."""
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    cells = [row]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


@pytest.fixture
def complete(tmp_path):
    """The case with a value at every crossing."""
    shutil.copy(CASE / "table.md", tmp_path)
    (tmp_path / "values.csv").write_text((CASE / "values.csv").read_text() + POUT_FF_HOT_LOW)
    return tmp_path


def test_each_value_lands_under_its_own_corner(complete):
    text = crossings.main(complete, "ss_cold_low,ff_hot_low", "make crossings")
    assert cells_of(text, "cmp_decision") == ["cmp_decision", "ns", "1.47", "0.85", "schematic"]
    assert cells_of(text, "pout") == ["pout", "dBm", "12.1", "11.3", "schematic"]


def test_corner_order_follows_the_argument(complete):
    text = crossings.main(complete, "ff_hot_low,ss_cold_low", "make crossings")
    assert cells_of(text, "cmp_decision") == ["cmp_decision", "ns", "0.85", "1.47", "schematic"]
    assert cells_of(text, "pout") == ["pout", "dBm", "11.3", "12.1", "schematic"]


def test_signoff_verdicts_are_kept(complete):
    text = crossings.main(complete, "ss_cold_low,ff_hot_low", "make crossings")
    assert cells_of(text, "comparator decision")[-1] == "met on the schematic"


def test_escaped_pipe_stays_inside_its_cell(complete):
    text = crossings.main(complete, "ss_cold_low,ff_hot_low", "make crossings")
    assert cells_of(text, "peak \\|drain-to-source\\| voltage")[1:] == [
        "at most 5.5", "2.08", "V", "ff_hot_low", "1.26", "2.08", "met on the schematic"]


def test_value_missing_at_one_crossing_fails():
    # the case's pout has no value at ff_hot_low
    with pytest.raises(crossings.TableError, match="pout has no value at ff_hot_low"):
        crossings.main(CASE, "ss_cold_low,ff_hot_low", "make crossings")


@pytest.mark.parametrize("status", ["not measured", "not measured on the schematic"])
def test_unmeasured_row_fails(complete, status):
    table = complete / "table.md"
    table.write_text(table.read_text().replace("| 1.47 | ns | ss_cold_low | 0.85 | 1.47 | met on the schematic |",
                                               f"|  | ns |  |  |  | {status} |"))
    with pytest.raises(crossings.TableError, match="not measured at every crossing.*comparator decision"):
        crossings.main(complete, "ss_cold_low,ff_hot_low", "make crossings")


def test_missed_row_is_a_result(complete):
    table = complete / "table.md"
    table.write_text(table.read_text().replace("met on the schematic |", "missed on the schematic |", 1))
    text = crossings.main(complete, "ss_cold_low,ff_hot_low", "make crossings")
    assert cells_of(text, "comparator decision")[-1] == "missed on the schematic"


def test_table_without_status_fails(complete):
    table = complete / "table.md"
    table.write_text(table.read_text().replace("| Status |", "| Verdict |"))
    with pytest.raises(crossings.TableError, match="no column Status"):
        crossings.main(complete, "ss_cold_low,ff_hot_low", "make crossings")


def test_value_at_an_unknown_corner_fails(complete):
    with pytest.raises(crossings.TableError, match="which is no crossing"):
        crossings.main(complete, "ss_cold_low", "make crossings")


def test_garbled_table_fails(complete):
    table = complete / "table.md"
    table.write_text(table.read_text().replace("| met on the schematic |", "|"))
    with pytest.raises(crossings.TableError):
        crossings.main(complete, "ss_cold_low,ff_hot_low", "make crossings")


def test_missing_values_fail(tmp_path):
    shutil.copy(CASE / "table.md", tmp_path)
    with pytest.raises(OSError):
        crossings.main(tmp_path, "ss_cold_low,ff_hot_low", "make crossings")


# MAKE CROSSINGS ON STAND-INS
# Three stand-in benches at two crossings: a divider, one that names a missing subcircuit, one that
# prints nothing. The divider meets one row and misses another.

def make_crossings(folder, benches):
    doc = folder / "crossings.rst"
    done = subprocess.run(["make", "--no-print-directory", "crossings", f"CROSSINGS={STANDIN.relative_to(ROOT)}",
                           f"CROSSING_BENCHES={' '.join(benches)}", "CROSSING_CORNERS=ss_cold_low,ff_hot_low",
                           "CROSSING_NEEDS=", "CROSSING_JOBS=1", f"CROSSING_OUT={folder / 'out'}",
                           f"CROSSING_DOC={doc}"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    return done, doc


def test_make_crossings_records_a_missed_row(tmp_path):
    done, doc = make_crossings(tmp_path, ["divider"])
    assert done.returncode == 0, done.stdout + done.stderr
    text = doc.read_text()
    assert cells_of(text, "divider_ratio") == ["divider_ratio", "V/V", "0.5", "0.5", "configured"]
    assert cells_of(text, "divider's ratio against a bar that it misses")[-1] == "missed"


@pytest.mark.parametrize("bench, about", [("crash", "ratio of a divider that names a missing subcircuit"),
                                          ("silent", "ratio of a divider that prints nothing")])
def test_make_crossings_fails_on_a_run_without_a_figure(tmp_path, bench, about):
    done, doc = make_crossings(tmp_path, ["divider", bench])
    assert done.returncode != 0, done.stdout
    assert "not measured at every crossing" in done.stderr and about in done.stderr, done.stderr
    assert not doc.exists()


def test_make_crossings_fails_when_signoff_cannot_run(tmp_path):
    done, doc = make_crossings(tmp_path, ["nobench"])
    assert done.returncode != 0
    assert "signoff sim exited with status 2" in done.stderr, done.stdout + done.stderr
    assert not doc.exists()

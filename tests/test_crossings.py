import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "sizing"))

import crossings  # noqa: E402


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


def test_each_value_lands_under_its_own_corner():
    text = crossings.main(CASE, "ss_cold_low,ff_hot_low", "make crossings")
    assert cells_of(text, "cmp_decision") == ["cmp_decision", "ns", "1.47", "0.85", "schematic"]
    assert cells_of(text, "pout") == ["pout", "dBm", "12.1", "-", "schematic"]


def test_corner_order_follows_the_argument():
    text = crossings.main(CASE, "ff_hot_low,ss_cold_low", "make crossings")
    assert cells_of(text, "cmp_decision") == ["cmp_decision", "ns", "0.85", "1.47", "schematic"]


def test_signoff_verdicts_are_kept():
    text = crossings.main(CASE, "ss_cold_low,ff_hot_low", "make crossings")
    assert cells_of(text, "comparator decision")[-1] == "met on the schematic"


def test_escaped_pipe_stays_inside_its_cell():
    text = crossings.main(CASE, "ss_cold_low,ff_hot_low", "make crossings")
    assert cells_of(text, "peak \\|drain-to-source\\| voltage")[1:] == [
        "at most 5.5", "2.08", "V", "ff_hot_low", "1.26", "2.08", "met on the schematic"]


def test_value_at_an_unknown_corner_fails():
    with pytest.raises(crossings.TableError):
        crossings.main(CASE, "ss_cold_low", "make crossings")


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASE / "values.csv", tmp_path)
    (tmp_path / "table.md").write_text((CASE / "table.md").read_text().replace("| met on the schematic |", "|"))
    with pytest.raises(crossings.TableError):
        crossings.main(tmp_path, "ss_cold_low,ff_hot_low", "make crossings")


def test_missing_values_fail(tmp_path):
    shutil.copy(CASE / "table.md", tmp_path)
    with pytest.raises(OSError):
        crossings.main(tmp_path, "ss_cold_low,ff_hot_low", "make crossings")

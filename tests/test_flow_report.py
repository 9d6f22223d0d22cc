import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_report"

sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402
from report import ReportError  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# End-point slack tables
def test_setup_known_worst_across_groups():
    slacks = report.end_slacks(text("setup_two_groups.rpt"), "max")
    assert slacks == [6.2526, 6.3047, 0.1566, 0.2668, 22.1393]
    assert report.worst(slacks) == 0.1566


def test_negative_slack_stays_negative():
    assert report.worst(report.end_slacks(text("setup_violated.rpt"), "max")) == -0.2340


def test_hold_worse_first_and_last():
    first = report.end_slacks(text("hold_worse_first.rpt"), "min")
    last = report.end_slacks(text("hold_worse_last.rpt"), "min")
    assert first == [0.1980, 0.4090]
    assert last == [0.4090, 0.1980]
    assert report.worst(first) == report.worst(last) == 0.1980


def test_hold_worse_in_second_group():
    assert report.worst(report.end_slacks(text("hold_worse_in_second_group.rpt"), "min")) == -0.1071


def test_worst_in_both_orders():
    assert report.worst([0.25, -0.5]) == report.worst([-0.5, 0.25]) == -0.5


def test_worst_of_nothing_fails():
    with pytest.raises(ReportError):
        report.worst([])


def test_setup_table_read_as_hold_fails():
    # A setup table has no hold group, and its slack is required minus actual.
    with pytest.raises(ReportError):
        report.end_slacks(text("setup_two_groups.rpt"), "min")


@pytest.mark.parametrize("name, kind", [
    ("hold_garbled_slack.rpt", "min"),
    ("hold_sign_swapped.rpt", "min"),
    ("setup_marked_met.rpt", "max"),
    ("setup_no_paths.rpt", "max"),
    ("setup_empty_group.rpt", "max"),
])
def test_bad_end_table_fails(name, kind):
    with pytest.raises(ReportError):
        report.end_slacks(text(name), kind)


def test_empty_end_table_fails():
    with pytest.raises(ReportError):
        report.end_slacks("", "max")


def test_timer_worst_slack():
    worst = text("corner/worst.rpt")
    assert report.worst_slack(worst, "max") == 0.1566
    assert report.worst_slack(worst, "min") == 0.3630
    with pytest.raises(ReportError):
        report.worst_slack("worst slack max 0.1566\n", "min")


# Route violations
def test_route_violations_counted():
    assert report.route_violations(text("drc_two.rpt"), text("drc_markers_two.rpt")) == 2


def test_clean_route():
    assert report.route_violations(text("drc_clean.rpt"), text("drc_markers_zero.rpt")) == 0


@pytest.mark.parametrize("drc, markers", [
    ("drc_two.rpt", "drc_markers_zero.rpt"),
    ("drc_clean.rpt", "drc_markers_two.rpt"),
    ("drc_garbled.rpt", "drc_markers_two.rpt"),
    ("drc_clean.rpt", "drc_clean.rpt"),
])
def test_bad_route_check_fails(drc, markers):
    with pytest.raises(ReportError):
        report.route_violations(text(drc), text(markers))


# Constraints as read
def test_derates_in_either_form():
    report.check_derates(text("corner/read.sdc"))
    report.check_derates(text("derate_split.sdc"))


@pytest.mark.parametrize("name", ["derate_no_late.sdc", "derate_ten_percent.sdc"])
def test_wrong_derate_fails(name):
    with pytest.raises(ReportError):
        report.check_derates(text(name))


def test_unconstrained_end_point_fails():
    report.check_constraints(text("corner/check_setup.rpt"))
    with pytest.raises(ReportError):
        report.check_constraints(text("check_setup_unconstrained.rpt"))


def test_annotation():
    report.check_annotation(text("corner/annotation.rpt"), text("corner/unannotated.rpt"))
    with pytest.raises(ReportError):
        report.check_annotation(text("annotation_loaded.rpt"), text("unannotated_loaded.rpt"))
    with pytest.raises(ReportError):
        report.check_annotation(text("corner/annotation.rpt"), "")
    with pytest.raises(ReportError):
        report.check_annotation("", text("corner/unannotated.rpt"))


# One corner's folder
def test_corner_figures():
    assert report.corner_figures(CASES / "corner") == {"setup": 0.1566, "hold": 0.3630}


@pytest.mark.parametrize("name", ["done", "setup_end.rpt", "hold_end.rpt", "worst.rpt", "read.sdc",
                                  "annotation.rpt", "unannotated.rpt", "check_setup.rpt"])
def test_corner_missing_report_fails(tmp_path, name):
    folder = tmp_path / "corner"
    shutil.copytree(CASES / "corner", folder)
    (folder / name).unlink()
    with pytest.raises(ReportError):
        report.corner_figures(folder)


def test_corner_disagreeing_with_timer_fails(tmp_path):
    folder = tmp_path / "corner"
    shutil.copytree(CASES / "corner", folder)
    (folder / "worst.rpt").write_text("worst slack max 0.3132\nworst slack min 0.3630\n")
    with pytest.raises(ReportError):
        report.corner_figures(folder)


def test_missing_routed_design_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ReportError):
        report.main()

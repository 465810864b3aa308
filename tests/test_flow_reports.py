import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import reports  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# WORK FOLDER
# Each place is a report or log of the flow under its own name.
CLEAN = {
    "logs/5_2_route.log": "flow_route_clean.txt",
    "reports/drt_antennas.log": "flow_route_drc_empty.txt",
    "reports/5_route_drc.rpt": "flow_route_drc_empty.txt",
    "reports/6_finish.rpt": "flow_finish_clean.txt",
    "reports/6_drc.lyrdb": "flow_drc_density.txt",
    "reports/6_corner_slack.rpt": "flow_corner_slack.txt",
    "logs/6_report.log": "flow_report_log.txt",
}

DIRTY = dict(CLEAN, **{
    "logs/5_2_route.log": "flow_route_dirty.txt",
    "reports/5_route_drc.rpt": "flow_route_drc_two.txt",
    "reports/6_finish.rpt": "flow_finish_dirty.txt",
    "reports/6_drc.lyrdb": "flow_drc_markers.txt",
})


def work_folder(root, layout):
    for place, name in layout.items():
        kind, file_name = place.split("/")
        target = root / kind / reports.PLATFORM / reports.DESIGN / reports.VARIANT / file_name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), target)
    return root


# KNOWN ANSWERS
def test_clean_run_gives_zero_violations_and_the_worst_slack_of_each_corner(tmp_path):
    values = reports.figures(work_folder(tmp_path, CLEAN))
    assert values["violations"] == 0
    assert values["density_markers"] == 3
    assert values["slack_slow_ns"] == pytest.approx(-0.0418, abs=1e-6)
    assert values["slack_fast_ns"] == pytest.approx(0.0973, abs=1e-6)
    assert values["cells"] == 662
    assert values["area_um2"] == pytest.approx(9133.69, abs=0.01)


def test_every_kind_of_violation_is_counted_once(tmp_path):
    values = reports.figures(work_folder(tmp_path, DIRTY))
    assert values["route_drc"] == 2
    assert values["antenna_pins"] == 2
    assert (values["slew_violations"], values["fanout_violations"], values["cap_violations"]) == (3, 1, 0)
    assert values["klayout_drc"] == 2
    assert values["density_markers"] == 2
    assert values["violations"] == 2 + 2 + 3 + 1 + 0 + 2


def test_main_prints_the_figures(tmp_path, capsys):
    assert reports.main(["reports.py", str(work_folder(tmp_path, CLEAN))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "slack_slow_ns = -0.0418" in lines
    assert "slack_fast_ns = 0.0973" in lines
    assert "cells = 662" in lines


# WORST OF SETUP AND HOLD
def test_worst_slack_is_taken_from_either_check_in_either_order():
    first = reports.corner_slack(case("flow_corner_slack.txt"))
    assert first == pytest.approx({"slow": -0.0418, "fast": 0.0973}, abs=1e-6)
    swapped = reports.corner_slack(case("flow_corner_slack_swapped.txt"))
    assert swapped == pytest.approx({"slow": 0.1730, "fast": -0.2500}, abs=1e-6)


def test_slow_and_fast_sections_are_not_mixed():
    text = case("flow_corner_slack.txt").replace("corner slow", "corner other").replace(
        "corner fast", "corner slow").replace("corner other", "corner fast")
    assert reports.corner_slack(text) == pytest.approx({"slow": 0.0973, "fast": -0.0418}, abs=1e-6)


# ROUTING AND ANTENNAS
def test_routing_drc_takes_the_last_iteration_and_must_match_its_report():
    assert reports.route_drc(case("flow_route_dirty.txt"), case("flow_route_drc_two.txt")) == 2
    assert reports.route_drc(case("flow_route_clean.txt"), "") == 0
    with pytest.raises(reports.ReportError):
        reports.route_drc(case("flow_route_clean.txt"), case("flow_route_drc_two.txt"))


def test_antenna_counts_pins_after_the_last_check():
    assert reports.antenna(case("flow_route_dirty.txt")) == 2
    assert reports.antenna(case("flow_route_clean.txt")) == 0


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("place", sorted(CLEAN))
def test_a_missing_report_fails(tmp_path, place):
    root = work_folder(tmp_path, CLEAN)
    kind, file_name = place.split("/")
    (root / kind / reports.PLATFORM / reports.DESIGN / reports.VARIANT / file_name).unlink()
    with pytest.raises(reports.ReportError):
        reports.figures(root)
    assert reports.main(["reports.py", str(root)]) == 1


@pytest.mark.parametrize("place, name", [
    ("logs/5_2_route.log", "flow_route_truncated.txt"),
    ("reports/5_route_drc.rpt", "flow_route_drc_garbled.txt"),
    ("reports/6_finish.rpt", "flow_finish_no_cap.txt"),
    ("reports/6_drc.lyrdb", "flow_drc_truncated.txt"),
    ("reports/6_corner_slack.rpt", "flow_corner_slack_missing.txt"),
    ("reports/6_corner_slack.rpt", "flow_corner_slack_garbled.txt"),
    ("logs/6_report.log", "flow_report_log_garbled.txt"),
    ("logs/6_report.log", "flow_route_clean.txt"),
])
def test_a_garbled_or_incomplete_report_fails(tmp_path, place, name):
    root = work_folder(tmp_path, dict(CLEAN, **{place: name}))
    with pytest.raises(reports.ReportError):
        reports.figures(root)


def test_an_empty_work_folder_fails(tmp_path):
    assert reports.main(["reports.py", str(tmp_path)]) == 1

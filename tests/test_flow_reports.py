import shutil
from pathlib import Path

import pytest

from meas.flow_reports import RUN_PATH, corner_slacks, main, route_violations, worst
from meas.table import MeasError

CASES = Path(__file__).resolve().parent / "cases"


def test_route_violations_add_drc_and_antenna():
    assert route_violations(CASES / "flow_route.json") == 5


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_truncated.json", "absent.json"])
def test_route_violations_fail_on_bad_metrics(name):
    with pytest.raises(MeasError):
        route_violations(CASES / name)


def test_corner_slacks_take_worst_group():
    slacks = corner_slacks(CASES / "flow_corners.rpt")
    assert slacks["slow", "setup"] == pytest.approx(398.8018)
    assert slacks["fast", "hold"] == pytest.approx(-0.0420)


@pytest.mark.parametrize("name", ["flow_corners.rpt", "flow_corners_swapped.rpt"])
def test_worst_over_corners_in_either_order(name):
    slack = worst(corner_slacks(CASES / name))
    assert slack["setup"] == pytest.approx(398.8018)
    assert slack["hold"] == pytest.approx(-0.0420)


@pytest.mark.parametrize(
    "name", ["flow_corners_garbled.rpt", "flow_corners_no_paths.rpt", "absent.rpt"]
)
def test_corner_slacks_fail_on_bad_report(name):
    with pytest.raises(MeasError):
        corner_slacks(CASES / name)


def test_worst_needs_both_corners():
    with pytest.raises(MeasError):
        worst(corner_slacks(CASES / "flow_corners_one_corner.rpt"))


def test_main_prints_figures(tmp_path, capsys):
    for folder, case, name in [("logs", "flow_route.json", "5_2_route.json"),
                               ("reports", "flow_corners.rpt", "6_corners.rpt")]:
        (tmp_path / folder / RUN_PATH).mkdir(parents=True)
        shutil.copy(CASES / case, tmp_path / folder / RUN_PATH / name)
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "route_violations = 5", "setup_slack_ns = 398.8018", "hold_slack_ns = -0.0420"]


def test_main_fails_without_reports(tmp_path):
    assert main([str(tmp_path)]) != 0

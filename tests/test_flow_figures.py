import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLOW = CASES / "slow.rpt"
FAST = CASES / "fast.rpt"
ROUTE = CASES / "route.json"
PLACE = CASES / "place.json"


def arguments(slow=SLOW, fast=FAST, route=ROUTE, place=PLACE):
    return ["--route", str(route), "--place", str(place), "--corner", f"slow={slow}", "--corner", f"fast={fast}"]


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    target = tmp_path / source.name
    target.write_text(text.replace(old, new))
    return target


def test_known_figures(capsys):
    assert flow_figures.main(arguments()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 3",
        "setup_slack_slow_ns = 6.1092",
        "hold_slack_slow_ns = 0.3079",
        "setup_slack_fast_ns = 8.5850",
        "hold_slack_fast_ns = -0.1232",
        "area_um2 = 9487.7300",
    ]


def test_setup_and_hold_in_either_order(tmp_path):
    text = SLOW.read_text()
    swapped = text.replace("worst slack max 6.1092\nworst slack min 0.3079",
                           "worst slack min 0.3079\nworst slack max 6.1092")
    assert swapped != text
    report = tmp_path / "slow.rpt"
    report.write_text(swapped)
    assert flow_figures.corner_slacks(report, "slow") == (6.1092, 0.3079)
    assert flow_figures.corner_slacks(FAST, "fast") == (8.5850, -0.1232)


def test_reports_of_the_wrong_corner_fail(capsys):
    assert flow_figures.main(arguments(slow=FAST, fast=SLOW)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["slow", "fast", "route", "place"])
def test_missing_input_fails(tmp_path, capsys, name):
    assert flow_figures.main(arguments(**{name: tmp_path / "absent"})) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cannot read" in output.err


def test_truncated_report_fails(tmp_path):
    lines = SLOW.read_text().splitlines(keepends=True)
    report = tmp_path / "slow.rpt"
    report.write_text("".join(lines[:5]))
    with pytest.raises(flow_figures.FlowError, match="truncated"):
        flow_figures.corner_slacks(report, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 6.1092", "worst slack max 6.10.92"),
    ("worst slack max 6.1092", "worst slack max INF"),
    ("worst slack max 6.1092", "worst slack max nan"),
    ("worst slack min 0.3079", "worst slack min"),
    ("worst slack min 0.3079\n", ""),
    ("worst slack min 0.3079", "worst slack max 0.3079"),
    ("check_setup begin\n", ""),
])
def test_garbled_report_fails(tmp_path, old, new):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks(edited(tmp_path, SLOW, old, new), "slow")


def test_unconstrained_endpoints_fail(tmp_path):
    report = edited(tmp_path, SLOW, "check_setup end",
                    "Warning: There are 1 unconstrained endpoints.\n  valid\ncheck_setup end")
    with pytest.raises(flow_figures.FlowError, match="unconstrained"):
        flow_figures.corner_slacks(report, "slow")


@pytest.mark.parametrize("source, old, new", [
    (ROUTE, '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
    (ROUTE, '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -1'),
    (ROUTE, '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 2.5'),
    (ROUTE, '"detailedroute__route__drc_errors": 3,', ''),
    (ROUTE, '"detailedroute__antenna__violating__nets": 0\n}', '"detailedroute__antenna'),
    (PLACE, '"detailedplace__design__die__area": 9487.73', '"detailedplace__design__die__area": 0'),
    (PLACE, '"detailedplace__design__die__area": 9487.73,', ''),
])
def test_garbled_metrics_fail(tmp_path, capsys, source, old, new):
    name = "route" if source == ROUTE else "place"
    assert flow_figures.main(arguments(**{name: edited(tmp_path, source, old, new)})) == 1
    assert capsys.readouterr().out == ""

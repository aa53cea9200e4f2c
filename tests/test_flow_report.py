# ---------------------------------------------------------------------------
# test_flow_report.py  route violations and corner slacks of the flow
# ---------------------------------------------------------------------------
import json

import pytest

from readout import flow_report
from readout.flow_report import ReportError

BASE = ("ihp-sg13g2", "sequencer", "base")

VIOLATION = """\
  violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 4.1 ) - ( 10.6, 4.3 ) on Layer Metal2
"""


def corners_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slow  setup_slack_ns {slow_setup:.4f}\n"
            f"slow  hold_slack_ns  {slow_hold:.4f}\n"
            f"fast  setup_slack_ns {fast_setup:.4f}\n"
            f"fast  hold_slack_ns  {fast_hold:.4f}\n")


def flow_folder(root, drc=0, antenna=0, listed=None, corners=None,
                metrics=None, built=("6_final.odb", "6_final.gds")):
    """A flow tree with its metrics, reports and results."""
    logs = root.joinpath("logs", *BASE)
    reports = root.joinpath("reports", *BASE)
    results = root.joinpath("results", *BASE)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    if metrics is None:
        metrics = json.dumps({"detailedroute__route__drc_errors": drc,
                              "detailedroute__antenna__violating__nets": antenna})
    (logs / "5_2_route.json").write_text(metrics)
    listed = drc if listed is None else listed
    (reports / "5_route_drc.rpt").write_text(VIOLATION * listed)
    if corners is None:
        corners = corners_text(1.25, 0.08, 2.5, 0.04)
    (reports / "corners.rpt").write_text(corners)
    for name in built:
        (results / name).write_text("stand-in\n")
    return root


def printed(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("drc, antenna", [(0, 0), (3, 0), (0, 2), (3, 2)])
def test_route_violations_sum(tmp_path, drc, antenna):
    folder = flow_folder(tmp_path, drc=drc, antenna=antenna)
    assert flow_report.figures(folder)["route_violations"] == drc + antenna


def test_route_violations_whole_float_count(tmp_path):
    folder = flow_folder(tmp_path, metrics='{"detailedroute__route__drc_errors": 2.0, '
                                           '"detailedroute__antenna__violating__nets": 1}',
                         listed=2)
    assert flow_report.figures(folder)["route_violations"] == 3


@pytest.mark.parametrize("drc, listed", [(2, 3), (3, 2), (0, 1), (1, 0)])
def test_route_violations_list_disagrees(tmp_path, drc, listed):
    folder = flow_folder(tmp_path, drc=drc, listed=listed)
    with pytest.raises(ReportError, match="lists"):
        flow_report.figures(folder)


@pytest.mark.parametrize("metrics", [
    "",
    "{not json",
    "{}",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 1.5}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": true}',
    '{"detailedroute__route__drc_errors": null, "detailedroute__antenna__violating__nets": 0}',
])
def test_route_violations_rejects_metrics(tmp_path, metrics):
    with pytest.raises(ReportError):
        flow_report.figures(flow_folder(tmp_path, metrics=metrics))


@pytest.mark.parametrize("value", ["NaN", "Infinity"])
def test_route_violations_rejects_non_finite_count(tmp_path, value):
    metrics = ('{"detailedroute__route__drc_errors": 0, '
               f'"detailedroute__antenna__violating__nets": {value}}}')
    with pytest.raises(ReportError):
        flow_report.figures(flow_folder(tmp_path, metrics=metrics))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

# Worst slack is the lower one, from either corner
@pytest.mark.parametrize("slacks, setup, hold", [
    ((1.25, 0.08, 2.5, 0.04), 1.25, 0.04),
    ((2.5, 0.04, 1.25, 0.08), 1.25, 0.04),
    ((-0.3, 0.02, 0.15, -0.01), -0.3, -0.01),
    ((0.15, -0.01, -0.3, 0.02), -0.3, -0.01),
    ((-0.1, 0.05, -0.2, 0.05), -0.2, 0.05),
])
def test_slacks_worst_corner(tmp_path, slacks, setup, hold):
    folder = flow_folder(tmp_path, corners=corners_text(*slacks))
    values = flow_report.figures(folder)
    assert values["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)


def test_slacks_any_line_order(tmp_path):
    lines = corners_text(0.9, 0.03, 1.8, 0.06).splitlines()
    text = "\n\n".join(reversed(lines)) + "\n"
    values = flow_report.figures(flow_folder(tmp_path, corners=text))
    assert values["setup_slack_ns"] == pytest.approx(0.9)
    assert values["hold_slack_ns"] == pytest.approx(0.03)


GOOD = corners_text(1.25, 0.08, 2.5, 0.04)


@pytest.mark.parametrize("corners", [
    "",
    "\n".join(GOOD.splitlines()[:3]) + "\n",
    GOOD + "fast  hold_slack_ns  0.0100\n",
    GOOD.replace("fast ", "typ  "),
    GOOD.replace("hold_slack_ns ", "hold_slack "),
    GOOD.replace("2.5000", "2.5 ns"),
    GOOD.replace("2.5000", "2.5OOO"),
    GOOD.replace("2.5000", "nan"),
    GOOD.replace("2.5000", "-inf"),
])
def test_slacks_rejects_report(tmp_path, corners):
    with pytest.raises(ReportError):
        flow_report.figures(flow_folder(tmp_path, corners=corners))


# ---------------------------------------------------------------------------
# Flow results and main
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("built", [(), ("6_final.odb",), ("6_final.gds",)])
def test_figures_rejects_missing_results(tmp_path, built):
    with pytest.raises(ReportError, match="did not write"):
        flow_report.figures(flow_folder(tmp_path, built=built))


@pytest.mark.parametrize("report", [
    ("logs", "5_2_route.json"),
    ("reports", "5_route_drc.rpt"),
    ("reports", "corners.rpt"),
])
def test_figures_rejects_missing_report(tmp_path, report):
    folder = flow_folder(tmp_path)
    folder.joinpath(report[0], *BASE, report[1]).unlink()
    with pytest.raises(ReportError):
        flow_report.figures(folder)


def test_main_prints_figures(tmp_path, capsys):
    folder = flow_folder(tmp_path, drc=2, antenna=1,
                         corners=corners_text(0.42, -0.015, -0.07, 0.03))
    assert flow_report.main([str(folder)]) == 0
    assert printed(capsys.readouterr().out) == {
        "route_violations": 3,
        "setup_slack_ns": pytest.approx(-0.07, abs=1e-9),
        "hold_slack_ns": pytest.approx(-0.015, abs=1e-9),
    }


def test_main_rejects_bad_folder(tmp_path, capsys):
    assert flow_report.main([str(tmp_path / "missing")]) == 1
    assert capsys.readouterr().err.startswith("error: ")


@pytest.mark.parametrize("argv", [[], ["one", "two"]])
def test_main_rejects_usage(argv):
    assert flow_report.main(argv) == 2

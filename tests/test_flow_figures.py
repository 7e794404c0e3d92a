import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

REPORT = "reports/sky130hd/albedo_ctrl/base/6_finish.rpt"
METRICS = "logs/sky130hd/albedo_ctrl/base/6_report.json"
ROUTE_LOG = "logs/sky130hd/albedo_ctrl/base/5_2_route.log"
ROUTE_METRICS = "logs/sky130hd/albedo_ctrl/base/5_2_route.json"


@pytest.fixture
def build(tmp_path):
    shutil.copytree(CASES / "flow", tmp_path / "flow")
    return tmp_path / "flow"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_metric(path, key, value):
    data = json.loads(path.read_text())
    data[key] = value
    path.write_text(json.dumps(data))


def strip_hold_slacks(path):
    edit(path, "0.35   slack (MET)", "slack (MET)")
    edit(path, "0.12   slack (MET)", "slack (MET)")


def printed(capsys, build):
    code = figures.main([str(build)])
    return code, capsys.readouterr().out


def test_known_figures(build):
    assert dict(figures.figures(build)) == {
        "setup_slack_ns": "4.21", "hold_slack_ns": "0.12", "route_violations": "3",
        "setup_slack_32mhz_ns": "-1.250", "hold_slack_32mhz_ns": "0.119", "lvs_mismatches": "0"}


def test_worst_hold_in_either_order(build):
    report = build / REPORT
    edit(report, "0.35   slack (MET)", "@first")
    edit(report, "0.12   slack (MET)", "0.35   slack (MET)")
    edit(report, "@first", "0.12   slack (MET)")
    setup, hold = figures.final_slacks(report.read_text())
    assert (setup, hold) == (4.21, 0.12)


def test_violated_hold_is_negative(build):
    edit(build / REPORT, "0.12   slack (MET)", "-0.30   slack (VIOLATED)")
    set_metric(build / METRICS, "finish__timing__hold__ws", -0.2987)
    edit(build / "retime_16mhz.log", "worst slack min 0.119", "worst slack min -0.299")
    assert dict(figures.figures(build))["hold_slack_ns"] == "-0.30"


def test_last_route_iteration_counts(build):
    edit(build / ROUTE_LOG, "violations = 3.", "violations = 0.")
    set_metric(build / ROUTE_METRICS, "detailedroute__route__drc_errors", 0)
    assert dict(figures.figures(build))["route_violations"] == "0"


def test_lvs_mismatches_counted(build):
    shutil.copy(CASES / "flow_lvs_mismatch.json", build / "lvs" / "lvs.json")
    edit(build / "lvs" / "lvs.rpt", "Circuits match uniquely.", "Netlists do not match.")
    assert dict(figures.figures(build))["lvs_mismatches"] == "5"


@pytest.mark.parametrize("damage", [
    lambda build: (build / REPORT).unlink(),
    lambda build: (build / "lvs" / "lvs.json").unlink(),
    lambda build: (build / "reports/sky130hd/albedo_ctrl/base/5_route_drc.rpt").unlink(),
    lambda build: edit(build / REPORT, "worst slack max 4.21", "worst slack max 4,21"),
    lambda build: edit(build / REPORT, "finish report_worst_slack", "finish report_wns"),
    lambda build: strip_hold_slacks(build / REPORT),
    lambda build: set_metric(build / METRICS, "finish__timing__setup__ws", 2.1),
    lambda build: set_metric(build / METRICS, "finish__timing__hold__ws", "0.12"),
    lambda build: edit(build / ROUTE_LOG, "Number of violations", "Number of faults"),
    lambda build: set_metric(build / ROUTE_METRICS, "detailedroute__route__drc_errors", 0),
    lambda build: edit(build / "retime_16mhz.log", "worst slack max 4.209", "worst slack max 5.209"),
    lambda build: edit(build / "retime_32mhz.log", "worst slack min 0.119", "worst slack min n/a"),
    lambda build: edit(build / "lvs" / "lvs.rpt", "Circuits match uniquely.", "Netlists do not match."),
    lambda build: edit(build / "lvs" / "lvs.json", '"nets": [7, 7]', '"nets": 7'),
    lambda build: (build / "lvs" / "lvs.json").write_text("[{"),
])
def test_damaged_run_prints_nothing(build, capsys, damage):
    damage(build)
    code, out = printed(capsys, build)
    assert code == 1
    assert out == ""


def test_missing_build_prints_nothing(tmp_path, capsys):
    code, out = printed(capsys, tmp_path / "nothing")
    assert code == 1
    assert out == ""

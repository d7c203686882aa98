# Logic flow report reading

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_flow"

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "flow" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)

SLACK_REPORT = (CASES / "corner_slack.rpt").read_text()


def test_corner_slacks_known_answer():
    print("reading the slack report of both corners")
    slacks = logic_flow.corner_slacks(SLACK_REPORT)
    assert slacks == {("slow", "setup"): 3.460, ("slow", "hold"): 0.253,
                      ("fast", "setup"): 3.783, ("fast", "hold"): 0.110}
    assert logic_flow.worst_slack(slacks, "setup") == 3.460
    assert logic_flow.worst_slack(slacks, "hold") == 0.110


def test_worst_slack_in_both_orders():
    print("picking the worse corner with unequal slack either way round")
    slacks = {("slow", "setup"): -0.2, ("fast", "setup"): 1.5,
              ("slow", "hold"): 0.4, ("fast", "hold"): -0.05}
    assert logic_flow.worst_slack(slacks, "setup") == -0.2
    assert logic_flow.worst_slack(slacks, "hold") == -0.05
    swapped = {(("fast" if corner == "slow" else "slow"), check): slack
               for (corner, check), slack in slacks.items()}
    assert logic_flow.worst_slack(swapped, "setup") == -0.2
    assert logic_flow.worst_slack(swapped, "hold") == -0.05


def test_missing_corner_fails():
    print("dropping the fast corner's sections")
    text = SLACK_REPORT.split("corner fast setup")[0]
    slacks = logic_flow.corner_slacks(text)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_slack(slacks, "setup")


def test_garbled_slack_report_fails():
    print("reading garbled and empty sections")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.corner_slacks(SLACK_REPORT.replace("6.372", "six"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.corner_slacks("corner slow setup\nNo paths found.\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.corner_slacks("corner slow setup\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_text(CASES / "no_such.rpt")


def test_route_violations_and_size():
    print("reading the router's and the final metrics")
    assert logic_flow.route_violations(CASES / "route.json") == 2
    assert logic_flow.design_size(CASES / "report.json") == (1197, 40388.5)


def test_missing_or_garbled_metrics_fail(tmp_path):
    print("reading metrics without the key, not JSON and absent")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(CASES / "report.json")
    garbled = tmp_path / "route.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(garbled)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(tmp_path / "absent.json")


def test_drc_markers_counted():
    print("counting DRC markers")
    assert logic_flow.drc_errors(CASES / "drc.lyrdb") == 2
    assert logic_flow.drc_errors(CASES / "drc_clean.lyrdb") == 0


def test_missing_or_garbled_drc_report_fails(tmp_path):
    print("reading a cut DRC report and an absent one")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.drc_errors(CASES / "drc_garbled.lyrdb")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.drc_errors(tmp_path / "absent.lyrdb")


def test_lvs_mismatches_counted():
    print("counting LVS cross-reference mismatches")
    assert logic_flow.lvs_errors((CASES / "lvs.lvsdb").read_text()) == 3
    assert logic_flow.lvs_errors((CASES / "lvs_clean.lvsdb").read_text()) == 0


def test_garbled_lvs_database_fails():
    print("reading an LVS database without its cross-reference, and no database at all")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.lvs_errors((CASES / "lvs_no_xref.lvsdb").read_text())
    with pytest.raises(logic_flow.FlowError):
        logic_flow.lvs_errors("Netlists match\n")


def test_lvs_verdict():
    print("reading the LVS log's verdict")
    assert logic_flow.lvs_verdict("INFO : Congratulations! Netlists match.\n") is True
    assert logic_flow.lvs_verdict("ERROR : Netlists don't match\n") is False
    with pytest.raises(logic_flow.FlowError):
        logic_flow.lvs_verdict("Starting SG13G2 LVS Comparison\n")

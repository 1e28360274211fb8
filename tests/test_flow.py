"""The logic's flow bench (flow/run.py): its readings of OpenSTA's slack, of the kit's DRC
report databases and of the kit's LVS databases, each against inputs with known answers in
tests/cases/flow_*; a missing, garbled or contradictory input must fail. No flow runs here.

    python3 -m pytest -q tests/test_flow.py
"""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
# flow/run.py under a name of its own: model/run.py is imported as `run` by other tests
import importlib.util  # noqa: E402
_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(_spec)
sys.modules["flow_run"] = run
_spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# ---- Slack from report_checks

def test_slack_negative_worst_first():
    # a violated clk_ref path (-0.4123) ahead of a met div path (1.7080)
    assert run.worst_slack(case("flow_setup_violated.rpt")) == pytest.approx(-0.4123)


def test_slack_positive_worst_last():
    # both met: 1.7080 first, the worse 0.0312 second
    assert run.worst_slack(case("flow_setup_met.rpt")) == pytest.approx(0.0312)


def test_slack_hold_negative_worst_last():
    # a met hold path (0.1034) ahead of a violated one (-0.0215)
    assert run.worst_slack(case("flow_hold_violated.rpt")) == pytest.approx(-0.0215)


def test_slack_order_does_not_matter():
    paths = case("flow_hold_violated.rpt").split("\n\n\n")
    swapped = "\n\n\n".join([paths[1], paths[0]] + paths[2:])
    assert run.worst_slack(swapped) == run.worst_slack(case("flow_hold_violated.rpt"))


def test_slack_garbled_fails():
    with pytest.raises(run.FlowError, match="unparsed slack line"):
        run.worst_slack(case("flow_slack_garbled.rpt"))


def test_slack_sign_against_its_word_fails():
    text = case("flow_setup_met.rpt").replace("0.0312   slack (MET)", "-0.0312   slack (MET)")
    with pytest.raises(run.FlowError, match="marked MET"):
        run.worst_slack(text)


@pytest.mark.parametrize("text", ["No paths found.\n", ""])
def test_slack_no_path_fails(text):
    with pytest.raises(run.FlowError, match="no path"):
        run.worst_slack(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.read_text(tmp_path / "setup.rpt", "slow setup report")


# ---- DRC report databases

def test_drc_clean_is_zero():
    assert run.drc_violations([CASES / "flow_drc_clean.lyrdb"]) == 0


def test_drc_counts_every_item():
    assert run.drc_violations([CASES / "flow_drc_three.lyrdb"]) == 3
    assert run.drc_rules(CASES / "flow_drc_three.lyrdb") == {"M1.a": 2, "M2.b": 1}


def test_drc_sums_databases():
    both = [CASES / "flow_drc_three.lyrdb", CASES / "flow_drc_clean.lyrdb"]
    assert run.drc_violations(both) == 3
    assert run.drc_violations(list(reversed(both))) == 3


@pytest.mark.parametrize("name", ["flow_drc_garbled.lyrdb", "flow_drc_noitems.lyrdb", "flow_slack_nopath.rpt"])
def test_drc_garbled_fails(name):
    with pytest.raises(run.FlowError):
        run.drc_violations([CASES / name])


def test_drc_missing_fails(tmp_path):
    with pytest.raises(run.FlowError, match="no report database"):
        run.drc_violations([])
    with pytest.raises(run.FlowError, match="not a report database"):
        run.drc_violations([tmp_path / "none.lyrdb"])


def test_drc_exit_must_agree_with_database():
    three, clean = [CASES / "flow_drc_three.lyrdb"], [CASES / "flow_drc_clean.lyrdb"]
    said = "Violations were detected in the layout."
    assert run.drc_result(1, three, said)[0] == 3
    assert run.drc_result(0, clean, "")[0] == 0
    with pytest.raises(run.FlowError, match="failed"):
        run.drc_result(1, clean, "Traceback (most recent call last):")   # a crash, not a clean run
    with pytest.raises(run.FlowError, match="exit 0"):
        run.drc_result(0, three, "")
    with pytest.raises(run.FlowError, match="not one"):
        run.drc_result(0, [], "")


# ---- LVS databases

def test_lvs_match_is_zero():
    assert run.lvs_errors(case("flow_lvs_match.lvsdb"), case("flow_lvs_match.log")) == 0


def test_lvs_mismatch_counts():
    # the circuit, three nets and the device of the wrong width
    assert run.lvs_errors(case("flow_lvs_mismatch.lvsdb"), case("flow_lvs_mismatch.log")) == 5


def test_lvs_open_and_missing_nets_count():
    # the top circuit, a net without a schematic partner, one without a layout partner and a
    # mismatched subcircuit; the net matched with a warning is no mismatch
    assert run.lvs_errors(case("flow_lvs_open.lvsdb"), case("flow_lvs_mismatch.log")) == 4


@pytest.mark.parametrize("name, says", [
    ("flow_lvs_garbled.lvsdb", "truncated"),
    ("flow_lvs_nostatus.lvsdb", "no status"),
    ("flow_lvs_noxref.lvsdb", "no cross-reference"),
    ("flow_drc_clean.lyrdb", "not a KLayout LVS database"),
])
def test_lvs_garbled_fails(name, says):
    with pytest.raises(run.FlowError, match=says):
        run.lvs_errors(case(name), case("flow_lvs_mismatch.log"))


def test_lvs_verdict_must_agree():
    with pytest.raises(run.FlowError, match="log says match"):
        run.lvs_errors(case("flow_lvs_mismatch.lvsdb"), case("flow_lvs_match.log"))
    with pytest.raises(run.FlowError, match="no match"):
        run.lvs_errors(case("flow_lvs_match.lvsdb"), case("flow_lvs_mismatch.log"))
    with pytest.raises(run.FlowError, match="no verdict"):
        run.lvs_errors(case("flow_lvs_match.lvsdb"), "LVS Total Run time 1.8 seconds\n")


def test_lvs_missing_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.read_text(tmp_path / "6_final.lvsdb", "LVS database")


# ---- The machine's inputs

def test_corner_views_exist():
    flow_home, pdk = Path(os.environ["FLOW_HOME"]), Path(os.environ["PDK_ROOT"])
    for corner, (lib, rules) in run.CORNERS.items():
        assert (flow_home / "platforms/ihp-sg13g2" / lib).is_file(), f"{corner}: {lib}"
        assert (pdk / "ihp-sg13g2/libs.tech/librelane/openrcx" / rules).is_file(), f"{corner}: {rules}"


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(run.FlowError, match="FLOW_HOME"):
        run.need_env("FLOW_HOME")

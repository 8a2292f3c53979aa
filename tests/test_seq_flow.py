"""Report parsing of the sequencer's flow bench."""

from pathlib import Path

import pytest

from benches import seq_flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slacks_from_sta_report():
    assert seq_flow.slacks(case("seq_sta.log")) == (1561.672, 0.141)


def test_negative_slack_is_read():
    text = case("seq_sta.log").replace("worst slack min 0.141", "worst slack min -0.052")
    assert seq_flow.slacks(text)[1] == -0.052


def test_route_and_antenna_counts():
    assert seq_flow.drc_count(case("seq_route.log"), case("seq_route_drc.rpt")) == 2
    assert seq_flow.drc_count(case("seq_route.log"), "") == 2
    assert seq_flow.antenna_count(case("seq_antenna.log")) == 2


def test_clean_route_counts_zero():
    log = case("seq_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert seq_flow.drc_count(log, "") == 0


def test_worst_corner_in_either_order():
    assert seq_flow.worst({"slow": 0.588, "fast": 0.141}) == 0.141
    assert seq_flow.worst({"slow": -0.2, "fast": 0.141}) == -0.2
    assert seq_flow.worst({"fast": 0.141, "slow": 0.588}) == 0.141


def test_missing_report_fails(tmp_path):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read(tmp_path / "sta_slow.log")


@pytest.mark.parametrize("text", [
    "",
    case("seq_sta.log").replace("worst slack min 0.141", "worst slack min"),
    case("seq_sta.log").replace("worst slack max 1561.672", "worst slack max INF"),
    case("seq_sta.log").replace("0.141\n", "0.1x1\n"),
    case("seq_sta.log") + "worst slack min 0.2\n",
])
def test_garbled_sta_report_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.slacks(text)


def test_garbled_route_and_antenna_reports_fail():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.drc_count("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n")

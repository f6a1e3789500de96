import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import ctrl_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return ctrl_flow.read_text(CASES / name)


def test_slack_known_with_sign():
    slacks = ctrl_flow.read_corner_slacks(case("ctrl_flow_slack_known.rpt"))
    assert slacks == {"slow": (-0.1234, 0.3), "fast": (2.5, 0.0567)}
    assert ctrl_flow.worst_slacks(slacks) == (-0.1234, 0.0567)


def test_slack_worst_in_other_order():
    slacks = ctrl_flow.read_corner_slacks(case("ctrl_flow_slack_swapped.rpt"))
    assert list(slacks) == ["fast", "slow"]
    assert ctrl_flow.worst_slacks(slacks) == (1.25, -0.025)


def test_slack_corner_missing():
    slacks = ctrl_flow.read_corner_slacks(case("ctrl_flow_slack_one_corner.rpt"))
    with pytest.raises(ctrl_flow.FlowError, match="fast"):
        ctrl_flow.worst_slacks(slacks)


@pytest.mark.parametrize("name", ["ctrl_flow_slack_garbled.rpt", "ctrl_flow_slack_verdict.rpt",
                                  "ctrl_flow_slack_no_hold.rpt"])
def test_slack_bad_report(name):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_corner_slacks(case(name))


def test_report_missing():
    with pytest.raises(ctrl_flow.FlowError, match="missing"):
        case("ctrl_flow_no_such_report.rpt")


def test_violations_counted():
    log = case("ctrl_flow_route_two.log")
    assert ctrl_flow.read_drc(case("ctrl_flow_drc_two.rpt"), log) == 2
    assert ctrl_flow.read_antennas(case("ctrl_flow_antenna_one.log"), log) == 1


def test_violations_clean():
    log = case("ctrl_flow_route_clean.log")
    assert ctrl_flow.read_drc("", log) == 0
    assert ctrl_flow.read_antennas("", log) == 0


def test_violations_bad_input():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_drc(case("ctrl_flow_drc_garbled.rpt"), case("ctrl_flow_route_two.log"))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_drc("", case("ctrl_flow_route_cut.log"))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_antennas("", case("ctrl_flow_route_cut.log"))
    # report and log disagree
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_antennas(case("ctrl_flow_antenna_one.log"), case("ctrl_flow_route_clean.log"))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_antennas("", case("ctrl_flow_route_two.log"))


def test_capacitance_known():
    caps = ctrl_flow.read_caps(case("ctrl_flow_cap.out"))
    # larger edge: the rise on beryl_ls, the fall on beryl_pdls
    assert caps["beryl_ls"] == pytest.approx(12.5, rel=1e-6)
    assert caps["beryl_pdls"] == pytest.approx(3.25, rel=1e-6)


@pytest.mark.parametrize("name", ["ctrl_flow_cap_sign.out", "ctrl_flow_cap_missing.out"])
def test_capacitance_bad_run(name):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_caps(case(name))

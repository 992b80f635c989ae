import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import seqflow  # noqa: E402

DRC_REPORT = """\
violation type: Short
	srcs: net:_104_ net:_117_
	bbox = ( 40.32, 61.11 ) - ( 40.52, 61.31 ) on Layer Metal2
violation type: Metal3.Spacing
	srcs: net:wl[3] net:_088_
	bbox = ( 12.0, 30.5 ) - ( 12.2, 30.7 ) on Layer Metal3
violation type: Short
	srcs: net:clk net:VSS
	bbox = ( 8.1, 8.4 ) - ( 8.3, 8.6 ) on Layer Metal1
"""


def sta_output(setup_slow, setup_fast, hold_slow, hold_fast, cells=302):
    return (
        "[INFO ORD-0030] Using 1 thread(s).\n"
        f"setup_slow_ns = {setup_slow}\n"
        f"hold_slow_ns = {hold_slow}\n"
        f"setup_fast_ns = {setup_fast}\n"
        f"hold_fast_ns = {hold_fast}\n"
        f"cells = {cells}\n"
    )


# routed violations

def test_three_violations_counted():
    assert seqflow.violations(DRC_REPORT, '{"detailedroute__route__drc_errors": 3}') == 3


def test_clean_route_is_empty_report():
    assert seqflow.violations("", '{"detailedroute__route__drc_errors": 0}') == 0


def test_report_and_metrics_must_agree():
    with pytest.raises(seqflow.FlowError, match="lists 3"):
        seqflow.violations(DRC_REPORT, '{"detailedroute__route__drc_errors": 6}')


def test_garbled_report_fails():
    with pytest.raises(seqflow.FlowError, match="line 4"):
        seqflow.count_violations(DRC_REPORT.replace("violation type: Metal3", "violation: Metal3"))


@pytest.mark.parametrize("metrics", [
    "",
    "{}",
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": true}',
])
def test_bad_route_metrics_fail(metrics):
    with pytest.raises(seqflow.FlowError):
        seqflow.violations("", metrics)


# slack

def test_known_slacks():
    figures = seqflow.parse_sta(sta_output(2.949, 3.443, 0.3731, 0.1288))
    assert figures["setup_ns"] == pytest.approx(2.949, abs=1e-9)
    assert figures["hold_ns"] == pytest.approx(0.1288, abs=1e-9)
    assert figures["setup_fast_ns"] == pytest.approx(3.443, abs=1e-9)
    assert figures["hold_slow_ns"] == pytest.approx(0.3731, abs=1e-9)
    assert figures["cells"] == 302


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_corner_wins_in_either_order(slow, fast):
    figures = seqflow.parse_sta(sta_output(slow, fast, fast / 10, slow / 10))
    assert figures["setup_ns"] == pytest.approx(-0.25, abs=1e-9)
    assert figures["hold_ns"] == pytest.approx(-0.025, abs=1e-9)
    assert figures["setup_slow_ns"] == pytest.approx(slow, abs=1e-9)
    assert figures["hold_slow_ns"] == pytest.approx(fast / 10, abs=1e-9)


def test_missing_corner_fails():
    output = sta_output(2.9, 3.4, 0.37, 0.13).replace("hold_fast_ns = 0.13\n", "")
    with pytest.raises(seqflow.FlowError, match="hold_fast_ns"):
        seqflow.parse_sta(output)


@pytest.mark.parametrize("value", ["nan", "inf", "1e+30", "-1e+30", "0.1x"])
def test_unusable_slack_fails(value):
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_sta(sta_output(2.9, value, 0.37, 0.13))


@pytest.mark.parametrize("cells", ["0", "many"])
def test_bad_cell_count_fails(cells):
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_sta(sta_output(2.9, 3.4, 0.37, 0.13, cells))


def test_empty_timing_output_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_sta("Error: corners.tcl, 1 ORD-0007\n")


# inputs

def test_missing_report_fails(tmp_path):
    with pytest.raises(seqflow.FlowError, match="missing"):
        seqflow.read(tmp_path / "5_route_drc.rpt")


def test_flow_home_is_required(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(seqflow.FlowError, match="FLOW_HOME"):
        seqflow.main()

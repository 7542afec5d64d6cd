from pathlib import Path

import pytest

from benches import flow
from measure import MeasureError, flow_reports

CASES = Path(__file__).parent / "cases"
STA_LOG = (CASES / "flow_sta_slow.log").read_text()
NETLIST = (CASES / "flow_netlist.v").read_text()


def with_slacks(setup, hold):
    text = STA_LOG.replace("setup_slack_ns = 8.9424", f"setup_slack_ns = {setup}")
    return text.replace("hold_slack_ns = 0.5026", f"hold_slack_ns = {hold}")


# drc report and route log
def test_drc_count():
    assert flow_reports.drc_violations((CASES / "flow_drc_two.rpt").read_text()) == 2


def test_drc_clean_report_is_empty():
    assert flow_reports.drc_violations("") == 0


def test_drc_garbled():
    with pytest.raises(MeasureError):
        flow_reports.drc_violations((CASES / "flow_drc_garbled.rpt").read_text())


def test_drc_foreign_line():
    with pytest.raises(MeasureError):
        flow_reports.drc_violations("Number of violations = 0\n")


def test_route_log_last_iteration():
    assert flow_reports.route_log_violations((CASES / "flow_route.log").read_text()) == 2


def test_route_log_without_count():
    with pytest.raises(MeasureError):
        flow_reports.route_log_violations("[INFO DRT-0198] Complete detail routing.\n")


# slack
def test_slacks_known():
    slacks = flow_reports.sta_slacks(STA_LOG)
    assert slacks["setup_slack_ns"] == pytest.approx(8.9424, abs=1e-6)
    assert slacks["hold_slack_ns"] == pytest.approx(0.5026, abs=1e-6)


def test_worst_is_hold():
    assert flow_reports.worst_slack(STA_LOG) == pytest.approx(0.5026, abs=1e-6)


def test_worst_is_setup():
    assert flow_reports.worst_slack(with_slacks(-0.3125, 0.5026)) == pytest.approx(-0.3125, abs=1e-6)


def test_worst_negative_hold():
    assert flow_reports.worst_slack(with_slacks(0.75, -0.0625)) == pytest.approx(-0.0625, abs=1e-6)


@pytest.mark.parametrize("setup, hold", [("1e+30", "0.5"), ("0.5", "-1e+30"), ("nan", "0.5"),
                                         ("0.5", "0.5ns"), ("", "0.5")])
def test_slack_garbled(setup, hold):
    with pytest.raises(MeasureError):
        flow_reports.worst_slack(with_slacks(setup, hold))


def test_slack_missing():
    with pytest.raises(MeasureError):
        flow_reports.worst_slack(STA_LOG.replace("hold_slack_ns", "hold"))


def test_slack_after_warning():
    text = "Warning: 6_final.spef line 40, net _041_ not found.\n" + STA_LOG
    with pytest.raises(MeasureError):
        flow_reports.worst_slack(text)


# parasitic annotation
def test_unannotated_listed():
    assert flow_reports.unannotated_drivers(STA_LOG) == ["clkload0/Y", "clkload1/Y"]


def test_unannotated_report_missing():
    with pytest.raises(MeasureError):
        flow_reports.unannotated_drivers("setup_slack_ns = 1.0\n")


def test_unannotated_list_short():
    with pytest.raises(MeasureError):
        flow_reports.unannotated_drivers(STA_LOG.replace(" clkload1/Y\n", ""))


def test_unconnected_pins():
    assert flow_reports.unconnected(NETLIST, "clkload0/Y")
    assert not flow_reports.unconnected(NETLIST, "clkload0/A")
    assert not flow_reports.unconnected(NETLIST, "clkbuf_0_clk/X")
    assert not flow_reports.unconnected(NETLIST, "release_sync[0]$_DFF_PN0__1/L_HI")


def test_unconnected_unknown_instance():
    with pytest.raises(MeasureError):
        flow_reports.unconnected(NETLIST, "clkload7/Y")


# bench folder handling
def stage(folder, report, log):
    (folder / "reports" / flow.STAGE).mkdir(parents=True)
    (folder / "logs" / flow.STAGE).mkdir(parents=True)
    if report is not None:
        (folder / "reports" / flow.STAGE / "5_route_drc.rpt").write_text(report)
    (folder / "logs" / flow.STAGE / "5_2_route.log").write_text(log)


def test_bench_route_clean(tmp_path):
    stage(tmp_path, "", "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(tmp_path) == 0


def test_bench_route_disagree(tmp_path):
    stage(tmp_path, "", "[INFO DRT-0199]   Number of violations = 3.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_bench_route_report_missing(tmp_path):
    stage(tmp_path, None, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_bench_results_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(tmp_path, "slow")

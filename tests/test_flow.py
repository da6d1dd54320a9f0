import pytest

from nemtrim import flow


def test_route_counts(cases):
    print("route metrics give DRC markers and antenna nets and pins")
    counts = flow.route_violations(cases / "flow_route.json")
    assert list(counts.values()) == [2, 1, 1]


def test_route_truncated_fails(cases):
    print("a truncated route metrics file is an error")
    with pytest.raises(flow.FlowReportError, match="not JSON"):
        flow.route_violations(cases / "flow_route_truncated.json")


def test_route_without_antenna_count_fails(cases):
    print("route metrics with no antenna count are an error, never a zero")
    with pytest.raises(flow.FlowReportError, match="antenna__violating__nets"):
        flow.route_violations(cases / "flow_route_no_antenna.json")


def test_route_drc_markers(cases):
    print("the router's DRC report lists two markers")
    assert flow.route_drc_markers(cases / "flow_route_drc.rpt") == 2


def test_klayout_drc_items(cases):
    print("the KLayout report holds one marker")
    assert flow.drc_violations(cases / "flow_drc.lyrdb") == 1


def test_klayout_drc_truncated_fails(cases):
    print("a truncated KLayout report is an error")
    with pytest.raises(flow.FlowReportError, match="not a report database"):
        flow.drc_violations(cases / "flow_drc_truncated.lyrdb")


def test_klayout_drc_without_rules_fails(cases):
    print("a KLayout report that ran no rule is an error")
    with pytest.raises(flow.FlowReportError, match="no rule"):
        flow.drc_violations(cases / "flow_drc_empty.lyrdb")


def test_timing_slacks(cases):
    print("the timing log gives setup and hold slack in ns")
    text = (cases / "flow_timing.log").read_text()
    assert flow.timing_slacks(text) == pytest.approx((4.0128, 0.1586))


def test_timing_truncated_fails(cases):
    print("a timing log without its hold slack is an error")
    text = (cases / "flow_timing_truncated.log").read_text()
    with pytest.raises(flow.FlowReportError, match="0 values of hold_slack_ns"):
        flow.timing_slacks(text)


def test_timing_garbled_fails(cases):
    print("a slack that is no number is an error")
    text = (cases / "flow_timing_garbled.log").read_text()
    with pytest.raises(flow.FlowReportError, match="no number"):
        flow.timing_slacks(text)


def test_timing_unconstrained_fails(cases):
    print("the slack of a design with no timed path is an error")
    text = (cases / "flow_timing_unconstrained.log").read_text()
    with pytest.raises(flow.FlowReportError, match="no path was timed"):
        flow.timing_slacks(text)


@pytest.mark.parametrize("reader", [flow.route_violations, flow.route_drc_markers, flow.drc_violations])
def test_missing_report_fails(tmp_path, reader):
    print(f"{reader.__name__} fails on a missing report")
    with pytest.raises(flow.FlowReportError, match="missing"):
        reader(tmp_path / "absent")


def test_bench_prints_no_figure_without_reports(tmp_path, monkeypatch, capsys):
    print("the bench exits non-zero and prints no figure when the flow left no reports")
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(flow, "run_flow", lambda log_path: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert flow.main() == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "missing" in output.err

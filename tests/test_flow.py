import json
from pathlib import Path

import pytest

from fogs import flow
from fogs.flow import FlowError

TIMING = Path(__file__).parent / "cases" / "flow_timing.txt"

# the router's report from a run stopped after its first iteration
ONE_SPACING = """violation type: Metal Spacing
\tsrcs: net:net5 net:clknet_0_CLK
\tbbox = (28.4200, 34.5400) - (28.7000, 34.6950) on Layer Metal2
"""


def work(tmp_path, drc="", drc_errors=0, antenna_nets=0, timing=None, size=True):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc_errors,
        "detailedroute__antenna__violating__nets": antenna_nets,
        "detailedroute__antenna__violating__pins": antenna_nets,
    }))
    if size:
        (logs / "6_report.json").write_text(json.dumps({
            "finish__design__instance__count__stdcell": 81,
            "finish__design__instance__area__stdcell": 1037.84,
        }))
    (tmp_path / "timing.txt").write_text(TIMING.read_text() if timing is None else timing)
    return tmp_path


def edited(old, new, count=1):
    text = TIMING.read_text()
    assert text.count(old) >= count
    return text.replace(old, new, count)


def test_clean_run(tmp_path):
    results, slacks, outputs, cells, size = flow.figures(work(tmp_path))
    assert results["violations"] == 0
    assert results["setup_slack_ns"] == pytest.approx(0.9916, abs=1e-4)
    assert results["hold_slack_ns"] == pytest.approx(2.5012, abs=1e-4)
    assert slacks["fast", "setup"] == pytest.approx(1.2243, abs=1e-4)
    assert outputs["slow"][0] == pytest.approx(1.0628, abs=1e-4)
    assert outputs["slow"][1] == "T[9]"
    assert cells == ("sg13g2_buf_1", "sg13g2_a21o_1")
    assert size == (81, 1037.84)


def test_route_and_antenna_violations_add_up(tmp_path):
    results, *_ = flow.figures(work(tmp_path, drc=ONE_SPACING, drc_errors=1, antenna_nets=2))
    assert results["violations"] == 3


def test_report_and_metrics_must_agree(tmp_path):
    with pytest.raises(FlowError, match="lists 1 violations"):
        flow.figures(work(tmp_path, drc=ONE_SPACING, drc_errors=0))


def test_unparsed_drc_line(tmp_path):
    with pytest.raises(FlowError, match="unparsed"):
        flow.figures(work(tmp_path, drc=ONE_SPACING + "total 1\n", drc_errors=1))


@pytest.mark.parametrize("missing", ["reports/{design}/5_route_drc.rpt", "logs/{design}/5_2_route.json",
                                     "logs/{design}/6_report.json", "timing.txt"])
def test_missing_report_fails(tmp_path, missing):
    folder = work(tmp_path)
    (folder / missing.format(design=flow.DESIGN)).unlink()
    with pytest.raises(FlowError, match="cannot read"):
        flow.figures(folder)


def test_missing_metric_fails(tmp_path):
    folder = work(tmp_path)
    (folder / "logs" / flow.DESIGN / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(FlowError, match="violating__nets"):
        flow.figures(folder)


# a rising-edge output delay of 0.2 ns requires the data at 4.8 ns; synthesis without the
# kept module leaves the binary bit on the register's output
@pytest.mark.parametrize("old, new, message", [
    ("slack fast hold", "# slack fast hold", "no slack for fast hold"),
    ("slack slow setup 9.915961385331684e-10", "slack slow setup 1e+30", "no path was timed"),
    ("required slow T[9] 2.2999999682582484e-9 v", "required slow T[9] 4.8e-9 ^", r"T\[9\] at slow is required at 4.800 ns"),
    ("required fast B[2]", "# required fast B[2]", r"B\[2\] has no setup check at fast"),
    (r"unary\[2\].gate/_0_:", r"unary\[3\].gate/_0_:", r"T\[2\] is driven through unary\[3\].gate"),
    (r"binary\[1\].gate/_0_:sg13g2_a21o_1", r"code\[1\]$_DFF_PN0_:sg13g2_dfrbpq_1", r"B\[1\] is driven through"),
])
def test_damaged_timing_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        flow.figures(work(tmp_path, timing=edited(old, new)))


def test_unmatched_output_cells_fail(tmp_path):
    timing = TIMING.read_text()
    line = next(line for line in timing.splitlines() if line.startswith("chain B[0] "))
    timing = timing.replace(line, line.replace("sg13g2_buf_1", "sg13g2_buf_4"))
    with pytest.raises(FlowError, match="different cells"):
        flow.figures(work(tmp_path, timing=timing))


def test_unparsed_timing_line_fails(tmp_path):
    with pytest.raises(FlowError, match="unparsed"):
        flow.figures(work(tmp_path, timing=TIMING.read_text() + "worst slack max 0.99\n"))


def test_main_prints_the_three_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["flow", str(work(tmp_path))])
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 0.9916", "hold_slack_ns = 2.5012"]


def test_main_fails_without_reports(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["flow", str(tmp_path)])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""

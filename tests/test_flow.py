import json
from pathlib import Path

import pytest

from fogs import flow
from fogs.flow import FlowError

CASES = Path(__file__).parent / "cases"
TIMING = CASES / "flow_timing.txt"
POWER = CASES / "flow_power.txt"

# the router's report from a run stopped after its first iteration
ONE_SPACING = """violation type: Metal Spacing
\tsrcs: net:net5 net:clknet_0_CLK
\tbbox = (28.4200, 34.5400) - (28.7000, 34.6950) on Layer Metal2
"""


def work(tmp_path, drc="", drc_errors=0, antenna_nets=0, timing=None, size=True, power=None):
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
            "finish__design__instance__count__stdcell": 89,
            "finish__design__instance__area__stdcell": 1179.36,
        }))
    (tmp_path / "timing.txt").write_text(TIMING.read_text() if timing is None else timing)
    (tmp_path / "power.txt").write_text(POWER.read_text() if power is None else power)
    return tmp_path


def edited(old, new, count=1, case=TIMING):
    text = case.read_text()
    assert text.count(old) >= count
    return text.replace(old, new, count)


def test_clean_run(tmp_path):
    results, slacks, (outputs, holds), cells, size, power = flow.figures(work(tmp_path))
    assert results["violations"] == 0
    assert results["setup_slack_ns"] == pytest.approx(0.6314, abs=1e-4)
    assert results["hold_slack_ns"] == pytest.approx(0.2157, abs=1e-4)
    assert slacks["fast", "setup"] == pytest.approx(1.1327, abs=1e-4)
    assert outputs["slow"][0] == pytest.approx(0.6314, abs=1e-4)
    assert outputs["slow"][1] == "T[6]"
    assert holds["fast"] == (pytest.approx(0.2157, abs=1e-4), "B[1]")
    assert cells == ("sg13g2_buf_1", "sg13g2_a21o_1")
    assert size == (89, 1179.36)
    assert power["powerdown", "slow"] == pytest.approx(2.6153e-6, rel=1e-4)
    assert results["encoder_power_mw"] == pytest.approx(0.4276, abs=1e-4)
    # 3.70 uW at 1.32 V is more current than 2.62 uW at 1.08 V
    assert results["encoder_powerdown_ua"] == pytest.approx(3.7017 / 1.32, abs=1e-4)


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
                                     "logs/{design}/6_report.json", "timing.txt", "power.txt"])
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
    ("slack slow setup 6.314451184152858e-10", "slack slow setup 1e+30", "no path was timed"),
    ("required slow T[9] 2.2999999682582484e-9 v", "required slow T[9] 4.8e-9 ^", r"T\[9\] at slow has its setup requirement at 4.800 ns"),
    ("required fast B[2]", "# required fast B[2]", r"B\[2\] has no setup check at fast"),
    ("hold slow T[4]", "# hold slow T[4]", r"T\[4\] has no hold check at slow"),
    ("hold fast T[3] 1.4999999853326784e-10 ^", "hold fast T[3] 2.3e-10 ^", r"T\[3\] at fast has its hold requirement at 0.230 ns"),
    (r"unary\[2\].gate/_0_:", r"unary\[3\].gate/_0_:", r"T\[2\] is driven through unary\[3\].gate"),
    (r"binary\[1\].gate/_0_:sg13g2_a21o_1", r"code\[1\]$_DFF_PN0_:sg13g2_dfrbpq_1", r"B\[1\] is driven through"),
])
def test_damaged_timing_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        flow.figures(work(tmp_path, timing=edited(old, new)))


# the earlier hold bound, -clock_fall -min -0.3, measured every output against the
# falling edge before its launch, so any path met it
def test_hold_against_the_falling_edge_fails(tmp_path):
    with pytest.raises(FlowError, match=r"has its hold requirement at 2.800 ns on edge v, not 0.15 ns on the rising edge"):
        flow.figures(work(tmp_path, timing=(CASES / "flow_timing_hold_fall.txt").read_text()))


def test_garbled_hold_line_fails(tmp_path):
    with pytest.raises(FlowError, match=r"timing.txt:\d+: unparsed line 'hold fast T\[9\] 1.49999'"):
        flow.figures(work(tmp_path, timing=(CASES / "flow_timing_garbled.txt").read_text()))


# an output that moves 0.1 ns after the rise misses the driver's hold by 0.05 ns
def test_missed_output_hold_sets_the_hold_slack(tmp_path):
    timing = edited("hold fast B[0] 1.4999999853326784e-10 ^ 2.1652758752654933e-10",
                    "hold fast B[0] 1.4999999853326784e-10 ^ -5.0e-11")
    results, _, (_, holds), *_ = flow.figures(work(tmp_path, timing=timing))
    assert holds["fast"] == (pytest.approx(-0.05), "B[0]")
    assert results["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("old, new, message", [
    ("annotated powerdown unannotated 0", "annotated powerdown unannotated 3", "3 pins have no activity from the powerdown"),
    ("annotated active vcd 262", "annotated active vcd 0", "no pin took its activity from the active"),
    ("annotated active unannotated 0\n", "", "an unknown number of pins have no activity from the active"),
    ("power powerdown fast", "# power powerdown fast", "no powerdown power at fast"),
    ("power active slow 0.00019719211559277028", "power active slow 0.00029719211559277028",
     "active power at slow .* not a sum of three parts"),
    ("power active fast 0.0003019772411789745", "power active fast nan", "not a sum of three parts"),
    ("power powerdown slow 2.5571591777406866e-6 0.0", "power powerdown slow 2.5571591777406866e-6", "unparsed"),
])
def test_damaged_power_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        flow.figures(work(tmp_path, power=edited(old, new, case=POWER)))


def test_unmatched_output_cells_fail(tmp_path):
    timing = TIMING.read_text()
    line = next(line for line in timing.splitlines() if line.startswith("chain B[0] "))
    timing = timing.replace(line, line.replace("sg13g2_buf_1", "sg13g2_buf_4"))
    with pytest.raises(FlowError, match="different cells"):
        flow.figures(work(tmp_path, timing=timing))


def test_unparsed_timing_line_fails(tmp_path):
    with pytest.raises(FlowError, match="unparsed"):
        flow.figures(work(tmp_path, timing=TIMING.read_text() + "worst slack max 0.99\n"))


def test_main_prints_the_five_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["flow", str(work(tmp_path))])
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 0.6314", "hold_slack_ns = 0.2157",
        "encoder_power_mw = 0.4276", "encoder_powerdown_ua = 2.8043"]


def test_main_fails_without_reports(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["flow", str(tmp_path)])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""

import importlib.util
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
spec = importlib.util.spec_from_file_location("stimulus", BENCHES / "stimulus.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)

PERIOD = stimulus.PERIOD_NS


def sources(name):
    """PWL points of every pin source but the clock as {pin: [(time_ns, level)]}, level 0 or 1 of DVDD."""
    found = {}
    for line in stimulus.deck_text(name).splitlines():
        match = re.match(r"v(\w+) \w+_source 0 pwl\((.*)\)$", line)
        if match and match.group(1) != "clk":
            fields = match.group(2).split()
            points = []
            for time, level in zip(fields[::2], fields[1::2]):
                points.append((float(time.rstrip("n")), float(re.fullmatch(r"\{dvdd\*(\S+)\}", level).group(1))))
            found[match.group(1).upper()] = points
    return found


def level_at(points, time):
    level = points[0][1]
    for start, value in points:
        if start <= time:
            level = value
    return level


def code_at(points_by_pin, time):
    return sum(int(level_at(points_by_pin[f"D{bit}"], time)) << bit for bit in range(8))


@pytest.mark.parametrize("name", sorted(stimulus.ENCODER_BENCHES))
def test_encoder_benches_drive_code_pins_only(name):
    pins = set(sources(name))
    assert pins == {f"D{bit}" for bit in range(8)} | {"RST_N", "PD", "FORMAT"}


@pytest.mark.parametrize("name", ["fullscale", "glitch", "power"])
def test_other_benches_drive_flip_flops(name):
    pins = set(sources(name))
    assert pins == {f"T{k}" for k in range(1, 16)} | {f"B{bit}" for bit in range(4)} | {"PD"}


@pytest.mark.parametrize("name", sorted(set(stimulus.SEQUENCES) - set(stimulus.POWERDOWN_PERIODS)))
def test_power_down_held_low(name):
    assert sources(name)["PD"] == [(0.0, 0.0)]


@pytest.mark.parametrize("name", sorted(stimulus.ENCODER_BENCHES))
def test_format_held_low(name):
    assert sources(name)["FORMAT"] == [(0.0, 0.0)]


@pytest.mark.parametrize("name", sorted(stimulus.ENCODER_BENCHES))
def test_code_registered_at_a_rise_is_latched_at_the_next_fall(name):
    points = sources(name)
    codes = stimulus.periods(name)

    # period p is registered at its own rise, p * PERIOD, and latched half a period later
    for period in range(1, len(codes)):
        assert code_at(points, period * PERIOD) == codes[period]


@pytest.mark.parametrize("name", sorted(stimulus.ENCODER_BENCHES))
def test_code_pins_keep_away_from_both_clock_edges(name):
    points = sources(name)
    moves = [time for pin in points if pin != "RST_N" for time, _ in points[pin][1:]]
    assert moves
    for time in moves:
        from_rise = time % PERIOD
        assert min(abs(from_rise - edge) for edge in (0, PERIOD / 2, PERIOD)) >= 1.0


@pytest.mark.parametrize("name", sorted(stimulus.ENCODER_BENCHES))
def test_reset_held_through_first_fall_and_released_before_second_rise(name):
    reset = sources(name)["RST_N"]
    assert level_at(reset, 0.0) == 0
    assert level_at(reset, PERIOD / 2 + stimulus.EDGE_NS) == 0
    released = [time for time, level in reset if level == 1]
    assert len(released) == 1
    assert PERIOD / 2 + stimulus.EDGE_NS < released[0] <= PERIOD - 1.0
    assert reset[-1][1] == 1


@pytest.mark.parametrize("name", ["fullscale", "glitch", "power"])
def test_flip_flop_levels_at_each_fall(name):
    points = sources(name)
    for period, code in enumerate(stimulus.periods(name)):
        expected = stimulus.pin_levels(code)
        fall = period * PERIOD + PERIOD / 2
        assert {pin: int(level_at(points[pin], fall)) for pin in expected} == expected


def clock(name):
    """PWL points of a stopping clock as [(time_ns, level)]."""
    for line in stimulus.deck_text(name).splitlines():
        match = re.match(r"vclk clk_source 0 pwl\((.*)\)$", line)
        if match:
            fields = match.group(1).split()
            return [(float(time.rstrip("n")), float(re.fullmatch(r"\{dvdd\*(\S+)\}", level).group(1)))
                    for time, level in zip(fields[::2], fields[1::2])]
    raise AssertionError("no stopping clock")


def test_power_down_clock_runs_every_period_then_stops_low():
    points = clock("powerdown")
    count = len(stimulus.periods("powerdown"))
    for period in range(count):
        assert level_at(points, period * PERIOD + 1.0) == 1
        assert level_at(points, period * PERIOD + PERIOD / 2 + 1.0) == 0
    assert points[-1] == (count * PERIOD - PERIOD / 2 + stimulus.EDGE_NS, 0.0)


def test_power_down_spans_ten_periods_after_the_entry_code_is_latched():
    pd = sources("powerdown")["PD"]
    warmup = stimulus.WARMUP
    assert [level for _, level in pd] == [0, 0, 1, 1, 0]
    rise, fall = pd[2][0], pd[4][0]
    assert warmup * PERIOD - PERIOD / 2 < rise < warmup * PERIOD
    assert fall - rise == pytest.approx(10 * PERIOD)


def test_power_down_edges_fall_while_clock_is_low():
    for time, _ in sources("powerdown")["PD"][1:]:
        from_fall = (time - PERIOD / 2) % PERIOD
        assert stimulus.EDGE_NS + 0.5 <= from_fall <= PERIOD / 2 - stimulus.EDGE_NS - 0.5


def test_power_down_is_entered_from_a_code_other_than_zero():
    points = sources("powerdown")
    rise = points["PD"][2][0]
    assert code_at(points, rise - PERIOD) == 90
    assert stimulus.periods("powerdown")[:3] == [90, 90, 90]


def test_power_down_data_toggle_and_full_scale_at_exit():
    points = sources("powerdown")
    pd = points["PD"]
    rise, fall = pd[2][0], pd[4][0]
    codes = {code_at(points, time) for time in range(int(rise) + 1, int(fall))}
    assert codes == {90, 0, 255}
    assert code_at(points, fall) == 255
    count = len(stimulus.periods("powerdown"))
    assert all(code_at(points, fall + step * PERIOD / 2) == 255 for step in range(int(2 * (count * PERIOD - fall) / PERIOD)))

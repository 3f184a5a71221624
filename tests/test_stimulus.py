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
    """PWL points of every pin source as {pin: [(time_ns, level)]}, level 0 or 1 of DVDD."""
    found = {}
    for line in stimulus.deck_text(name).splitlines():
        match = re.match(r"v(\w+) \w+_source 0 pwl\((.*)\)$", line)
        if match:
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
    assert pins == {f"D{bit}" for bit in range(8)} | {"RST_N"}


@pytest.mark.parametrize("name", ["fullscale", "glitch", "power"])
def test_other_benches_drive_flip_flops(name):
    pins = set(sources(name))
    assert pins == {f"T{k}" for k in range(1, 16)} | {f"B{bit}" for bit in range(4)}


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

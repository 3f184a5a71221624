import cmath
import math

import numpy as np
import pytest

from fogs.linearity import (
    bin_average,
    dac_output,
    dnl_lsb,
    element_states,
    inl_dnl,
    inl_lsb,
    read_sweep,
    sfdr_dbc,
    sine_codes,
)

CODES = np.arange(256)


def bowed(offset=2e-4, step=15.686e-6, bow=1e-9):
    return offset + step * CODES + bow * CODES * (255 - CODES)


# inl and dnl

def test_quadratic_bow_matches_closed_form():
    step, bow = 15.686e-6, 1e-9
    inl, dnl = inl_dnl(CODES, bowed(step=step, bow=bow))

    assert np.max(np.abs(inl - bow * CODES * (255 - CODES) / step)) < 1e-6
    assert np.max(np.abs(dnl - bow * (254 - 2 * CODES[:-1]) / step)) < 1e-6
    assert inl_lsb(CODES, bowed(step=step, bow=bow)) == pytest.approx(bow * 127 * 128 / step, abs=1e-6)
    assert dnl_lsb(CODES, bowed(step=step, bow=bow)) == pytest.approx(bow * 254 / step, abs=1e-6)


def test_lsb_follows_measured_span():
    values = bowed()
    inl_single, dnl_single = inl_dnl(CODES, values)
    inl_double, dnl_double = inl_dnl(CODES, 2.0 * values)

    assert np.allclose(inl_single, inl_double, atol=1e-9)
    assert np.allclose(dnl_single, dnl_double, atol=1e-9)
    assert inl_single[128] == pytest.approx(1e-9 * 128 * 127 / 15.686e-6, abs=1e-6)


def test_endpoints_have_zero_inl():
    inl, _ = inl_dnl(CODES, bowed() + 3e-8 * np.sin(CODES))
    assert inl[0] == 0.0
    assert abs(inl[-1]) < 1e-9


@pytest.mark.parametrize(
    "bumps, worst",
    [
        ({10: 0.3, 200: -0.2}, 0.3),
        ({10: -0.3, 200: 0.2}, 0.3),
        ({10: 0.2, 200: -0.3}, 0.3),
        ({1: -0.45, 254: 0.1}, 0.45),
        ({1: 0.1, 254: -0.45}, 0.45),
    ],
)
def test_worst_inl_either_sign_and_place(bumps, worst):
    values = CODES.astype(float)
    for code, bump in bumps.items():
        values[code] += bump
    assert inl_lsb(CODES, values) == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("first, last", [(0.3, 0.0), (0.0, 0.3), (-0.3, 0.1), (0.1, -0.3)])
def test_worst_dnl_at_first_or_last_step(first, last):
    values = CODES.astype(float)
    values[1:] += first
    values[255] += last
    inl, dnl = inl_dnl(CODES, values)
    lsb = (255.0 + first + last) / 255.0
    expected = max(abs((1 + first) / lsb - 1), abs((1 + last) / lsb - 1), abs(1 / lsb - 1))
    assert np.max(np.abs(dnl)) == pytest.approx(expected, abs=1e-12)
    assert dnl_lsb(CODES, values) == pytest.approx(expected, abs=1e-12)


# malformed records

def test_swapped_codes_are_refused():
    codes = CODES.copy()
    codes[[40, 41]] = codes[[41, 40]]
    with pytest.raises(ValueError, match="out of order"):
        inl_dnl(codes, bowed())


def test_reversed_record_is_refused():
    with pytest.raises(ValueError, match="out of order"):
        inl_dnl(CODES[::-1], bowed()[::-1])


def test_missing_code_is_refused():
    codes = np.delete(CODES, 77)
    with pytest.raises(ValueError, match="code 77 missing"):
        inl_dnl(np.append(codes, 256), np.append(np.delete(bowed(), 77), 1.0))


def test_repeated_code_is_refused():
    codes = CODES.copy()
    codes[100] = 99
    with pytest.raises(ValueError, match="code 99 appears twice"):
        inl_dnl(codes, bowed())


def test_short_record_is_refused():
    with pytest.raises(ValueError, match="expected 256"):
        inl_dnl(CODES[:200], bowed()[:200], count=256)
    with pytest.raises(ValueError, match="too short"):
        inl_dnl([0], [1.0])
    with pytest.raises(ValueError, match="255 values"):
        inl_dnl(CODES, bowed()[:255])


def test_nan_and_text_are_refused():
    values = bowed()
    values[30] = np.nan
    with pytest.raises(ValueError, match="entry 30"):
        inl_dnl(CODES, values)
    with pytest.raises(ValueError, match="non-numeric"):
        inl_dnl(CODES, ["1.0"] * 255 + ["x"])
    with pytest.raises(ValueError, match="not an integer"):
        inl_dnl(CODES + 0.5, bowed())


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_flat_or_falling_span_is_refused(scale):
    with pytest.raises(ValueError, match="span"):
        inl_dnl(CODES, scale * bowed())


# wrdata files

def test_read_sweep_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    values = bowed()
    path.write_text("".join(f" {code:.6e}\t{value:.9e}\n" for code, value in zip(CODES, values)))
    codes, read = read_sweep(path)
    assert np.array_equal(codes, CODES)
    assert np.allclose(read, values, rtol=1e-8)


@pytest.mark.parametrize(
    "line, message",
    [
        ("5.000000e+00\n", "expected two columns"),
        ("5.000000e+00 1.2e-05 7\n", "expected two columns"),
        ("5.000000e+00 1.2e-0x\n", "unreadable"),
        ("5.000000e+00 nan\n", "non-finite"),
    ],
)
def test_read_sweep_garbled_line(tmp_path, line, message):
    path = tmp_path / "sweep.txt"
    path.write_text("0 0.0\n" + line + "6 1.0\n")
    with pytest.raises(ValueError, match=f"sweep.txt:2: {message}"):
        read_sweep(path)


def test_read_sweep_empty_and_missing(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_sweep(path)
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "absent.txt")


# bin-averaged output

def test_element_states_follow_thermometer_and_binary():
    states = element_states(np.array([0, 15, 16, 137, 255]))
    assert states.shape == (5, 19)
    assert states[0].sum() == 0
    assert list(states[1, 15:]) == [True] * 4 and states[1, :15].sum() == 0
    assert states[2, 0] and states[2, 1:].sum() == 0
    assert states[3, :8].all() and not states[3, 8:15].any()
    assert list(states[3, 15:]) == [True, False, False, True]
    assert states[4].all()
    with pytest.raises(ValueError):
        element_states(np.array([256]))


def test_step_inside_a_bin_gives_its_exact_fraction():
    period = 16.0
    record = bin_average(np.array([[0], [1], [0]]), [3.0], [5.25], period).reshape(3, 16)

    rising = [0.0] * 5 + [3.0 * 0.75] + [3.0] * 10
    falling = [3.0] * 5 + [3.0 * 0.25] + [0.0] * 10
    assert np.allclose(record[1], rising, atol=1e-15)
    assert np.allclose(record[2], falling, atol=1e-15)
    assert np.allclose(record[0], 0.0)


def test_record_wraps_from_last_period():
    record = bin_average(np.array([[1], [0]]), [1.0], [0.5], 16.0).reshape(2, 16)
    assert record[0, 0] == pytest.approx(0.5)
    assert np.allclose(record[0, 1:], 1.0)


def test_delay_outside_the_period_is_refused():
    with pytest.raises(ValueError, match="within one period"):
        bin_average(np.array([[1], [0]]), [1.0], [16.0], 16.0)
    with pytest.raises(ValueError, match="within one period"):
        bin_average(np.array([[1], [0]]), [1.0], [-1e-12], 16.0)


# spectrum

def test_sfdr_of_two_tones_in_both_orders():
    samples = np.arange(4096)
    signal = np.sin(2 * np.pi * 205 * samples / 4096)
    above = signal + 1e-3 * np.sin(2 * np.pi * 615 * samples / 4096) + 3e-4 * np.cos(2 * np.pi * 40 * samples / 4096)
    below = signal + 3e-4 * np.sin(2 * np.pi * 615 * samples / 4096) + 1e-3 * np.cos(2 * np.pi * 40 * samples / 4096)

    assert sfdr_dbc(above, 205, 2047) == pytest.approx(60.0, abs=1e-9)
    assert sfdr_dbc(below, 205, 2047) == pytest.approx(60.0, abs=1e-9)
    assert sfdr_dbc(above, 205, 600) == pytest.approx(-20 * math.log10(3e-4), abs=1e-9)


def test_sfdr_ignores_dc():
    samples = np.arange(1024)
    record = 50.0 + np.sin(2 * np.pi * 17 * samples / 1024) + 1e-2 * np.sin(2 * np.pi * 51 * samples / 1024)
    assert sfdr_dbc(record, 17, 512) == pytest.approx(40.0, abs=1e-9)


def test_sfdr_refuses_bad_bins():
    with pytest.raises(ValueError):
        sfdr_dbc(np.ones(64), 0, 20)
    with pytest.raises(ValueError):
        sfdr_dbc(np.ones(64), 10, 40)


def test_sine_codes_are_coherent_and_full_scale():
    codes = sine_codes()
    assert codes.size == 4096 and codes.min() == 0 and codes.max() == 255
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert int(np.argmax(spectrum)) == 205


def test_ideal_converter_sfdr():
    record = dac_output(sine_codes(), np.full(15, 16.0), [1.0, 2.0, 4.0, 8.0], np.zeros(15), np.zeros(4), 5e-9)
    assert 66.0 < sfdr_dbc(record, 205, 2048) < 70.0


QUARTER_RATE = np.tile([128, 255, 128, 1], 1024)
QUARTER_LEVELS = [128.0, 255.0, 128.0, 1.0]
QUARTER_STATES = {"B0": ([0, 1, 0, 1], 1.0), "T8": ([1, 1, 1, 0], 16.0)}


def cycle_component(cycle, harmonic):
    return sum(value * cmath.exp(-2j * math.pi * harmonic * sample / 64) for sample, value in enumerate(cycle))


def quarter_rate_sfdr(element, start, late):
    """SFDR of the quarter-rate pattern with one element late, by hand.

    The record repeats every 4 periods (64 bins), so only fs/4 and fs/2 can
    carry content, and the ideal output has none at fs/2. A step that comes
    late by t takes height x t of area out of the bins it crosses when it
    rises and adds it when it falls.
    """
    width = 5e-9 / 16
    states, height = QUARTER_STATES[element]

    ideal = []
    for phase in range(4):
        previous, level = QUARTER_LEVELS[phase - 1], QUARTER_LEVELS[phase]
        for index in range(16):
            before = min(max((start - index * width) / width, 0.0), 1.0)
            ideal.append(before * previous + (1.0 - before) * level)

    change = [0.0] * 64
    for phase in range(4):
        step = states[phase] - states[phase - 1]
        for index in range(16):
            overlap = min(start + late, (index + 1) * width) - max(start, index * width)
            if overlap > 0:
                change[16 * phase + index] -= step * height * overlap / width

    late_cycle = [a + b for a, b in zip(ideal, change)]
    return 20 * math.log10(abs(cycle_component(late_cycle, 1)) / abs(cycle_component(late_cycle, 2)))


@pytest.mark.parametrize("element", ["B0", "T8"])
@pytest.mark.parametrize("start", [0.6e-9, 0.3075e-9])
def test_late_element_moves_spur_by_its_step_area(element, start):
    unary_delays = np.full(15, start)
    binary_delays = np.full(4, start)
    base = dac_output(QUARTER_RATE, np.full(15, 16.0), [1.0, 2.0, 4.0, 8.0], unary_delays, binary_delays, 5e-9)

    if element == "T8":
        unary_delays[7] += 10e-12
    else:
        binary_delays[0] += 10e-12
    late = dac_output(QUARTER_RATE, np.full(15, 16.0), [1.0, 2.0, 4.0, 8.0], unary_delays, binary_delays, 5e-9)

    expected = quarter_rate_sfdr(element, start, 10e-12)
    assert sfdr_dbc(base, 1024, 2048) > 200.0
    assert sfdr_dbc(late, 1024, 2048) == pytest.approx(expected, abs=1e-6)
    assert abs(expected - quarter_rate_sfdr(element, start, 20e-12)) > 5.0

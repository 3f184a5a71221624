import math
import shutil
import subprocess

import numpy as np
import pytest

from fogs import linearity, model

CASES = model.ROOT / "tests/cases"
CODES = np.arange(256)
UNIT = 4e-3 / 255
BIN_PS = model.PERIOD_PS / model.BINS


def elements_with(**changes):
    """The ideal case with some elements replaced, each given as a dict of its fields."""
    elements = model.read_parameters(CASES / "model_ideal.txt")
    return [element._replace(**changes.get(element.name, {})) for element in elements]


def simulate(elements, codes, tmp_path, name="run"):
    path = tmp_path / f"{name}.txt"
    model.write_parameters(path, elements)
    return model.run(path, codes, tmp_path / name)


def single_ended(differential, elements):
    return (np.asarray(differential) + sum(element.current for element in elements)) / 2


# parameter file

def test_ideal_case_reads_back():
    elements = model.read_parameters(CASES / "model_ideal.txt")
    assert [element.name for element in elements] == model.ELEMENTS
    assert elements[7].current == pytest.approx(16 * UNIT, rel=1e-15)
    assert elements[15].current == pytest.approx(UNIT, rel=1e-15)
    assert elements[18].current == pytest.approx(8 * UNIT, rel=1e-15)
    assert (elements[0].delay, elements[0].edge, elements[0].conductance) == (2e-10, 1e-10, 0.0)


def test_written_file_reads_back(tmp_path):
    elements = elements_with(T3={"current": 2.6e-4, "conductance": 1.5e-9}, B1={"delay": 2.37e-10})
    model.write_parameters(tmp_path / "p.txt", elements, notes=["written by the test"])
    assert model.read_parameters(tmp_path / "p.txt") == elements
    assert (tmp_path / "p.txt").read_text().startswith("# written by the test\n")


@pytest.mark.parametrize("case, message", [
    ("model_short.txt", "18 elements, not 19"),
    ("model_bad_number.txt", "unreadable number"),
    ("model_wrong_name.txt", "B0 B1 B9 B3"),
])
def test_garbled_file_is_refused_by_the_reader(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(CASES / case)


def test_edge_that_starts_before_the_fall_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="below 0.625 of the edge"):
        model.write_parameters(tmp_path / "p.txt", elements_with(B2={"delay": 6e-11, "edge": 1e-10}))


# the model in Icarus refuses what it cannot read

@pytest.mark.parametrize("case, message", [
    ("model_short.txt", "18 elements, not 19"),
    ("model_bad_number.txt", "expected NAME current_a"),
    ("model_wrong_name.txt", "element B9 where B2 belongs"),
    ("none.txt", "cannot open the parameter file"),
])
def test_model_refuses_a_missing_or_garbled_file(case, message, tmp_path):
    with pytest.raises(model.ModelError, match=message):
        model.run(CASES / case, CODES, tmp_path)


def test_model_refuses_to_run_without_a_file(tmp_path):
    model.run(CASES / "model_ideal.txt", [0, 1], tmp_path)
    done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no parameter file" in done.stdout + done.stderr


def test_model_refuses_an_edge_before_the_fall(tmp_path):
    text = (CASES / "model_ideal.txt").read_text().replace("B2 6.2745098039215688e-05 0 2e-10 1e-10",
                                                           "B2 6.2745098039215688e-05 0 6e-11 1e-10")
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(model.ModelError, match="edge would start before the CLK fall"):
        model.run(tmp_path / "p.txt", CODES, tmp_path / "run")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog is not installed"):
        model.run(CASES / "model_ideal.txt", CODES, tmp_path)


# settled ramp

def test_ideal_elements_give_zero_inl(tmp_path):
    result = model.run(CASES / "model_ideal.txt", CODES, tmp_path)
    inl, dnl = linearity.inl_dnl(CODES, result.settled)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9
    assert result.settled[0] == pytest.approx(-4e-3, rel=1e-12)
    assert result.settled[255] == pytest.approx(4e-3, rel=1e-12)


def test_one_unary_element_one_percent_high(tmp_path):
    # T8 turns on at code 128: INL = w e (255 - 128) / (255 + w e) with w e = 16 x 1 %, and
    # -w e 127 / (255 + w e) at code 127
    elements = elements_with(T8={"current": 1.01 * 16 * UNIT})
    result = simulate(elements, CODES, tmp_path)
    inl, _ = linearity.inl_dnl(CODES, result.settled)
    expected = 0.16 * 127 / 255.16
    assert expected == pytest.approx(0.0796363, abs=1e-7)
    assert inl[128] == pytest.approx(expected, abs=1e-9)
    assert inl[127] == pytest.approx(-expected, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(expected, abs=1e-9)

    ideal = model.run(CASES / "model_ideal.txt", CODES, tmp_path / "ideal")
    assert model.inl_error_lsb(CODES, result.settled, ideal.settled) == pytest.approx(expected, abs=1e-9)
    assert model.inl_error_lsb(CODES, ideal.settled, result.settled) == pytest.approx(expected, abs=1e-9)


def test_settled_current_follows_the_output_conductance(tmp_path):
    # every element 1e-5 S: at code 255 IOUTP = 4 mA / (1 + 75 x 19e-5) and IOUTN = 0
    elements = [element._replace(conductance=1e-5) for element in model.read_parameters(CASES / "model_ideal.txt")]
    result = simulate(elements, [0, 255, 16], tmp_path)
    assert result.settled[1] == pytest.approx(4e-3 / (1 + 75 * 19e-5), rel=1e-12)
    assert result.settled[0] == pytest.approx(-4e-3 / (1 + 75 * 19e-5), rel=1e-12)
    on = 16 * UNIT / (1 + 75 * 1e-5)
    off = (4e-3 - 16 * UNIT) / (1 + 75 * 18e-5)
    assert result.settled[2] == pytest.approx(on - off, rel=1e-12)
    states = linearity.element_states(np.array([0, 255, 16]))
    assert model.settled_difference(states, elements) == pytest.approx(result.settled, rel=1e-12)


# bin averages from exact event times

def test_ramp_is_averaged_exactly(tmp_path):
    # T1 on at code 16: its ramp runs from 750 to 1250 ps after the fall, 500 ps for 400 ps from 10 to 90 %
    elements = elements_with(T1={"delay": 1e-9, "edge": 4e-10})
    result = simulate(elements, [0, 16, 16], tmp_path)
    share = [0.0, 0.0, (187.5**2 / 2 / 500) / BIN_PS, (0.375 + 1.0) / 2, 1.0]
    expected = [-4e-3 + 2 * 16 * UNIT * value for value in share]
    assert result.bins[1, :5] == pytest.approx(expected, rel=1e-12, abs=1e-15)
    assert result.bins[1, 5:] == pytest.approx([-4e-3 + 32 * UNIT] * 11, rel=1e-12)
    assert result.bins[2] == pytest.approx([-4e-3 + 32 * UNIT] * 16, rel=1e-12)


def test_step_into_the_load_conductance_is_averaged_exactly(tmp_path):
    # T1 steps onto IOUTP 300 ps after the fall with G = 2 mS, so IOUTP = I - G V with
    # V = I/g (1 - exp(-t/tau)), g = 1/75 + G and tau = 2 pF / g, and IOUTN = 4 mA - I
    conductance = 2e-3
    elements = elements_with(T1={"delay": 3e-10, "edge": 0.0, "conductance": conductance})
    result = simulate(elements, [0, 16, 16], tmp_path)
    current = 16 * UNIT
    total = 1 / 75 + conductance
    tau = 2e-12 / total
    for b in range(1, 6):
        start, stop = (b * BIN_PS - 300) * 1e-12, ((b + 1) * BIN_PS - 300) * 1e-12
        voltage = current / total * (1 - tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau)))
        expected = current - conductance * voltage - (4e-3 - current)
        assert result.bins[1, b] == pytest.approx(expected, rel=1e-11), b


def test_bins_agree_with_the_step_model_of_the_linearity_module(tmp_path):
    # with no edge and no conductance the model is a sum of steps, which fogs.linearity averages on its own
    codes = linearity.sine_codes(cycles=41, samples=512)
    delays = {"T8": 2.1e-10, "B3": 2.0e-10 + 1e-11}
    elements = [element._replace(edge=0.0, delay=delays.get(element.name, 2e-10))
                for element in model.read_parameters(CASES / "model_ideal.txt")]
    result = simulate(elements, codes, tmp_path)
    currents = [element.current for element in elements]
    steps = linearity.dac_output(codes, currents[:15], currents[15:], [e.delay for e in elements[:15]],
                                 [e.delay for e in elements[15:]], 5e-9)
    assert single_ended(result.bins.ravel(), elements) == pytest.approx(steps, rel=1e-11, abs=1e-13)
    assert model.sfdr_dbc(result.bins, cycles=41) == pytest.approx(linearity.sfdr_dbc(steps, 41, 256), abs=1e-6)


def test_element_10_ps_late_moves_only_its_first_bin(tmp_path):
    # B3 late by 10 ps leaves 2 I 10 ps of charge on the wrong side at each of its changes
    codes = linearity.sine_codes(cycles=41, samples=512)
    on_time = model.run(CASES / "model_ideal.txt", codes, tmp_path / "on_time")
    late = simulate(elements_with(B3={"delay": 2.1e-10}), codes, tmp_path)
    b3 = linearity.element_states(codes)[:, 18].astype(float)
    expected = np.zeros_like(late.bins)
    expected[:, 0] = -(b3 - np.roll(b3, 1)) * 2 * 8 * UNIT * 10 / BIN_PS
    assert np.count_nonzero(expected) > 100
    assert late.bins - on_time.bins == pytest.approx(expected, abs=1e-13)


# spectrum

def tone(cycles, amplitude=1.0, phase=0.0, samples=model.SINE_SAMPLES):
    time = np.arange(samples * model.BINS) / (samples * model.BINS)
    return amplitude * np.sin(2 * np.pi * cycles * time + phase)


def test_sfdr_of_a_known_third_harmonic():
    record = 1e-3 + tone(205) + tone(615, 1e-3, 0.4)
    assert model.sfdr_dbc(record.reshape(-1, model.BINS)) == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [(3e-3, 1e-3, 50.457575), (1e-3, 3e-3, 50.457575)])
def test_largest_spur_wins_in_either_order(first, second, expected):
    record = tone(205) + tone(410, first) + tone(1025, second)
    assert model.sfdr_dbc(record.reshape(-1, model.BINS)) == pytest.approx(expected, abs=1e-5)


def test_spurs_above_100_mhz_are_left_out():
    # 100 MHz is bin 2048 of the 20.48 us record and counts, 2049 does not
    record = tone(205) + tone(2049, 1e-2) + tone(2048, 2e-3)
    assert model.sfdr_dbc(record.reshape(-1, model.BINS)) == pytest.approx(20 * math.log10(500), abs=1e-9)


def test_record_needs_rows_of_bins():
    with pytest.raises(model.ModelError, match="one row for every sample"):
        model.sfdr_dbc(tone(205))


def test_ideal_file_gives_the_8_bit_limit_and_a_dead_b3_fails_50_dbc(tmp_path):
    codes = linearity.sine_codes()
    ideal = model.run(CASES / "model_ideal.txt", codes, tmp_path / "ideal")
    assert model.sfdr_dbc(ideal.bins) == pytest.approx(68.0, abs=0.1)
    result = simulate(elements_with(B3={"current": 0.0}), codes, tmp_path)
    assert model.sfdr_dbc(result.bins) < 50


# parameters from the element currents

def test_conductance_from_two_output_voltages():
    current, conductance = np.array([2.5e-4, 1.6e-5]), np.array([1.3e-9, 3.6e-9])
    first = current / (1 + 75 * conductance)
    second = (current - conductance * 0.3) / (1 + 75 * conductance)
    assert model.conductances(first, second, 0.3) == pytest.approx(conductance, rel=1e-9)


def test_currents_reproduce_the_measured_steps():
    rng = np.random.default_rng(7)
    elements = [element._replace(current=element.current * (1 + 0.01 * rng.standard_normal()),
                                 conductance=1e-7 * rng.random())
                for element in model.read_parameters(CASES / "model_ideal.txt")]
    alone = model.settled_difference(np.eye(19), elements)
    none = model.settled_difference(np.zeros((1, 19)), elements)[0]
    fitted = model.fit_currents(alone - none, [element.conductance for element in elements])
    assert fitted == pytest.approx([element.current for element in elements], rel=1e-12)


def test_element_with_no_step_gets_no_current():
    steps = np.array([2 * 16 * UNIT] * 15 + [2 * UNIT, 4 * UNIT, 8 * UNIT, 0.0])
    fitted = model.fit_currents(steps, np.zeros(19))
    assert fitted[18] == 0.0
    assert fitted[:18] == pytest.approx(steps[:18] / 2, rel=1e-12)


# timing from waveforms

def test_crossing_and_edge_of_a_sampled_ramp():
    times = np.linspace(0, 4e-9, 41)
    rising = np.clip((times - 1e-9) / 1e-9, 0, 1)
    assert model.crossing(times, rising, 0.5, 0.0) == pytest.approx(1.5e-9, rel=1e-12)
    assert model.edge_10_90(times, rising, 0.5e-9, 3e-9) == pytest.approx(0.8e-9, rel=1e-12)
    assert model.edge_10_90(times, 1 - rising, 0.5e-9, 3e-9) == pytest.approx(0.8e-9, rel=1e-12)
    assert model.crossing(times, rising, 0.5, 0.0, rising=True) == pytest.approx(1.5e-9, rel=1e-12)
    with pytest.raises(model.ModelError, match="no crossing"):
        model.crossing(times, rising, 0.5, 0.0, rising=False)
    with pytest.raises(model.ModelError, match="no crossing"):
        model.crossing(times, rising, 0.5, 2e-9)


def test_icarus_is_on_the_machine():
    assert shutil.which("iverilog") and shutil.which("vvp")


def model_log(count):
    return "".join(f"code {n} {-4e-3 + n * 2 * UNIT:.17e} " + " ".join(["1e-3"] * model.BINS) + "\n"
                   for n in range(count))


def test_model_log_is_read():
    result = model.parse_log("VCD info\n" + model_log(3) + "fogs_model_bench.sv:40: $finish called\n", 3)
    assert result.settled == pytest.approx([-4e-3, -4e-3 + 2 * UNIT, -4e-3 + 4 * UNIT])
    assert result.bins.shape == (3, model.BINS)


@pytest.mark.parametrize("damage, message", [
    (lambda log: log.replace("code 1 ", "code 7 "), "printed 3 codes of 3"),
    (lambda log: log.replace(" 1e-3\n", "\n", 1), "unreadable line"),
    (lambda log: log.replace("1e-3", "1e-3x", 1), "unreadable line"),
    (lambda log: log.replace("1e-3", "nan", 1), "unreadable line"),
    (lambda log: "\n".join(log.splitlines()[:2]), "printed 2 codes of 3"),
])
def test_garbled_model_log_is_refused(damage, message):
    with pytest.raises(model.ModelError, match=message):
        model.parse_log(damage(model_log(3)), 3)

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



def test_settled_currents_do_not_depend_on_the_timing(tmp_path):
    # the linearity testbench runs the model without the timing slice where only its INL is read
    changes = {"T3": {"current": 1.02 * 16 * UNIT, "conductance": 2e-9, "delay": 3.1e-10, "edge": 1.4e-10, "glitch": -7e-15},
               "T9": {"conductance": 1e-6, "delay": 1.7e-10, "edge": 4e-11, "glitch": 3e-15},
               "B3": {"current": 0.97 * 8 * UNIT, "delay": 2.5e-10, "edge": 3e-10}}
    timed = elements_with(**changes)
    untimed = [element._replace(delay=0.0, edge=0.0, glitch=0.0) for element in timed]
    with_timing = simulate(timed, CODES, tmp_path, "timed")
    without = simulate(untimed, CODES, tmp_path, "untimed")
    assert np.array_equal(with_timing.settled, without.settled)
    assert not np.array_equal(with_timing.bins, without.bins)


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
    # V = I/g (1 - exp(-t/tau)), g = 1/75 + G and tau = 2.15 pF / g, and IOUTN = 4 mA - I
    conductance = 2e-3
    elements = elements_with(T1={"delay": 3e-10, "edge": 0.0, "conductance": conductance})
    result = simulate(elements, [0, 16, 16], tmp_path)
    current = 16 * UNIT
    total = 1 / 75 + conductance
    tau = 2.15e-12 / total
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


# glitch charge

def test_glitch_charge_moves_only_its_own_bins(tmp_path):
    # B3 throws 2 fC into the side it switches to at its instant, 200 ps after the fall, so the
    # first bin of each of its changes moves by 2 fC over the bin width and nothing else moves
    charge = 2e-15
    codes = linearity.sine_codes(cycles=41, samples=512)
    clean = model.run(CASES / "model_ideal.txt", codes, tmp_path / "clean")
    kicked = simulate(elements_with(B3={"glitch": charge}), codes, tmp_path)
    b3 = linearity.element_states(codes)[:, 18].astype(float)
    expected = np.zeros_like(kicked.bins)
    expected[:, 0] = (b3 - np.roll(b3, 1)) * charge / (BIN_PS * 1e-12)
    assert np.count_nonzero(expected) > 100
    assert kicked.bins - clean.bins == pytest.approx(expected, abs=1e-13)
    assert kicked.settled == pytest.approx(clean.settled, abs=1e-18)


def test_glitch_charge_steps_the_load_voltage(tmp_path):
    # with no edge, T1 on at 300 ps: the differential voltage jumps by its step's share plus q / C
    charge = -6e-15
    elements = elements_with(T1={"glitch": charge, "edge": 0.0, "delay": 3e-10})
    path = tmp_path / "p.txt"
    model.write_parameters(path, elements)
    times, values, falls = model.waveform(path, np.array([0, 16]), tmp_path / "wave")
    at = falls[1] + 300e-12
    before, after = np.interp(at - 1e-12, times, values), np.interp(at, times, values)
    assert after - before == pytest.approx(charge / 2.15e-12, rel=1e-6)


def test_old_parameter_file_without_glitch_charge_is_refused(tmp_path):
    lines = [" ".join(line.split()[:5]) if not line.startswith("#") else line
             for line in (CASES / "model_ideal.txt").read_text().splitlines()]
    (tmp_path / "old.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="glitch_c"):
        model.read_parameters(tmp_path / "old.txt")
    with pytest.raises(model.ModelError, match="expected NAME current_a conductance_s delay_s edge_s glitch_c"):
        model.run(tmp_path / "old.txt", CODES, tmp_path / "run")


def test_glitch_charge_must_be_finite(tmp_path):
    with pytest.raises(model.ModelError, match="T4: a value is not finite"):
        model.write_parameters(tmp_path / "p.txt", elements_with(T4={"glitch": math.inf}))


# power-down

POWER_BENCH = """`timescale 1ps/1fs
module power_bench;
    logic clk = 1'b0, reset_n = 1'b0, pd = 1'b0;
    logic [7:0] code = 8'd255;
    wire real ioutp, ioutn, voutp, voutn;
    fogs_dac #(.REFRESH_PS(10.0)) dut (
        .CLK(clk), .RST_N(reset_n), .PD(pd), .FORMAT(1'b0), .D(code),
        .IOUTP(ioutp), .IOUTN(ioutn), .VOUTP(voutp), .VOUTN(voutn)
    );
    always #2500 clk = ~clk;
    initial begin
        #1000 reset_n = 1'b1;
        #39000 $display("before %.9e %.9e", ioutp, ioutn);
        #1000 pd = 1'b1;
        #1 $display("entry %.9e %.9e", ioutp, ioutn);
        #19999 $display("asleep %.9e %.9e %.9e", ioutp, ioutn, voutp);
        #1000 pd = 1'b0;
        #1 $display("exit %.9e %.9e", ioutp, ioutn);
        #4999 $display("first %.9e %.9e", ioutp, ioutn);
        #10000 $display("awake %.9e %.9e", ioutp, ioutn);
        $finish;
    end
endmodule
"""


def test_power_down_stops_the_output_at_once(tmp_path):
    # code 255 held, CLK falls every 5 ns from 5 ns; PD at 41 ns and released at 62 ns, while CLK
    # is low. No fall latches in power-down, the encoder is cleared there, so the fall at 65 ns
    # latches code 0 and the one at 70 ns code 255 again.
    (tmp_path / "power_bench.sv").write_text(POWER_BENCH)
    model.run(CASES / "model_ideal.txt", [0, 1], tmp_path / "compile")
    libraries = [option for path in model.cell_models() for option in ("-l", str(path))]
    subprocess.run(["iverilog", "-g2012", "-o", "power.vvp", str(model.ENCODER), str(model.MODEL), "power_bench.sv",
                    *libraries], cwd=tmp_path, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", "power.vvp", f"+parameters={CASES / 'model_ideal.txt'}"], cwd=tmp_path,
                          capture_output=True, text=True, check=True)
    found = {fields[0]: [float(value) for value in fields[1:]] for fields in map(str.split, done.stdout.splitlines())
             if fields and fields[0] in ("before", "entry", "asleep", "exit", "first", "awake")}
    assert found["before"] == pytest.approx([4e-3, 0.0], abs=1e-12)
    assert found["entry"] == [0.0, 0.0]
    assert found["asleep"][:2] == [0.0, 0.0] and abs(found["asleep"][2]) < 1e-9
    assert found["exit"] == pytest.approx([4e-3, 0.0], abs=1e-12)
    assert found["first"] == pytest.approx([0.0, 4e-3], abs=1e-12)
    assert found["awake"] == pytest.approx([4e-3, 0.0], abs=1e-12)


# transient figures

def first_order(tau=160e-12, delay=200e-12, step=1e-12, swing=0.6, area=0.0):
    times = np.arange(0, 6e-9, step)
    fall, end = 0.5e-9, 5.5e-9
    later = np.clip(times - fall - delay, 0, None)
    values = -swing / 2 + swing * np.where(later > 0, 1 - np.exp(-later / tau), 0)
    values += area / 40e-12 * np.clip(1 - np.abs(times - fall - delay / 2) / 40e-12, 0, None)
    return times, values, fall, end


def test_settling_of_a_first_order_step():
    times, values, fall, end = first_order()
    lsb = 0.6 / 255
    assert model.settling_time(times, values, fall, end, lsb) == pytest.approx(200e-12 + 160e-12 * math.log(510),
                                                                               abs=0.5e-12)
    assert model.settling_time(times, -values, fall, end, lsb) == pytest.approx(200e-12 + 160e-12 * math.log(510),
                                                                                abs=0.5e-12)
    assert model.settling_time(times, np.full(times.size, 0.1), fall, end, lsb) == 0.0
    with pytest.raises(model.ModelError, match="LSB is 0"):
        model.settling_time(times, values, fall, end, 0.0)


def test_glitch_area_of_a_first_order_step_and_a_known_triangle():
    times, values, fall, end = first_order(swing=0.6 / 255)
    clean = model.glitch_area(times, values, fall, end)
    assert clean == pytest.approx(0.6 / 255 * 160e-12 * (math.log(2) - 1), rel=1e-3)
    times, values, fall, end = first_order(swing=0.6 / 255, area=0.2e-12)
    assert model.glitch_area(times, values, fall, end) - clean == pytest.approx(0.2e-12, rel=1e-6)
    with pytest.raises(model.ModelError, match="no crossing"):
        model.glitch_area(times, np.zeros(times.size), fall, end)


@pytest.mark.parametrize("ours, theirs, expected", [
    ({"up": 1.30e-9, "down": 1.25e-9}, {"up": 1.25e-9, "down": 1.25e-9}, 4.0),
    ({"up": 1.25e-9, "down": 1.30e-9}, {"up": 1.25e-9, "down": 1.25e-9}, 4.0),
    ({"up": 1.25e-9, "down": 1.25e-9}, {"up": 1.0e-9, "down": 1.25e-9}, 25.0),
    ({"up": 1.25e-9, "down": 1.25e-9}, {"up": 1.25e-9, "down": 1.0e-9}, 25.0),
])
def test_settling_error_takes_the_worst_direction(ours, theirs, expected):
    assert model.settling_error_pct(ours, theirs) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("ours, theirs, expected", [
    ({"up": -0.19e-12, "down": 0.19e-12}, {"up": -0.13e-12, "down": 0.25e-12}, 0.06e-12),
    ({"up": 0.19e-12, "down": -0.19e-12}, {"up": 0.25e-12, "down": -0.10e-12}, 0.09e-12),
])
def test_glitch_error_takes_the_worst_direction(ours, theirs, expected):
    assert model.glitch_error(ours, theirs) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("ours, theirs, message", [
    ({"up": 1e-9}, {"up": 1e-9, "down": 1e-9}, "exactly the directions up and down"),
    ({"up": 1e-9, "down": 1e-9, "side": 1e-9}, {"up": 1e-9, "down": 1e-9}, "exactly the directions"),
    ({"up": "1e-9x", "down": 1e-9}, {"up": 1e-9, "down": 1e-9}, "model settling up is not a number"),
    ({"up": 1e-9, "down": 1e-9}, {"up": math.nan, "down": 1e-9}, "transistor settling up is nan"),
    ({"up": 1e-9, "down": 1e-9}, {"up": 0.0, "down": 1e-9}, "must be positive"),
    ({"up": 1e-9, "down": None}, {"up": 1e-9, "down": 1e-9}, "model settling down is not a number"),
])
def test_garbled_or_missing_settling_is_refused(ours, theirs, message):
    with pytest.raises(model.ModelError, match=message):
        model.settling_error_pct(ours, theirs)


def test_garbled_or_missing_glitch_is_refused():
    with pytest.raises(model.ModelError, match="exactly the directions"):
        model.glitch_error({"up": 1e-13}, {"up": 1e-13, "down": 1e-13})
    with pytest.raises(model.ModelError, match="transistor glitch down is inf"):
        model.glitch_error({"up": 1e-13, "down": 1e-13}, {"up": 1e-13, "down": math.inf})


def test_model_waveform_is_read_and_checked():
    log = "wave 1000.000000 1e-3\nwave 1001.000000 2e-3\n"
    times, values = model.parse_wave(log, 2)
    assert times == pytest.approx([1e-9, 1.001e-9]) and values == pytest.approx([1e-3, 2e-3])
    with pytest.raises(model.ModelError, match="printed 1 samples of 2"):
        model.parse_wave(log.splitlines()[0], 2)
    with pytest.raises(model.ModelError, match="unreadable line"):
        model.parse_wave(log.replace("2e-3", "2e-3x"), 2)
    with pytest.raises(model.ModelError, match="not in time order"):
        model.parse_wave(log.replace("1001.000000", "999.000000"), 2)


def test_model_step_into_the_load_follows_its_time_constant(tmp_path):
    elements = elements_with(**{name: {"edge": 0.0, "delay": 3e-10} for name in model.ELEMENTS})
    path = tmp_path / "p.txt"
    model.write_parameters(path, elements)
    times, values, falls = model.waveform(path, np.array([0, 255, 255]), tmp_path / "wave")
    tau = 75 * 2.15e-12
    later = times - falls[1] - 3e-10
    expected = np.where(later >= 0, -0.3 + 0.6 * (1 - np.exp(-np.clip(later, 0, None) / tau)), -0.3)
    window = (times > falls[1]) & (times < falls[2])
    assert values[window] == pytest.approx(expected[window], abs=1e-12)


# excess spur

def held(codes, gain=2 * UNIT, offset=-4e-3):
    return np.repeat((offset + gain * np.asarray(codes, dtype=float))[:, None], model.BINS, axis=1)


def test_ideal_held_record_has_no_excess():
    codes = linearity.sine_codes()
    settled = -4e-3 + 2 * UNIT * codes
    assert model.excess_dbc(held(codes), codes, settled) < -250


def test_ideal_model_without_delay_has_no_excess(tmp_path):
    codes = linearity.sine_codes(cycles=41, samples=512)
    elements = elements_with(**{name: {"edge": 0.0, "delay": 0.0} for name in model.ELEMENTS})
    result = simulate(elements, codes, tmp_path)
    assert model.excess_dbc(result.bins, codes, result.settled, cycles=41) < -200


def test_added_tone_is_found_at_its_level():
    codes = linearity.sine_codes()
    settled = -4e-3 + 2 * UNIT * codes
    carrier = np.abs(np.fft.rfft(held(codes).ravel()))[model.SINE_CYCLES]
    tone = 1e-6 * np.cos(2 * np.pi * 615 * np.arange(codes.size * model.BINS) / (codes.size * model.BINS))
    bins = held(codes) + tone.reshape(-1, model.BINS)
    expected = 20 * math.log10(1e-6 * codes.size * model.BINS / 2 / carrier)
    assert model.excess_dbc(bins, codes, settled) == pytest.approx(expected, abs=1e-6)
    # a gain error of the model stays in the carrier's bin
    assert model.excess_dbc(bins * 1.01, codes, settled * 1.01) == pytest.approx(expected, abs=1e-6)


def test_excess_needs_a_matching_record():
    codes = linearity.sine_codes()
    with pytest.raises(model.ModelError, match="one row"):
        model.excess_dbc(held(codes)[:-1], codes, codes * 1.0)
    bins = held(codes)
    bins[3, 4] = math.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.excess_dbc(bins, codes, codes * 1.0)
